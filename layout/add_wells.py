#!/usr/bin/env python3
"""Adds the drawn isolbox wells back into Magic's netlist of the core, and reports the capacitance on some nodes."""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class InputError(Exception):
    pass


def spice_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise InputError(f"not a SPICE value: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"can't read {path}: {error.strerror}")
    return text.replace("\n+", " ").splitlines()


def subcircuits(paths):
    """Ports and instance lines of every .subckt in the files, by lower-case name."""
    found = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                found[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][:1].upper() == "X":
                found[current][1].append(words)
    return found


def nets_and_model(words):
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1].lower()


def flat_nets(path, top, circuits):
    """The top-level names of an isolbox's terminals: a port keeps the net it is tied to, an inner net n of x1 is x1_n."""
    if top not in circuits:
        raise InputError(f"no subcircuit {top} in the schematic")
    *parents, name = path.split(".")
    ports = {port.lower(): port for port in circuits[top][0]}
    bound = {key: key for key in ports.values()}
    circuit, prefix = top, ""
    for parent in parents:
        line = next((words for words in circuits[circuit][1] if words[0].lower() == parent.lower()), None)
        if line is None:
            raise InputError(f"no instance {parent} in {circuit}")
        nets, model = nets_and_model(line)
        if model not in circuits:
            raise InputError(f"{parent} uses {model}, which the schematic does not define")
        inner_ports = circuits[model][0]
        if len(inner_ports) != len(nets):
            raise InputError(f"{parent} has {len(nets)} nets, {model} has {len(inner_ports)} ports")
        outer = {port.lower(): bound.get(net, prefix + net) for port, net in zip(inner_ports, nets)}
        bound = {port: outer[port.lower()] for port in inner_ports}
        circuit, prefix = model, prefix + parent + "_"
    line = next((words for words in circuits[circuit][1] if words[0].lower() == name.lower()), None)
    if line is None:
        raise InputError(f"no instance {name} in {circuit}")
    nets, model = nets_and_model(line)
    if model != "isolbox" or len(nets) != 3:
        raise InputError(f"{path} is not an isolbox with three terminals")
    return [bound.get(net, prefix + net) for net in nets]


def read_wells(path):
    wells = []
    for line in logical_lines(path):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            instance, length, width = words
            length, width = float(length), float(width)
        except ValueError:
            raise InputError(f"{path}: expected 'instance l w', got '{line.strip()}'")
        if length <= 2.1 or width <= 2.1:
            raise InputError(f"{path}: {instance} is too small for an isolbox ({length} x {width} um)")
        wells.append((instance, length, width))
    if not wells:
        raise InputError(f"{path} lists no isolbox")
    return wells


def read_extracted(path, top):
    lines = logical_lines(path)
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {top.lower()} ")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not starts or not any(end > starts[0] for end in ends):
        raise InputError(f"{path} holds no complete subcircuit {top}")
    start = starts[0]
    end = min(end for end in ends if end > start)
    nodes = {}
    for line in lines[start:end]:
        for word in line.split()[1:]:
            if "=" not in word:
                nodes.setdefault(word.lower(), word)
    return lines, end, nodes


def wiring_capacitance(lines, node):
    total = 0.0
    for line in lines:
        words = line.split()
        if words and words[0][:1].upper() == "C" and len(words) >= 4:
            if node.lower() in (words[1].lower(), words[2].lower()):
                total += spice_value(words[3])
    return total


def well_capacitances(length, width, bias, vdd):
    """Junction capacitances of one isolbox from the kit's model in ngspice: p-well to ring, ring to substrate."""
    root = os.environ.get("PDK_ROOT")
    models = Path(root or "") / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "diodes.lib"
    if not root or not models.is_file():
        raise InputError(f"no kit diode models at {models}")

    # two copies: one driven on its p-well, one on its ring
    deck = ["isolbox junction capacitances", f".include {models}", ".temp 27",
            f"xwell well ring1 0 isolbox l={length}u w={width}u",
            f"vwell well 0 dc {bias} ac 1", f"vring1 ring1 0 dc {vdd}",
            f"xring well2 ring 0 isolbox l={length}u w={width}u",
            f"vwell2 well2 0 dc {bias}", f"vring ring 0 dc {vdd} ac 1",
            ".control", "set num_threads=1", "ac lin 1 1e6 1e6",
            "let c_well = -imag(i(vwell))/(2*pi*1e6)", "let c_ring = -imag(i(vring))/(2*pi*1e6)",
            "print c_well c_ring", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "wells.sp"
        path.write_text("\n".join(deck) + "\n")
        try:
            run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise InputError(f"ngspice did not run: {error}")
    values = dict(re.findall(r"^(c_well|c_ring)\s*=\s*([-+0-9.e]+)", run.stdout, re.M))
    if run.returncode != 0 or len(values) != 2 or "error" in run.stdout.lower():
        raise InputError("ngspice gave no well capacitance:\n" + run.stdout[-2000:] + run.stderr[-2000:])
    well, ring = float(values["c_well"]), float(values["c_ring"])
    if not 0 < well < ring:
        raise InputError(f"ngspice gave well capacitances of {well} F and {ring} F")
    return well, ring - well


def main():
    parser = argparse.ArgumentParser(description="extracted netlist with the drawn isolbox wells added back")
    parser.add_argument("extracted", help="Magic's netlist, from signoff extract")
    parser.add_argument("wells", help="drawn isolbox instances: schematic path, l and w in um")
    parser.add_argument("output", help="the netlist with isolbox instances")
    parser.add_argument("--schematic", nargs="+", required=True, help="netlists that define the top and its leaves")
    parser.add_argument("--capacitors", help="also write the wells as capacitors at the bias point")
    parser.add_argument("--top", default="core")
    parser.add_argument("--node", nargs="+", default=["INN"], help="nodes whose capacitance is reported")
    parser.add_argument("--bias", type=float, default=1.65, help="p-well voltage for the junction capacitance")
    parser.add_argument("--vdd", type=float, default=3.3)
    args = parser.parse_args()

    try:
        circuits = subcircuits(args.schematic)
        lines, end, nodes = read_extracted(args.extracted, args.top)
        for node in args.node:
            if node.lower() not in nodes:
                raise InputError(f"no node {node} in {args.extracted}")
        instances, capacitors = [], []
        junction = {node.lower(): 0.0 for node in args.node}
        for instance, length, width in read_wells(args.wells):
            nets = []
            for net in flat_nets(instance, args.top.lower(), circuits):
                if net.lower() not in nodes:
                    raise InputError(f"{instance}: net {net} is not in {args.extracted}")
                nets.append(nodes[net.lower()])
            well, ring, substrate = nets
            name = instance.replace(".", "_")
            instances.append(f"X{name} {well} {ring} {substrate} isolbox l={length:g}u w={width:g}u")
            to_ring, to_substrate = well_capacitances(length, width, args.bias, args.vdd)
            capacitors += [f"C{name} {well} {ring} {to_ring:.4g}", f"C{name}_sub {ring} {substrate} {to_substrate:.4g}"]
            for node in junction:
                junction[node] += to_ring * (node in (well.lower(), ring.lower()))
                junction[node] += to_substrate * (node in (ring.lower(), substrate.lower()))
            print(f"{instance}: {well} {ring} {substrate} isolbox l={length:g}u w={width:g}u, "
                  f"{to_ring * 1e15:.1f} fF to the ring, {to_substrate * 1e15:.1f} fF ring to substrate")
        wiring = {node: wiring_capacitance(lines, node) for node in junction}
    except InputError as error:
        print(f"add_wells: {error}", file=sys.stderr)
        return 2

    header = f"* {args.top}: {args.extracted} with its isolbox wells, generated by layout/add_wells.py"
    Path(args.output).write_text("\n".join([header] + lines[:end] + instances + lines[end:]) + "\n")
    if args.capacitors:
        header += f", as capacitors at {args.bias:g} V on the p-wells and {args.vdd:g} V on the rings"
        Path(args.capacitors).write_text("\n".join([header] + lines[:end] + capacitors + lines[end:]) + "\n")
    for node in junction:
        print(f"{node}_extracted_ff = {wiring[node] * 1e15:.1f}")
        print(f"{node}_wells_ff = {(wiring[node] + junction[node]) * 1e15:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

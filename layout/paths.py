#!/usr/bin/env python3
"""Resistance of the wires that carry the feedback network's current, from posnull's resistance extraction."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

sys.path.insert(0, str(Path(__file__).resolve().parent))
from add_wells import InputError, logical_lines, spice_value  # noqa: E402

# Each gain switch's channels together are taken at this on-resistance, shared among the fingers by
# width. Only the wiring beyond it is reported, so the value only sets how the current divides.
SWITCH_RON = 50.0

# The kit's rppd model under postsim=1 drops rqrc/w of each head's resistance and leaves that much to the
# extraction, which places the device's terminal below the head's contact. A path that ends on a unit's
# terminal is therefore reported less this head, so that it stops at the unit's Metal1 like the budgets.
RQRC = 4.5e-6

# units of the string from the R1/R2 node to each tap
TAP_UNITS = {"t9": 9, "t49": 49}

# path, budget in ohm
BUDGETS = [
    ("ref_path_ohm", 1.0),
    ("inn_path_ohm", 10.0),
    ("r2_path_g10_ohm", 9.0),
    ("r2_path_g50_ohm", 49.0),
]


def net_of(node):
    """Magic's resistance extraction names the pieces of net N as N__something."""
    return node.split("__")[0].lower()


class Extraction:
    def __init__(self, path, top="posnull"):
        self.path = path
        lines = logical_lines(path)
        starts = [i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {top.lower()} ")]
        if not starts:
            raise InputError(f"{path} holds no subcircuit {top}")
        ends = [i for i, line in enumerate(lines) if i > starts[0] and line.lower().startswith(".ends")]
        if not ends:
            raise InputError(f"{path}: subcircuit {top} has no .ends")
        self.ports = [word for word in lines[starts[0]].split()[2:] if "=" not in word]
        self.resistors = []
        self.devices = []
        for line in lines[starts[0] + 1:ends[0]]:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            kind = words[0][0].upper()
            if kind == "R":
                if len(words) < 4:
                    raise InputError(f"{path}: resistor with no value: {line.strip()}")
                ohms = spice_value(words[3])
                if ohms <= 0:
                    raise InputError(f"{path}: resistor of {ohms} ohm: {line.strip()}")
                self.resistors.append((words[1], words[2], ohms))
            elif kind == "X":
                plain = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                self.devices.append((words[0], plain[:-1], plain[-1].lower(), params))
        if not self.resistors:
            raise InputError(f"{path} holds no wire resistance: is it a resistance extraction?")

    def mos(self):
        return [device for device in self.devices if "mos" in device[2]]

    def units(self):
        return [(name, nodes) for name, nodes, model, _ in self.devices if model == "rppd"]

    def node(self, name):
        for port in self.ports:
            if port.lower() == name.lower():
                return port
        raise InputError(f"{self.path}: no port {name}")

    # terminals of the feedback network
    def string(self):
        """Terminal nodes of the string, from the R1/R2 node outward: a list of (unit, near node, far node)."""
        units = [(name, nodes[:2]) for name, nodes in self.units() if {net_of(node) for node in nodes[:2]} != {"vss"}]
        by_net = {}
        for name, pair in units:
            for node in pair:
                by_net.setdefault(net_of(node), []).append((name, pair))
        first = [(name, pair) for name, pair in by_net.get("inn", []) if "ref" not in {net_of(node) for node in pair}]
        if len(first) != 1:
            raise InputError(f"{self.path}: {len(first)} units join INN to the string, one expected")
        chain, net, seen = [], "inn", set()
        unit = first[0]
        while unit is not None:
            name, pair = unit
            near = next(node for node in pair if net_of(node) == net)
            far = next(node for node in pair if node is not near)
            chain.append((name, near, far))
            seen.add(name)
            net = net_of(far)
            onward = [entry for entry in by_net[net] if entry[0] not in seen]
            unit = onward[0] if len(onward) == 1 else None
        return chain

    def r1(self):
        found = [(name, pair) for name, pair in ((name, nodes[:2]) for name, nodes in self.units())
                 if sorted(net_of(node) for node in pair) == ["inn", "ref"]]
        if len(found) != 1:
            raise InputError(f"{self.path}: {len(found)} units between REF and INN, one expected")
        name, pair = found[0]
        return {"name": name, **{net_of(node): node for node in pair}}

    def head(self):
        """Head resistance that the extraction adds to every unit's terminal: rqrc/w of the string's units."""
        names = {name for name, _, _ in self.string()} | {self.r1()["name"]}
        widths = {spice_value(params.get("w", "0")) for name, _, model, params in self.devices if name in names}
        if len(widths) != 1 or min(widths) <= 0:
            raise InputError(f"{self.path}: rppd units of widths {sorted(widths)}, one width expected")
        return RQRC / widths.pop()

    def tap(self, net):
        chain = self.string()
        units = TAP_UNITS[net]
        if len(chain) < units or net_of(chain[units - 1][2]) != net:
            raise InputError(f"{self.path}: the string does not reach {net.upper()} after {units} units from INN")
        return chain[units - 1][2]

    def on_net(self, device, net):
        """Drain and source terminals of a MOS that lie on net."""
        _, nodes, _, _ = device
        return [node for node in (nodes[0], nodes[2]) if net_of(node) == net]

    def followers(self):
        """Sources of the input buffer's followers: MOS with a drain or source on INN and the gate elsewhere."""
        found = [node for device in self.mos() for node in self.on_net(device, "inn")
                 if net_of(device[1][1]) != "inn"]
        kinds = {device[2] for device in self.mos() if self.on_net(device, "inn") and net_of(device[1][1]) != "inn"}
        if len(kinds) != 2:
            raise InputError(f"{self.path}: followers on INN of {len(kinds)} kinds, NMOS and PMOS expected")
        return found

    def switch(self, tap, out="out"):
        """Channels of the switch between a tap and OUT: (node, node, width)."""
        found = []
        for device in self.mos():
            _, nodes, _, params = device
            if sorted({net_of(nodes[0]), net_of(nodes[2])}) == sorted({tap, out}):
                found.append((nodes[0], nodes[2], spice_value(params.get("w", "0"))))
        if not found or any(width <= 0 for _, _, width in found):
            raise InputError(f"{self.path}: no switch between {tap.upper()} and {out.upper()}")
        return found

    def drivers(self):
        """Output stage terminals on OUT: every MOS drain or source on OUT that is not a gain switch."""
        found = [node for device in self.mos() for node in self.on_net(device, "out")
                 if not ({net_of(device[1][0]), net_of(device[1][2])} & set(TAP_UNITS))]
        if not found:
            raise InputError(f"{self.path}: no output stage on OUT")
        return found

    # nodal solve
    def solve(self, sources, sinks, extra=()):
        """Node voltages with 1 A shared equally among sources and every sink held at 0 V."""
        edges = [(a, b, 1.0 / ohms) for a, b, ohms in self.resistors] + [(a, b, 1.0 / ohms) for a, b, ohms in extra]
        names = sorted({node for a, b, _ in edges for node in (a, b)} | set(sources) | set(sinks))
        index = {name: i for i, name in enumerate(names)}
        rows = [index[a] for a, b, _ in edges] + [index[b] for a, b, _ in edges]
        cols = [index[b] for a, b, _ in edges] + [index[a] for a, b, _ in edges]
        adjacency = coo_matrix((np.ones(len(rows)), (rows, cols)), shape=(len(names), len(names))).tocsr()
        _, label = connected_components(adjacency, directed=False)
        sink_labels = {label[index[sink]] for sink in sinks}
        for source in sources:
            if label[index[source]] not in sink_labels:
                raise InputError(f"{self.path}: {source} has no wire to {' '.join(sinks)}")

        keep = [i for i, name in enumerate(names) if label[i] in sink_labels and name not in set(sinks)]
        position = {i: k for k, i in enumerate(keep)}
        data, row, col = [], [], []
        for a, b, conductance in edges:
            i, j = index[a], index[b]
            for p, q in ((i, j), (j, i)):
                if p in position:
                    row.append(position[p]); col.append(position[p]); data.append(conductance)
                    if q in position:
                        row.append(position[p]); col.append(position[q]); data.append(-conductance)
        matrix = coo_matrix((data, (row, col)), shape=(len(keep), len(keep))).tocsc()
        current = np.zeros(len(keep))
        for source in sources:
            current[position[index[source]]] += 1.0 / len(sources)
        voltage = spsolve(matrix, current)
        result = {name: 0.0 for name in sinks}
        result.update({names[i]: voltage[position[i]] for i in keep})
        return result

    def switch_channels(self, tap, out="out"):
        channels = self.switch(tap, out)
        total = sum(width for _, _, width in channels)
        return [(a, b, SWITCH_RON * total / width) for a, b, width in channels]

    # the paths
    def ref_path(self):
        """REF pin to R1's Metal1."""
        pin = self.node("REF")
        return self.solve([pin], [self.r1()["ref"]])[pin] - self.head()

    def inn_path(self):
        """Followers' sources, sharing the current equally, to R1's Metal1 at the R1/R2 node."""
        sources = self.followers()
        voltage = self.solve(sources, [self.r1()["inn"]])
        return sum(voltage[node] for node in sources) / len(sources) - self.head()

    def r2_path(self, tap):
        """Output stage through the switch to the tap unit's Metal1, read at the OUT pin, less the switch's Ron."""
        pin = self.node("OUT")
        voltage = self.solve(self.drivers(), [self.tap(tap)], self.switch_channels(tap))
        return voltage[pin] - SWITCH_RON - self.head()

    # the blocks alone, while they are drawn
    def gsw_path(self):
        """gsw alone: B pin through the channels to the A pin, less Ron."""
        pin = self.node("B")
        return self.solve([pin], [self.node("A")], self.switch_channels("a", "b"))[pin] - SWITCH_RON

    def core_inn_path(self):
        """core alone: followers' sources, sharing the current equally, to the INN pin."""
        sources = self.followers()
        voltage = self.solve(sources, [self.node("INN")])
        return sum(voltage[node] for node in sources) / len(sources)

    def figures(self):
        return {
            "ref_path_ohm": self.ref_path(),
            "inn_path_ohm": self.inn_path(),
            "r2_path_g10_ohm": self.r2_path("t9"),
            "r2_path_g50_ohm": self.r2_path("t49"),
        }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", help="posnull's resistance extraction (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--top", default="posnull")
    parser.add_argument("--block", choices=["gsw", "core"], help="a block extracted alone, while it is drawn")
    args = parser.parse_args(argv)
    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("paths: no netlist given and no SIGNOFF_NETLIST", file=sys.stderr)
        return 2

    try:
        if args.block:
            extraction = Extraction(path, args.block)
            figure = extraction.gsw_path() if args.block == "gsw" else extraction.core_inn_path()
            print(f"{args.block}_path_ohm = {figure:.3f}")
            return 0
        figures = Extraction(path, args.top).figures()
    except InputError as error:
        print(f"paths: {error}", file=sys.stderr)
        return 2
    for name, budget in BUDGETS:
        verdict = "within" if figures[name] <= budget else "OVER"
        print(f"{name} = {figures[name]:.3f}    ({verdict} the {budget:g} ohm budget)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Block decks of the model bench, and the reading of what ngspice prints and writes for them."""
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "posnull.spice"

# gain setting -> levels of G10 and G50
GAINS = {10: (1, 0), 50: (0, 1), 100: (0, 0)}

# nets that every copy of a block in one deck shares; each copy has its own bias cell, because
# a bias line that several copies load couples them
SHARED = {"vdd", "g10", "g50", "sen"}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|no simulations run|aborted|"
                     r"without convergence|measure .*failed|timestep too small", re.I | re.M)


class BlockError(Exception):
    """A block result that is missing, garbled or failed, named in the message."""


# netlists

def subckt_ports(text):
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = words[2:]
    return ports


def top_instances(text):
    """Instances of the posnull subcircuit: name -> (nets, cell)."""
    body, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "posnull":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            body[words[0].lower()] = ([net.upper() for net in words[1:-1]], words[-1].lower())
    if not body:
        raise BlockError("no posnull subcircuit with instances in the top-level netlist")
    return body


class Placer:
    """Writes an instance of the top level into a block deck, with its nets renamed.

    A net keeps its lower-case name, VSS becomes ground, and a net outside SHARED gets the copy's
    suffix. nets renames by top-level net, ports by the cell's port name (for pins that the top
    level joins, such as the core's EP and VC)."""

    def __init__(self, top_text, cells_text):
        self.instances = top_instances(top_text)
        self.ports = subckt_ports(cells_text)

    def line(self, name, copy="", nets=None, ports=None):
        if name not in self.instances:
            raise BlockError(f"top level has no instance {name}")
        top_nets, cell = self.instances[name]
        if cell not in self.ports:
            raise BlockError(f"netlist has no subcircuit {cell}")
        cell_ports = [port.upper() for port in self.ports[cell]]
        if len(cell_ports) != len(top_nets):
            raise BlockError(f"{name}: {len(top_nets)} nets for the {len(cell_ports)} ports of {cell}")
        nets, ports = nets or {}, {key.upper(): value for key, value in (ports or {}).items()}
        placed = []
        for port, net in zip(cell_ports, top_nets):
            if port in ports:
                placed.append(ports[port])
            elif net in nets:
                placed.append(nets[net])
            elif net == "VSS":
                placed.append("0")
            elif net.lower() in SHARED:
                placed.append(net.lower())
            else:
                placed.append(net.lower() + copy)
        return f"{name}{copy} {' '.join(placed)} {cell}"


# decks

def deck_head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ""]


def supply(placer, copy=""):
    return [f"ibias{copy} vdd ibias{copy} 20u", f"rbias{copy} vdd ibias{copy} 10meg noisy=0",
            placer.line("xbias", copy)]


def cell_line(placer, name, cell, nets):
    """An instance of a cell that the top level does not hold, every port named."""
    if cell not in placer.ports:
        raise BlockError(f"netlist has no subcircuit {cell}")
    ports = [port.upper() for port in placer.ports[cell]]
    nets = {port.upper(): net for port, net in nets.items()}
    if sorted(ports) != sorted(nets):
        raise BlockError(f"{cell} has ports {' '.join(ports)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def gain_pins(gain, vdd):
    g10, g50 = GAINS[gain]
    return [f"alter vg10 dc = {g10 * vdd:g}", f"alter vg50 dc = {g50 * vdd:g}"]


def network(placer, copy, out, inn, held=True):
    """Feedback network and gain switches, REF and, where held, INN on sources at mid-supply."""
    lines = [f"vref{copy} ref{copy} 0 {{vdd/2}}"]
    if held:
        lines.append(f"vinn{copy} {inn} 0 {{vdd/2}}")
    return lines + [placer.line("xrnet", copy, nets={"OUT": out, "INN": inn}),
                    placer.line("xg10", copy, nets={"OUT": out}),
                    placer.line("xg50", copy, nets={"OUT": out})]


def complex_columns(prefix, expression):
    return [f"let {prefix}_re = real({expression})", f"let {prefix}_im = imag({expression})"]


def write_columns(name, prefixes):
    columns = " ".join(f"{prefix}_re {prefix}_im" for prefix in prefixes)
    return [f"wrdata {name} {columns}"]


def obuf_deck(placer, header, netlist, vdd):
    """Output buffer with 2 pF and the network: Z for OUT at mid-supply, A(f), noise at OUT.
    Beside it, the network alone at each gain setting for R1 and R2."""
    mid = vdd / 2
    lines = deck_head("posnull model: output buffer and feedback network", header, netlist)
    lines += ["vdd vdd 0 {vdd}"] + supply(placer) + [""]
    lines += ["vz z 0 dc {vdd/2} ac 1", placer.line("xobuf"), "cload out 0 2p",
              "vg10 g10 0 {vdd}", "vg50 g50 0 0"]
    lines += network(placer, "", "out", "inn") + [""]
    lines.append("* network alone, 10 mV across R1")
    for gain, (g10, g50) in GAINS.items():
        copy = f"_n{gain}"
        lines += [f"vout{copy} out{copy} 0 {{vdd/2}}", f"vinn{copy} inn{copy} 0 {{vdd/2 + 0.01}}",
                  f"vref{copy} ref{copy} 0 {{vdd/2}}",
                  f"vg10{copy} g10{copy} 0 {g10 * vdd:g}", f"vg50{copy} g50{copy} 0 {g50 * vdd:g}"]
        pins = {"G10": f"g10{copy}", "G50": f"g50{copy}"}
        lines += [placer.line("xrnet", copy), placer.line("xg10", copy, nets=pins),
                  placer.line("xg50", copy, nets=pins)]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for gain in GAINS:
        lines += [f"let r1_g{gain} = 0.01/i(vref_n{gain})", f"let r2_g{gain} = 0.01/i(vout_n{gain})",
                  f"print r1_g{gain} r2_g{gain}"]

    lines += ["", "* Z that puts OUT at mid-supply",
              f"dc vz {mid - 0.8:.4f} {mid + 0.8:.4f} 1m",
              f"meas dc zq when v(out)={mid:.6f} cross=1",
              "let zq_v = zq", "print zq_v", "set zq_text = $&zq_v", "alter vz dc = $zq_text"]
    for gain in GAINS:
        lines += [""] + gain_pins(gain, vdd)
        lines += ["ac dec 20 1k 1g"] + complex_columns("a", "v(out)/v(z)")
        lines += write_columns(f"obuf_g{gain}.txt", ["a"])
    lines += [""] + gain_pins(10, vdd)
    lines += ["noise v(out) vz dec 10 1k 1g", "setplot previous",
              "wrdata obuf_noise.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_deck(placer, header, netlist, vdd):
    """Core with its bias, tz diodes as loads and the network on a 1e9 H choke, so that INN is
    open above a few hertz, as it is inside the closed amplifier. The servo is broken at the
    integrator except for the noise run."""
    lines = deck_head("posnull model: core (buffer, comparison pair, integrator)", header, netlist)
    lines += ["vdd vdd 0 {vdd}"] + supply(placer) + [""]
    lines += ["vinp inp_src 0 dc {vdd/2} ac 0", "rinp inp_src inp 1k noisy=0",
              "vout out 0 {vdd/2}", "vz z 0 {vdd/2}", "vsen sen 0 {vdd}",
              "vg10 g10 0 {vdd}", "vg50 g50 0 0",
              "* clip hold off", "vsh sh 0 0", "vsl sl 0 {vdd}", ""]
    lines.append(placer.line("xcore", nets={"INN": "inn", "DP": "dpc", "DN": "dnc", "SH": "sh", "SL": "sl"},
                             ports={"EP": "ep", "VC": "vc"}))
    lines += ["vmp dp dpc 0", "vmn dnc dn 0", placer.line("xtz"), ""]
    lines += ["lnet inn innx 1e9", "rdc innx innl 1"] + network(placer, "", "out", "innl", held=False)
    lines += ["iinj inn 0 dc 0 ac 0", ""]
    lines += ["* Servo broken at the integrator as in the servo bench, a second integrator loading the",
              "* pair's output. For the buffer's runs EP is held and VC left to its capacitor, as the",
              "* servo leaves them above its crossover.",
              "lbreak ep vc 1e9", "cinject vc inject 1e-18", "vinject inject 0 dc 0 ac 0", "chold ep 0 1u",
              cell_line(placer, "xload", "integ", {"VDD": "vdd", "VSS": "0", "VC": "ep", "VM": "vm",
                                                   "ICP": "vdd", "ICN": "0", "SEN": "sen",
                                                   "PB": "pb", "NB": "ibias"}), ""]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "let vos_v = v(inn) - v(inp)", "let idp_a = i(vmp)", "let idn_a = i(vmn)",
              "print vos_v idp_a idn_a", ""]
    lines += ["alter @vinp[acmag] = 1", "ac dec 20 1k 1g"]
    lines += complex_columns("b", "v(inn)/v(inp_src)") + complex_columns("fz", "i(vz)/v(inp_src)")
    lines += write_columns("core_gain.txt", ["b", "fz"])
    lines += ["", "* 1 A pulled out of INN", "alter @vinp[acmag] = 0", "alter @iinj[acmag] = 1",
              "ac dec 20 1k 1g"]
    lines += complex_columns("zinn", "-v(inn)") + complex_columns("sp", "i(vmp)")
    lines += complex_columns("sn", "i(vmn)") + complex_columns("kz", "i(vz)")
    lines += write_columns("core_inn.txt", ["zinn", "sp", "sn", "kz"])
    lines += ["", "* noise with the servo closed", "alter @iinj[acmag] = 0", "alter chold = 1e-18",
              "alter lbreak = 1e-9", "noise v(inn) vinp dec 10 1k 1g", "setplot previous",
              "wrdata core_noise.txt inoise_spectrum", ""]
    lines += ["alter lbreak = 1e9", "alter cinject = 1u", "alter @vinject[acmag] = 1", "ac dec 20 10 100meg"]
    lines += complex_columns("loop", "-v(ep)/v(vc)") + write_columns("core_servo.txt", ["loop"]) + [""]
    lines += ["* Raw offset, servo off. The network is lifted off INN, because its current would pull",
              "* INN back by Rinv over R1 parallel R2, which the closed amplifier does not.",
              "alter vsen dc = 0", "alter rdc = 1e12", "op", "let raw_v = v(inn) - v(inp)",
              "print raw_v", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tz_deck(placer, header, netlist, vdd, idp, idn, zq):
    """tz on the core's DC currents, Z held at zq. Copies: Z impedance with zcomp and the output
    buffer (t) and without zcomp (p), each mirror on its own with Z on a source (mp, mn), and the
    mirror offset and noise at equal input currents (q)."""
    mean = (idp + idn) / 2
    lines = deck_head("posnull model: transimpedance stage and compensation", header, netlist)
    lines += ["vdd vdd 0 {vdd}", "vg10 g10 0 {vdd}", "vg50 g50 0 0", ""]

    for copy, with_zcomp in (("_t", True), ("_p", False)):
        lines += supply(placer, copy)
        lines += [f"idp{copy} dp{copy} 0 {idp:.6e}", f"idn{copy} vdd dn{copy} {idn:.6e}",
                  placer.line("xtz", copy)]
        if with_zcomp:
            lines.append(placer.line("xzcomp", copy))
        lines += [placer.line("xobuf", copy), f"cload{copy} out{copy} 0 2p"]
        lines += network(placer, copy, f"out{copy}", f"inn{copy}")
        lines += [f"lz{copy} z{copy} zs{copy} 1e9", f"vzs{copy} zs{copy} 0 {zq:.6f}",
                  f"iz{copy} 0 z{copy} dc 0 ac 1", ""]

    lines += supply(placer, "_mp")
    lines += [f"idp_mp dp_mp 0 dc {idp:.6e} ac 1", f"idn_mp vdd dn_mp {idn:.6e}",
              placer.line("xtz", "_mp"), f"vz_mp z_mp 0 {zq:.6f}", ""]
    lines += supply(placer, "_mn")
    lines += [f"idp_mn dp_mn 0 {idp:.6e}", f"idn_mn vdd dn_mn dc {idn:.6e} ac 1",
              placer.line("xtz", "_mn"), f"vz_mn z_mn 0 {zq:.6f}", ""]
    lines += supply(placer, "_q")
    lines += [f"idp_q dp_q 0 dc {mean:.6e} ac 1", f"idn_q vdd dn_q {mean:.6e}", placer.line("xtz", "_q"),
              "rq z_q zs_q 1 noisy=0", f"vz_q zs_q 0 {zq:.6f}", ""]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "let dz_a = (v(z_q) - v(zs_q))/1", "print dz_a"]
    for gain in GAINS:
        lines += [""] + gain_pins(gain, vdd) + ["ac dec 20 1k 1g"]
        lines += complex_columns("zt", "v(z_t)") + complex_columns("zp", "v(z_p)")
        lines += complex_columns("kp", "i(vz_mp)") + complex_columns("kn", "i(vz_mn)")
        lines += write_columns(f"tz_g{gain}.txt", ["zt", "zp", "kp", "kn"])
    lines += ["", "noise v(z_q, zs_q) idp_q dec 10 1k 1g", "setplot previous",
              "wrdata tz_noise.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def defines(cells_text, cell):
    """Whether a netlist holds a subcircuit of that name."""
    return re.search(rf"^\.subckt\s+{re.escape(cell)}\s", cells_text, re.M | re.I) is not None


def amp_deck(header, netlist, vdd, whole=False):
    """The whole amplifier at gain 10, as the ac bench drives it: the netlist's own posnull where it
    has one (the whole amplifier extracted), else the top level over the netlist's blocks."""
    lines = deck_head("posnull model: whole amplifier at gain 10", header, netlist)
    lines += ([] if whole else [f".include {TOP}"]) + ["",
              "vdd vdd 0 {vdd}", "vinp inp_src 0 dc {vdd/2} ac 1", "rinp inp_src inp 1k",
              "vref ref_src 0 {vdd/2}", "rref ref_src ref 1", "ibias vdd ibias 20u",
              "rbias vdd ibias 10meg", "vsen sen 0 {vdd}", "vg10 g10 0 {vdd}", "vg50 g50 0 0",
              "cload out 0 2p", "xamp vdd 0 inp ref out ibias g10 g50 sen z_amp posnull", ""]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "ac dec 40 100 1g", "let g10_db = vdb(out)", "meas ac ref_db find g10_db at=1k",
              "let corner_db = ref_db - 3", "meas ac bw when g10_db=corner_db fall=last",
              "let sim_bw_hz = bw", "print sim_bw_hz", "wrdata amp_ac.txt g10_db", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# tables that each deck writes
OUTPUTS = {
    "obuf": [f"obuf_g{gain}.txt" for gain in GAINS] + ["obuf_noise.txt"],
    "core": ["core_gain.txt", "core_inn.txt", "core_noise.txt", "core_servo.txt"],
    "tz": [f"tz_g{gain}.txt" for gain in GAINS] + ["tz_noise.txt"],
    "amp": ["amp_ac.txt"],
}


# results

def read_figures(text, names):
    """The named 'name = number' lines of an ngspice log; every name must be there, once."""
    failure = FAILURE.search(text)
    if failure:
        raise BlockError(f"ngspice failed: {failure.group(0).strip()}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise BlockError(f"{name}: not a number: {value}")
        if name in found:
            raise BlockError(f"{name}: printed twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"missing from the log: {', '.join(missing)}")
    for name, value in found.items():
        if not np.isfinite(value):
            raise BlockError(f"{name}: {value}")
    return found


def read_table(path, columns):
    """A wrdata table with a header line: frequency and the named columns, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BlockError(f"{path.name}: empty")
    header, rows = lines[0], lines[1:]
    for name in columns:
        if name not in header:
            raise BlockError(f"{path.name}: no column {name}")
    if len(rows) < 2:
        raise BlockError(f"{path.name}: {len(rows)} rows")
    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header) or not all(NUMBER.match(word) for word in row):
            raise BlockError(f"{path.name}: line {number} garbled")
        values.append([float(word) for word in row])
    values = np.array(values)
    if not np.all(np.isfinite(values)):
        raise BlockError(f"{path.name}: not finite")
    frequency = values[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise BlockError(f"{path.name}: frequency does not rise")
    return frequency, {name: values[:, header.index(name)] for name in columns}


def read_complex(path, prefixes):
    """A wrdata table of real and imaginary columns, as complex arrays by prefix."""
    names = [f"{prefix}_{part}" for prefix in prefixes for part in ("re", "im")]
    frequency, columns = read_table(path, names)
    return frequency, {prefix: columns[f"{prefix}_re"] + 1j * columns[f"{prefix}_im"]
                       for prefix in prefixes}

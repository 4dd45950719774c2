#!/usr/bin/env python3
"""Prints the extracted capacitance of Z, INN and OUT in the whole amplifier against the blocks' own."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from add_wells import InputError, read_extracted, wiring_capacitance  # noqa: E402

# net of posnull, the leaf nets that are part of it, and the wiring allowed beyond them (fF)
BUDGETS = [
    ("Z", [("tz", "Z"), ("zcomp", "Z"), ("obuf", "Z")], 50.0),
    ("INN", [("core", "INN")], 100.0),
    ("OUT", [("gsw", "B"), ("gsw", "B")], 300.0),
]

# netlists with the isolbox wells as capacitors where the block has wells
NETLISTS = {"posnull": "posnull_wellcaps.spice", "core": "core_wellcaps.spice", "obuf": "obuf_wellcaps.spice"}


def capacitance(folder, block, net):
    path = Path(folder) / NETLISTS.get(block, f"{block}.spice")
    lines, _, nodes = read_extracted(path, block)
    if net.lower() not in nodes:
        raise InputError(f"no net {net} in {path}")
    return wiring_capacitance(lines, net) * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of the extracted netlists")
    args = parser.parse_args(argv)

    try:
        for net, parts, budget in BUDGETS:
            total = capacitance(args.folder, "posnull", net)
            own = sum(capacitance(args.folder, block, leaf_net) for block, leaf_net in parts)
            beyond = total - own
            verdict = "within" if beyond <= budget else "OVER"
            names = " + ".join(f"{block}.{leaf_net}" for block, leaf_net in parts)
            print(f"{net}: {total:.1f} fF extracted, {own:.1f} fF in {names}, {beyond:.1f} fF of wiring beyond, "
                  f"{verdict} the {budget:g} fF budget")
            print(f"wiring_{net.lower()}_ff = {beyond:.1f}")
    except InputError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

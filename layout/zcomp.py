# zcomp layout: klayout -zz -r layout/zcomp.py, writes build/gds/zcomp.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

ROWS = ["comp"]
ROW_HEIGHT = {"comp": 32.0}
PORTS = "Z G10 VSS VDD".split()

# MOS devices: x, y of the active corner from the row's base (um); nets are drain, gate, source
MOS = [
    # name     PCell     w    l     ng  nets          row     x     y
    ("MS10",   "nmosHV", 10,  0.45, 2,  "ZX G10 VSS", "comp", 5.0,  3.5),
    ("MPH10",  "pmosHV", 1,   0.45, 1,  "ZX G10 ZC",  "comp", 11.0, 3.5),
]

# rppd resistor, bottom and top terminal; Z at the foot keeps its stub short
RESISTORS = [
    # name  w  l   nets     row     x    y
    ("RZ",  1, 27, "Z ZC",  "comp", 1.0, 4.5),
]

# MIM capacitors, top plate and bottom plate. CZX takes the block's top right corner,
# so that it can grow up and to the right without meeting another shape.
CAPS = [
    # name   side  nets       row     x     y
    ("CZ",   8.9,  "ZC VSS",  "comp", 16.0, 6.0),
    ("CZX",  13,   "ZC ZX",   "comp", 28.0, 6.0),
]

ISOLBOXES = []

WELLS = [
    ("ptap", "VSS", ["MS10"]),
    ("nwell", "VDD", ["MPH10"]),
]


def draw(layout):
    block = rows.Block(layout, "zcomp", ROWS, ROW_HEIGHT, PORTS)
    block.draw(MOS, RESISTORS, CAPS, ISOLBOXES, WELLS)
    return block


if __name__ == "__main__":
    draw(rows.new_layout()).write()

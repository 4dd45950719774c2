# zpair layout: klayout -zz -r layout/zpair.py, writes build/gds/zpair.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

ROWS = ["pair"]
ROW_HEIGHT = {"pair": 40.0}
PORTS = "Z VSS".split()

MOS = []

# rppd resistor, bottom and top terminal
RESISTORS = [
    # name  w  l   nets     row     x    y
    ("RX",  1, 38, "Z ZX",  "pair", 1.0, 4.5),
]

# MIM capacitor, top plate and bottom plate
CAPS = [
    # name  side  nets      row     x    y
    ("CX",  15.2, "ZX VSS", "pair", 5.0, 6.0),
]

ISOLBOXES = []
WELLS = []


def substrate_tie(block):
    # The rppd body is the substrate and no MOS brings a ptap here, so we tie the substrate
    # to VSS in the free space under the capacitor's tabs.
    block.tap("ptap1", "VSS", "pair", "tie", 13.0, 19.0, block.base["pair"] + 0.8)


def draw(layout):
    block = rows.Block(layout, "zpair", ROWS, ROW_HEIGHT, PORTS)
    block.draw(MOS, RESISTORS, CAPS, ISOLBOXES, WELLS, custom=substrate_tie)
    return block


if __name__ == "__main__":
    draw(rows.new_layout()).write()

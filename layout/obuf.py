# posnull output buffer layout: klayout -zz -r layout/obuf.py, writes build/gds/obuf.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

ROWS = ["obuf"]
ROW_HEIGHT = {"obuf": 46.0}
PORTS = "VDD VSS Z OUT SH SL PB NB".split()

# MOS devices: x, y of the active corner from the row's base (um); nets are drain, gate, source
MOS = [
    # name    PCell     w     l    ng  nets           row     x      y
    # followers and output pair, Z gates next to the left edge
    ("MN6",   "nmosHV", 35,   0.5, 7,  "VDD Z D",     "obuf", 2.25,  4.5),
    ("MNL",   "nmosHV", 5,    0.5, 1,  "LS Z D",      "obuf", 10.0,  4.5),
    ("MP5",   "pmosHV", 90,   0.5, 9,  "VSS Z C",     "obuf", 18.1,  4.5),
    ("MPH",   "pmosHV", 10,   0.5, 1,  "HS Z C",      "obuf", 27.6,  4.5),
    ("MN7",   "nmosHV", 80,   0.5, 8,  "VDD C OUT",   "obuf", 35.7,  4.5),
    ("MP8",   "pmosHV", 200,  0.5, 20, "VSS D OUT",   "obuf", 50.0,  4.5),

    # level shifter sources and sinks above them
    ("MP5S",  "pmosHV", 216,  2,   24, "C PB VDD",    "obuf", 1.0,   21.5),
    ("MN6S",  "nmosHV", 56,   2,   6,  "D NB VSS",    "obuf", 1.0,   35.7),
    ("MNLB",  "nmosHV", 3.5,  2,   1,  "SL NB VSS",   "obuf", 17.0,  35.7),

    # clip sense: the long single fingers at the right, the high side over MP8
    ("MNHD",  "nmosHV", 20,   1,   1,  "HS HS VSS",   "obuf", 63.2,  21.5),
    ("MNHO",  "nmosHV", 20,   1,   1,  "SH HS VSS",   "obuf", 67.7,  21.5),
    ("MPLD",  "pmosHV", 40,   1,   1,  "LS LS VDD",   "obuf", 74.2,  4.5),
    ("MPLO",  "pmosHV", 40,   1,   1,  "SL LS VDD",   "obuf", 78.7,  4.5),
    ("MPHB",  "pmosHV", 10.8, 2,   1,  "SH PB VDD",   "obuf", 81.7,  4.5),
]

RESISTORS = []
CAPS = []

# isolated p-wells: schematic instance, the NMOS inside, its tie net; the ring goes to VDD
ISOLBOXES = [
    ("XD6", ["MN6", "MNL"], "D"),
    ("XD7", ["MN7"], "OUT"),
]

WELLS = [
    ("nwell", "C", ["MP5", "MPH"]),
    ("nwell", "OUT", ["MP8"]),
    ("nwell", "VDD", ["MP5S"]),
    ("ptap", "VSS", ["MN6S", "MNLB"]),
    ("ptap", "VSS", ["MNHD", "MNHO"]),
    ("nwell", "VDD", ["MPLD", "MPLO", "MPHB"]),
]

# The long single fingers are too far from the tier's strap for LU.a and LU.b, so each
# pair gets a tap of the full finger height between its two devices.
SIDE_TAPS = [
    # PCell    net    between
    ("ntap1", "VDD", "MPLD", "MPLO"),
    ("ptap1", "VSS", "MNHD", "MNHO"),
]


def side_taps(block):
    for kind, net, left, right in SIDE_TAPS:
        x, y, width, finger, row = block.devices[left]
        x0 = (x + width + block.devices[right][0]) / 2 - 0.5
        cell = block.place(kind, {"w": "1u", "l": f"{rows.snap(finger - 1.0)}u"}, x0, y + 0.5)
        pad = block.metal1_boxes(cell, x0, y + 0.5)[0]
        block.terminals(row, f"{left}tap", x0, x0 + 1.0, [(net, rows.Bar("m1", pad.left, pad.bottom, pad.right, pad.top))])


def gate_bridge(block):
    """Closes the gap under MN6S's strap: its finger (56/6 um) is off grid, and the PCell rounds it down (Gat.b)."""
    x, y, width, finger, row = block.devices["MN6S"]
    drawn = int(finger / 0.01) * 0.01
    block.rect("poly", x + 0.34, y + drawn + 0.15, x + width - 0.34, y + finger + 0.3)


def extras(block):
    side_taps(block)
    gate_bridge(block)


def draw(layout):
    block = rows.Block(layout, "obuf", ROWS, ROW_HEIGHT, PORTS)
    block.draw(MOS, RESISTORS, CAPS, ISOLBOXES, WELLS, custom=extras)
    return block


if __name__ == "__main__":
    draw(rows.new_layout()).write()

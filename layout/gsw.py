# gsw layout (gain switch): klayout -zz -r layout/gsw.py, writes build/gds/gsw.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

ROWS = ["gsw"]
ROW_HEIGHT = {"gsw": 15.0}
PORTS = "A B G VDD VSS".split()

# B (the OUT side) is drawn as the inner drain strips of MN and MP, which carry less junction than
# the outer source strips, and the two switches sit next to the B spine to keep its track short
MOS = [
    # name   PCell     w    l     ng  nets          row    x     y
    ("MN",   "nmosHV", 80,  0.45, 8,  "B G A",      "gsw", 1.0,  3.0),
    ("MP",   "pmosHV", 180, 0.4,  18, "B GB A",     "gsw", 12.0, 3.0),
    ("MIP",  "pmosHV", 4,   0.5,  1,  "GB G VDD",   "gsw", 27.5, 3.0),
    ("MIN",  "nmosHV", 2,   0.5,  1,  "GB G VSS",   "gsw", 33.0, 3.0),
]

RESISTORS = []
CAPS = []
ISOLBOXES = []

WELLS = [
    ("ptap", "VSS", ["MN"]),
    ("nwell", "VDD", ["MP", "MIP"]),
    ("ptap", "VSS", ["MIN"]),
]


def draw(layout):
    block = rows.Block(layout, "gsw", ROWS, ROW_HEIGHT, PORTS)
    block.draw(MOS, RESISTORS, CAPS, ISOLBOXES, WELLS)
    return block


if __name__ == "__main__":
    draw(rows.new_layout()).write()

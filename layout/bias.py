# posnull bias layout: klayout -zz -r layout/bias.py, writes build/gds/bias.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

ROWS = ["bias"]
ROW_HEIGHT = {"bias": 28.0}
PORTS = "VDD VSS NB PB PCAS NCAS VM".split()

# MOS devices: x, y of the active corner from the row's base (um); nets are drain, gate, source
MOS = [
    # name    PCell     w     l    ng  nets              row     x      y
    # NMOS mirror on NB, then the cascode and VM diodes
    ("MN0",   "nmosHV", 14,   2,   2,  "NB NB VSS",      "bias", 1.0,   3.0),
    ("MN1",   "nmosHV", 14,   2,   2,  "PB NB VSS",      "bias", 7.4,   3.0),
    ("MN3",   "nmosHV", 7,    2,   1,  "PCAS NB VSS",    "bias", 13.8,  3.0),
    ("MN2",   "nmosHV", 2.85, 0.5, 1,  "NCAS NCAS NR",   "bias", 18.0,  3.0),
    ("MN2B",  "nmosHV", 5.7,  3,   1,  "NR NR VSS",      "bias", 20.5,  3.0),
    ("MN4",   "nmosHV", 2,    4,   1,  "VM VM VSS",      "bias", 25.5,  3.0),

    # PMOS mirror on PB, then the PCAS diodes
    ("MP1",   "pmosHV", 54,   2,   6,  "PB PB VDD",      "bias", 1.0,   15.0),
    ("MP2",   "pmosHV", 27,   2,   3,  "NCAS PB VDD",    "bias", 17.0,  15.0),
    ("MP4",   "pmosHV", 27,   2,   3,  "VM PB VDD",      "bias", 25.9,  15.0),
    ("MP3",   "pmosHV", 5.7,  0.5, 1,  "PCAS PCAS PR",   "bias", 34.8,  15.0),
    ("MP3B",  "pmosHV", 11.4, 2,   1,  "PR PR VDD",      "bias", 37.4,  15.0),
]

RESISTORS = []
CAPS = []
ISOLBOXES = []

WELLS = [
    ("ptap", "VSS", ["MN0", "MN1", "MN3", "MN2", "MN2B", "MN4"]),
    ("nwell", "VDD", ["MP1", "MP2", "MP4", "MP3", "MP3B"]),
]


def draw(layout):
    block = rows.Block(layout, "bias", ROWS, ROW_HEIGHT, PORTS)
    block.draw(MOS, RESISTORS, CAPS, ISOLBOXES, WELLS)
    return block


if __name__ == "__main__":
    draw(rows.new_layout()).write()

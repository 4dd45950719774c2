# tz layout: klayout -zz -r layout/tz.py, writes build/gds/tz.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

ROWS = ["nmir", "cas", "pmir"]
ROW_HEIGHT = {"nmir": 28.5, "cas": 15.0, "pmir": 29.0}
PORTS = "VDD VSS DP DN Z PCAS NCAS".split()

# MOS devices: x, y of the active corner from the row's base (um); nets are drain, gate, source
MOS = [
    # name     PCell     w    l    ng  nets             row     x      y
    # NMOS mirror: common-centroid quad of MND and MNO in halves of ng=3, with dummies at the ends
    ("MNDM1",  "nmosHV", 10,  3,   1,  "VSS VSS VSS",   "nmir", 1.0,   3.0),
    ("MND.1",  "nmosHV", 30,  3,   3,  "DN DN VSS",     "nmir", 6.3,   3.0),
    ("MNO.1",  "nmosHV", 30,  3,   3,  "NZ DN VSS",     "nmir", 18.4,  3.0),
    ("MNDM2",  "nmosHV", 10,  3,   1,  "VSS VSS VSS",   "nmir", 30.5,  3.0),
    ("MNDM3",  "nmosHV", 10,  3,   1,  "VSS VSS VSS",   "nmir", 1.0,   16.6),
    ("MNO.2",  "nmosHV", 30,  3,   3,  "NZ DN VSS",     "nmir", 6.3,   16.6),
    ("MND.2",  "nmosHV", 30,  3,   3,  "DN DN VSS",     "nmir", 18.4,  16.6),
    ("MNDM4",  "nmosHV", 10,  3,   1,  "VSS VSS VSS",   "nmir", 30.5,  16.6),

    # cascodes next to the spines, so that Z stays one short track
    ("MNC",    "nmosHV", 30,  0.5, 3,  "Z NCAS NZ",     "cas",  1.0,   3.0),
    ("MPC",    "pmosHV", 60,  0.5, 6,  "Z PCAS PZ",     "cas",  9.0,   3.5),

    # PMOS mirror: common-centroid quad of MPD and MPO in halves of ng=6, with dummies at the ends
    ("MPDM1",  "pmosHV", 10,  2,   1,  "VDD VDD VDD",   "pmir", 1.0,   3.5),
    ("MPD.1",  "pmosHV", 60,  2,   6,  "DP DP VDD",     "pmir", 5.3,   3.5),
    ("MPO.1",  "pmosHV", 60,  2,   6,  "PZ DP VDD",     "pmir", 21.5,  3.5),
    ("MPDM2",  "pmosHV", 10,  2,   1,  "VDD VDD VDD",   "pmir", 37.7,  3.5),
    ("MPDM3",  "pmosHV", 10,  2,   1,  "VDD VDD VDD",   "pmir", 1.0,   17.0),
    ("MPO.2",  "pmosHV", 60,  2,   6,  "PZ DP VDD",     "pmir", 5.3,   17.0),
    ("MPD.2",  "pmosHV", 60,  2,   6,  "DP DP VDD",     "pmir", 21.5,  17.0),
    ("MPDM4",  "pmosHV", 10,  2,   1,  "VDD VDD VDD",   "pmir", 37.7,  17.0),
]

RESISTORS = []
CAPS = []
ISOLBOXES = []

WELLS = [
    ("ptap", "VSS", ["MNDM1", "MND.1", "MNO.1", "MNDM2", "MNDM3", "MNO.2", "MND.2", "MNDM4"]),
    ("ptap", "VSS", ["MNC"]),
    ("nwell", "VDD", ["MPC"]),
    ("nwell", "VDD", ["MPDM1", "MPD.1", "MPO.1", "MPDM2", "MPDM3", "MPO.2", "MPD.2", "MPDM4"]),
]


def draw(layout):
    block = rows.Block(layout, "tz", ROWS, ROW_HEIGHT, PORTS)
    block.draw(MOS, RESISTORS, CAPS, ISOLBOXES, WELLS)
    return block


if __name__ == "__main__":
    draw(rows.new_layout()).write()

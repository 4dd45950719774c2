# posnull core layout (ibuf, cmp, integ): klayout -zz -r layout/core.py, writes build/gds/core.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

ROWS = ["ibuf", "cmp", "integ"]
ROW_HEIGHT = {"ibuf": 18.0, "cmp": 45.0, "integ": 63.0}
PORTS = "VDD VSS INP INN DP DN VM SEN SH SL PB NB EP VC".split()

# MOS devices: x, y of the active corner from the row's base (um); nets are drain, gate, source
MOS = [
    # name     PCell     w     l    ng  nets             row      x      y
    ("MN1",    "nmosHV", 80,   1,   8,  "DP ICP INN",    "ibuf",  2.25,  4.5),
    ("MN4",    "nmosHV", 240,  1,   24, "VDD INP SB",    "ibuf",  21.65, 4.5),
    ("MP3",    "pmosHV", 220,  0.5, 22, "VSS INP SA",    "ibuf",  61.95, 4.5),
    ("MP2",    "pmosHV", 200,  1,   20, "DN ICN INN",    "ibuf",  87.2,  4.5),

    # comparison pair: common-centroid quad of MPA and MPB in halves of ng=4, with dummies at the ends
    ("MPD1",   "pmosHV", 10,   5,   1,  "T T T",         "cmp",   1.0,   3.5),
    ("MPA.1",  "pmosHV", 40,   5,   4,  "NA INP T",      "cmp",   8.3,   3.5),
    ("MPB.1",  "pmosHV", 40,   5,   4,  "EP INN T",      "cmp",   31.7,  3.5),
    ("MPD2",   "pmosHV", 10,   5,   1,  "T T T",         "cmp",   55.1,  3.5),
    ("MPD3",   "pmosHV", 10,   5,   1,  "T T T",         "cmp",   1.0,   17.0),
    ("MPB.2",  "pmosHV", 40,   5,   4,  "EP INN T",      "cmp",   8.3,   17.0),
    ("MPA.2",  "pmosHV", 40,   5,   4,  "NA INP T",      "cmp",   31.7,  17.0),
    ("MPD4",   "pmosHV", 10,   5,   1,  "T T T",         "cmp",   55.1,  17.0),
    ("MPT",    "pmosHV", 1.08, 2,   1,  "T PB VDD",      "cmp",   66.4,  3.5),
    ("MNA",    "nmosHV", 4,    60,  1,  "NA NA VSS",     "cmp",   1.0,   32.0),
    ("MNB",    "nmosHV", 4,    60,  1,  "EP NA VSS",     "cmp",   1.0,   39.6),

    # clip hold: replica pairs on their own tails, then the pull-downs and pull-ups onto EP
    ("MPA2",   "pmosHV", 20,   5,   2,  "NA2 INP T2",    "cmp",   74.5,  3.5),
    ("MPB2",   "pmosHV", 20,   5,   2,  "E2 INN T2",     "cmp",   86.8,  3.5),
    ("MPA3",   "pmosHV", 20,   5,   2,  "NA3 INN T3",    "cmp",   103.0, 3.5),
    ("MPB3",   "pmosHV", 20,   5,   2,  "E3 INP T3",     "cmp",   115.3, 3.5),
    ("MPT2",   "pmosHV", 1,    7.4, 1,  "T2 PB VDD",     "cmp",   74.5,  19.9),
    ("MPRL",   "pmosHV", 8,    4,   2,  "FL FL VDD",     "cmp",   83.8,  19.9),
    ("MPRLO",  "pmosHV", 8,    4,   2,  "EP FL SRL",     "cmp",   94.1,  19.9),
    ("MENL",   "pmosHV", 4,    0.5, 2,  "SRL SL GL",     "cmp",   104.4, 19.9),
    ("MGL",    "pmosHV", 4,    0.5, 2,  "GL SH VDD",     "cmp",   107.7, 19.9),
    ("MPT3",   "pmosHV", 1,    7.4, 1,  "T3 PB VDD",     "cmp",   111.0, 19.9),
    ("MENH",   "nmosHV", 2,    0.5, 2,  "SRH SH GH",     "cmp",   123.0, 19.9),
    ("MGH",    "nmosHV", 2,    0.5, 2,  "GH SL VSS",     "cmp",   126.3, 19.9),
    ("MNA2",   "nmosHV", 4,    20,  1,  "NA2 NA2 VSS",   "cmp",   65.2,  29.0),
    ("MNB2",   "nmosHV", 4,    20,  1,  "E2 NA2 VSS",    "cmp",   87.1,  29.0),
    ("MRH",    "nmosHV", 4,    4,   1,  "E2 E2 VSS",     "cmp",   109.0, 29.0),
    ("MRHO",   "nmosHV", 16,   4,   4,  "EP E2 SRH",     "cmp",   114.9, 29.0),
    ("MNA3",   "nmosHV", 4,    20,  1,  "NA3 NA3 VSS",   "cmp",   65.2,  36.6),
    ("MNB3",   "nmosHV", 4,    20,  1,  "E3 NA3 VSS",    "cmp",   87.1,  36.6),
    ("MRL",    "nmosHV", 4,    4,   1,  "E3 E3 VSS",     "cmp",   109.0, 36.6),
    ("MRLO",   "nmosHV", 16,   4,   4,  "FL E3 VSS",     "cmp",   114.9, 36.6),

    # integrator steering, fold and output mirrors, cascode biases
    ("MT",     "nmosHV", 140,  2,   14, "TL NB VSS",     "integ", 1.0,   3.0),
    ("MS1",    "nmosHV", 40,   1,   4,  "F1 VC TL",      "integ", 36.2,  3.0),
    ("MS2",    "nmosHV", 40,   1,   4,  "F2 VM TL",      "integ", 43.6,  3.0),
    ("MNPB",   "nmosHV", 14,   2,   2,  "PCA NB VSS",    "integ", 51.0,  3.0),
    ("MNCBB",  "nmosHV", 25,   0.5, 5,  "NCB NCB NRB",   "integ", 57.7,  3.0),
    ("MNG",    "nmosHV", 120,  1,   12, "G G VSS",       "integ", 1.0,   16.6),
    ("MNGO",   "nmosHV", 120,  1,   12, "XB G VSS",      "integ", 19.5,  16.6),
    ("MNCB",   "nmosHV", 200,  0.5, 20, "ICN NCB XB",    "integ", 38.0,  16.6),
    ("MIN",    "nmosHV", 1,    0.5, 1,  "SENB SEN VSS",  "integ", 58.5,  16.6),
    ("MSN",    "nmosHV", 2,    0.5, 1,  "VC SENB VM",    "integ", 61.0,  16.6),
    ("MPF1",   "pmosHV", 120,  1,   12, "F1 F1 VDD",     "integ", 1.0,   31.5),
    ("MPFO",   "pmosHV", 120,  1,   12, "YA F1 VDD",     "integ", 19.5,  31.5),
    ("MPCA",   "pmosHV", 240,  0.5, 24, "ICP PCA YA",    "integ", 38.0,  31.5),
    ("MPCB",   "pmosHV", 30,   0.5, 3,  "PCA PCA PRA",   "integ", 61.0,  31.5),
    ("MPF2",   "pmosHV", 120,  1,   12, "F2 F2 VDD",     "integ", 1.0,   45.0),
    ("MPF2O",  "pmosHV", 120,  1,   12, "G F2 VDD",      "integ", 19.5,  45.0),
    ("MPNB",   "pmosHV", 54,   2,   6,  "NCB PB VDD",    "integ", 38.0,  45.0),
    ("MIP",    "pmosHV", 2,    0.5, 1,  "SENB SEN VDD",  "integ", 54.2,  45.0),
    ("MSP",    "pmosHV", 4,    0.5, 1,  "VC SEN VM",     "integ", 56.6,  45.0),
]

# rppd resistors, bottom and top terminal; RD* are the level shifters' dummies
RESISTORS = [
    # name   w  l   nets        row      x      y
    ("RD1",  2, 9,  "VSS VSS",  "ibuf",  119.0, 4.5),
    ("RA",   2, 9,  "SA ICP",   "ibuf",  122.0, 4.5),
    ("RB",   2, 9,  "SB ICN",   "ibuf",  125.0, 4.5),
    ("RD2",  2, 9,  "VSS VSS",  "ibuf",  128.0, 4.5),
    ("RPA",  1, 32, "PRA VDD",  "integ", 67.5,  3.0),
    ("RNB",  1, 32, "VSS NRB",  "integ", 70.5,  3.0),
]

# MIM capacitor: top plate, bottom plate
CAP = ("XC", 55, "VC VM", "integ", 75.0, 6.0)

# isolated p-wells: schematic instance, the NMOS inside, its tie net; the ring goes to VDD
ISOLBOXES = [
    ("xibuf.XD1", ["MN1"], "INN"),
    ("xibuf.XD4", ["MN4"], "SB"),
]

# wells and ties: an nwell gets an ntap strip under each tier of its members,
# a ptap strip serves the substrate NMOS of a tier
WELLS = [
    ("nwell", "SA", ["MP3"]),
    ("nwell", "INN", ["MP2"]),
    ("nwell", "T", ["MPD1", "MPA.1", "MPB.1", "MPD2", "MPD3", "MPB.2", "MPA.2", "MPD4"]),
    ("nwell", "VDD", ["MPT"]),
    ("ptap", "VSS", ["MNA"]),
    ("ptap", "VSS", ["MNB"]),
    ("nwell", "T2", ["MPA2", "MPB2"]),
    ("nwell", "T3", ["MPA3", "MPB3"]),
    ("nwell", "VDD", ["MPT2", "MPRL", "MPRLO", "MENL", "MGL", "MPT3"]),
    ("ptap", "VSS", ["MENH", "MGH"]),
    ("ptap", "VSS", ["MNA2", "MNB2", "MRH", "MRHO"]),
    ("ptap", "VSS", ["MNA3", "MNB3", "MRL", "MRLO"]),
    ("ptap", "VSS", ["MT", "MS1", "MS2", "MNPB", "MNCBB"]),
    ("ptap", "VSS", ["MNG", "MNGO", "MNCB", "MIN", "MSN"]),
    ("nwell", "VDD", ["MPF1", "MPFO", "MPCA", "MPCB", "MPF2", "MPF2O", "MPNB", "MIP", "MSP"]),
]



def draw(layout):
    block = rows.Block(layout, "core", ROWS, ROW_HEIGHT, PORTS)
    block.draw(MOS, RESISTORS, [CAP], ISOLBOXES, WELLS)
    return block


if __name__ == "__main__":
    draw(rows.new_layout()).write()

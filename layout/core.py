# posnull core layout (ibuf, cmp, integ): klayout -zz -r layout/core.py, writes build/gds/core.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

import pya  # noqa: E402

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


# INN bus: the followers' sources go straight up to a TopMetal1 bus, which drops to a landing
# at the bottom edge for the assembly's strap
FOLLOWERS = ["MN1", "MP2"]
LANDING = (120.0, 132.0)
STRAP = 0.8
SPACE = 0.3
TM1_PIN, TM1_TEXT = (126, 2), (126, 25)


def cuts(block, layer, x0, y0, x1, y1, size=rows.VIA, space_x=0.22, space_y=0.3, margin=0.1):
    """As many cuts as fit in a box less margin; space_y keeps arrays over 3 x 3 legal (V1.b1 to V4.b1)."""
    x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
    if x1 - x0 < size or y1 - y0 < size:
        return
    columns = int((x1 - x0 - size) / (size + space_x) + 1e-6) + 1
    lines = int((y1 - y0 - size) / (size + space_y) + 1e-6) + 1
    for i in range(columns):
        for j in range(lines):
            x = rows.snap((x0 + x1) / 2 + (i - (columns - 1) / 2) * (size + space_x))
            y = rows.snap((y0 + y1) / 2 + (j - (lines - 1) / 2) * (size + space_y))
            block.square(layer, x, y, size)


def stub_spans(block, x0, y0, x1, y1):
    """x spans of the Metal3 stubs that cross the box, widened by SPACE."""
    box = pya.DBox(x0, y0, x1, y1).to_itype(block.layout.dbu)
    stubs = pya.Region(block.cell.begin_shapes_rec_touching(block.layers["m3"], box)) & pya.Region(box)
    edges = [stub.bbox().to_dtype(block.layout.dbu) for stub in stubs.merged().each()]
    return [(edge.left - SPACE, edge.right + SPACE) for edge in edges]


def follower_stack(block, name):
    """Source strips of one follower up to TopMetal1; returns the y span that the bus must cover."""
    x, y, _, finger, _ = block.devices[name]
    length, ng = next((device[3], device[4]) for device in MOS if device[0] == name)
    sources = [x + 0.15 + i * (length + 0.38) for i in range(0, ng + 1, 2)]
    middle, top = y + finger / 2, y + finger - 0.15
    halves = [(y, middle - 0.2 - SPACE), (middle + 0.2 + SPACE, top)]
    blocked = stub_spans(block, sources[0] - STRAP, y, sources[-1] + STRAP, top)

    # Via1 columns into Metal2 above and below the drain bar
    for strip in sources:
        for low, high in halves:
            block.rect("m1", strip - 0.145, low, strip + 0.145, high)
            block.rect("m2", strip - STRAP / 2, low, strip + STRAP / 2, high)
            cuts(block, "via1", strip - 0.2, low, strip + 0.2, high, space_y=0.22, margin=0.05)

    # Metal3 to Metal5 and TopVia1; a strip under the stubs reaches its neighbours through the source comb
    for strip in sources:
        left, right = strip - STRAP / 2, strip + STRAP / 2
        if any(left < end and start < right for start, end in blocked):
            continue
        for layer in ("m3", "m4", "m5"):
            block.rect(layer, left, y, right, top)
        for low, high in halves:
            cuts(block, "via2", left, low, right, high)
        for layer in ("via3", "via4"):
            cuts(block, layer, left, y, right, top)
        cuts(block, "topvia1", left, y, right, top, size=0.42, space_x=0.42, space_y=0.42)
    return y - 0.6, y + finger + 0.6


def inn_bus(block):
    edge = block.cell.dbbox()
    spans = [follower_stack(block, name) for name in FOLLOWERS]
    bottom, top = min(span[0] for span in spans), max(span[1] for span in spans)
    start = min(block.devices[name][0] for name in FOLLOWERS) - 0.5
    block.rect("tm1", start, bottom, edge.right, top)
    landing = (LANDING[0], edge.bottom, LANDING[1], bottom)
    block.rect("tm1", *landing)
    block.plates = {"INN": landing}

    # port on the landing instead of the spine's foot
    x, y, size = block.pins["INN"]
    foot = pya.DBox(x - size / 2, y - 0.1, x + size / 2, y + 0.1).to_itype(block.layout.dbu)
    for layer in ("m3pin", "m3text"):
        shapes = block.cell.shapes(block.layers[layer])
        for shape in list(shapes.each()):
            if (shape.is_text() and shape.text_string == "INN") or (shape.is_box() and shape.box == foot):
                shapes.erase(shape)
    pin, label = block.layout.layer(*TM1_PIN), block.layout.layer(*TM1_TEXT)
    block.cell.shapes(pin).insert(pya.DBox(*landing))
    center = pya.DTrans((landing[0] + landing[2]) / 2, (landing[1] + landing[3]) / 2)
    for layer in (pin, label):
        block.cell.shapes(layer).insert(pya.DText("INN", center))


def draw(layout):
    block = rows.Block(layout, "core", ROWS, ROW_HEIGHT, PORTS)
    block.draw(MOS, RESISTORS, [CAP], ISOLBOXES, WELLS)

    # The bus goes in once the rows are wired, because its Metal3 keeps clear of the stubs.
    inn_bus(block)
    return block


if __name__ == "__main__":
    draw(rows.new_layout()).write()

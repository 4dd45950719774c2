# posnull core layout (ibuf, cmp, integ): klayout -zz -r layout/core.py, writes build/gds/core.gds
import os

import pya

# Every row drops its terminals on Metal3 into the routing channel just below it. The channel holds one
# Metal4 track per net, and nets that leave the channel (or are ports) climb a Metal3 spine on the left.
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
    ("xibuf.XD1", "MN1", "INN"),
    ("xibuf.XD4", "MN4", "SB"),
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

# wiring rules (um)
STUB = 0.3            # Metal3 stub width
GRID = 0.6            # stub pitch, on a global grid
TRACK = 0.4           # Metal4 signal track
TRACK_PITCH = 0.8
POWER = 1.2           # Metal4 power track and Metal3 power spine
POWER_NETS = ["VSS", "VDD"]
VIA = 0.19

GDS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
       "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
       "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "tgo": (44, 0),
       "m3pin": (30, 2), "m3text": (30, 25)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
layers = {name: layout.layer(*number) for name, number in GDS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    top.shapes(layers[layer]).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"core.py: no PCell {pcell} in SG13_dev (is KLAYOUT_PATH set?)")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def metal1_boxes(cell, x, y):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*GDS["m1"])))
    return sorted((polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in region.merged().each()),
                  key=lambda box: (box.bottom, box.left))


class Bar:
    """A horizontal terminal wire that a stub lands on; it grows to reach the stub."""

    def __init__(self, layer, x0, y0, x1, y1):
        self.layer, self.x0, self.y0, self.x1, self.y1 = layer, x0, y0, x1, y1

    def reach(self, x):
        self.x0, self.x1 = min(self.x0, x - 0.2), max(self.x1, x + 0.2)

    def draw(self):
        rect(self.layer, self.x0, self.y0, self.x1, self.y1)


# terminal groups: (row, name, span x0, span x1, net, [bars])
groups = []
bars = []


def terminals(row, name, x0, x1, pairs):
    by_net = {}
    for net, bar in pairs:
        by_net.setdefault(net, []).append(bar)
        bars.append(bar)
    for net, net_bars in by_net.items():
        groups.append((row, name, x0, x1, net, net_bars))


def channel_nets(row):
    nets = set()
    for name, _, _, _, _, net_list, device_row, _, _ in MOS:
        if device_row == row:
            nets.update(net_list.split())
    for name, _, _, net_list, device_row, _, _ in RESISTORS:
        if device_row == row:
            nets.update(net_list.split())
    if CAP[3] == row:
        nets.update(CAP[2].split())
    rows = {device[0]: device[6] for device in MOS}
    nets.update(body for _, body, members in WELLS if rows[members[0]] == row)
    nets.update(net for _, member, body in ISOLBOXES if rows[member] == row for net in (body, "VDD"))
    return sorted(nets, key=lambda net: (net not in POWER_NETS, net))


# row bases from the channel heights
track_y = {}
base = {}
height = 0.0
for row in ROWS:
    nets = channel_nets(row)
    y = height + 1.0
    for net in reversed(nets):
        size = POWER if net in POWER_NETS else TRACK
        track_y[row, net] = y + size / 2
        y += size + (0.8 if net in POWER_NETS else TRACK_PITCH - TRACK)
    base[row] = y + 1.0
    height = base[row] + ROW_HEIGHT[row]


# MOS devices
devices = {}
for name, pcell, w, l, ng, nets, row, x, y in MOS:
    y = base[row] + y
    drain, gate, source = nets.split()
    finger = w / ng
    pitch = l + 0.38
    width = ng * pitch + 0.3
    place(pcell, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
    devices[name] = (x, y, width, finger, row)
    strips = [x + 0.07 + i * pitch for i in range(ng + 1)]

    # sources: strips run down into a Metal1 comb
    for strip in strips[0::2]:
        rect("m1", strip, y - 0.9, strip + 0.16, y)
    source_bar = Bar("m1", strips[0], y - 0.9, strips[0::2][-1] + 0.16, y - 0.5)

    # drains: Via1 on each strip under a Metal2 bar across the fingers
    for strip in strips[1::2]:
        square("via1", strip + 0.08, y + finger / 2, VIA)
        square("m1", strip + 0.08, y + finger / 2, 0.29)
    drain_bar = Bar("m2", strips[1] - 0.07, y + finger / 2 - 0.2, strips[1::2][-1] + 0.23, y + finger / 2 + 0.2)

    # gates: poly strap over the finger ends, contacted along its length
    left, right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
    rect("poly", left, y + finger + 0.18, right, y + finger + 0.54)
    count = int((right - left - 0.32) / 0.4) + 1
    start = (left + right) / 2 - (count - 1) * 0.2
    for i in range(count):
        square("cont", start + i * 0.4, y + finger + 0.36, 0.16)
    gate_bar = Bar("m1", left, y + finger + 0.2, right, y + finger + 0.52)

    terminals(row, name, x, x + width + GRID, [(drain, drain_bar), (gate, gate_bar), (source, source_bar)])


# resistors
for name, w, l, nets, row, x, y in RESISTORS:
    y = base[row] + y
    cell = place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y)
    pads = metal1_boxes(cell, x, y)
    terminals(row, name, x, x + w + GRID,
              [(net, Bar("m1", pad.left, pad.bottom, pad.right, pad.top)) for net, pad in zip(nets.split(), pads)])


# wells and ties
def tap(kind, net, row, name, x0, x1, y):
    cell = place(kind, {"w": f"{snap(x1 - x0)}u", "l": "1u"}, x0, y)
    pad = metal1_boxes(cell, x0, y)[0]
    terminals(row, name, x0, x1, [(net, Bar("m1", pad.left, pad.bottom, pad.right, pad.top))])


for index, (kind, body, members) in enumerate(WELLS):
    tiers = {}
    for member in members:
        tiers.setdefault(devices[member][1], []).append(devices[member])
    row = devices[members[0]][4]
    for y, tier in sorted(tiers.items()):
        x0 = min(device[0] for device in tier)
        x1 = max(device[0] + device[2] for device in tier) + GRID
        tap("ntap1" if kind == "nwell" else "ptap1", body, row, f"tie{index}_{y:g}", x0 - 0.5, x1 + 0.5, y - 2.3)

    # thick gate oxide over the group, gate straps included
    x0 = min(devices[member][0] for member in members)
    x1 = max(devices[member][0] + devices[member][2] for member in members) + GRID
    y0 = min(devices[member][1] for member in members)
    y1 = max(devices[member][1] + devices[member][3] for member in members)
    if kind == "nwell":
        rect("nwell", x0 - 1.2, y0 - 3.0, x1 + 1.2, y1 + 1.2)
        rect("tgo", x0 - 1.2, y0 - 3.0, x1 + 1.2, y1 + 1.2)
    else:
        rect("tgo", x0 - 1.0, y0 - 2.7, x1 + 1.0, y1 + 0.9)

# The isolbox's l and w are its outer size, and its p-well is 2.1 um smaller each way. The ring and
# its nBuLay stay out of the thick gate oxide (NW.e1).
drawn_wells = []
for instance, member, body in ISOLBOXES:
    x, y, width, finger, row = devices[member]
    x0, y0, x1, y1 = x - 0.9, y - 3.0, x + width + GRID + 0.9, y + finger + 1.3
    length, size = snap(x1 - x0 + 2.1), snap(y1 - y0 + 2.1)
    place("isolbox", {"l": f"{length}u", "w": f"{size}u", "cont_ring": "O"}, x0, y0)
    terminals(row, instance, x0, x1, [("VDD", Bar("m1", x0 - 0.4, y0 - 0.68, x1 + 0.4, y0 - 0.4))])
    tap("ptap1", body, row, instance + "tie", x, x + width + GRID, y - 2.3)
    rect("tgo", x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.4)
    drawn_wells.append(f"{instance} {length:g} {size:g}")


# capacitor: bottom plate out on a Metal5 tab, top plate on a TopMetal1 tab down to a Metal5 island
name, size, nets, row, x, y = CAP
y = base[row] + y
place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
top_net, bottom_net = nets.split()
rect("m5", x + 4.0, y - 2.6, x + 7.0, y - 0.6)
for dx in (4.8, 5.5, 6.2):
    square("via4", x + dx, y - 1.8, VIA)
rect("m4", x + 4.4, y - 2.2, x + 6.6, y - 1.4)
rect("tm1", x + 20.0, y - 5.0, x + 22.0, y + 1.0)
square("topvia1", x + 21.0, y - 4.2, 0.42)
rect("m5", x + 20.2, y - 5.0, x + 21.8, y - 3.4)
for dx in (20.6, 21.4):
    square("via4", x + dx, y - 4.2, VIA)
rect("m4", x + 20.2, y - 4.6, x + 21.8, y - 3.8)
terminals(row, name, x + 4.4, x + 6.6, [(bottom_net, Bar("m4", x + 4.4, y - 2.2, x + 6.6, y - 1.4))])
terminals(row, name + "top", x + 20.2, x + 21.8, [(top_net, Bar("m4", x + 20.2, y - 4.6, x + 21.8, y - 3.8))])


# stubs: one Metal3 drop per device and net, on a free grid place inside the device's span
taken = {row: set() for row in ROWS}
stubs = []
for row, name, x0, x1, net, net_bars in sorted(groups, key=lambda group: group[3] - group[2]):
    places = [k for k in range(int(x0 / GRID) - 1, int(x1 / GRID) + 1) if x0 - 1e-6 <= GRID * k + 0.3 <= x1 + 1e-6]
    free = [k for k in places if k not in taken[row]]
    if not free:
        raise RuntimeError(f"core.py: no free stub place for {name} {net} in row {row}")
    k = free[0]
    taken[row].add(k)
    x = GRID * k + 0.3
    for bar in net_bars:
        bar.reach(x)
        middle = (bar.y0 + bar.y1) / 2
        if bar.layer == "m1":
            square("via1", x, middle, VIA)
            rect("m2", x - 0.15, middle - 0.25, x + 0.15, middle + 0.25)
        if bar.layer in ("m1", "m2"):
            square("via2", x, middle, VIA)
        if bar.layer == "m4":
            square("via3", x, middle, VIA)
    upper = max((bar.y0 + bar.y1) / 2 for bar in net_bars)
    stubs.append((row, net, x, upper))

for bar in bars:
    bar.draw()


# channels: Metal4 tracks, with Metal3 spines on the left for nets that leave their channel
channels = {}
for row, net, x, upper in stubs:
    channels.setdefault((row, net), []).append(x)
    y = track_y[row, net]
    rect("m3", x - STUB / 2, y - 0.25, x + STUB / 2, upper + 0.25)
    square("via3", x, y, VIA)

rows_of = {}
for row, net in channels:
    rows_of.setdefault(net, []).append(row)
spined = sorted((net for net in rows_of if len(rows_of[net]) > 1 or net in PORTS),
                key=lambda net: (net not in POWER_NETS, net))
spine_x = {}
x = -1.0
for net in reversed(spined):
    size = POWER if net in POWER_NETS else STUB
    spine_x[net] = x - size / 2
    x -= size + (0.8 if net in POWER_NETS else GRID - STUB)

for (row, net), xs in channels.items():
    y = track_y[row, net]
    size = POWER if net in POWER_NETS else TRACK
    left = spine_x.get(net, min(xs))
    rect("m4", left - 0.25, y - size / 2, max(xs) + 0.25, y + size / 2)

for net, x in spine_x.items():
    ys = [track_y[row, net] for row in rows_of[net]]
    size = POWER if net in POWER_NETS else STUB
    rect("m3", x - size / 2, min(ys) - size / 2 - 0.1, x + size / 2, max(ys) + size / 2 + 0.1)
    for y in ys:
        square("via3", x, y, VIA)
    if net in PORTS:
        y = min(ys)
        rect("m3pin", x - size / 2, y - 0.1, x + size / 2, y + 0.1)
        top.shapes(layers["m3text"]).insert(pya.DText(net, pya.DTrans(x, y)))
        top.shapes(layers["m3pin"]).insert(pya.DText(net, pya.DTrans(x, y)))

missing = [net for net in PORTS if net not in spine_x]
if missing:
    raise RuntimeError(f"core.py: ports with no wire: {' '.join(missing)}")

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/core.gds")
with open("build/gds/core_isolbox.txt", "w") as wells:
    wells.write("# isolbox instances drawn by layout/core.py: schematic instance, l and w in um\n")
    wells.write("\n".join(drawn_wells) + "\n")
print(f"core.py: build/gds/core.gds, {top.dbbox().width():.1f} um x {top.dbbox().height():.1f} um")

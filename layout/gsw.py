# gsw layout (gain switch): klayout -zz -r layout/gsw.py, writes build/gds/gsw.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

ROWS = ["gsw"]
ROW_HEIGHT = {"gsw": 13.5}
PORTS = "G VDD VSS".split()

# A and B carry the feedback current. Each strip gets Via1 along its own net's half of the finger
# only (B the lower half, A the upper), under stacked plates from Metal2 to Metal5 that span both
# switches. TopMetal1 is split the other way, B on the left and A on the right, with TopVia1 where a
# plate crosses its own net's band. B is the inner strips, which carry less junction than the outer ones.
SWITCHES = [
    # name  PCell     w    l     ng  gate  x    y
    ("MN",  "nmosHV", 80,  0.45, 8,  "G",  0.5, 2.0),
    ("MP",  "pmosHV", 180, 0.4,  18, "GB", 9.6, 2.0),
]

# the GB inverter, drawn by the row engine
MOS = [
    # name   PCell     w  l    ng  nets         row    x     y
    ("MIP",  "pmosHV", 4, 0.5, 1,  "GB G VDD",  "gsw", 25.2, 3.0),
    ("MIN",  "nmosHV", 2, 0.5, 1,  "GB G VSS",  "gsw", 29.4, 3.0),
]

RESISTORS = []
CAPS = []
ISOLBOXES = []
WELLS = [("nwell", "VDD", ["MIP"]), ("ptap", "VSS", ["MIN"])]

SPLIT = 1.2           # gap between the A and B bands, wider than the rules ask, for less A to B capacitance
PLATE_FOOT = 0.15     # plates start above the finger ends, clear of the gate strap's stubs
CUT_PITCH = 0.41      # a single column of Via1
ARRAY_PITCH = 0.48    # Via2 to Via4 arrays, at V*.b1 spacing
TOP_CUT = 0.42
TOP_PITCH = 0.84
TOP_SPACE = 1.64      # TopMetal1 width and space, and the pin's side


def column(block, layer, x, y0, y1):
    """Vias up a strip, kept 0.05 um inside y0 and y1."""
    count = int((y1 - y0 - 0.1 - rows.VIA) / CUT_PITCH) + 1
    start = (y0 + y1) / 2 - (count - 1) * CUT_PITCH / 2
    for i in range(count):
        block.square(layer, rows.snap(x), rows.snap(start + i * CUT_PITCH), rows.VIA)


def array(block, layer, box, size, pitch):
    x0, y0, x1, y1 = box
    columns = int((x1 - x0 - size) / pitch) + 1
    lines = int((y1 - y0 - size) / pitch) + 1
    for i in range(columns):
        for j in range(lines):
            x = (x0 + x1) / 2 + (i - (columns - 1) / 2) * pitch
            y = (y0 + y1) / 2 + (j - (lines - 1) / 2) * pitch
            block.square(layer, rows.snap(x), rows.snap(y), size)


def switch(block, name, pcell, w, l, ng, gate, x, y):
    finger, pitch = w / ng, l + 0.38
    width = ng * pitch + 0.3
    block.place(pcell, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
    middle = y + finger / 2

    # Via1 up each strip's own half
    for i in range(ng + 1):
        strip = x + 0.15 + i * pitch
        y0, y1 = (y + PLATE_FOOT, middle - SPLIT / 2) if i % 2 else (middle + SPLIT / 2, y + finger)
        block.rect("m1", strip - 0.15, y0, strip + 0.15, y1)
        column(block, "via1", strip, y0, y1)

    # gate strap under the finger ends
    left, right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
    block.rect("poly", left, y - 0.54, right, y - 0.18)
    count = int((right - left - 0.32) / 0.4) + 1
    start = (left + right) / 2 - (count - 1) * 0.2
    for i in range(count):
        block.square("cont", rows.snap(start + i * 0.4), y - 0.36, 0.16)
    gate_bar = rows.Bar("m1", left, y - 0.52, right, y - 0.2)
    block.terminals("gsw", name, x, x + width + rows.GRID, [(gate, gate_bar)])

    # body tie below, MP's inside its nwell
    if pcell == "pmosHV":
        block.tap("ntap1", "VDD", "gsw", f"{name}tie", x - 0.5, x + width + 0.5, y - 1.8)
        block.rect("nwell", x - 1.2, y - 2.5, x + width + 1.2, y + finger + 1.0)
        block.rect("tgo", x - 1.2, y - 2.5, x + width + 1.2, y + finger + 1.0)
    else:
        block.tap("ptap1", "VSS", "gsw", f"{name}tie", x - 0.5, x + width + 0.3, y - 1.8)
        block.rect("tgo", x - 1.0, y - 2.2, x + width + 1.0, y + finger + 0.9)
    return x + width, y + finger


def transmission_gate(block):
    """Both switches, their bands from Metal2 to Metal5, and TopVia1 where TopMetal1 will be."""
    ends = []
    for name, pcell, w, l, ng, gate, x, y in SWITCHES:
        ends.append(switch(block, name, pcell, w, l, ng, gate, x, block.base["gsw"] + y))

    # MIP's nwell and MIN's tie sit closer than TGO.e allows between two thick oxide areas, so one covers both
    (pmos_x, _, _, _, _), (nmos_x, nmos_y, _, nmos_finger, _) = (block.devices[name] for name in ("MIP", "MIN"))
    block.rect("tgo", pmos_x, nmos_y - 2.7, nmos_x + 1.0, nmos_y + nmos_finger + 0.9)

    # B band below A band
    left, bottom = SWITCHES[0][6], block.base["gsw"] + SWITCHES[0][7]
    right, top = max(end[0] for end in ends), max(end[1] for end in ends)
    middle = (bottom + top) / 2
    block.halves = {"B": (left, bottom + PLATE_FOOT, right, middle - SPLIT / 2),
                    "A": (left, middle + SPLIT / 2, right, top)}
    block.split = (left + right) / 2
    for net, (x0, y0, x1, y1) in block.halves.items():
        for layer in ("m2", "m3", "m4", "m5"):
            block.rect(layer, x0, y0, x1, y1)
        for layer in ("via2", "via3", "via4"):
            array(block, layer, (x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05), rows.VIA, ARRAY_PITCH)
        if net == "B":
            vias = (x0 + 0.1, y0 + 0.1, block.split - TOP_SPACE / 2 - 0.42, y1 - 0.1)
        else:
            vias = (block.split + TOP_SPACE / 2 + 0.42, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        array(block, "topvia1", vias, TOP_CUT, TOP_PITCH)


def top_plates(block):
    """TopMetal1 from the split out to the cell's edges, A and B labelled at their middles."""
    edge = block.cell.dbbox()
    y0, y1 = block.halves["B"][1] - 0.35, block.halves["A"][3] + 0.35
    block.plates = {
        "B": (edge.left, y0, block.split - TOP_SPACE / 2, y1),
        "A": (block.split + TOP_SPACE / 2, y0, edge.right, y1),
    }
    for key, number in (("tm1pin", (126, 2)), ("tm1text", (126, 25))):
        block.layers[key] = block.layout.layer(*number)
    for net, box in block.plates.items():
        box = tuple(round(rows.snap(value), 3) for value in box)
        block.plates[net] = box
        block.rect("tm1", *box)
        x, y = rows.snap((box[0] + box[2]) / 2), rows.snap((box[1] + box[3]) / 2)
        block.square("tm1pin", x, y, TOP_SPACE)
        for layer in ("tm1text", "tm1pin"):
            block.cell.shapes(block.layers[layer]).insert(pya.DText(net, pya.DTrans(x, y)))


def draw(layout):
    block = rows.Block(layout, "gsw", ROWS, ROW_HEIGHT, PORTS)
    block.draw(MOS, RESISTORS, CAPS, ISOLBOXES, WELLS, custom=transmission_gate)
    top_plates(block)
    return block


if __name__ == "__main__":
    draw(rows.new_layout()).write()

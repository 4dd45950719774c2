# rnet layout (feedback network): klayout -zz -r layout/rnet.py, writes build/gds/rnet.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402
import stacks  # noqa: E402

PORTS = "REF INN T9 T49 OUT VSS".split()

# four rows of 25 units, the string starting top right and ending bottom right,
# a dummy column at each end, every unit upright
UNIT = {"w": "2u", "l": "7.5u", "b": 0}
UNITS = 100
PER_ROW = 25
ROW_COUNT = 4
COLUMN_PITCH = 3.0
ROW_PITCH = 10.0

# the PCell's Metal1 pads, from its origin
PADS = {"bottom": (0.02, -0.43, 1.98, -0.13), "top": (0.02, 7.63, 1.98, 7.93)}

# taps along the string, in units from REF
TAPS = {0: "REF", 1: "INN", 10: "T9", 50: "T49", UNITS: "OUT"}

# thin pins on the left edge: Metal3 from the edge, with Via3 and a Metal4 pad for a Metal4 stub
PIN_LEFT, PIN_RIGHT = -2.5, -0.6
PIN_X = -2.0
OUT_WIDTH = 0.8
POWER_WIDTH = 1.0

BOTTOM_TIE = -2.1
TOP_TIE = 40.0

# The feedback current leaves the string at REF, INN, T9 and T49, so each of them gets a plate with full
# via arrays. REF runs out to the right edge on Metal2 and Metal3 (the amplifier's REF pin is there),
# INN climbs to TopMetal1, T9 and T49 to TopMetal2. Boxes in um: (x0, y0, x1, y1).
RIGHT_EDGE = 82.5
REF_NECK = (75.02, 37.63, 76.98, 38.7)
REF_PLATE = (74.3, 38.7, RIGHT_EDGE, 43.5)
INN_FOOT = (72.02, 28.25, 76.98, 29.87)
INN_STACK = (72.02, 28.25, 76.98, 37.9)
T9_FOOT = (45.02, 37.63, 49.98, 39.4)
T9_STACK = (44.6, 30.5, 50.4, 43.5)
T49_FOOT = (74.3, 17.63, 77.7, 19.87)
T49_STACK = (72.02, 10.5, 77.7, 26.5)
TIE_END = 73.5


def node(position):
    return TAPS.get(position, f"S{position}")


def units():
    """(row, column, bottom net, top net) of every unit; row 0 is the top row."""
    placed = []
    for index in range(UNITS):
        row, step = divmod(index, PER_ROW)
        column = PER_ROW - step if row % 2 == 0 else 1 + step
        near, far = node(index), node(index + 1)
        placed.append((row, column, far, near) if step % 2 == 0 else (row, column, near, far))
    return placed


def origin(row, column):
    return column * COLUMN_PITCH, (ROW_COUNT - 1 - row) * ROW_PITCH


def pad(row, column, end):
    x, y = origin(row, column)
    left, bottom, right, top = PADS[end]
    return (x + left, y + bottom, x + right, y + top)


def span(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def label(block, net, layer, x, y):
    for kind in ("pin", "text"):
        block.cell.shapes(block.layers[layer + kind]).insert(pya.DText(net, pya.DTrans(x, y)))


def pin(block, net, x, y, width, strap=(0.0,)):
    """Metal2 from a Metal1 strap at (x, y), Via1 at the offsets in strap, out to the net's pin."""
    half = width / 2
    wide = width >= 0.8
    for dy in ([y - 0.25, y + 0.25] if wide and len(strap) < 3 else [y]):
        for dx in strap:
            block.square("via1", x + dx, dy, rows.VIA)
        for via_x in (-1.25, -0.8):
            block.square("via2", via_x, dy, rows.VIA)
        block.square("via3", PIN_X, dy, rows.VIA)
    block.rect("m2", -1.5, y - half, max(x + max(strap), -1.25) + 0.25, y + half)
    block.rect("m3", PIN_LEFT, y - half, PIN_RIGHT, y + half)
    block.rect("m4", PIN_LEFT, y - half, -1.5, y + half)

    block.rect("m3pin", PIN_LEFT, y - half, PIN_RIGHT, y + half)
    label(block, net, "m3", PIN_X, y)
    block.pins[net] = (PIN_X, y, width)


def draw(layout):
    block = rows.Block(layout, "rnet", [], {}, PORTS)
    last = PER_ROW + 1

    # units and dummies
    pads = {}
    for row, column, bottom, top in units():
        block.place("rppd", UNIT, *origin(row, column))
        pads.setdefault(bottom, []).append(pad(row, column, "bottom"))
        pads.setdefault(top, []).append(pad(row, column, "top"))
    for row in range(ROW_COUNT):
        for column in (0, last):
            block.place("rppd", UNIT, *origin(row, column))

    # serpentine straps, one Metal1 bar over the two pads of each inner node
    for boxes in pads.values():
        if len(boxes) == 2:
            block.rect("m1", *span(boxes))

    # substrate ties below and above the array, the upper one short of the REF plate; Metal1 over the
    # dummy columns joins them
    block.place("ptap1", {"w": f"{last * COLUMN_PITCH + 3.0:g}u", "l": "1u"}, -0.5, BOTTOM_TIE)
    block.place("ptap1", {"w": f"{TIE_END + 0.5:g}u", "l": "1u"}, -0.5, TOP_TIE)
    block.rect("m1", 0.02, BOTTOM_TIE + 0.03, 1.98, TOP_TIE + 0.97)
    x = last * COLUMN_PITCH
    block.rect("m1", x + 0.02, BOTTOM_TIE + 0.03, x + 1.98, pad(0, last, "top")[3])

    # thin pins on the left edge
    pin(block, "VSS", -0.1, BOTTOM_TIE + 0.5, POWER_WIDTH, strap=(0.0, 0.45))
    left, bottom, right, top = span(pads["OUT"])
    pin(block, "OUT", left + 0.3, (bottom + top) / 2, OUT_WIDTH, strap=(0.0, 0.45, 0.9, 1.35))

    # REF: the top pad of R1 widens into a plate that runs out to the right edge
    rect = block.rect
    rect("m1", *REF_NECK)
    stacks.stack(rect, "m1", "m3", *REF_PLATE)
    block.rect("m2pin", RIGHT_EDGE - 1.0, REF_PLATE[1], RIGHT_EDGE, REF_PLATE[3])
    label(block, "REF", "m2", RIGHT_EDGE - 0.5, (REF_PLATE[1] + REF_PLATE[3]) / 2)

    # INN, T9 and T49: a Metal1 plate on the strap, then plates up to TopMetal1 or TopMetal2
    block.plates = {"REF": REF_PLATE}
    for net, foot, box, top_metal in (("INN", INN_FOOT, INN_STACK, "tm1"), ("T9", T9_FOOT, T9_STACK, "tm2"),
                                      ("T49", T49_FOOT, T49_STACK, "tm2")):
        strap = span(pads[net])
        if not (foot[0] <= strap[0] + 1e-6 and strap[2] <= foot[2] + 1e-6 and foot[1] <= strap[3] and strap[1] <= foot[3]):
            raise RuntimeError(f"rnet.py: the {net} plate misses its strap {strap}")
        rect("m1", *foot)
        stacks.cuts(rect, "m1", *foot)
        stacks.stack(rect, "m2", top_metal, *box)
        rect(top_metal + "pin", *box)
        label(block, net, top_metal, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        block.plates[net] = box
    return block


if __name__ == "__main__":
    draw(rows.new_layout()).write()

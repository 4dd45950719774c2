# rnet layout (feedback network): klayout -zz -r layout/rnet.py, writes build/gds/rnet.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

PORTS = "REF INN T9 T49 OUT VSS".split()

# four rows of 25 units, the string starting top left and ending bottom left,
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

# pins: Metal3 from the left edge, with Via3 and a Metal4 pad at the pin point for a Metal4 stub
PIN_LEFT, PIN_RIGHT = -2.5, -0.6
PIN_X = -2.0
PIN_WIDTH = 0.4
POWER_WIDTH = 1.0

T9_TRACK = 39.1
BOTTOM_TIE = -2.1
TOP_TIE = 40.0


def node(position):
    return TAPS.get(position, f"S{position}")


def units():
    """(row, column, bottom net, top net) of every unit; row 0 is the top row."""
    placed = []
    for index in range(UNITS):
        row, step = divmod(index, PER_ROW)
        column = 1 + step if row % 2 == 0 else PER_ROW - step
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


def pin(block, net, x, y, width, strap=True):
    """Metal2 from a Metal1 strap at (x, y) out to the net's pin at the same height."""
    half = width / 2
    wide = width >= 0.8
    for dy in ([y - 0.25, y + 0.25] if wide else [y]):
        if strap:
            for dx in ((0.0, 0.45) if wide else (0.0,)):
                block.square("via1", x + dx, dy, rows.VIA)
        for via_x in (-1.25, -0.8):
            block.square("via2", via_x, dy, rows.VIA)
        block.square("via3", PIN_X, dy, rows.VIA)
    block.rect("m2", -1.5, y - half, max(x, -1.25) + (0.7 if wide else 0.25), y + half)
    block.rect("m3", PIN_LEFT, y - half, PIN_RIGHT, y + half)
    block.rect("m4", PIN_LEFT, y - half, -1.5, y + half)

    block.rect("m3pin", PIN_LEFT, y - half, PIN_RIGHT, y + half)
    for layer in ("m3text", "m3pin"):
        block.cell.shapes(block.layers[layer]).insert(pya.DText(net, pya.DTrans(PIN_X, y)))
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

    # substrate ties below and above the array, joined by Metal1 over the dummy columns
    right = last * COLUMN_PITCH + 2.5
    for y in (BOTTOM_TIE, TOP_TIE):
        block.place("ptap1", {"w": f"{right + 0.5:g}u", "l": "1u"}, -0.5, y)
    for column in (0, last):
        x = column * COLUMN_PITCH
        block.rect("m1", x + 0.02, BOTTOM_TIE + 0.03, x + 1.98, TOP_TIE + 0.97)

    # pins on the left edge
    pin(block, "VSS", -0.1, BOTTOM_TIE + 0.5, POWER_WIDTH)
    for net in ("REF", "INN", "T49", "OUT"):
        left, bottom, _, top = span(pads[net])
        pin(block, net, left + 0.4, (bottom + top) / 2, PIN_WIDTH)

    # T9 sits mid-row, so it climbs above the top pads to its own track
    left, bottom, right, top = span(pads["T9"])
    x, y = (left + right) / 2, (bottom + top) / 2
    block.square("via1", x, y, rows.VIA)
    block.rect("m2", x - 0.2, y - 0.15, x + 0.2, T9_TRACK + PIN_WIDTH / 2)
    pin(block, "T9", x, T9_TRACK, PIN_WIDTH, strap=False)
    return block


if __name__ == "__main__":
    draw(rows.new_layout()).write()

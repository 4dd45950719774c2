# posnull drawn whole: klayout -zz -r layout/posnull.py, writes build/gds/posnull.gds
#
# Two columns of blocks face one routing channel. The left column (rnet, core) is mirrored so that
# its pin spines face the channel, the right column keeps its spines on its left. Each net of the
# amplifier has one Metal3 trunk in the channel; the left column reaches its trunks on Metal4, the
# right column on Metal2, so that stubs from the two sides never meet. Pins leave the channel on
# Metal4 tracks below the blocks (or in a gap, for Z) to the block's edge.
#
# The nets that carry the feedback network's current stay out of the channel. rnet sits at the outer
# end of its column with R1 at the left edge, where REF leaves on Metal2 and Metal3. INN is a TopMetal1
# strap from rnet's R1/R2 node to the core's follower bus, T9 and T49 are TopMetal2 routes from rnet's
# taps to the switches' A plates, and each switch's B plate drops onto a wide OUT trunk. The OUT pin
# leaves that trunk below the switches, where no current flows, so it reads the trunk at the switch
# that is on.
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402
import stacks  # noqa: E402

import pya  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "spice/posnull.spice"
NETLISTS = {"core": "spice/core.spice", "rnet": "cells/rnet.spice"}

# columns from the bottom; each entry is an instance of spice/posnull.spice and the gap above it
LEFT = [("xrnet", 3.0), ("xcore", 3.0), ("xbias", 0.0)]
RIGHT = [("xg50", 3.0), ("xg10", 3.0), ("xobuf", 6.0), ("xtz", 3.0), ("xzcomp", 0.0)]
RIGHT_LIFT = 0.0       # right column's foot above the left column's
OUTER = ["xrnet"]      # left-column blocks set against the column's outer edge

# feedback nets drawn apart, and the switches with their tap
FEEDBACK = ["REF", "INN", "T9", "T49"]
SWITCHES = {"xg10": "T9", "xg50": "T49"}
ROUTE = 4.0            # TopMetal2 route width

# edge pins: net, edge, and the instance whose gap the exit track takes (None for the strip below)
EXITS = [
    ("VDD", "left", None), ("VSS", "left", None), ("IBIAS", "left", None),
    ("G10", "left", None), ("G50", "left", None), ("SEN", "left", None),
    ("INP", "right", None), ("OUT", "right", None),
    ("Z", "right", "xobuf"),
]

# trunks from left to right: SEN on the left and Z on the right, so that the stubs of the digital
# pins never cross Z
TRUNKS = ["SEN", "VSS", "VDD", "INP", "IBIAS", "VM", "VC", "PB", "SH", "SL", "DP", "DN",
          "PCAS", "NCAS", "G50", "G10", "OUT", "Z"]
DIGITAL = ["G10", "G50", "SEN"]
QUIET = ["Z", "INN"]

MARGIN = 2.0           # block to channel
TRUNK = 0.3
WIDE = {"OUT": 1.0}    # trunks that the switches' stacks land on
TRUNK_PITCH = 0.7
POWER_TRUNK = 2.0
EDGE = 4.0             # blocks to the substrate ring
RING = 1.0             # ptap ring width


def subckt_ports(path):
    text = open(os.path.join(ROOT, path)).read().replace("\n+", " ")
    return {words[1].lower(): words[2:] for words in (line.split() for line in text.splitlines())
            if words and words[0].lower() == ".subckt"}


def connections():
    """Instance to (leaf, {leaf port: net}) from the top netlist and the leaves' own."""
    ports = subckt_ports(TOP)
    found = {}
    for line in open(os.path.join(ROOT, TOP)).read().replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        leaf = words[-1].lower()
        path = NETLISTS.get(leaf, f"build/netlist/{leaf}.spice")
        leaf_ports = subckt_ports(path)[leaf]
        nets = words[1:-1]
        if len(nets) != len(leaf_ports):
            raise RuntimeError(f"posnull.py: {words[0]} has {len(nets)} nets for {len(leaf_ports)} ports of {leaf}")
        found[words[0]] = (leaf, dict(zip(leaf_ports, nets)))
    return found, ports["posnull"]


class Assembly:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("posnull")
        self.layers = {key: layout.layer(*number) for key, number in rows.GDS.items()}
        self.pins = {}
        self.wires = {}
        self.layer_wires = {}

    def wire(self, net, layer, x0, y0, x1, y1):
        """A wire of the top level, kept by net for the crossing check."""
        self.rect(layer, x0, y0, x1, y1)
        box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).to_itype(self.layout.dbu)
        self.wires.setdefault(net, pya.Region()).insert(box)
        self.layer_wires.setdefault((net, layer), pya.Region()).insert(box)

    def clear(self, net, layers, box):
        """Fails where a plate of net would touch another net's top-level wire on the same layer."""
        for layer in layers:
            for (other, other_layer), region in self.layer_wires.items():
                if other != net and other_layer == layer:
                    touching = region & pya.Region(box.enlarged(0.6, 0.6).to_itype(self.layout.dbu))
                    if not touching.is_empty():
                        raise RuntimeError(f"posnull.py: a {layer} plate of {net} at {box} meets {other}")

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(
            pya.DBox(rows.snap(min(x0, x1)), rows.snap(min(y0, y1)), rows.snap(max(x0, x1)), rows.snap(max(y0, y1))))

    def vias(self, layer, x0, y0, x1, y1):
        """Vias filling a box with 0.1 um of enclosure, at least one and at most three a side (V*.b1)."""
        size, pitch = 0.19, 0.45
        nx = min(3, max(1, int((x1 - x0 - 0.2 - size) / pitch) + 1))
        ny = min(3, max(1, int((y1 - y0 - 0.2 - size) / pitch) + 1))
        for i in range(nx):
            for j in range(ny):
                x = (x0 + x1) / 2 + (i - (nx - 1) / 2) * pitch
                y = (y0 + y1) / 2 + (j - (ny - 1) / 2) * pitch
                self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def width_of(net):
    return POWER_TRUNK if net in rows.POWER_NETS else WIDE.get(net, TRUNK)


def draw(layout):
    import bias, core, gsw, obuf, rnet, tz, zcomp  # noqa: E401

    modules = {"bias": bias, "core": core, "gsw": gsw, "obuf": obuf, "rnet": rnet, "tz": tz, "zcomp": zcomp}
    instances, top_ports = connections()
    blocks = {leaf: modules[leaf].draw(layout) for leaf in sorted({leaf for leaf, _ in instances.values()})}
    top = Assembly(layout)

    # channel width from the nets it carries
    nets = {net for _, ports in instances.values() for net in ports.values()} - set(FEEDBACK)
    if nets != set(TRUNKS):
        raise RuntimeError(f"posnull.py: trunk list and netlist differ in {' '.join(sorted(nets ^ set(TRUNKS)))}")
    trunk_x = {}
    x = 0.0
    for net in TRUNKS:
        x += width_of(net) / 2
        trunk_x[net] = x
        x += width_of(net) / 2 + (1.0 if net in rows.POWER_NETS else TRUNK_PITCH - TRUNK)
    channel_left, channel_right = -MARGIN, x + MARGIN

    # strip below the blocks for the exit tracks that take it
    strip = [net for net, _, gap in EXITS if gap is None]
    strip_y = {}
    y = EDGE + RING
    for net in reversed(strip):
        y += width_of(net) / 2 + 0.6
        strip_y[net] = y
        y += width_of(net) / 2
    foot = y + 2.0

    # place the columns
    placed = {}
    gap_y = {}
    outer = channel_left - max(blocks[instances[name][0]].cell.dbbox().width() for name, _ in LEFT)
    for column, mirrored, lift in ((LEFT, True, 0.0), (RIGHT, False, RIGHT_LIFT)):
        y = foot + lift
        for name, gap in column:
            block = blocks[instances[name][0]]
            box = block.cell.dbbox()
            if mirrored and name in OUTER:
                trans = pya.DTrans(pya.DTrans.M90, outer + box.right, y - box.bottom)
            elif mirrored:
                trans = pya.DTrans(pya.DTrans.M90, channel_left + box.left, y - box.bottom)
            else:
                trans = pya.DTrans(pya.DTrans.R0, channel_right - box.left, y - box.bottom)
            top.cell.insert(pya.DCellInstArray(block.cell.cell_index(), trans))
            placed[name] = (block, trans, mirrored)
            y += box.height()
            gap_y[name] = y + gap / 2
            y += gap

    # the comparison pair's row, for the crossing check
    block, trans, _ = placed["xcore"]
    bottom = block.base["cmp"]
    row = pya.DBox(block.cell.dbbox().left, bottom, block.cell.dbbox().right, bottom + block.row_height["cmp"])
    pair = pya.Region((trans * row).to_itype(layout.dbu))

    # stubs from each block's pins to the trunks
    reach = {}
    for name, (block, trans, mirrored) in placed.items():
        for port, net in instances[name][1].items():
            if net in FEEDBACK or (name in SWITCHES and port == "B"):
                continue
            if port not in block.pins:
                raise RuntimeError(f"posnull.py: {name} ({instances[name][0]}) has no pin {port}")
            px, py, size = block.pins[port]
            point = trans * pya.DPoint(px, py)
            tx = trunk_x[net]
            size = max(size, 0.3)
            if mirrored:
                top.wire(net, "m4", point.x - size / 2, point.y - size / 2, tx + width_of(net) / 2, point.y + size / 2)
                top.vias("via3", tx - width_of(net) / 2, point.y - size / 2, tx + width_of(net) / 2, point.y + size / 2)
            else:
                top.wire(net, "m2", tx - width_of(net) / 2, point.y - size / 2, point.x + size / 2, point.y + size / 2)
                top.vias("via2", tx - width_of(net) / 2, point.y - size / 2, tx + width_of(net) / 2, point.y + size / 2)
                top.vias("via2", point.x - size / 2, point.y - size / 2, point.x + size / 2, point.y + size / 2)
            reach.setdefault(net, []).append((point.y, size / 2))

    # flatten the blocks into posnull, less their own pins and labels
    top.cell.flatten(1, True)
    for layer in ("m3pin", "m3text", "m4pin", "m4text"):
        top.cell.shapes(top.layers[layer]).clear()
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        if info.datatype in (2, 25):
            top.cell.shapes(layer_index).clear()

    # exits to the edges
    box = top.cell.dbbox()
    ring_box = pya.DBox(box.left - EDGE - RING, 0.0, box.right + EDGE + RING, box.top + EDGE + RING)
    feedback(top, placed, trunk_x, reach, ring_box)
    for net, edge, gap in EXITS:
        y = strip_y[net] if gap is None else gap_y[gap]
        tx = trunk_x[net]
        size = width_of(net)
        end = ring_box.left if edge == "left" else ring_box.right
        inner = tx + size / 2 if edge == "left" else tx - size / 2
        top.wire(net, "m4", end, y - size / 2, inner, y + size / 2)
        top.vias("via3", tx - size / 2, y - size / 2, tx + size / 2, y + size / 2)
        reach[net].append((y, size / 2))
        pin_x = end + size if edge == "left" else end - size
        top.rect("m4pin", end, y - size / 2, pin_x, y + size / 2)
        for layer in ("m4text", "m4pin"):
            top.cell.shapes(top.layers[layer]).insert(pya.DText(net, pya.DTrans((end + pin_x) / 2, y)))
        top.pins[net] = (edge, round(y, 2), size)
    missing = [net for net in top_ports if net not in top.pins]
    if missing:
        raise RuntimeError(f"posnull.py: ports with no edge pin: {' '.join(missing)}")

    # substrate ring on VSS, joined at the VSS trunk's foot
    draw_ring(top, ring_box)
    tx = trunk_x["VSS"]
    y0 = ring_box.bottom + RING / 2
    top.vias("via1", tx - 0.8, y0 - 0.3, tx + 0.8, y0 + 0.3)
    top.rect("m2", tx - 1.0, y0 - 0.4, tx + 1.0, y0 + 0.4)
    top.vias("via2", tx - 0.8, y0 - 0.3, tx + 0.8, y0 + 0.3)
    reach["VSS"].append((y0, 0.4))

    # trunks
    for net, ends in reach.items():
        size = width_of(net)
        low = min(y - half for y, half in ends) - 0.05
        high = max(y + half for y, half in ends) + 0.05
        top.wire(net, "m3", trunk_x[net] - size / 2, low, trunk_x[net] + size / 2, high)

    # no wire of a digital pin crosses Z or INN, in any layer, or runs over the comparison pair
    quiet = pya.Region()
    for net in QUIET:
        quiet += top.wires[net]
    for net in DIGITAL:
        crossing = top.wires[net] & (quiet + pair)
        if not crossing.is_empty():
            where = crossing.bbox().to_dtype(layout.dbu)
            raise RuntimeError(f"posnull.py: a wire of {net} crosses Z, INN or the comparison pair at {where}")

    top.wells = []
    for name, (block, _, _) in placed.items():
        top.wells += [f"{name}.{line}" for line in getattr(block, "drawn_wells", [])]
    return top


def plate(placed, name, key):
    block, trans, _ = placed[name]
    if key not in getattr(block, "plates", {}):
        raise RuntimeError(f"posnull.py: {name} draws no {key} plate")
    return trans * pya.DBox(*block.plates[key])


def route(top, net, start, end):
    """TopMetal2 from a plate of rnet to a switch's A plate, level where they overlap, else along and then up."""
    low, high = max(start.bottom, end.bottom), min(start.top, end.top)
    if high - low >= ROUTE:
        middle = (low + high) / 2
        top.wire(net, "tm2", min(start.left, end.left), middle - ROUTE / 2, max(start.right, end.right), middle + ROUTE / 2)
        landing = pya.DBox(end.left, middle - ROUTE / 2, end.right, middle + ROUTE / 2)
    else:
        level = min(max(start.center().y, start.bottom + ROUTE / 2), start.top - ROUTE / 2)
        x = end.center().x
        top.wire(net, "tm2", min(start.left, x - ROUTE / 2), level - ROUTE / 2, max(start.right, x + ROUTE / 2),
                 level + ROUTE / 2)
        top.wire(net, "tm2", x - ROUTE / 2, min(level, end.center().y) - ROUTE / 2, x + ROUTE / 2,
                 max(level, end.center().y) + ROUTE / 2)
        landing = pya.DBox(x - ROUTE / 2, end.bottom, x + ROUTE / 2, end.top) & end
    stacks.cuts(top.rect, "tm1", landing.left, landing.bottom, landing.right, landing.top)


def feedback(top, placed, trunk_x, reach, ring_box):
    """REF, INN, T9 and T49 from rnet's plates, and the switches' B plates onto the OUT trunk."""

    # INN: rnet's TopMetal1 plate straight up to the core's follower bus
    low, high = plate(placed, "xrnet", "INN"), plate(placed, "xcore", "INN")
    left, right = max(low.left, high.left), min(low.right, high.right)
    if right - left < stacks.MINIMUM["tm1"]:
        raise RuntimeError(f"posnull.py: rnet's INN plate {low} is not under the core's {high}")
    top.wire("INN", "tm1", left, low.bottom, right, high.top)

    # taps to the switches
    for switch, tap in SWITCHES.items():
        route(top, tap, plate(placed, "xrnet", tap), plate(placed, switch, "A"))

    # B plates onto the OUT trunk; Via3 only over the trunk itself
    x, size = trunk_x["OUT"], width_of("OUT")
    for switch in SWITCHES:
        end = plate(placed, switch, "B")
        landing = pya.DBox(x - 1.0, end.bottom, x + 1.0, end.top)
        top.clear("OUT", ["m4", "m5", "tm1"], landing)
        for layer in ("m4", "m5"):
            top.wire("OUT", layer, landing.left, landing.bottom, landing.right, landing.top)
        top.wire("OUT", "tm1", landing.left, end.bottom, end.left + 2.0, end.top)
        stacks.cuts(top.rect, "m3", x - size / 2, end.bottom, x + size / 2, end.top)
        stacks.cuts(top.rect, "m4", landing.left, landing.bottom, landing.right, landing.top)
        stacks.cuts(top.rect, "m5", landing.left, landing.bottom, landing.right, landing.top)
        reach["OUT"].append((end.center().y, end.height() / 2))

    # REF: rnet's plate on Metal2 and Metal3 out to the left edge, where it is the pin
    ref = plate(placed, "xrnet", "REF")
    for layer in ("m2", "m3"):
        top.wire("REF", layer, ring_box.left, ref.bottom, ref.left + 1.0, ref.top)
    top.rect("m2pin", ring_box.left, ref.bottom, ring_box.left + 1.0, ref.top)
    for layer in ("m2text", "m2pin"):
        top.cell.shapes(top.layers[layer]).insert(pya.DText("REF", pya.DTrans(ring_box.left + 0.5, ref.center().y)))
    top.pins["REF"] = ("left", round(ref.center().y, 2), round(ref.height(), 2))


def draw_ring(top, box):
    """ptap strips on the four sides, with their Metal1 closed into one ring."""
    sides = [
        (box.left, box.bottom, box.right, box.bottom + RING),
        (box.left, box.top - RING, box.right, box.top),
        (box.left, box.bottom + RING + 0.5, box.left + RING, box.top - RING - 0.5),
        (box.right - RING, box.bottom + RING + 0.5, box.right, box.top - RING - 0.5),
    ]
    for x0, y0, x1, y1 in sides:
        params = {"w": f"{rows.snap(x1 - x0)}u", "l": f"{rows.snap(y1 - y0)}u"}
        cell = top.layout.create_cell("ptap1", "SG13_dev", params)
        top.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rows.snap(x0), rows.snap(y0))))
    top.rect("m1", box.left, box.bottom, box.right, box.bottom + RING)
    top.rect("m1", box.left, box.top - RING, box.right, box.top)
    top.rect("m1", box.left, box.bottom, box.left + RING, box.top)
    top.rect("m1", box.right - RING, box.bottom, box.right, box.top)


def write(top, folder="build/gds"):
    os.makedirs(folder, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell.cell_index())
    top.layout.write(f"{folder}/posnull.gds", options)
    with open(f"{folder}/posnull_isolbox.txt", "w") as wells:
        wells.write("# isolbox instances drawn by layout/posnull.py: schematic instance, l and w in um\n")
        wells.write("\n".join(top.wells) + "\n")
    with open(f"{folder}/posnull_pins.txt", "w") as pins:
        pins.write("# posnull pins drawn by layout/posnull.py: net, edge, y from the block's foot in um, width in um\n")
        foot = top.cell.dbbox().bottom
        for net, (edge, y, size) in sorted(top.pins.items(), key=lambda item: (item[1][0], item[1][1])):
            pins.write(f"{net} {edge} {y - foot:.2f} {size:g}\n")
    box = top.cell.dbbox()
    print(f"posnull.py: {folder}/posnull.gds, {box.width():.1f} um x {box.height():.1f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    write(draw(rows.new_layout()))

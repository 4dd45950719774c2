# Row placement and channel wiring shared by the block scripts (run inside klayout -zz)
#
# A block is a stack of rows. Every device drops its terminals on Metal3 into the routing channel
# just below its row, which holds one Metal4 track per net. Nets that leave their channel, and ports,
# climb a Metal3 spine on the block's left; a port is labelled at the foot of its spine.
import os

import pya

STUB = 0.3            # Metal3 stub width
GRID = 0.6            # stub pitch, on a global grid
TRACK = 0.4           # Metal4 signal track
TRACK_PITCH = 0.8
POWER = 1.2           # Metal4 power track and Metal3 power spine
POWER_NETS = ["VSS", "VDD"]
VIA = 0.19

GDS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
       "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
       "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0), "nwell": (31, 0), "tgo": (44, 0),
       "m2pin": (10, 2), "m2text": (10, 25), "m3pin": (30, 2), "m3text": (30, 25), "m4pin": (50, 2), "m4text": (50, 25),
       "tm1pin": (126, 2), "tm1text": (126, 25), "tm2pin": (134, 2), "tm2text": (134, 25),
       "extblock": (111, 0)}


def snap(value):
    return round(value / 0.005) * 0.005


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout


class Bar:
    """A horizontal terminal wire that a stub lands on; it grows to reach the stub."""

    def __init__(self, layer, x0, y0, x1, y1):
        self.layer, self.x0, self.y0, self.x1, self.y1 = layer, x0, y0, x1, y1

    def reach(self, x):
        self.x0, self.x1 = min(self.x0, x - 0.2), max(self.x1, x + 0.2)


class Block:
    """One drawn block: devices in rows, stubs, channels and spines, in its own cell of layout.

    Tables, each entry a tuple, x and y from the row's base in um:
      mos        (name, pcell, w, l, ng, "drain gate source", row, x, y)
      resistors  (name, w, l, "bottom top", row, x, y), rppd with b = 0
      caps       (name, side, "top bottom", row, x, y), square cmim
      isolboxes  (schematic instance, [NMOS inside], tie net); the ring goes to VDD
      wells      (kind, body net, [members]); kind nwell or ptap
    """

    def __init__(self, layout, name, rows, row_height, ports):
        self.layout, self.name, self.rows, self.row_height, self.ports = layout, name, rows, row_height, ports
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*number) for key, number in GDS.items()}
        self.groups = []
        self.bars = []
        self.devices = {}
        self.extra_nets = {row: set() for row in rows}
        self.drawn_wells = []
        self.pins = {}

    # shapes and PCells
    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, params, x, y):
        cell = self.layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"{self.name}: no PCell {pcell} in SG13_dev (is KLAYOUT_PATH set?)")
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        return cell

    def metal1_boxes(self, cell, x, y):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*GDS["m1"])))
        return sorted((polygon.bbox().to_dtype(self.layout.dbu).moved(x, y) for polygon in region.merged().each()),
                      key=lambda box: (box.bottom, box.left))

    def terminals(self, row, name, x0, x1, pairs):
        """Bars of one device or strap that share a span for their stubs; one stub per net."""
        by_net = {}
        for net, bar in pairs:
            by_net.setdefault(net, []).append(bar)
            self.bars.append(bar)
        for net, net_bars in by_net.items():
            self.groups.append((row, name, x0, x1, net, net_bars))

    def channel_nets(self, row):
        nets = set(self.extra_nets[row])
        for _, _, _, _, _, net_list, device_row, _, _ in self.mos:
            if device_row == row:
                nets.update(net_list.split())
        for _, _, _, net_list, device_row, _, _ in self.resistors:
            if device_row == row:
                nets.update(net_list.split())
        for _, _, net_list, device_row, _, _ in self.caps:
            if device_row == row:
                nets.update(net_list.split())
        rows = {device[0]: device[6] for device in self.mos}
        nets.update(body for _, body, members in self.wells if rows[members[0]] == row)
        nets.update(net for _, members, body in self.isolboxes if rows[members[0]] == row for net in (body, "VDD"))
        return sorted(nets, key=lambda net: (net not in POWER_NETS, net))

    # the whole block
    def draw(self, mos=(), resistors=(), caps=(), isolboxes=(), wells=(), extra_nets=None, custom=None):
        """Draws every table; custom(block) may add its own shapes and terminals once the rows are placed."""
        self.mos, self.resistors, self.caps = list(mos), list(resistors), list(caps)
        self.isolboxes, self.wells = list(isolboxes), list(wells)
        for row, nets in (extra_nets or {}).items():
            self.extra_nets[row].update(nets)
        self.place_rows()
        self.draw_mos()
        self.draw_resistors()
        self.draw_wells()
        self.draw_isolboxes()
        self.draw_caps()
        if custom:
            custom(self)
        self.wire()
        return self.cell

    def place_rows(self):
        self.track_y = {}
        self.base = {}
        height = 0.0
        for row in self.rows:
            nets = self.channel_nets(row)
            y = height + 1.0
            for net in reversed(nets):
                size = POWER if net in POWER_NETS else TRACK
                self.track_y[row, net] = y + size / 2
                y += size + (0.8 if net in POWER_NETS else TRACK_PITCH - TRACK)
            self.base[row] = y + 1.0
            height = self.base[row] + self.row_height[row]

    def draw_mos(self):
        for name, pcell, w, l, ng, nets, row, x, y in self.mos:
            y = self.base[row] + y
            drain, gate, source = nets.split()
            finger = w / ng
            pitch = l + 0.38
            width = ng * pitch + 0.3
            self.place(pcell, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
            self.devices[name] = (x, y, width, finger, row)
            strips = [x + 0.07 + i * pitch for i in range(ng + 1)]

            # sources: strips run down into a Metal1 comb
            for strip in strips[0::2]:
                self.rect("m1", strip, y - 0.9, strip + 0.16, y)
            source_bar = Bar("m1", strips[0], y - 0.9, strips[0::2][-1] + 0.16, y - 0.5)

            # drains: Via1 on each strip under a Metal2 bar across the fingers
            for strip in strips[1::2]:
                self.square("via1", strip + 0.08, y + finger / 2, VIA)
                self.square("m1", strip + 0.08, y + finger / 2, 0.29)
            drain_bar = Bar("m2", strips[1] - 0.07, y + finger / 2 - 0.2, strips[1::2][-1] + 0.23, y + finger / 2 + 0.2)

            # gates: poly strap over the finger ends, contacted along its length
            left, right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
            self.rect("poly", left, y + finger + 0.18, right, y + finger + 0.54)
            count = int((right - left - 0.32) / 0.4) + 1
            start = (left + right) / 2 - (count - 1) * 0.2
            for i in range(count):
                self.square("cont", start + i * 0.4, y + finger + 0.36, 0.16)
            gate_bar = Bar("m1", left, y + finger + 0.2, right, y + finger + 0.52)

            self.terminals(row, name, x, x + width + GRID, [(drain, drain_bar), (gate, gate_bar), (source, source_bar)])

    def draw_resistors(self):
        for name, w, l, nets, row, x, y in self.resistors:
            y = self.base[row] + y
            cell = self.place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y)
            pads = self.metal1_boxes(cell, x, y)
            self.terminals(row, name, x, x + w + GRID,
                           [(net, Bar("m1", pad.left, pad.bottom, pad.right, pad.top)) for net, pad in zip(nets.split(), pads)])

    def tap(self, kind, net, row, name, x0, x1, y):
        cell = self.place(kind, {"w": f"{snap(x1 - x0)}u", "l": "1u"}, x0, y)
        pad = self.metal1_boxes(cell, x0, y)[0]
        self.terminals(row, name, x0, x1, [(net, Bar("m1", pad.left, pad.bottom, pad.right, pad.top))])

    def draw_wells(self):
        """An nwell gets an ntap strip under each tier of its members, a ptap strip serves the substrate NMOS of a tier."""
        devices = self.devices
        for index, (kind, body, members) in enumerate(self.wells):
            tiers = {}
            for member in members:
                tiers.setdefault(devices[member][1], []).append(devices[member])
            row = devices[members[0]][4]
            for y, tier in sorted(tiers.items()):
                x0 = min(device[0] for device in tier)
                x1 = max(device[0] + device[2] for device in tier) + GRID
                self.tap("ntap1" if kind == "nwell" else "ptap1", body, row, f"tie{index}_{y:g}", x0 - 0.5, x1 + 0.5, y - 2.3)

            # thick gate oxide over the group, gate straps included
            x0 = min(devices[member][0] for member in members)
            x1 = max(devices[member][0] + devices[member][2] for member in members) + GRID
            y0 = min(devices[member][1] for member in members)
            y1 = max(devices[member][1] + devices[member][3] for member in members)
            if kind == "nwell":
                self.rect("nwell", x0 - 1.2, y0 - 3.0, x1 + 1.2, y1 + 1.2)
                self.rect("tgo", x0 - 1.2, y0 - 3.0, x1 + 1.2, y1 + 1.2)
            else:
                self.rect("tgo", x0 - 1.0, y0 - 2.7, x1 + 1.0, y1 + 0.9)

    def draw_isolboxes(self):
        """The isolbox's l and w are its outer size, and its p-well is 2.1 um smaller each way.

        Members share one tier. The ring and its nBuLay stay out of the thick gate oxide (NW.e1)."""
        for instance, members, body in self.isolboxes:
            boxes = [self.devices[member] for member in members]
            x = min(box[0] for box in boxes)
            y = boxes[0][1]
            right = max(box[0] + box[2] for box in boxes)
            finger = max(box[3] for box in boxes)
            row = boxes[0][4]
            x0, y0, x1, y1 = x - 0.9, y - 3.0, right + GRID + 0.9, y + finger + 1.3
            length, size = snap(x1 - x0 + 2.1), snap(y1 - y0 + 2.1)
            self.place("isolbox", {"l": f"{length}u", "w": f"{size}u", "cont_ring": "O"}, x0, y0)
            self.terminals(row, instance, x0, x1, [("VDD", Bar("m1", x0 - 0.4, y0 - 0.68, x1 + 0.4, y0 - 0.4))])
            self.tap("ptap1", body, row, instance + "tie", x, right + GRID, y - 2.3)
            self.rect("tgo", x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.4)
            self.drawn_wells.append(f"{instance} {length:g} {size:g}")

    def draw_caps(self):
        """Bottom plate out on a Metal5 tab, top plate on a TopMetal1 tab down to a Metal5 island.

        The top tab sits 20 um in from the left edge, or 3 um in from the right edge of a square under 23 um."""
        for name, size, nets, row, x, y in self.caps:
            y = self.base[row] + y
            self.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
            top_net, bottom_net = nets.split()
            self.rect("m5", x + 4.0, y - 2.6, x + 7.0, y - 0.6)
            for dx in (4.8, 5.5, 6.2):
                self.square("via4", x + dx, y - 1.8, VIA)
            self.rect("m4", x + 4.4, y - 2.2, x + 6.6, y - 1.4)

            tab = x + min(20.0, size - 3.0)
            self.rect("tm1", tab, y - 5.0, tab + 2.0, y + 1.0)
            self.square("topvia1", tab + 1.0, y - 4.2, 0.42)
            self.rect("m5", tab + 0.2, y - 5.0, tab + 1.8, y - 3.4)
            for dx in (0.6, 1.4):
                self.square("via4", tab + dx, y - 4.2, VIA)
            self.rect("m4", tab + 0.2, y - 4.6, tab + 1.8, y - 3.8)
            self.terminals(row, name, x + 4.4, x + 6.6, [(bottom_net, Bar("m4", x + 4.4, y - 2.2, x + 6.6, y - 1.4))])
            self.terminals(row, name + "top", tab + 0.2, tab + 1.8, [(top_net, Bar("m4", tab + 0.2, y - 4.6, tab + 1.8, y - 3.8))])

    def wire(self):
        # stubs: one Metal3 drop per device and net, on a free grid place inside the device's span
        taken = {row: set() for row in self.rows}
        stubs = []
        for row, name, x0, x1, net, net_bars in sorted(self.groups, key=lambda group: group[3] - group[2]):
            places = [k for k in range(int(x0 / GRID) - 1, int(x1 / GRID) + 1) if x0 - 1e-6 <= GRID * k + 0.3 <= x1 + 1e-6]
            free = [k for k in places if k not in taken[row]]
            if not free:
                raise RuntimeError(f"{self.name}: no free stub place for {name} {net} in row {row}")
            k = free[0]
            taken[row].add(k)
            x = GRID * k + 0.3
            for bar in net_bars:
                bar.reach(x)
                middle = (bar.y0 + bar.y1) / 2
                if bar.layer == "m1":
                    self.square("via1", x, middle, VIA)
                    self.rect("m2", x - 0.15, middle - 0.25, x + 0.15, middle + 0.25)
                if bar.layer in ("m1", "m2"):
                    self.square("via2", x, middle, VIA)
                if bar.layer == "m4":
                    self.square("via3", x, middle, VIA)
            upper = max((bar.y0 + bar.y1) / 2 for bar in net_bars)
            stubs.append((row, net, x, upper))

        for bar in self.bars:
            self.rect(bar.layer, bar.x0, bar.y0, bar.x1, bar.y1)

        # channels: Metal4 tracks, with Metal3 spines on the left for nets that leave their channel
        channels = {}
        for row, net, x, upper in stubs:
            channels.setdefault((row, net), []).append(x)
            y = self.track_y[row, net]
            self.rect("m3", x - STUB / 2, y - 0.25, x + STUB / 2, upper + 0.25)
            self.square("via3", x, y, VIA)

        rows_of = {}
        for row, net in channels:
            rows_of.setdefault(net, []).append(row)
        spined = sorted((net for net in rows_of if len(rows_of[net]) > 1 or net in self.ports),
                        key=lambda net: (net not in POWER_NETS, net))
        spine_x = {}
        x = -1.0
        for net in reversed(spined):
            size = POWER if net in POWER_NETS else STUB
            spine_x[net] = x - size / 2
            x -= size + (0.8 if net in POWER_NETS else GRID - STUB)

        for (row, net), xs in channels.items():
            y = self.track_y[row, net]
            size = POWER if net in POWER_NETS else TRACK
            left = spine_x.get(net, min(xs))
            self.rect("m4", left - 0.25, y - size / 2, max(xs) + 0.25, y + size / 2)

        for net, x in spine_x.items():
            ys = [self.track_y[row, net] for row in rows_of[net]]
            size = POWER if net in POWER_NETS else STUB
            self.rect("m3", x - size / 2, min(ys) - size / 2 - 0.1, x + size / 2, max(ys) + size / 2 + 0.1)
            for y in ys:
                self.square("via3", x, y, VIA)
            if net in self.ports:
                y = min(ys)
                self.pins[net] = (x, y, size)
                self.rect("m3pin", x - size / 2, y - 0.1, x + size / 2, y + 0.1)
                self.cell.shapes(self.layers["m3text"]).insert(pya.DText(net, pya.DTrans(x, y)))
                self.cell.shapes(self.layers["m3pin"]).insert(pya.DText(net, pya.DTrans(x, y)))

        missing = [net for net in self.ports if net not in spine_x]
        if missing:
            raise RuntimeError(f"{self.name}: ports with no wire: {' '.join(missing)}")

    def write(self, folder="build/gds"):
        """Writes the block alone, with its drawn isolbox list where it has wells."""
        os.makedirs(folder, exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.select_cell(self.cell.cell_index())
        self.layout.write(f"{folder}/{self.name}.gds", options)
        if self.drawn_wells:
            with open(f"{folder}/{self.name}_isolbox.txt", "w") as wells:
                wells.write(f"# isolbox instances drawn by layout/{self.name}.py: schematic instance, l and w in um\n")
                wells.write("\n".join(self.drawn_wells) + "\n")
        box = self.cell.dbbox()
        print(f"{self.name}.py: {folder}/{self.name}.gds, {box.width():.1f} um x {box.height():.1f} um")

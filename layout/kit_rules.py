#!/usr/bin/env python3
"""Measures two IHP SG13G2 layout rules on a GDS (LU.b and the wide-metal spacing rules) with our own geometry."""
import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

# Kit's DRC rule decks, as read for these checks:
#   7.2 Latch-up, LU.b: max. space from any portion of N+Activ inside PWell to a pSD-PWell tie.
#   5.16 Metal1, M1.e and M1.f; 5.17 Metaln, M2.e to M5.e and M2.f to M5.f; 5.25 TopMetal2, TM2.bR.
# Rule values come from the deck's default rule table, layer numbers from the kit's .lyp.
SPACING_RULES = [
    ("M1.e", "Metal1", "M1_e"),
    ("M1.f", "Metal1", "M1_f"),
    *[(f"M{n}.{suffix}", f"Metal{n}", f"Mn_{suffix}") for n in range(2, 6) for suffix in "ef"],
    ("TM2.bR", "TopMetal2", "TM2_bR"),
]

LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "nBuLay.drawing", "PWell.block",
          "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
          "TopMetal2.drawing"]

COARSE_POINTS = 32
CIRCLE_POINTS = 128


class InputError(Exception):
    pass


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    return tech / "sg13g2.lyp", tech / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def layer_map(lyp):
    try:
        tree = ElementTree.parse(lyp)
    except (OSError, ElementTree.ParseError) as error:
        raise InputError(f"can't read the kit's layer map {lyp}: {error}")
    found = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            found[name] = (int(layer), int(datatype))
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise InputError(f"{lyp} has no layer {', '.join(missing)}")
    return found


def rule_values(table):
    try:
        rules = json.loads(Path(table).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise InputError(f"can't read the kit's rule table {table}: {error}")
    keys = ["LU_b"] + [key + tail for _, _, key in SPACING_RULES for tail in ("", "_w", "_cr")]
    missing = [key for key in keys if key not in rules]
    if missing:
        raise InputError(f"{table} has no value for {', '.join(missing)}")
    return rules


def load(gds, top_name, layers):
    if not Path(gds).is_file():
        raise InputError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise InputError(f"can't read {gds}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise InputError(f"{gds} has no cell {top_name}")
    regions = {}
    for name in LAYERS:
        index = layout.find_layer(*layers[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name.split(".")[0] if name.endswith(".drawing") else name] = region
    return layout, top, regions


# LU.b

def grown(ties, radius, points):
    return ties.minkowski_sum(db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), points))


def farthest(nplus, ties, step):
    """Largest distance (dbu) from any point of nplus to ties, found by growing ties until nplus is covered."""
    if ties.is_empty():
        return math.inf, nplus.bbox().center()
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + step
    spot = nplus.bbox().center()

    # Bracket with a coarse polygon for a circle, then refine on what is left uncovered.
    # The polygons are inscribed, so a covered point is always within the radius.
    for points in (COARSE_POINTS, CIRCLE_POINTS):
        while high - low > step:
            middle = (low + high) // 2
            left = nplus - grown(ties, middle, points)
            if left.is_empty():
                high = middle
            else:
                low = middle
                spot = left.bbox().center()
        if points == COARSE_POINTS:
            low = int(low * math.cos(math.pi / COARSE_POINTS))
            nplus = nplus - grown(ties, low, CIRCLE_POINTS)
            if nplus.is_empty():
                break
            ties = ties.interacting(nplus.sized(high + step))
    return high, spot


def check_lu_b(layout, top, regions, limit):
    dbu = layout.dbu
    outside_nwell = db.Region(top.bbox().enlarged(round(1 / dbu))) - regions["NWell"]

    # isolated p-wells: p pieces lying wholly on nBuLay, ringed by NWell
    isolated = [db.Region(piece) for piece in outside_nwell.each_merged()
                if (db.Region(piece) - regions["nBuLay"]).is_empty()]
    substrate = outside_nwell.dup()
    for well in isolated:
        substrate -= well

    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"]) & outside_nwell
    ties = (regions["Activ"] & regions["pSD"] & outside_nwell) - regions["PWell.block"]

    # The kit flags an N+ area only when no part of it comes within reach of a tie.
    # We hold every point to the limit, and a tie serves only the p region it sits in.
    step = max(1, round(0.005 / dbu))
    results = {}
    for label, areas in (("substrate", [substrate]), ("isolated", isolated)):
        worst = None
        for area in areas:
            area_nplus = nplus & area
            if area_nplus.is_empty():
                continue
            distance, spot = farthest(area_nplus, ties & area, step)
            if worst is None or distance > worst[0]:
                worst = (distance, spot)
        results[label] = worst

    lines = [f"lu_b_rule_um = {limit:g}"]
    broken = False
    for label, key, text in (("substrate", "lu_b_max_um", "N+ active outside NWell"),
                             ("isolated", "lu_b_isolated_max_um", "N+ active in an isolated p-well")):
        worst = results[label]
        if worst is None:
            lines.append(f"LU.b: no {text}")
            continue
        distance, spot = worst
        distance_um = distance * dbu
        lines.append(f"{key} = {distance_um:.3f}")
        lines.append(f"{key.replace('max', 'worst_x')} = {spot.x * dbu:.3f}")
        lines.append(f"{key.replace('max', 'worst_y')} = {spot.y * dbu:.3f}")
        if math.isinf(distance):
            lines.append(f"LU.b: {text} near ({spot.x * dbu:.3f}, {spot.y * dbu:.3f}) has no tie in its p region")
        if distance_um > limit + 1e-9:
            broken = True
    return lines, broken


# wide-metal spacing

def spacing(metal, dbu, value, width, run, window):
    """Least space (um) beside metal wider than width over a run above run, and the count below value."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0

    # A two-layer check of metal against its own wide part misses two wide lines side by side,
    # so we take the plain space check and keep the pairs that touch a wide line.
    def pairs(distance):
        found = metal.space_check(round(distance / dbu), False, db.Region.Projection, None,
                                  round(run / dbu) + 1)
        return [pair for pair in found.each()
                if not db.Edges([pair.first, pair.second]).interacting(wide).is_empty()]

    found = [pair.distance() * dbu for pair in pairs(window)]
    return (min(found) if found else math.inf), len(pairs(value))


def check_spacing(layout, regions, rules):
    lines = []
    broken = False
    by_layer = {}
    for name, layer, key in SPACING_RULES:
        by_layer.setdefault(layer, []).append((name, key))
    for layer, entries in by_layer.items():
        window = 2 * max(rules[key] for _, key in entries)
        for position, (name, key) in enumerate(entries):
            value, width, run = rules[key], rules[key + "_w"], rules[key + "_cr"]
            least, violations = spacing(regions[layer], layout.dbu, value, width, run, window)
            if position == 0:
                if least is None:
                    lines.append(f"{layer}: no line wider than {width:g} um")
                elif math.isinf(least):
                    lines.append(f"{layer}: nothing within {window:g} um beside a line wider than {width:g} um")
                else:
                    lines.append(f"space_{layer}_um = {least:.3f}")
            lines.append(f"{name.replace('.', '_').lower()}_violations = {violations}")
            broken = broken or violations > 0
    return lines, broken


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS top cell")
    parser.add_argument("gds", nargs="?", default="build/gds/core.gds")
    parser.add_argument("top", nargs="?", default="core")
    args = parser.parse_args()

    try:
        lyp, table = kit_files()
        layers = layer_map(lyp)
        rules = rule_values(table)
        layout, top, regions = load(args.gds, args.top, layers)
    except InputError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    latchup, latchup_broken = check_lu_b(layout, top, regions, rules["LU_b"])
    wide, wide_broken = check_spacing(layout, regions, rules)
    print("\n".join(latchup + wide))
    broken = latchup_broken or wide_broken
    print("kit rules: " + ("FAIL" if broken else "pass"))
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())

# Via arrays and stacked plates for the wires that carry the feedback current
#
# Every cut level gets a full array: a stack from Metal1 to TopMetal2 through one plate per metal. Arrays
# of more than 3 x 3 cuts take the wider space of V*.b1 in x and the normal space in y.
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]

# cut layer between each metal and the next: size, space in x, space in y, enclosure below and above
CUTS = {
    "m1": ("via1", 0.19, 0.29, 0.22, 0.05, 0.05),
    "m2": ("via2", 0.19, 0.29, 0.22, 0.05, 0.05),
    "m3": ("via3", 0.19, 0.29, 0.22, 0.05, 0.05),
    "m4": ("via4", 0.19, 0.29, 0.22, 0.05, 0.05),
    "m5": ("topvia1", 0.42, 0.42, 0.42, 0.1, 0.42),
    "tm1": ("topvia2", 0.9, 1.06, 1.06, 0.5, 0.5),
}

# least plate width on each metal (TM1.a, TM2.a)
MINIMUM = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2, "tm1": 1.64, "tm2": 2.0}


def grid(low, high, size, space):
    """Centres of as many cuts as fit between low and high, centred."""
    count = int((high - low - size) / (size + space) + 1e-9) + 1
    if high - low < size - 1e-9:
        return []
    start = (low + high) / 2 - (count - 1) * (size + space) / 2
    return [start + i * (size + space) for i in range(count)]


def cuts(rect, below, x0, y0, x1, y1):
    """Fills a box with the cuts from metal below to the next one up; returns how many."""
    layer, size, space_x, space_y, enclose_low, enclose_high = CUTS[below]
    margin = max(enclose_low, enclose_high)
    xs = grid(x0 + margin, x1 - margin, size, space_y)
    ys = grid(y0 + margin, y1 - margin, size, space_y)
    if len(xs) > 3 and len(ys) > 3:
        xs = grid(x0 + margin, x1 - margin, size, space_x)
    if not xs or not ys:
        raise RuntimeError(f"stacks: no {layer} cut fits in {x1 - x0:.2f} x {y1 - y0:.2f} um")
    for x in xs:
        for y in ys:
            rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return len(xs) * len(ys)


def stack(rect, low, high, x0, y0, x1, y1):
    """Plates from metal low to metal high over one box, with a full cut array at every level."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        if min(x1 - x0, y1 - y0) < MINIMUM[metal] - 1e-9:
            raise RuntimeError(f"stacks: a {x1 - x0:.2f} x {y1 - y0:.2f} um plate is too narrow for {metal}")
        rect(metal, x0, y0, x1, y1)
    return {metal: cuts(rect, metal, x0, y0, x1, y1) for metal in levels[:-1]}

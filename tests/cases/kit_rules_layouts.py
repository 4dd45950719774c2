"""Small layouts for the kit rule and picture tests, drawn with klayout.db in um."""
import klayout.db as db

# GDS numbers of the kit's layer map
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, top="core", child_shapes=()):
    """Writes (layer, box) pairs into the top cell, and child_shapes into one placed subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("child")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0, 0))))
    layout.write(str(path))
    return path


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


def ptap(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))]


def nwell_ring(x0, y0, x1, y1, wide=1.0):
    return [(NWELL, (x0, y0, x1, y0 + wide)), (NWELL, (x0, y1 - wide, x1, y1)),
            (NWELL, (x0, y0, x0 + wide, y1)), (NWELL, (x1 - wide, y0, x1, y1))]


def isolated_pwell(x0, y0, x1, y1, wide=1.0):
    return nwell_ring(x0, y0, x1, y1, wide) + [(NBULAY, (x0 + 0.4, y0 + 0.4, x1 - 0.4, y1 - 0.4))]


def line(layer, x0, y0, x1, y1):
    return [(layer, (x0, y0, x1, y1))]

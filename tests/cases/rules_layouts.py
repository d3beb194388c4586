"""Small layouts with a known answer for layout/rules.py, written by the tests."""

import klayout.db as db

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def _write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in shapes:
        box = db.DBox(x1, y1, x2, y2)
        cell.shapes(layout.layer(*layer)).insert(box)
    layout.write(str(path))


def _tie(x, y):
    return [(ACTIV, (x, y, x + 0.78, y + 0.78)), (PSD, (x - 0.03, y - 0.03, x + 0.81, y + 0.81)),
            (CONT, (x + 0.31, y + 0.31, x + 0.47, y + 0.47))]


def lu_b(path, distance):
    """An N+ area in line with a contacted substrate tie, its far end distance um from the tie."""
    n_plus = (ACTIV, (1.78, 0.0, 0.78 + distance, 0.78))
    # far from the tie but inside a well, so not judged
    well = [(NWELL, (0.0, 30.0, 40.0, 40.0)), (ACTIV, (35.0, 35.0, 36.0, 36.0)),
            (ACTIV, (1.0, 31.0, 39.0, 32.0)), (PSD, (0.5, 30.5, 39.5, 32.5))]
    _write(path, _tie(0.0, 0.0) + [n_plus] + well)


def lu_b_untied(path):
    """N+ outside a well with a P+ area that has no contact, so no tie."""
    _write(path, [(ACTIV, (0.0, 0.0, 2.0, 1.0)), (ACTIV, (3.0, 0.0, 4.0, 1.0)), (PSD, (2.8, -0.2, 4.2, 1.2))])


def wide(path, layer, width, space, run, length=None):
    """A line of the given width beside a thin one at a space, over a parallel run."""
    thin = 0.3 if layer != "TopMetal2" else 2.0
    length = run if length is None else length
    shapes = [(METAL[layer], (0.0, 0.0, length, width)),
              (METAL[layer], (length - run, width + space, 2 * length - run, width + space + thin))]
    _write(path, shapes)


def garbled(path):
    """The first bytes of a real GDS, then noise."""
    wide(path, "Metal1", 0.2, 0.2, 2.0)
    data = path.read_bytes()
    path.write_bytes(data[:40] + bytes(range(256)) * 4)

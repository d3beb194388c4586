"""Measure two of the kit's rules on a GDS: LU.b and the spacing beside wide lines.

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie.
Wide lines: the space beside a line wider than a width, over a parallel run longer
than a run, is at least a space (Metal1, Metal2 to Metal5, TopMetal2).

Prints one figure a line and exits 1 on a violation, 2 when the GDS can't be judged.
"""

import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LU_B_UM = 20.0
CIRCLE_POINTS = 256

# rule, layers, wider than (um), run above (um), space (um)
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]
NAMES = ["Activ", "pSD", "nSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4",
         "Metal5", "TopMetal2"]


class Unjudged(Exception):
    pass


def kit_layers():
    """Layer numbers from the kit's KLayout layer properties."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unjudged("PDK_ROOT is not set, so the kit's layer numbers can't be read")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise Unjudged(f"the kit's layer properties can't be read: {error}")
    found = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            found[name] = (int(layer), int(datatype))
    wanted = {name: f"{name}.drawing" for name in NAMES} | {"nSD.block": "nSD.block",
                                                            "PWell.block": "PWell.block"}
    missing = [full for full in wanted.values() if full not in found]
    if missing:
        raise Unjudged(f"the kit's layer properties lack {missing}")
    return {name: found[full] for name, full in wanted.items()}


def read(path):
    if not Path(path).is_file():
        raise Unjudged(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unjudged(f"the GDS can't be read: {error}")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise Unjudged(f"the GDS has {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise Unjudged("the GDS's top cell is empty")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def reach(ties, radius):
    """Every point within radius of a tie; the circle is inscribed, so it errs short."""
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    return (ties.minkowski_sum(circle) + ties).merged()


def lu_b(layout, cell, layers):
    """The N+ area outside a well, and the farthest distance of any of it from a tie (um)."""
    get = lambda name: region(layout, cell, layers[name])
    active, psd, nsd = get("Activ"), get("pSD"), get("nSD")
    wells = get("NWell") + get("PWell.block")
    n_plus = (active & (nsd + (active - psd - get("nSD.block")))).merged() - wells
    ties = ((active & psd) - nsd - wells).merged().interacting(get("Cont"))
    area = n_plus.area() * layout.dbu ** 2
    if n_plus.is_empty():
        return area, 0.0
    if ties.is_empty():
        return area, math.inf
    low, high = 0, um(layout, 1.0)
    while not (n_plus - reach(ties, high)).is_empty():
        low, high = high, 2 * high
        if high > um(layout, 1e5):
            return area, math.inf
    while high - low > um(layout, 0.01):
        middle = (low + high) // 2
        low, high = (low, middle) if (n_plus - reach(ties, middle)).is_empty() else (middle, high)
    return area, high * layout.dbu


def wide_space(layout, cell, layers, names, width, run, space):
    """Places where a line is closer than space to a line wider than width, over a longer run."""
    found = []
    for name in names:
        metal = region(layout, cell, layers[name])
        half = um(layout, width / 2)
        if 2 * half != um(layout, width):
            raise Unjudged(f"a width of {width} um is off the layout's grid")
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, um(layout, space), False, db.Metrics.Euclidian,
                                       None, um(layout, run) + 1, None)
        found += [(name, pair) for pair in pairs.each()]
    return found


def main(arguments):
    if len(arguments) != 1:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        layers = kit_layers()
        layout, cell = read(arguments[0])
        area, farthest = lu_b(layout, cell, layers)
        violations = {rule: wide_space(layout, cell, layers, names, width, run, space)
                      for rule, names, width, run, space in WIDE_RULES}
    except Unjudged as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    failed = False
    print(f"lu_b_n_area_um2 = {area:.3f}")
    print(f"lu_b_farthest_um = {farthest:.2f}")
    if farthest > LU_B_UM:
        failed = True
        print(f"rules: LU.b: N+ outside a well lies {farthest:.2f} um from a substrate tie "
              f"(at most {LU_B_UM})", file=sys.stderr)
    for rule, found in violations.items():
        print(f"{rule.lower().replace('.', '_')}_violations = {len(found)}")
        for name, pair in found[:5]:
            box = pair.bbox()
            print(f"rules: {rule} on {name} near ({box.center().x * layout.dbu:.3f}, "
                  f"{box.center().y * layout.dbu:.3f}) um", file=sys.stderr)
        failed |= bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

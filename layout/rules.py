# Our own measurement of SG13G2's LU.b and wide-metal spacing on a drawn cell

import math
import sys

import klayout.db as db

# layer numbers of the SG13G2 layer table
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# LU.b: N+ active outside a well within this distance of a substrate tie
TIE_REACH_UM = 20.0

# wide-line spacing: (name, layers, wider than, run above, space), all in um
WIDE_RULES = [
    ("M1.e", ["metal1"], 0.30, 1.0, 0.22),
    ("M2.e..M5.e", ["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    ("M1.f..M5.f", ["metal1", "metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.60),
    ("TM2.bR", ["topmetal2"], 5.0, 50.0, 5.0),
]

# A polygon of this many sides inside a circle stands for the Euclidean distance, so the worst
# distance found errs high by 0.03 % at most.
CIRCLE_SIDES = 128
# bisection steps for the worst tie distance
BISECTIONS = 40


def fail(message):
    print(f"rules.py: {message}")
    sys.exit(1)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(cell.begin_shapes_rec(index))
    merged.merge()
    return merged


def circle(radius):
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2.0 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(target, ties, reach):
    if reach <= 0:
        return target - ties
    return target - ties.minkowski_sum(circle(reach))


def worst_tie_distance(layout, cell):
    """Largest distance from any point of N+ active outside a well to the nearest substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    contacts = region(layout, cell, CONT)

    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)
    if nplus.is_empty():
        return None, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    # the farthest N+ point lies within the layout's diagonal of a tie
    high = cell.bbox().width() + cell.bbox().height() + 2
    if not uncovered(nplus, ties, high).is_empty():
        fail("LU.b bisection did not start from a covering distance")
    low = 0
    for _ in range(BISECTIONS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu, nplus.count()


def worst_wide_space(layout, cell, layers, wider, run, space):
    """Smallest space beside a wide line over a parallel run, looked for out to twice the rule."""
    dbu = layout.dbu
    half = int(round(wider / 2 / dbu))
    search = int(round(2 * space / dbu))
    min_run = int(round(run / dbu)) + 1
    worst = None
    for name in layers:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        # an opening by half the width keeps exactly the parts wider than the width
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Unshielded, because a wide line and its own edge in the metal layer would shield its
        # neighbour. Only the smallest distance is kept, so far pairs never matter.
        pairs = metal.separation_check(wide, search, False, db.Region.Projection, None, min_run, None, False)
        for pair in pairs.each():
            distance = pair.distance() * dbu
            if worst is None or distance < worst[0]:
                worst = (distance, name, pair.bbox().to_dtype(dbu))
    return worst


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: rules.py LAYOUT [TOPCELL]")
    path = sys.argv[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"can't read {path}: {error}")
    if len(sys.argv) == 3:
        cell = layout.cell(sys.argv[2])
        if cell is None:
            fail(f"{path} has no cell {sys.argv[2]}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one")
        cell = tops[0]
    if cell.bbox().empty():
        fail(f"{cell.name} in {path} is empty")

    failed = False
    print(f"cell {cell.name} from {path}")

    distance, areas = worst_tie_distance(layout, cell)
    if distance is None:
        print(f"LU.b  no N+ active outside a well  pass")
    elif math.isinf(distance):
        print(f"LU.b  {areas} N+ areas outside a well and no substrate tie  FAIL")
        failed = True
    else:
        verdict = "pass" if distance <= TIE_REACH_UM else "FAIL"
        failed |= verdict == "FAIL"
        print(f"LU.b  worst N+ to substrate tie {distance:.3f} um (limit {TIE_REACH_UM:.2f})  {verdict}")

    for rule, layers, wider, run, space in WIDE_RULES:
        worst = worst_wide_space(layout, cell, layers, wider, run, space)
        if worst is None:
            print(f"{rule}  no wide line within {2 * space:.2f} um of metal over a run above {run} um  pass")
            continue
        distance, name, box = worst
        verdict = "pass" if distance >= space - 1e-9 else "FAIL"
        failed |= verdict == "FAIL"
        print(f"{rule}  worst space beside a line wider than {wider} um {distance:.3f} um on {name}"
              f" at {box} (limit {space:.2f})  {verdict}")

    sys.exit(1 if failed else 0)


main()

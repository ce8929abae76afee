# ----------------------------------------------------------------------------
# rule_check.py : LU.b and wide-metal spacing of a drawn block
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

# ------------------------------------------------------------------ layers --
# name, (layer, datatype) as in the kit's sg13g2.lyp and layers_def.drc

LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

REQUIRED = ("Activ", "pSD", "NWell", "Metal1")

# ------------------------------------------------------------------- rules --

LU_B          = 20.0   # um, N+ to the nearest substrate tie
DISK_VERTICES = 256

# rule, layer, space, wider than, run above (um)
SPACING = [
    ("M1.e",   "Metal1",    0.22,  0.30,  1.0),
    ("M1.f",   "Metal1",    0.60, 10.0,  10.0),
    ("M2.e",   "Metal2",    0.24,  0.39,  1.0),
    ("M2.f",   "Metal2",    0.60, 10.0,  10.0),
    ("M3.e",   "Metal3",    0.24,  0.39,  1.0),
    ("M3.f",   "Metal3",    0.60, 10.0,  10.0),
    ("M4.e",   "Metal4",    0.24,  0.39,  1.0),
    ("M4.f",   "Metal4",    0.60, 10.0,  10.0),
    ("M5.e",   "Metal5",    0.24,  0.39,  1.0),
    ("M5.f",   "Metal5",    0.60, 10.0,  10.0),
    ("TM2.bR", "TopMetal2", 5.00,  5.0,  50.0),
]


class RuleCheckError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    value: float
    x: float
    y: float
    text: str

    def __str__(self):
        return f"{self.rule} violation: {self.text} at ({self.x:.3f}, {self.y:.3f})"


@dataclass
class Result:
    rule: str
    line: str
    violations: list


# ----------------------------------------------------------------- reading --

def load(source, top="buffer"):
    if isinstance(source, db.Layout):
        layout = source
    else:
        path = Path(source)
        if not path.is_file():
            raise RuleCheckError(f"{path}: missing")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise RuleCheckError(f"{path}: unreadable ({error})") from None
    cell = layout.cell(top)
    if cell is None:
        raise RuleCheckError(f"no top cell {top}")
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def needed(layout, cell, name):
    shapes = region(layout, cell, name)
    if shapes.is_empty():
        layer, datatype = LAYERS[name]
        raise RuleCheckError(f"unread layer {name} ({layer}/{datatype}): no shapes under {cell.name}")
    return shapes


# -------------------------------------------------------------------- LU.b --

def substrate(layout, cell):
    activ = needed(layout, cell, "Activ")
    psd = needed(layout, cell, "pSD")
    outside = needed(layout, cell, "NWell") + region(layout, cell, "PWell.block")

    # Gates stay in N+, because the deck's nact_fet is Activ not pSD in PWell.
    nplus = activ - psd - region(layout, cell, "nSD.block") - outside
    ties = (activ & psd) - outside
    if nplus.is_empty():
        raise RuleCheckError("LU.b: no N+ active outside an n-well")
    return nplus, ties


def disk(radius):
    # Truncate toward zero so that every vertex stays inside the circle. The
    # polygon's inradius is then at least radius - 3 nm at 20 um, and N+ in
    # that band is flagged rather than missed.
    angles = 2 * math.pi * np.arange(DISK_VERTICES) / DISK_VERTICES
    return db.Polygon([db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle)))
                       for angle in angles])


def residual(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disk(radius))


def corners(shapes):
    points = []
    for polygon in shapes.each():
        points += [(point.x, point.y) for point in polygon.each_point_hull()]
        for hole in range(polygon.holes()):
            points += [(point.x, point.y) for point in polygon.each_point_hole(hole)]
    return np.array(points, dtype=float)


def segments(ties):
    return np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()],
                    dtype=float)


def distances(points, edges):
    """Distance of each point to the nearest edge, in database units."""
    start, delta = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length = np.maximum(np.sum(delta ** 2, axis=1), 1e-12)
    result = np.empty(len(points))
    chunk = max(1, 2_000_000 // len(edges))
    for first in range(0, len(points), chunk):
        offset = points[first:first + chunk, None, :] - start[None, :, :]
        along = np.clip(np.sum(offset * delta[None], axis=2) / length, 0, 1)
        gap = offset - along[..., None] * delta[None]
        result[first:first + chunk] = np.sqrt(np.min(np.sum(gap ** 2, axis=2), axis=1))
    return result


def farthest(nplus, ties, edges):
    """Largest distance from any point of nplus to the ties, and where."""
    points = corners(nplus)
    gaps = distances(points, edges)

    # bounds of the search
    upper = 0.0
    for polygon in nplus.each():
        own = distances(corners(db.Region(polygon)), edges).max()
        box = polygon.bbox()
        upper = max(upper, own + math.hypot(box.width(), box.height()))
    low = int(gaps.max()) - 5
    if low < 1 or residual(nplus, ties, low).is_empty():
        best = int(np.argmax(gaps))
        return gaps[best], points[best]
    high = math.ceil((upper + 2) / math.cos(math.pi / DISK_VERTICES)) + 2

    # bisection on the tie's reach
    while high - low > 1:
        middle = (low + high) // 2
        if residual(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    # exact distances where the reach last fell short
    points = np.vstack([points, corners(residual(nplus, ties, low))])
    gaps = distances(points, edges)
    best = int(np.argmax(gaps))
    return gaps[best], points[best]


def lub(layout, cell):
    dbu = layout.dbu
    nplus, ties = substrate(layout, cell)
    if ties.is_empty():
        found = []
        for polygon in nplus.each():
            center = polygon.bbox().center()
            found.append(Violation("LU.b", math.inf, center.x * dbu, center.y * dbu,
                                   "N+ without any substrate tie"))
        return math.inf, None, found

    edges = segments(ties)
    worst, point = farthest(nplus, ties, edges)
    found = []
    for polygon in residual(nplus, ties, round(LU_B / dbu)).each():
        gap, where = farthest(db.Region(polygon), ties, edges)
        found.append(Violation("LU.b", gap * dbu, where[0] * dbu, where[1] * dbu,
                               f"N+ {gap * dbu:.3f} um from the nearest tie"))
    return worst * dbu, (point[0] * dbu, point[1] * dbu), found


def lub_worst(source, top="buffer"):
    """Worst N+ to substrate tie distance in um and its location."""
    layout, cell = load(source, top)
    dbu = layout.dbu
    nplus, ties = substrate(layout, cell)
    if ties.is_empty():
        return math.inf, None
    distance, point = farthest(nplus, ties, segments(ties))
    return distance * dbu, (point[0] * dbu, point[1] * dbu)


def lub_result(layout, cell):
    worst, point, found = lub(layout, cell)
    if point is None:
        line = f"LU.b: no substrate tie; specification limit {LU_B:g} um; {len(found)} violations"
    else:
        line = (f"LU.b: worst N+ to tie distance {worst:.3f} um at ({point[0]:.3f}, {point[1]:.3f}); "
                f"specification limit {LU_B:g} um; {len(found)} violations")
    return Result("LU.b", line, found)


# ----------------------------------------------------------------- spacing --

def spacing_result(layout, cell, rule, name, space, width, run):
    dbu = layout.dbu
    metal = needed(layout, cell, name) if name == "Metal1" else region(layout, cell, name)
    if metal.is_empty():
        return Result(rule, f"{rule}: {name} absent, not checked", [])

    # The deck leaves TopMetal2 inductors out of the wide part.
    drawn = metal - region(layout, cell, "IND") if name == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = drawn.sized(-half).sized(half)

    # Each wide part is checked against the rest of the metal, not against the
    # whole layer as the deck writes it. With its own edges in both inputs,
    # shielding hides the space between two wide lines.
    limit = round(space / dbu)
    pairs = []
    for polygon in wide.each():
        part = db.Region(polygon)
        nearby = metal & db.Region(polygon.bbox().enlarged(2 * limit, 2 * limit))
        pairs += part.separation_check(nearby - part, limit, min_projection=round(run / dbu) + 1,
                                       shielded=True,
                                       zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance).each()

    # A space between two wide lines is found from both sides.
    seen, found = set(), []
    for pair in pairs:
        edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in (pair.first, pair.second)]
        key = tuple(sorted(tuple(sorted([edge[:2], edge[2:]])) for edge in edges))
        if key in seen:
            continue
        seen.add(key)
        center = pair.bbox().center()
        found.append(Violation(rule, pair.distance() * dbu, center.x * dbu, center.y * dbu,
                               f"space {pair.distance() * dbu:.3f} um beside {name} wider than {width:g} um"))
    line = (f"{rule}: {len(found)} violations of {space:g} um beside {name} wider than {width:g} um "
            f"over a run above {run:g} um (specification)")
    return Result(rule, line, found)


# --------------------------------------------------------------------- all --

def run(source, top="buffer"):
    layout, cell = load(source, top)
    for name in REQUIRED:
        needed(layout, cell, name)
    results = [lub_result(layout, cell)]
    for rule in SPACING:
        results.append(spacing_result(layout, cell, *rule))
    return results


def check(source, top="buffer"):
    """Every violation of the layout; raises RuleCheckError when a check cannot run."""
    return [violation for result in run(source, top) for violation in result.violations]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rule_check",
                                     description="LU.b and wide-metal spacing of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--top", default="buffer")
    arguments = parser.parse_args(argv)
    try:
        results = run(arguments.gds, arguments.top)
    except RuleCheckError as error:
        print(f"rule_check: FAIL, {error}", file=sys.stderr)
        return 2

    count = 0
    for result in results:
        print(result.line)
        for violation in result.violations:
            print(violation)
        count += len(result.violations)
    print(f"rule_check: {'FAIL' if count else 'PASS'}, {count} violations in {arguments.gds}")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())

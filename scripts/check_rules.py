# ----------------------------------------------------------------------------
# check_rules.py  Latch-up and wide-metal spacing checks on a GDS
# ----------------------------------------------------------------------------
"""Measure LU.b and the wide-metal spacing rules of SG13G2 on a GDS layout."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (SG13G2 Layout Rules, section 2)
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL       = (46, 0)
PWELL_BLOCK = (46, 21)

# ----------------------------------------------------------------------------
# Rule values (SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and 7.2.2)
# ----------------------------------------------------------------------------

LU_B_DISTANCE_UM = 20.0


@dataclass
class SpacingRule:
    name: str
    layer: tuple
    space_um: float
    width_um: float     # the wide line is wider than this
    run_um: float       # over a parallel run longer than this
    exclude: tuple = None


# The 0.6 um case is M1.f on Metal1 and Mn.f on Metal(n=2-5), so it covers
# Metal1 to Metal5. TM2.bR is a recommended rule and is not applied inside IND.
SPACING_RULES = [
    SpacingRule("M1.e",   (8, 0),   0.22, 0.30,  1.0),
    SpacingRule("M1.f",   (8, 0),   0.60, 10.0,  10.0),
    SpacingRule("M2.e",   (10, 0),  0.24, 0.39,  1.0),
    SpacingRule("M2.f",   (10, 0),  0.60, 10.0,  10.0),
    SpacingRule("M3.e",   (30, 0),  0.24, 0.39,  1.0),
    SpacingRule("M3.f",   (30, 0),  0.60, 10.0,  10.0),
    SpacingRule("M4.e",   (50, 0),  0.24, 0.39,  1.0),
    SpacingRule("M4.f",   (50, 0),  0.60, 10.0,  10.0),
    SpacingRule("M5.e",   (67, 0),  0.24, 0.39,  1.0),
    SpacingRule("M5.f",   (67, 0),  0.60, 10.0,  10.0),
    SpacingRule("TM2.bR", (134, 0), 5.00, 5.00,  50.0, exclude=IND),
]

# spaces up to this multiple of the limit are reported as the smallest found
SEARCH_FACTOR = 2.0


class RuleError(Exception):
    pass


@dataclass
class Result:
    name: str
    violations: int
    text: str


# ----------------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------------

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no such file {path}")
    if path.stat().st_size == 0:
        raise RuleError(f"empty file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {str(error).splitlines()[0]}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"no cell in {path}")
        if len(tops) > 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def disk(radius):
    """Regular polygon inscribed in a circle, its sagitta within one unit."""
    sides = math.ceil(math.pi / math.acos(1.0 - 1.0 / radius))
    sides = min(max(sides, 16), 4096)
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if radius < 1:
        return nplus - ties
    # convex pieces one at a time, several times faster than the whole region
    circle = disk(radius)
    reach = db.Region()
    for piece in ties.decompose_convex_to_region().each():
        reach.insert(piece.minkowski_sum(circle, False))
    return nplus - reach.merged()


def farthest_from_ties(nplus, ties, dbu, high=None):
    """Largest distance from any N+ point to the nearest tie, in um, found by
    bisection below a distance that covers every N+ point."""
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    if high is None:
        box = nplus.bbox() + ties.bbox()
        high = math.ceil(math.hypot(box.width(), box.height())) + 1
    low = 0
    for _ in range(64):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def check_latchup(layout, cell, activ):
    # Derived layers follow SG13G2 Layout Rules, section 4.2. N+ under
    # PWell:block lies in no PWell and is left out, as LU.b reads. nSD:drawing
    # only counts where pSD is drawn too (rhigh), so it is not taken.
    nwell = region(layout, cell, NWELL)
    not_pwell = nwell + region(layout, cell, PWELL_BLOCK)
    pwell_drawn = region(layout, cell, PWELL)
    psd = region(layout, cell, PSD)

    def in_pwell(area):
        return ((area - not_pwell) + (area & pwell_drawn)).merged()

    nplus = in_pwell(activ - (psd + region(layout, cell, NSD_BLOCK)))
    ties = in_pwell(activ & psd)

    limit = round(LU_B_DISTANCE_UM / layout.dbu)
    far = uncovered(nplus, ties, limit)
    violations = nplus.interacting(far).count() if not far.is_empty() else 0
    farthest = farthest_from_ties(nplus, ties, layout.dbu, limit if far.is_empty() else None)

    if farthest is None:
        figure = "no N+ outside a well"
    elif math.isinf(farthest):
        figure = "no substrate tie"
    else:
        figure = f"farthest N+ from a tie {farthest:.3f} um"
    return Result("LU.b", violations, f"{figure} (limit {LU_B_DISTANCE_UM:.3f} um)")


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def line_key(edge):
    """The infinite line an edge lies on, the same for either direction."""
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dy * edge.p1.x - dx * edge.p1.y


def interval(edge, points):
    """Span of the points along the edge, clipped to the edge."""
    length = edge.length()
    ux, uy = edge.dx() / length, edge.dy() / length
    along = [(x - edge.p1.x) * ux + (y - edge.p1.y) * uy for x, y in points]
    return max(min(along), 0.0), min(max(along), length)


def wide_run(edge, other, wide_lines):
    """Longest part of the edge on a wide outline, measured along the other edge."""
    best = 0.0
    for wide in wide_lines.get(line_key(edge), ()):
        low, high = interval(edge, [(wide.p1.x, wide.p1.y), (wide.p2.x, wide.p2.y)])
        if high <= low:
            continue
        ux, uy = edge.dx() / edge.length(), edge.dy() / edge.length()
        ends = [(edge.p1.x + t * ux, edge.p1.y + t * uy) for t in (low, high)]
        low, high = interval(other, ends)
        best = max(best, high - low)
    return best


def check_spacing(layout, cell, rule):
    dbu = layout.dbu
    metal = region(layout, cell, rule.layer)
    limit = round(rule.space_um / dbu)
    search = round(SEARCH_FACTOR * rule.space_um / dbu)
    run = round(rule.run_um / dbu)

    # Opening by half the width keeps the parts strictly wider than the width.
    # The run is taken along the outline of those parts alone, so a line that
    # is wide for a short length only does not count over its whole edge.
    source = metal - region(layout, cell, rule.exclude) if rule.exclude else metal
    half = round(rule.width_um / dbu / 2)
    wide_lines = {}
    for edge in (source.sized(-half).sized(half) & source).edges().each():
        wide_lines.setdefault(line_key(edge), []).append(edge)

    pairs = metal.space_check(search, False, db.Metrics.Projection, None, run + 1, None)
    markers = db.Region()
    smallest = None
    for pair in pairs.each():
        if pair.first.is_degenerate() or pair.second.is_degenerate():
            continue
        if max(wide_run(pair.first, pair.second, wide_lines),
               wide_run(pair.second, pair.first, wide_lines)) <= run:
            continue
        distance = pair.distance()
        smallest = distance if smallest is None else min(smallest, distance)
        if distance < limit:
            markers.insert(pair.polygon(0))

    # one marker per place, however many edge pairs mark it
    violations = markers.merged().count()
    if smallest is None:
        figure = f"smallest space none within {search * dbu:.3f} um"
    else:
        figure = f"smallest space {smallest * dbu:.3f} um"
    return Result(rule.name, violations,
                  f"{figure} (limit {rule.space_um:.3f} um, width > {rule.width_um:g} um,"
                  f" run > {rule.run_um:g} um)")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError(f"no Activ in cell {cell.name} of {path}")
    results = [check_latchup(layout, cell, activ)]
    results += [check_spacing(layout, cell, rule) for rule in SPACING_RULES]
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()
    try:
        results = check(arguments.gds, arguments.cell)
    except RuleError as error:
        sys.exit(f"check_rules.py: {error}")

    for result in results:
        print(f"{result.name:<7} violations {result.violations:<4} {result.text}")
    passed = all(result.violations == 0 for result in results)
    print(f"rules: {'PASS' if passed else 'FAIL'}")
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()

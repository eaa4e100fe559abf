"""LU.b latch-up distance check"""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from . import gds

# Largest distance from N+ outside a well to a substrate tie, in um
LIMIT = 20.0

# Sides of the circle for the coarse search and for the final one. The fine circle
# must hold every coarse vertex, so a radius covered by the coarse search stays covered.
COARSE_SIDES = 32
FINE_SIDES = 256


@dataclass
class Result:
    """Worst distance in um, None without N+ outside a well and infinite without a tie."""

    cell: str
    worst: float | None
    place: tuple[float, float] | None
    passed: bool

    def line(self):
        if self.worst is None:
            return f"{self.cell}: pass LU.b no N+ outside a well, nothing to tie"
        x, y = self.place
        if math.isinf(self.worst):
            return (f"{self.cell}: FAIL LU.b N+ outside a well at ({x:.2f}, {y:.2f}) "
                    "but no substrate tie")
        text = f"LU.b worst N+ to tie {self.worst:.2f} um at ({x:.2f}, {y:.2f})"
        if self.passed:
            return f"{self.cell}: pass {text}"
        return f"{self.cell}: FAIL {text} > {LIMIT:g} um"


def circle(radius, sides):
    """Polygon inscribed in a circle of the radius, in dbu."""
    # Truncate towards the centre so that no vertex lies past the radius
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        points.append(db.Point(math.trunc(radius * math.cos(angle)),
                               math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def grow(pieces, radius, sides):
    # Sum convex pieces one by one, because the sum of a whole ring is far slower
    shape = circle(radius, sides)
    grown = db.Region()
    for piece in pieces:
        grown.insert(piece.minkowski_sum(shape, False))
    return grown.merged()


def uncovered(nplus, pieces, radius, sides):
    return nplus - grow(pieces, radius, sides)


def bisect(nplus, pieces, low, high, sides):
    """Narrow the radius to 1 dbu; high is covered, low is not."""
    left = None
    while high - low > 1:
        middle = (low + high) // 2
        rest = uncovered(nplus, pieces, middle, sides)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest
    return low, high, left


def centre(region):
    """Centre of the largest piece of a region."""
    pieces = sorted(region.each(), key=lambda p: (-p.area(), p.bbox().left, p.bbox().bottom))
    return pieces[0].bbox().center()


def worst_distance(nplus, ties):
    """Greatest distance in dbu from the N+ to the ties, and a point where it occurs."""
    pieces = [db.Polygon(convex) for polygon in ties.each() for convex in polygon.decompose_convex()]

    # Bound the radius by the diagonal of everything
    box = nplus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / COARSE_SIDES)) + 2

    # Search coarsely, then finely inside the coarse bracket. The covered radius is
    # returned, so the error is on the safe side and under 4 nm at 20 um.
    low, high, _ = bisect(nplus, pieces, 0, high, COARSE_SIDES)
    low = max(0, math.floor(low * math.cos(math.pi / COARSE_SIDES)) - 2)
    low, high, left = bisect(nplus, pieces, low, high, FINE_SIDES)
    if left is None:
        left = uncovered(nplus, pieces, low, FINE_SIDES)
    return high, centre(left)


def measure(path, name=None):
    """Measure LU.b on one cell; raise gds.CheckError when it can't be read or has no Activ."""
    cell = gds.Cell(path, name)
    activ = cell.region("Activ")

    # Refuse a cell with nothing to measure
    if cell.cell.bbox().empty():
        raise gds.CheckError(
            f"cell {cell.name} in {cell.path} holds no shape, so no LU.b distance was measured")
    if activ.is_empty():
        raise gds.CheckError(
            f"cell {cell.name} in {cell.path} has no Activ, so no LU.b distance was measured")

    psd = cell.region("pSD")
    nwell = cell.region("NWell")
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell

    if nplus.is_empty():
        return Result(cell.name, None, None, True)
    if ties.is_empty():
        where = nplus.bbox().center()
        return Result(cell.name, math.inf, (cell.um(where.x), cell.um(where.y)), False)

    distance, where = worst_distance(nplus, ties)
    passed = distance <= round(LIMIT / cell.dbu)
    return Result(cell.name, cell.um(distance), (cell.um(where.x), cell.um(where.y)), passed)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure the LU.b distance from N+ outside a well to a substrate tie")
    parser.add_argument("layouts", nargs="+", metavar="GDS")
    parser.add_argument("--cell", help="cell to measure instead of the single top cell")
    args = parser.parse_args(argv)
    status = 0
    for path in args.layouts:
        try:
            result = measure(path, args.cell)
        except gds.CheckError as error:
            print(f"FAIL {error}")
            status = 1
            continue
        print(result.line())
        if not result.passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

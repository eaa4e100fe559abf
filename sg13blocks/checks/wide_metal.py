"""Wide-metal spacing check"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from . import gds


@dataclass(frozen=True)
class Rule:
    code: str
    layers: tuple
    width: float
    run: float
    space: float


# Wide-metal spacing rules in um: a line wider than width needs space over a parallel run above run
RULES = [
    Rule("e", ("Metal1",), 0.3, 1.0, 0.22),
    Rule("e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    Rule("f", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    Rule("bR", ("TopMetal2",), 5.0, 50.0, 5.0),
]

SHORT_NAMES = {
    "Metal1": "M1",
    "Metal2": "M2",
    "Metal3": "M3",
    "Metal4": "M4",
    "Metal5": "M5",
    "TopMetal2": "TM2",
}


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


@dataclass
class Result:
    cell: str
    rule: str
    layer: str
    width: float
    run: float
    space: float
    violations: int
    least: float | None
    place: tuple | None
    passed: bool
    empty: bool = False

    def describe(self):
        text = (f"{self.layer} {um(self.space)} um beside > {um(self.width)} um "
                f"over > {um(self.run)} um")
        if self.empty:
            return f"{text}: no shapes"
        if self.violations == 0:
            return f"{text}: no violation"
        places = "1 place" if self.violations == 1 else f"{self.violations} places"
        x, y = self.place
        return f"{text}: {places}, least space {um(self.least)} um at ({um(x)}, {um(y)})"


def projection(edge, other):
    """Length of edge that the projection of other onto its line covers."""
    length = edge.length()
    if length == 0:
        return 0.0
    ux = (edge.p2.x - edge.p1.x) / length
    uy = (edge.p2.y - edge.p1.y) / length
    ends = [(p.x - edge.p1.x) * ux + (p.y - edge.p1.y) * uy for p in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def beside_wide(pair, wide_edges, run):
    """True if one edge of the pair runs on the wide part for more than run."""
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (db.Edges(edge) & wide_edges).each():
            if max(projection(part, other), projection(other, part)) > run:
                return True
    return False


def violations(metal, width, run, space):
    """Edge pairs closer than space beside the part of metal wider than width; sizes in dbu."""
    # Open by half the width, rounded up, so a line of exactly the width vanishes
    half = (width + 1) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # A separation check of the layer against its wide part finds nothing when both
    # lines are wide, because the coincident edges shield each other. Check space and
    # notch on the whole layer instead and keep the pairs that run beside the wide part.
    pairs = metal.space_check(space, False, db.Region.Euclidian, None, run, None)
    wide_edges = wide.edges()
    return [pair for pair in pairs.each() if beside_wide(pair, wide_edges, run)]


def measure_layer(cell, rule, layer, metal):
    name = f"{SHORT_NAMES[layer]}.{rule.code}"
    result = Result(cell.name, name, layer, rule.width, rule.run, rule.space, 0, None, None, True)
    if metal.is_empty():
        result.empty = True
        return result

    # Convert the rule to database units
    width, run, space = (round(value / cell.dbu) for value in (rule.width, rule.run, rule.space))
    found = violations(metal, width, run, space)
    if not found:
        return result

    # Count merged markers as places and report the least space
    markers = db.Region([pair.polygon(0) for pair in found]).merged()
    worst = min(found, key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
    center = worst.bbox().to_dtype(cell.dbu).center()
    result.violations = markers.count()
    result.least = round(worst.distance() * cell.dbu, 6)
    result.place = (round(center.x, 6), round(center.y, 6))
    result.passed = False
    return result


def measure(path, name=None):
    """Measure every wide-metal rule on one cell; raise gds.CheckError if it can't be read."""
    cell = gds.Cell(path, name)
    layers = {layer for rule in RULES for layer in rule.layers}
    metals = {layer: cell.region(layer) for layer in sorted(layers)}
    if all(region.is_empty() for region in metals.values()):
        raise gds.CheckError(
            f"cell {cell.name} in {cell.path} has no shape on Metal1 to Metal5 or TopMetal2, "
            "so no wide-metal space was measured")

    results = []
    for rule in RULES:
        for layer in rule.layers:
            results.append(measure_layer(cell, rule, layer, metals[layer]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the wide-metal spacing rules of GDS cells")
    parser.add_argument("layouts", nargs="+", metavar="GDS")
    parser.add_argument("--cell", help="cell to check instead of the single top cell")
    args = parser.parse_args(argv)
    status = 0
    for path in args.layouts:
        try:
            results = measure(path, args.cell)
        except gds.CheckError as error:
            print(f"FAIL {error}")
            status = 1
            continue
        for result in results:
            verdict = "pass" if result.passed else "FAIL"
            print(f"{result.cell}: {verdict} {result.describe()}")
            if not result.passed:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

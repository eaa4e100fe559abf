"""Matched nets of the extracted netlists: the total capacitance of each pair that must match"""

import argparse
import re
import sys
from pathlib import Path

from ..spice import NUMBER

# Cells of the op amp and their nets that must carry the same capacitance: the drains of each
# pair, and the bleeds beside the error amplifier's diodes
MATCHED = {
    "pair_input": (("DA", "DB"),),
    "pair_error": (("DA", "DB"),),
    "pair_nerror": (("DA", "DB"),),
    "mirror_nbias": (("DMBL3", "DMBL4"),),
}

# The larger of two matched totals may exceed the smaller by this fraction
LIMIT = 0.02

NETLISTS = "build/signoff/opamp/netlists"
LAYOUTS = "build/layout"
CAPACITOR = re.compile(rf"^C\S*\s+(\S+)\s+(\S+)\s+({NUMBER})\s*$", re.IGNORECASE)


class MatchError(ValueError):
    """An extracted netlist that can't give its matched totals."""


def net_of(node):
    """The net of an extracted node: Magic names the pieces of net N as N__..."""
    return node.split("__", 1)[0]


def capacitances(text, where="netlist"):
    """Total capacitance of each net to every other net, from the C lines of a netlist."""
    totals = {}
    seen = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1].upper() == "C":
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise MatchError(f"{where}, line {number}: unparsed capacitor {line.strip()!r}")
        a, b, value = net_of(match.group(1)), net_of(match.group(2)), float(match.group(3))
        if value < 0:
            raise MatchError(f"{where}, line {number}: negative capacitance {value:g} F")
        seen += 1
        if a == b:
            continue
        for net in (a, b):
            totals[net] = totals.get(net, 0.0) + value
    if not seen:
        raise MatchError(f"{where} holds no extracted capacitor")
    return totals


def mismatch(first, second):
    """How far the larger total lies over the smaller, as a fraction of the smaller."""
    low, high = sorted((first, second))
    if low <= 0:
        raise MatchError(f"a matched net carries no capacitance ({first:g} F and {second:g} F)")
    return high / low - 1


def check(cell, text, pairs=None, where=None):
    """(first, second, their totals, mismatch, within the limit) of each matched pair."""
    pairs = MATCHED.get(cell) if pairs is None else pairs
    if not pairs:
        raise MatchError(f"cell {cell} has no matched nets")
    totals = capacitances(text, where or cell)
    rows = []
    for first, second in pairs:
        for net in (first, second):
            if net not in totals:
                raise MatchError(f"{where or cell} holds no capacitance on net {net}")
        off = mismatch(totals[first], totals[second])
        rows.append((first, second, totals[first], totals[second], off, off <= LIMIT))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default=NETLISTS,
                        help="folder of the extracted netlists of a signoff run")
    parser.add_argument("--layouts", default=LAYOUTS,
                        help="folder of the GDS files that the netlists were extracted from")
    parser.add_argument("cells", nargs="*", default=sorted(MATCHED))
    args = parser.parse_args(argv)
    failures = 0
    for cell in args.cells:
        path = Path(args.netlists) / f"{cell}.spice"
        try:
            if not path.is_file():
                raise MatchError(f"{path} is missing: run signoff run signoff/opamp.toml")
            gds = Path(args.layouts) / f"{cell}.gds"
            if not gds.is_file():
                raise MatchError(f"{gds} is missing: run make")
            if path.stat().st_mtime < gds.stat().st_mtime:
                raise MatchError(f"{path} is older than {gds}: run signoff run again")
            rows = check(cell, path.read_text(), where=str(path))
        except MatchError as error:
            print(f"FAIL {cell}: {error}")
            failures += 1
            continue
        for first, second, a, b, off, good in rows:
            failures += not good
            print(f"{'ok  ' if good else 'FAIL'} {cell}: {first} {a * 1e15:.2f} fF, {second} "
                  f"{b * 1e15:.2f} fF, {off * 100:.1f} percent apart (at most "
                  f"{LIMIT * 100:g})")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

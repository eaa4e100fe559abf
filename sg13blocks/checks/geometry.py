"""Pair and ring geometry check"""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from ..layout import capacitor

# Largest distance between the centroids of A and B, in nm
CENTROID_TOLERANCE = 1.0

# Keys that the generator record of each kind of cell must give
NEEDS = {
    "pair": {"device": str, "fingers": int, "pattern": str, "dummies_per_end": int,
             "rings": list, "box": list},
    "mirror": {"device": str, "branches": dict, "dummies_per_end": int, "rings": list,
               "box": list},
    "capacitor": {"sites": list, "active": int, "dummies": int, "box": list},
    "resistor": {"segments": int, "dummies_per_end": int, "rings": list, "box": list},
    "guard_ring": {"rings": list, "box": list},
}

TYPE_NAMES = {str: "text", int: "a whole number", list: "a list", dict: "a table"}


class CheckError(ValueError):
    """An input that the check can't read."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"geometry record {path} not found")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"geometry record {path} is not valid JSON: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("shapes"), list):
        raise CheckError(f"geometry record {path} has no list of shapes")
    for shape in record["shapes"]:
        rect = shape.get("rect") if isinstance(shape, dict) else None
        if not (isinstance(rect, list) and len(rect) == 4
                and all(isinstance(v, int) for v in rect)
                and rect[0] < rect[2] and rect[1] < rect[3]):
            raise CheckError(f"geometry record {path} holds a garbled shape: {shape!r}")
        if not isinstance(shape.get("role"), dict):
            raise CheckError(f"geometry record {path} holds a shape without a role: {shape!r}")
    return record


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def lacking(record):
    """Say what the record lacks for its kind, or return None when it gives every key."""
    kind = record.get("kind")
    if kind is None:
        return "gives no kind"
    if not isinstance(kind, str) or kind not in NEEDS:
        return f"gives kind {kind!r}, which is none of {', '.join(NEEDS)}"

    missing = [key for key in NEEDS[kind] if key not in record]
    if missing:
        return f"of a {kind} lacks {', '.join(missing)}"

    # Check the type of each value
    wrong = []
    for key, kind_of_value in NEEDS[kind].items():
        value = record[key]
        if kind_of_value is int:
            fits = whole(value)
        elif key == "box":
            fits = isinstance(value, list) and len(value) == 4 and all(whole(v) for v in value)
        else:
            fits = isinstance(value, kind_of_value)
        if not fits:
            name = "four whole numbers" if key == "box" else TYPE_NAMES[kind_of_value]
            wrong.append(f"{key} as {value!r}, not {name}")
    if wrong:
        return f"of a {kind} gives {'; '.join(wrong)}"
    return None


def gates(record):
    found = [s for s in record["shapes"] if s["layer"] == "gate"]
    if not found:
        raise CheckError("the record holds no gate")
    return sorted(found, key=lambda s: s["rect"][0])


def centroid(shapes):
    area = sx = sy = 0.0
    for shape in shapes:
        x1, y1, x2, y2 = shape["rect"]
        a = (x2 - x1) * (y2 - y1)
        area += a
        sx += a * (x1 + x2) / 2
        sy += a * (y1 + y2) / 2
    return sx / area, sy / area


def check_centroid(record):
    """Return the distance in nm between the centroids of A and B; raise if past the limit."""
    row = gates(record)
    a = [g for g in row if g["role"]["device"] == "A"]
    b = [g for g in row if g["role"]["device"] == "B"]
    if not a or not b:
        raise CheckError("the record lacks the gates of A or of B")
    ax, ay = centroid(a)
    bx, by = centroid(b)
    distance = ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5
    gate_area_a = sum((g["rect"][2] - g["rect"][0]) * (g["rect"][3] - g["rect"][1]) for g in a)
    gate_area_b = sum((g["rect"][2] - g["rect"][0]) * (g["rect"][3] - g["rect"][1]) for g in b)
    if gate_area_a != gate_area_b:
        raise AssertionError(f"gate area of A ({gate_area_a} nm2) differs from B ({gate_area_b} nm2)")
    if distance > CENTROID_TOLERANCE:
        raise AssertionError(
            f"centroids of A ({ax:.1f}, {ay:.1f}) and B ({bx:.1f}, {by:.1f}) are "
            f"{distance:.1f} nm apart, limit {CENTROID_TOLERANCE} nm")
    return distance


def rows_of(record):
    """Gates grouped into rows by their vertical extent, bottom up, each sorted left to right."""
    rows = {}
    for gate in gates(record):
        rows.setdefault((gate["rect"][1], gate["rect"][3]), []).append(gate)
    return [rows[key] for key in sorted(rows)]


def check_dummies(record):
    """Return the dummy count; raise unless each row end has the drawn number of dummies."""
    if not isinstance(record.get("dummies_per_end"), int):
        raise CheckError("the record does not give dummies_per_end")
    per_end = record["dummies_per_end"]
    total = 0
    for number, row in enumerate(rows_of(record), 1):
        marks = "".join("x" if g["role"]["device"] == "dummy" else "." for g in row)
        dummies = marks.count("x")
        left = len(marks) - len(marks.lstrip("x"))
        right = len(marks) - len(marks.rstrip("x"))
        if dummies != 2 * per_end or left != per_end or right != per_end:
            raise AssertionError(
                f"row {number}: {dummies} dummies, {left} at the left end and {right} at the "
                f"right end; expected {per_end} at each end and none inside")
        total += dummies
    return total


def check_ends(record):
    """Return the devices of the outermost active units of the rows; raise when the record
    draws more than one device and every row ends, at both ends, in the same one."""
    ends = []
    devices = set()
    for row in rows_of(record):
        active = [g["role"]["device"] for g in row if g["role"]["device"] != "dummy"]
        if not active:
            raise AssertionError("a row holds no active gate")
        ends += [active[0], active[-1]]
        devices.update(active)
    if len(devices) > 1 and len(set(ends)) < 2:
        raise AssertionError(f"the outermost active units of every row belong to {ends[0]}")
    return sorted(set(ends))


def check_branches(record):
    """Return the fingers per branch; raise unless each branch has the count it was drawn with."""
    expected = record.get("branches")
    if not isinstance(expected, dict) or not expected:
        raise CheckError("the record gives no branches")
    kinds = [g["role"]["device"] for g in gates(record)]
    found = {branch: kinds.count(branch) for branch in expected}
    stray = sorted(set(kinds) - set(expected) - {"dummy"})
    if stray:
        raise AssertionError(f"gates of unknown branches {stray}")
    short = {b: (found[b], n) for b, n in expected.items() if found[b] != n}
    if short:
        text = ", ".join(f"{b} has {got} of {n}" for b, (got, n) in short.items())
        raise AssertionError(f"finger count off: {text}")
    return found


def ring_region(record, name):
    region = db.Region()
    for shape in record["shapes"]:
        role = shape["role"]
        if role.get("ring") == name and role.get("kind") == "diff":
            region.insert(db.Box(*shape["rect"]))
    return region.merged()


def check_rings(record):
    """Return the ring names; raise unless each is one closed loop around the box."""
    names = record.get("rings")
    if not isinstance(names, list) or not names:
        raise CheckError("the record lists no rings")
    box = record.get("box")
    if not (isinstance(box, list) and len(box) == 4):
        raise CheckError("the record gives no box for the rings")
    inside = db.Box(*box)
    for name in names:
        region = ring_region(record, name)
        if region.is_empty():
            raise AssertionError(f"ring {name} is missing")
        polygons = list(region.each())
        if len(polygons) != 1:
            raise AssertionError(f"ring {name} is in {len(polygons)} pieces")
        polygon = polygons[0]
        if polygon.holes() != 1:
            raise AssertionError(f"ring {name} is open: its diffusion encloses no area")
        hole = db.Polygon(list(polygon.each_point_hole(0)))
        if not (db.Region(inside) - db.Region(hole)).is_empty():
            raise AssertionError(f"ring {name} does not enclose the box")
    return names


def run(path):
    record = load(path)
    problem = lacking(record)
    if problem:
        raise CheckError(f"the record {problem}")

    # Run every check that the kind of cell calls for
    kind = record["kind"]
    results = []
    if kind == "pair":
        distance = check_centroid(record)
        results.append(f"centroid: A and B {distance:.1f} nm apart")
        dummies = check_dummies(record)
        results.append(f"dummies: {dummies}, {record['dummies_per_end']} at each row end")
    if kind == "mirror":
        found = check_branches(record)
        results.append("branches: " + ", ".join(f"{b} {n}" for b, n in found.items()))
        dummies = check_dummies(record)
        results.append(f"dummies: {dummies}, {record['dummies_per_end']} at each row end")
    if kind in ("pair", "mirror"):
        ends = check_ends(record)
        results.append(f"row ends: {', '.join(ends)}")
    if "rings" in NEEDS[kind]:
        names = check_rings(record)
        results.append(f"rings: {', '.join(names)} closed")
    if kind == "capacitor":
        problems = capacitor.check_record(record)
        if problems:
            raise AssertionError("; ".join(problems))
        results.append(f"capacitor: {record['active']} units, {record['dummies']} dummies "
                       "in a full ring")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the geometry record of a pair, mirror, ring or capacitor")
    parser.add_argument("records", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for path in args.records:
        try:
            for line in run(path):
                print(f"{path}: pass {line}")
        except (CheckError, AssertionError) as error:
            print(f"{path}: FAIL {error}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

"""Geometry cases for the check tests"""

import copy
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sg13blocks.layout import guard_ring, mirror, pair  # noqa: E402

HERE = Path(__file__).parent
PITCH_GRID = 5


def record_of(cell, record):
    full = {"generated": "by tests/cases/make_cases.py; do not edit", "cell": cell.name, "unit": "nm"}
    full.update(record)
    full["shapes"] = copy.deepcopy(cell.shapes)
    return full


def shift_gates(record, device, dx):
    for shape in record["shapes"]:
        if shape["layer"] == "gate" and shape["role"]["device"] == device:
            shape["rect"][0] += dx
            shape["rect"][2] += dx


def drop(record, keep):
    record["shapes"] = [s for s in record["shapes"] if keep(s)]


def split_side(record, ring, side, gap):
    """Cut a gap across one side of a ring's diffusion."""
    out = []
    for shape in record["shapes"]:
        role = shape["role"]
        if role.get("ring") == ring and role.get("side") == side and role.get("kind") == "diff":
            x1, y1, x2, y2 = shape["rect"]
            middle = (x1 + x2) // 2 // PITCH_GRID * PITCH_GRID
            left = dict(shape, rect=[x1, y1, middle, y2])
            right = dict(shape, rect=[middle + gap, y1, x2, y2])
            out += [left, right]
        else:
            out.append(shape)
    record["shapes"] = out


def cases():
    small = pair.PairParams(name="pair_case", fingers=8, finger_width=1.0, length=0.5)
    cell, record = pair.draw(small)
    good = record_of(cell, record)
    pitch = record["length"] + pair.SD
    yield "pair_good", good

    for device in ("A", "B"):
        case = copy.deepcopy(good)
        shift_gates(case, device, pitch)
        yield f"pair_{device.lower()}_one_finger_right", case
        case = copy.deepcopy(good)
        shift_gates(case, device, PITCH_GRID)
        yield f"pair_{device.lower()}_one_grid_right", case

    # Move A up by one grid step, which parts the centroids across the rows
    case = copy.deepcopy(good)
    for shape in case["shapes"]:
        if shape["layer"] == "gate" and shape["role"]["device"] == "A":
            shape["rect"][1] += PITCH_GRID
            shape["rect"][3] += PITCH_GRID
    yield "pair_a_one_grid_up", case

    # Drop the outermost dummy, or the one inside it, at one end of the upper row
    for end in ("left", "right"):
        for depth, name in ((0, "outer"), (1, "inner")):
            case = copy.deepcopy(good)
            top = max(s["rect"][1] for s in case["shapes"] if s["layer"] == "gate")
            row = sorted((s for s in case["shapes"]
                          if s["layer"] == "gate" and s["rect"][1] == top),
                         key=lambda s: s["rect"][0])
            lost = row[depth] if end == "left" else row[-1 - depth]
            drop(case, lambda s, lost=lost: s is not lost)
            yield f"pair_no_{end}_{name}_dummy", case

    # Give the lower row the upper row's devices, so that every row ends in A
    case = copy.deepcopy(good)
    top = max(s["rect"][1] for s in case["shapes"] if s["layer"] == "gate")
    for shape in case["shapes"]:
        if shape["layer"] == "gate" and shape["rect"][1] != top:
            shape["role"]["device"] = pair.SWAP.get(shape["role"]["device"], "dummy")
    yield "pair_ends_one_device", case

    # Drop a key that the record of a pair must give
    for key in ("pattern", "kind"):
        case = copy.deepcopy(good)
        del case[key]
        yield f"pair_no_{key}", case

    small = mirror.Params(name="mirror_case", device="sg13_lv_nmos", finger_width=1.0,
                          length=0.5, branches={"REF": 4, "OUT": 8}, diode="REF")
    cell, record = mirror.draw(small)
    good = record_of(cell, record)
    yield "mirror_good", good
    for branch in ("REF", "OUT"):
        case = copy.deepcopy(good)
        lost = next(s for s in case["shapes"]
                    if s["layer"] == "gate" and s["role"]["device"] == branch)
        drop(case, lambda s, lost=lost: s is not lost)
        yield f"mirror_{branch.lower()}_one_short", case
    for end in ("left", "right"):
        case = copy.deepcopy(good)
        row = sorted((s for s in case["shapes"] if s["layer"] == "gate"), key=lambda s: s["rect"][0])
        lost = row[0] if end == "left" else row[-1]
        drop(case, lambda s, lost=lost: s is not lost)
        yield f"mirror_no_{end}_dummy", case
    case = copy.deepcopy(good)
    del case["branches"]
    yield "mirror_no_branches", case

    # Trade each outermost REF unit for an inner OUT unit of its row, so that every row ends in OUT
    case = copy.deepcopy(good)
    rows = {}
    for shape in case["shapes"]:
        if shape["layer"] == "gate":
            rows.setdefault(shape["rect"][1], []).append(shape)
    for row in rows.values():
        row.sort(key=lambda s: s["rect"][0])
        active = [s for s in row if s["role"]["device"] != "dummy"]
        inner = [s for s in active[2:-2] if s["role"]["device"] == "OUT"]
        for unit in (active[:2], active[-2:]):
            if unit[0]["role"]["device"] == "REF":
                for finger in unit:
                    finger["role"]["device"] = "OUT"
                for finger in inner[:2]:
                    finger["role"]["device"] = "REF"
                inner = inner[2:]
    yield "mirror_ends_one_branch", case

    ring_cell, ring_record = guard_ring.draw(guard_ring.GuardRingParams(name="ring_case"))
    ring = record_of(ring_cell, ring_record)
    yield "ring_good", ring
    for name in ("inner", "outer"):
        case = copy.deepcopy(ring)
        split_side(case, name, "top", PITCH_GRID)
        yield f"ring_{name}_gap", case
    case = copy.deepcopy(ring)
    drop(case, lambda s: s["role"].get("ring") != "outer")
    yield "ring_outer_missing", case


def main():
    for name, record in cases():
        path = HERE / f"{name}.json"
        # Keep the generated note on the first line
        lines = json.dumps(record, indent=1).split("\n")
        path.write_text(lines[0] + lines[1] + "\n" + "\n".join(lines[2:]) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()

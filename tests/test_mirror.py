"""Mirror arrays"""

import re

import pytest

from sg13blocks import kit
from sg13blocks.checks import geometry
from sg13blocks.layout import mirror

# Unit fingers per branch in designs/opamp.toml, and the diode branch
DESIGN_MIRRORS = {
    "mirror_bias": ({"MB3": 4, "M5": 24, "M7": 40, "MAT": 40}, "MB3"),
    "mirror_load": ({"M3": 12, "M4": 12}, "M3"),
}


def branch_fingers(path):
    counts = {}
    for line in path.read_text().splitlines():
        match = re.match(r"X(\w+)_\d+ ", line)
        if match:
            counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    return counts


@pytest.mark.parametrize("name", sorted(DESIGN_MIRRORS))
def test_design_mirror_follows_the_sizing(built, name):
    branches, diode = DESIGN_MIRRORS[name]
    record = geometry.load(built / "layout" / f"{name}.json")
    found = geometry.check_branches(record)
    netlist = branch_fingers(built / "netlist" / f"{name}.spice")
    print(f"{name}: layout {found}, netlist {netlist}, design {branches}")
    assert found == branches
    assert {member: netlist[member] for member in branches} == branches
    assert geometry.check_dummies(record) == 2
    assert record["diode"] == diode


def test_bias_mirror_ratio_is_at_least_five(built):
    record = geometry.load(built / "layout" / "mirror_bias.json")
    branches = record["branches"]
    ratio = max(branches.values()) / branches[record["diode"]]
    print(f"largest ratio {ratio:g}")
    assert ratio >= 5


@pytest.mark.parametrize("name", sorted(DESIGN_MIRRORS))
def test_design_mirror_is_common_centroid(built, name):
    record = geometry.load(built / "layout" / f"{name}.json")
    row = geometry.gates(record)
    centre = geometry.centroid(row)[0]
    for branch in record["branches"]:
        x, _ = geometry.centroid([g for g in row if g["role"]["device"] == branch])
        print(f"{name} {branch}: centroid {x - centre:+.1f} nm from the row centre")
        assert abs(x - centre) <= 1.0

    # Mirror the row about the midpoint of its outer gate edges: every gate must land on a
    # gate of the same branch, which puts each branch's centroid on that midpoint
    left = min(g["rect"][0] for g in row)
    right = max(g["rect"][2] for g in row)
    places = {(g["rect"][0], g["rect"][2]): g["role"]["device"] for g in row}
    mirrored = {(left + right - x2, left + right - x1): device
                for (x1, x2), device in places.items()}
    print(f"{name}: {len(places)} gates from {left} to {right} nm")
    assert len(places) == len(row)
    assert mirrored == places


def test_interleave_spreads_each_branch():
    units = mirror.interleave({"A": 4, "B": 12})
    print("".join(units))
    assert units == units[::-1]
    assert units.count("A") == 2 and units.count("B") == 6


@pytest.mark.parametrize("branches, message", [
    ({"A": 2, "B": 5}, "B has 5 unit fingers"),
    ({"A": 2}, "at least two branches"),
    ({"A": 0, "B": 4}, "A has 0 unit fingers"),
    ({"A": 2, "B-1": 4}, "can't name a port"),
])
def test_ratio_the_array_cannot_draw_stops(branches, message):
    params = mirror.Params(name="mirror_bad", branches=branches)
    with pytest.raises(kit.KitError, match=message):
        mirror.draw(params)


def test_unknown_diode_and_kit_stop():
    with pytest.raises(kit.KitError, match="diode branch 'C'"):
        mirror.draw(mirror.Params(branches={"A": 2, "B": 4}, diode="C"))
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        mirror.draw(mirror.Params(branches={"A": 2, "B": 4}, kit="nokit"))
    with pytest.raises(kit.KitError, match="under the kit's minimum"):
        mirror.draw(mirror.Params(branches={"A": 2, "B": 4}, finger_width=0.1))
    with pytest.raises(kit.KitError, match="can't hold a diffusion contact"):
        mirror.draw(mirror.Params(branches={"A": 2, "B": 4}, finger_width=0.295))
    mirror.draw(mirror.Params(branches={"A": 2, "B": 4}, finger_width=0.3))

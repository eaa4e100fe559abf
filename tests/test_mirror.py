"""Mirror arrays"""

import re

import pytest

from sg13blocks import kit
from sg13blocks.checks import geometry
from sg13blocks.layout import mirror

# Unit fingers per branch in designs/opamp.toml, and the diode branch
DESIGN_MIRRORS = {
    "mirror_bias": ({"MB3": 4, "M5": 32}, "MB3"),
    "bias_second": ({"M7": 48}, ""),
    "bias_error": ({"MAT": 18}, ""),
    "mirror_load": ({"M3": 12, "M4": 12}, "M3"),
    "mirror_nbias": ({"MB1": 8, "MB2": 8, "MBL3": 12, "MBL4": 12}, "MB1"),
    "cascode_ref": ({"MC1": 4}, ""),
    "cascode_copy": ({"MC2": 4}, ""),
    "stage_second": ({"M6": 28}, ""),
    "mirror_sink": ({"MA3": 8, "M9": 148}, "MA3"),
    "mirror_copy": ({"MA4": 4, "MN": 4}, "MA4"),
    "mirror_source": ({"MP": 8, "M8": 148}, "MP"),
    "mirror_ntail": ({"MTD": 8, "MNT": 64}, "MTD"),
    "tail_switch": ({"MSW": 16}, ""),
    "switch_ref": ({"MR": 2}, ""),
    "mirror_fold": ({"MA7": 4, "MA8": 4}, "MA7"),
    "mirror_steer": ({"MS1": 16, "MS2": 16}, "MS1"),
}

# The copies that bias the NMOS tail's diode and the switch's reference hold one two-finger
# unit each, so they can't share a centroid in one row; neither ratio sets a matched current
UNMATCHED_MIRRORS = {
    "mirror_aux": ({"MTB": 2, "MRB": 2}, ""),
}


def branch_fingers(path):
    counts = {}
    for line in path.read_text().splitlines():
        match = re.match(r"X(\w+)_\d+ ", line)
        if match:
            counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    return counts


@pytest.mark.parametrize("name", sorted({**DESIGN_MIRRORS, **UNMATCHED_MIRRORS}))
def test_design_mirror_follows_the_sizing(built, name):
    branches, diode = {**DESIGN_MIRRORS, **UNMATCHED_MIRRORS}[name]
    record = geometry.load(built / "layout" / f"{name}.json")
    found = geometry.check_branches(record)
    netlist = branch_fingers(built / "netlist" / f"{name}.spice")
    print(f"{name}: layout {found}, netlist {netlist}, design {branches}")
    assert found == branches
    assert {member: netlist[member] for member in branches} == branches
    assert geometry.check_dummies(record) == 4 * len(record["rows"])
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

    # Turn the array by 180 degrees about the centre of its outer gate edges: every gate must
    # land on a gate of the same branch, which puts each branch's centroid on that centre
    left = min(g["rect"][0] for g in row)
    right = max(g["rect"][2] for g in row)
    bottom = min(g["rect"][1] for g in row)
    top = max(g["rect"][3] for g in row)
    places = {tuple(g["rect"]): g["role"]["device"] for g in row}
    turned = {(left + right - x2, bottom + top - y2, left + right - x1, bottom + top - y1): device
              for (x1, y1, x2, y2), device in places.items()}
    print(f"{name}: {len(places)} gates from {left} to {right} nm")
    assert len(places) == len(row)
    assert turned == places


@pytest.mark.parametrize("name", sorted(DESIGN_MIRRORS))
def test_design_mirror_rows_end_in_two_branches(built, name):
    record = geometry.load(built / "layout" / f"{name}.json")
    ends = geometry.check_ends(record)
    print(f"{name}: rows {['/'.join(units) for units in record['rows']]}, ends {ends}")
    assert len(ends) == min(2, len(record["branches"]))


def test_arrange_splits_the_row_ends():
    rows = mirror.arrange({"A": 4, "B": 12})
    print(rows)
    assert rows[1] == rows[0][::-1]
    assert rows[0][0] != rows[0][-1]
    assert [units.count("A") for units in rows] == [1, 1]
    assert mirror.arrange({"A": 2, "B": 2}) == [["A", "B"]]


def test_matched_branches_swap_between_the_rows():
    rows = mirror.arrange({"R": 8, "P": 12, "Q": 12}, ["P", "Q"])
    print(rows)
    upper, lower = rows
    assert lower == [{"P": "Q", "Q": "P"}.get(b, b) for b in upper]
    assert upper[0] == "P" and upper[-1] == "Q"
    assert [b if b == "R" else "PQ" for b in upper] == [b if b == "R" else "PQ"
                                                        for b in upper[::-1]]
    assert upper.count("P") == upper.count("Q") == 3


@pytest.mark.parametrize("branches, diode, matched", [
    ({"R": 4, "P": 8, "Q": 8}, "R", ["P"]),
    ({"R": 4, "P": 8, "Q": 8}, "R", ["P", "P"]),
    ({"R": 4, "P": 8, "Q": 8}, "R", ["P", "X"]),
    ({"R": 4, "P": 8, "Q": 8}, "R", ["R", "P"]),
    ({"R": 4, "P": 8, "Q": 12}, "R", ["P", "Q"]),
    ({"R": 2, "P": 8, "Q": 8}, "R", ["P", "Q"]),
])
def test_matched_branches_the_array_cannot_match_stop(branches, diode, matched):
    params = mirror.Params(name="mirror_bad", branches=branches, diode=diode, matched=matched)
    with pytest.raises(kit.KitError, match="matched branches"):
        mirror.draw(params)


def test_one_row_ends_are_split_with_the_centroids_kept():
    # 37 two-finger units of M9 can't share two rows, so the array is one row
    rows = mirror.arrange({"MA3": 8, "M9": 74})
    units = rows[0]
    print("".join("a" if b == "MA3" else "." for b in units))
    assert len(rows) == 1 and units[0] != units[-1]
    centre = (len(units) - 1) / 2
    for branch, count in (("MA3", 4), ("M9", 37)):
        places = [k for k, b in enumerate(units) if b == branch]
        assert len(places) == count
        assert sum(places) / count == pytest.approx(centre)


def test_row_whose_ends_cannot_split_stops():
    # One mirror-symmetric row, B A B B reversed, ends in B at both ends
    with pytest.raises(kit.KitError, match="row ends split"):
        mirror.draw(mirror.Params(name="mirror_bad", branches={"A": 2, "B": 6}))


def test_interleave_spreads_each_branch():
    units = mirror.interleave({"A": 4, "B": 12})
    print("".join(units))
    assert units == units[::-1]
    assert units.count("A") == 2 and units.count("B") == 6


@pytest.mark.parametrize("branches, message", [
    ({"A": 2, "B": 5}, "B has 5 unit fingers"),
    ({}, "at least one branch"),
    ({"A": 0, "B": 4}, "A has 0 unit fingers"),
    ({"A": 2, "B-1": 4}, "can't name a port"),
])
def test_ratio_the_array_cannot_draw_stops(branches, message):
    params = mirror.Params(name="mirror_bad", branches=branches)
    with pytest.raises(kit.KitError, match=message):
        mirror.draw(params)


def test_single_diode_branch_stops():
    params = mirror.Params(name="mirror_bad", branches={"A": 4}, diode="A")
    print(f"branches {params.branches}, diode {params.diode}")
    with pytest.raises(kit.KitError, match="diode branch 'A' has no other branch"):
        mirror.draw(params)


@pytest.mark.parametrize("device, ports", [
    ("sg13_lv_nmos", ["G", "S", "DA", "VSS", "VDD"]),
    ("sg13_lv_pmos", ["G", "S", "DA", "VSS"]),
])
def test_single_branch_draws_one_device_with_dummies(device, ports):
    params = mirror.Params(name="mirror_single", device=device, branches={"A": 4})
    cell, record = mirror.draw(params)
    record = dict(record, shapes=cell.shapes)
    print(f"{device}: ports {record['ports']}, units {record['units']}")
    assert record["kind"] == "mirror"
    assert record["ports"] == ports
    assert geometry.lacking(record) is None
    assert geometry.check_branches(record) == {"A": 4}
    assert geometry.check_dummies(record) == 4
    assert geometry.check_rings(record) == ["inner", "outer"]

    lines = mirror.netlist(params, record).splitlines()
    subckt = next(line for line in lines if line.startswith(".subckt"))
    fingers = [line.split()[0] for line in lines if line.startswith("X")]
    print(f"{subckt}; {len(fingers)} fingers")
    assert subckt.split()[2:] == ports
    assert len([f for f in fingers if f.startswith("XA_")]) == 4
    assert len([f for f in fingers if f.startswith("XD")]) == 4


def label_boxes(cell):
    """Box of each port label in the Magic script, in nm."""
    boxes = {}
    for previous, line in zip(cell.lines, cell.lines[1:]):
        if line.startswith("label "):
            values = [round(float(v[:-2]) * 1000) for v in previous.split()[1:]]
            boxes[line.split()[1]] = values
    return boxes


@pytest.mark.parametrize("branches, diode", [({"A": 2}, ""), ({"R": 4, "A": 4}, "R")])
def test_label_of_a_one_column_drain_lies_on_its_pin(branches, diode):
    cell, _ = mirror.draw(mirror.Params(name="mirror_short", branches=branches, diode=diode))
    bus = next(s["rect"] for s in cell.shapes
               if s["layer"] == "m2" and s["role"] == {"kind": "pin", "net": "DA"})
    label = label_boxes(cell)["DA"]
    print(f"DA bus {bus}, label {label}")
    assert bus[0] <= label[0] and label[2] <= bus[2]
    assert bus[1] <= label[1] and label[3] <= bus[3]


def test_unknown_diode_and_kit_stop():
    with pytest.raises(kit.KitError, match="diode branch 'C'"):
        mirror.draw(mirror.Params(branches={"A": 4, "B": 8}, diode="C"))
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        mirror.draw(mirror.Params(branches={"A": 4, "B": 8}, kit="nokit"))
    with pytest.raises(kit.KitError, match="under the kit's minimum"):
        mirror.draw(mirror.Params(branches={"A": 4, "B": 8}, finger_width=0.1))
    with pytest.raises(kit.KitError, match="can't hold a diffusion contact"):
        mirror.draw(mirror.Params(branches={"A": 4, "B": 8}, finger_width=0.295))
    mirror.draw(mirror.Params(branches={"A": 4, "B": 8}, finger_width=0.3))

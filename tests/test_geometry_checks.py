"""Geometry checks on the cases and on the built cells"""

import json

import pytest

from sg13blocks.checks import geometry

from conftest import CASES, CELLS

FAILING = {
    "pair_a_one_finger_right": "centroids",
    "pair_b_one_finger_right": "centroids",
    "pair_a_one_grid_right": "centroids",
    "pair_b_one_grid_right": "centroids",
    "pair_a_one_grid_up": "centroids",
    "pair_no_left_outer_dummy": "1 at the left end",
    "pair_no_left_inner_dummy": "1 at the left end",
    "pair_no_right_outer_dummy": "1 at the right end",
    "pair_no_right_inner_dummy": "1 at the right end",
    "pair_ends_one_device": "every row belong to A",
    "mirror_ref_one_short": "REF has 3 of 4",
    "mirror_out_one_short": "OUT has 7 of 8",
    "mirror_ends_one_branch": "every row belong to OUT",
    "mirror_no_left_dummy": "dummies",
    "mirror_no_right_dummy": "dummies",
    "ring_inner_gap": "ring inner is open",
    "ring_outer_gap": "ring outer is open",
    "ring_outer_missing": "ring outer is missing",
}

UNREADABLE = {
    "garbled_truncated": "not valid JSON",
    "garbled_shape": "garbled shape",
    "no_shapes": "no list of shapes",
    "absent": "not found",
}


@pytest.mark.parametrize("name", ["pair_good", "mirror_good", "ring_good"])
def test_good_case_passes(name):
    results = geometry.run(CASES / f"{name}.json")
    print("\n".join(results))
    assert results


@pytest.mark.parametrize("name", sorted(FAILING))
def test_case_past_limit_fails(name):
    with pytest.raises(AssertionError, match=FAILING[name]):
        geometry.run(CASES / f"{name}.json")


@pytest.mark.parametrize("name", sorted(UNREADABLE))
def test_unreadable_record_fails(name):
    with pytest.raises(geometry.CheckError, match=UNREADABLE[name]):
        geometry.run(CASES / f"{name}.json")


def test_one_grid_step_is_past_the_tolerance():
    # The tolerance is 1 nm, and the shifted case moves A by one 5 nm grid step
    record = geometry.load(CASES / "pair_good.json")
    assert geometry.CENTROID_TOLERANCE == 1.0
    assert geometry.check_centroid(record) <= 1.0
    shifted = geometry.load(CASES / "pair_a_one_grid_right.json")
    with pytest.raises(AssertionError, match="apart"):
        geometry.check_centroid(shifted)


def test_command_line_reports_each_record(capsys):
    status = geometry.main([str(CASES / "pair_good.json"), str(CASES / "ring_outer_gap.json")])
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert "pair_good.json: pass centroid" in out
    assert "ring_outer_gap.json: FAIL ring outer is open" in out


def test_command_line_fails_in_either_order(capsys):
    assert geometry.main([str(CASES / "ring_outer_gap.json"), str(CASES / "pair_good.json")]) == 1
    assert geometry.main([str(CASES / "ring_good.json"), str(CASES / "pair_good.json")]) == 0


@pytest.mark.parametrize("name", [name for _, name in CELLS])
def test_built_cell_passes(built, name):
    path = built / "layout" / f"{name}.json"
    results = geometry.run(path)
    print("\n".join(results))
    expected = {"pair": 4, "mirror": 4}.get(geometry.load(path)["kind"], 1)
    assert len(results) == expected


def test_built_capacitor_one_unit_short_fails(built, tmp_path):
    record = geometry.load(built / "layout" / "cap_cc.json")
    last = [site for site in record["sites"] if site["kind"] == "active"][-1]
    last["kind"] = "dummy"
    path = tmp_path / "cap_cc.json"
    path.write_text(json.dumps(record))
    with pytest.raises(AssertionError, match="active units, the target needs"):
        geometry.run(path)


def test_built_record_with_one_ring_cut_fails(built, tmp_path):
    record = geometry.load(built / "layout" / "pair_input.json")
    kept = [s for s in record["shapes"]
            if not (s["role"].get("ring") == "inner" and s["role"].get("side") == "left"
                    and s["role"].get("kind") == "diff")]
    assert len(kept) < len(record["shapes"])
    record["shapes"] = kept
    with pytest.raises(AssertionError, match="ring inner is open"):
        geometry.check_rings(record)



# Records that lack a key which their kind needs

INCOMPLETE = {
    "pair_no_pattern": "the record of a pair lacks pattern",
    "pair_no_kind": "the record gives no kind",
    "mirror_no_branches": "the record of a mirror lacks branches",
}


@pytest.mark.parametrize("name", sorted(INCOMPLETE))
def test_command_line_fails_an_incomplete_record(name, capsys):
    status = geometry.main([str(CASES / f"{name}.json")])
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert out == f"{CASES / name}.json: FAIL {INCOMPLETE[name]}\n"


def written_without(folder, name, record, key):
    """Write a copy of the record without one key and return its path."""
    del record[key]
    path = folder / f"{name}.json"
    path.write_text(json.dumps(record))
    print(f"{name} without {key}")
    return path


@pytest.mark.parametrize("name, key", [
    ("pair_good", "kind"), ("pair_good", "device"), ("pair_good", "fingers"),
    ("pair_good", "pattern"), ("pair_good", "dummies_per_end"), ("pair_good", "rings"),
    ("pair_good", "box"),
    ("mirror_good", "device"), ("mirror_good", "branches"), ("mirror_good", "dummies_per_end"),
    ("mirror_good", "rings"), ("mirror_good", "box"),
    ("ring_good", "kind"), ("ring_good", "rings"), ("ring_good", "box"),
])
def test_record_without_a_needed_key_fails(tmp_path, name, key):
    record = json.loads((CASES / f"{name}.json").read_text())
    path = written_without(tmp_path, name, record, key)
    with pytest.raises(geometry.CheckError, match=rf"\b{key}\b"):
        geometry.run(path)


@pytest.mark.parametrize("name, cut", [
    ("cap_cc", "sites"), ("cap_cc", "active"), ("cap_cc", "dummies"), ("cap_cc", "box"),
    ("res_rz", "segments"), ("res_rz", "rings"), ("res_rz", "box"),
    ("guard_ring", "rings"), ("pair_input", "pattern"), ("mirror_load", "branches"),
])
def test_built_record_without_a_needed_key_fails(built, tmp_path, name, cut):
    record = geometry.load(built / "layout" / f"{name}.json")
    path = written_without(tmp_path, name, record, cut)
    with pytest.raises(geometry.CheckError, match=f"lacks {cut}"):
        geometry.run(path)


@pytest.mark.parametrize("key, value, message", [
    ("kind", "ladder", "kind 'ladder', which is none of"),
    ("kind", ["pair"], r"kind \['pair'\], which is none of"),
    ("pattern", None, "gives pattern as None, not text"),
    ("pattern", 7, "gives pattern as 7, not text"),
    ("dummies_per_end", True, "gives dummies_per_end as True, not a whole number"),
    ("dummies_per_end", 1.0, "gives dummies_per_end as 1.0, not a whole number"),
    ("rings", "inner", "gives rings as 'inner', not a list"),
    ("box", [0, 0, 10], r"gives box as \[0, 0, 10\], not four whole numbers"),
    ("box", [0, 0, 10, 10.5], "not four whole numbers"),
])
def test_record_with_a_garbled_key_fails(tmp_path, key, value, message):
    record = json.loads((CASES / "pair_good.json").read_text())
    record[key] = value
    path = tmp_path / "pair_good.json"
    path.write_text(json.dumps(record))
    print(f"pair_good with {key} = {value!r}")
    with pytest.raises(geometry.CheckError, match=message):
        geometry.run(path)

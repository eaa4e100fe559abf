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
    "pair_no_left_dummy": "dummies",
    "pair_no_right_dummy": "dummies",
    "mirror_ref_one_short": "REF has 1 of 2",
    "mirror_out_one_short": "OUT has 5 of 6",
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
    record = geometry.load(CASES / "pair_good.json")
    assert geometry.check_centroid(record) <= geometry.CENTROID_TOLERANCE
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
    results = geometry.run(built / "layout" / f"{name}.json")
    print("\n".join(results))
    expected = 3 if name.startswith(("pair", "mirror")) else 1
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


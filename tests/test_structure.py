"""Guard ring and dummy structure check on built cells and broken copies"""

import json
import re
import shutil

import pytest

from sg13blocks.checks import geometry, structure
from sg13blocks.checks.gds import CheckError

from cases import structure_layouts as cases
from conftest import CELLS


def layout(built, name):
    return built / "layout" / f"{name}.gds"


def run(path):
    found = structure.check(path)
    print(f"{found.cell}: {structure.describe(found)}")
    for problem in found.problems:
        print(f"  {problem}")
    return found


@pytest.mark.parametrize("name", [name for _, name in CELLS])
def test_built_cell_passes(built, name):
    found = run(layout(built, name))
    assert found.passed


def test_pair_rings_and_dummies_are_counted(built):
    found = run(layout(built, "pair_input"))
    assert found.rings == {"ptap": 1, "ntap": 1}
    assert [(dummies, ends) for dummies, _, ends in found.rows] == [(4, (True, True))] * 2


# Rings

@pytest.mark.parametrize("name, tap, message", [
    ("pair_input", "ptap", "no closed P+ substrate ring"),
    ("pair_input", "ntap", "no closed N+ well ring"),
    ("mirror_load", "ptap", "no closed P+ substrate ring"),
    ("res_rz", "ptap", "no closed P+ substrate ring"),
    ("guard_ring", "ntap", "1 closed rings, the generator drew 2"),
])
def test_ring_with_one_grid_gap_fails(built, tmp_path, name, tap, message):
    broken = cases.ring_gap(layout(built, name), tmp_path / f"{name}.gds", tap=tap, gap=5)
    found = run(broken)
    assert any(message in problem for problem in found.problems)


def test_ring_without_gap_passes(built, tmp_path):
    copy = cases.ring_gap(layout(built, "pair_input"), tmp_path / "pair_input.gds", gap=0)
    assert run(copy).passed


def test_missing_ring_fails(built, tmp_path):
    broken = cases.no_ring(layout(built, "mirror_bias"), tmp_path / "mirror_bias.gds")
    found = run(broken)
    assert "no closed P+ substrate ring around the devices" in found.problems
    assert "1 closed rings, the generator drew 2" in found.problems


# Dummies

def drawn_dummies(built, name):
    record = json.loads(layout(built, name).with_suffix(".json").read_text())
    rows = len(record["pattern"].split("/") if record["kind"] == "pair" else record["rows"])
    return record["dummies_per_end"], 2 * record["dummies_per_end"] * rows


@pytest.mark.parametrize("name", ["pair_input", "mirror_load"])
@pytest.mark.parametrize("end", ["first", "last"])
def test_floating_end_gate_is_not_a_dummy(built, tmp_path, name, end):
    broken = cases.floating_dummy(layout(built, name), tmp_path / f"{name}.gds", end=end)
    found = run(broken)
    _, drawn = drawn_dummies(built, name)
    assert any(f"the {end} gate is not a dummy" in problem for problem in found.problems)
    assert f"{drawn - 1} dummies, the generator drew {drawn}" in found.problems
    assert len(found.problems) == 2


@pytest.mark.parametrize("end", ["first", "last"])
def test_floating_inner_dummy_fails(built, tmp_path, end):
    broken = cases.floating_dummy(layout(built, "pair_input"), tmp_path / "pair_input.gds",
                                  end=end, depth=1)
    found = run(broken)
    per_end, drawn = drawn_dummies(built, "pair_input")
    assert any(problem.endswith(f"1 dummies at the {end} end, the generator drew {per_end}")
               for problem in found.problems)
    assert f"{drawn - 1} dummies, the generator drew {drawn}" in found.problems
    assert len(found.problems) == 2


def test_fewer_dummies_than_the_record_fails(built, tmp_path):
    broken = cases.record_changed(layout(built, "mirror_bias"), tmp_path / "mirror_bias.gds",
                                  dummies_per_end=3)
    found = run(broken)
    assert found.problems[-1] == "8 dummies, the generator drew 12"
    assert sum("2 dummies at the" in problem for problem in found.problems) == 4


def test_pair_of_one_row_fails(built, tmp_path):
    # One row of ABBA ends in A at both ends
    broken = cases.lower_row_removed(layout(built, "pair_input"), tmp_path / "pair_input.gds")
    found = run(broken)
    assert "the outermost active gates of every row drain into one net" in found.problems


@pytest.mark.parametrize("change, message", [
    (cases.mim_missing, "MIM site at row 0, column 2 is missing"),
    (cases.mim_shorted, "MIM unit at row 0, column 2 has both plates on one net"),
])
def test_broken_capacitor_array_fails(built, tmp_path, change, message):
    broken = change(layout(built, "cap_cc"), tmp_path / "cap_cc.gds")
    found = run(broken)
    print(found.problems)
    assert message in found.problems
    # Either change takes at least one unit away from the count in the generator's record
    drawn = json.loads(layout(built, "cap_cc").with_suffix(".json").read_text())["active"]
    assert any(problem.endswith(f"MIM units, the generator drew {drawn}")
               for problem in found.problems)


# Inputs that can't be read

def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        structure.check(tmp_path / "absent.gds")


def test_cell_not_in_gds_fails(built):
    with pytest.raises(CheckError, match="cell nope is not in GDS"):
        structure.check(layout(built, "pair_input"), "nope")


def test_garbled_gds_fails(built, tmp_path):
    path = tmp_path / "pair_input.gds"
    path.write_bytes(layout(built, "pair_input").read_bytes()[:300])
    shutil.copy(layout(built, "pair_input").with_suffix(".json"), tmp_path)
    with pytest.raises(CheckError, match="can't read GDS"):
        structure.check(path)


@pytest.mark.parametrize("text, message", [
    (None, "generator record .* not found"),
    ('{"rings": [', "not valid JSON"),
    ("[]", "not a JSON object"),
])
def test_missing_or_garbled_record_fails(built, tmp_path, text, message):
    path = tmp_path / "pair_input.gds"
    shutil.copy(layout(built, "pair_input"), path)
    if text is not None:
        path.with_suffix(".json").write_text(text)
    with pytest.raises(CheckError, match=message):
        structure.check(path)


def test_cell_with_nothing_to_check_fails(built, tmp_path):
    broken = cases.record_changed(layout(built, "guard_ring"), tmp_path / "guard_ring.gds")
    emptied = cases.no_ring(broken, tmp_path / "empty" / "guard_ring.gds", tap="ptap")
    emptied = cases.no_ring(emptied, tmp_path / "empty2" / "guard_ring.gds", tap="ntap")

    # Give the emptied GDS a capacitor record, the one kind that draws no ring
    shutil.copy(layout(built, "cap_cc").with_suffix(".json"), emptied.with_suffix(".json"))
    with pytest.raises(CheckError, match="no MOS gate"):
        structure.check(emptied)


# Records that don't say what was drawn

def beside(built, tmp_path, name, record):
    """Copy a built GDS and write the record text beside it."""
    path = tmp_path / f"{name}.gds"
    shutil.copy(layout(built, name), path)
    path.with_suffix(".json").write_text(record)
    return path


@pytest.mark.parametrize("name", [name for _, name in CELLS])
def test_command_line_fails_an_empty_record(built, tmp_path, capsys, name):
    path = beside(built, tmp_path, name, "{}")
    status = structure.main([str(path)])
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert out == f"{path}: FAIL generator record {path.with_suffix('.json')} gives no kind\n"


@pytest.mark.parametrize("name, key", [
    ("pair_input", "kind"), ("pair_input", "dummies_per_end"), ("pair_input", "rings"),
    ("pair_input", "box"), ("mirror_bias", "dummies_per_end"), ("mirror_load", "rings"),
    ("cap_cc", "dummies"), ("cap_cc", "box"), ("res_rz", "rings"), ("guard_ring", "rings"),
    ("ring_ptap", "box"), ("pair_nmos", "dummies_per_end"),
])
def test_record_without_a_needed_key_fails(built, tmp_path, capsys, name, key):
    record = json.loads(layout(built, name).with_suffix(".json").read_text())
    del record[key]
    path = beside(built, tmp_path, name, json.dumps(record))
    status = structure.main([str(path)])
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert f"{path}: FAIL generator record" in out
    assert re.search(rf"\b{key}\b", out)


@pytest.mark.parametrize("name, other, message", [
    ("pair_input", "guard_ring", "the GDS holds MOS gates, which a guard_ring does not draw"),
    ("guard_ring", "pair_input", "the record of a pair draws MOS gates but the GDS holds none"),
    ("cap_cc", "res_rz", "the GDS holds MIM units, which a resistor does not draw"),
    ("res_rz", "cap_cc", "the GDS holds rppd bodies, which a capacitor does not draw"),
    ("mirror_bias", "res_rz", "the record of a resistor draws rppd bodies but the GDS holds none"),
])
def test_record_of_another_kind_fails(built, tmp_path, name, other, message):
    text = layout(built, other).with_suffix(".json").read_text()
    found = run(beside(built, tmp_path, name, text))
    assert message in found.problems


def test_every_kind_names_what_it_draws():
    kinds = {"pair", "mirror", "capacitor", "resistor", "guard_ring"}
    print(f"kinds {sorted(structure.DRAWS)} and {sorted(geometry.NEEDS)}")
    assert set(structure.DRAWS) == kinds
    assert set(geometry.NEEDS) == kinds


def test_main_reports_and_fails(built, tmp_path, capsys):
    broken = cases.ring_gap(layout(built, "pair_input"), tmp_path / "pair_input.gds")
    status = structure.main([str(layout(built, "mirror_load")), str(broken),
                             str(tmp_path / "absent.gds")])
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert "mirror_load: pass" in out
    assert "pair_input: FAIL no closed P+ substrate ring" in out
    assert "absent.gds: FAIL GDS" in out
    assert structure.main([str(layout(built, "mirror_load"))]) == 0

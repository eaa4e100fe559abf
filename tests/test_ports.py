"""Ports of drawn cells against the assembly rules"""

import json

import klayout.db as db
import pytest

from sg13blocks.checks import ports
from sg13blocks.checks.ports import PortError

# A 9.6 um x 5.76 um cell, 20 by 12 routing pitches, whose ports sit 0.5 um inside its
# sides, DA and DB mirrored about x = 4.8 um, on Metal2 (layer 10, pin datatype 25)
GOOD = {"DA": (10, 3000, 500), "DB": (10, 6600, 500), "S": (10, 500, 3000),
        "VSS": (8, 5000, 5260)}


def write_cell(folder, labels, origin=(0, 0), size=(9600, 5760), name="cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    x0, y0 = origin
    top.shapes(layout.layer(10, 0)).insert(db.Box(x0, y0, x0 + size[0], y0 + size[1]))
    for text, (layer, x, y) in labels.items():
        top.shapes(layout.layer(layer, 25)).insert(db.Text(text, db.Trans(x0 + x, y0 + y)))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    path.with_suffix(".json").write_text(json.dumps({"ports": sorted(labels)}))
    return path


def problems_of(path):
    bounds, labels = ports.read_cell(path)
    return ports.judge(path.stem, bounds, labels, ports.read_ports(path.with_suffix(".json")))


def test_a_cell_that_keeps_the_rules_passes(tmp_path):
    rows, problems = problems_of(write_cell(tmp_path, GOOD))
    print(rows)
    assert problems == []
    assert ("DA", "Metal2", "bottom", 500) in rows and ("S", "Metal2", "left", 500) in rows


@pytest.mark.parametrize("inset, good", [(1000, True), (1005, False)])
def test_a_port_just_past_one_um_fails(tmp_path, inset, good):
    labels = dict(GOOD, S=(10, inset, 3000))
    _, problems = problems_of(write_cell(tmp_path, labels))
    print(problems)
    assert (problems == []) is good


@pytest.mark.parametrize("side, labels", [
    ("left", dict(GOOD, S=(10, 900, 3000))),
    ("right", dict(GOOD, S=(10, 8700, 3000))),
    ("top", dict(GOOD, S=(10, 5000, 4860))),
])
def test_the_nearest_side_is_named(tmp_path, side, labels):
    rows, problems = problems_of(write_cell(tmp_path, labels))
    assert problems == []
    assert [row[2] for row in rows if row[0] == "S"] == [side]


@pytest.mark.parametrize("labels, message", [
    (dict(GOOD, S=(8, 500, 3000)), "port S is on Metal1"),
    (dict(GOOD, DB=(10, 6620, 500)), "DA and DB are not mirror-symmetric"),
    (dict(GOOD, DB=(10, 6600, 520)), "DA and DB are not mirror-symmetric"),
])
def test_broken_rules_fail(tmp_path, labels, message):
    _, problems = problems_of(write_cell(tmp_path, labels))
    print(problems)
    assert any(message in problem for problem in problems)


def test_a_supply_label_inside_the_rings_passes(tmp_path):
    # VSS sits 2.76 um from the top on Metal1; the rings abut, so no rule holds it
    _, problems = problems_of(write_cell(tmp_path, dict(GOOD, VSS=(8, 5000, 3000))))
    assert problems == []


def test_an_origin_off_the_lower_left_fails(tmp_path):
    _, problems = problems_of(write_cell(tmp_path, GOOD, origin=(-200, 0)))
    print(problems)
    assert any("origin is not at the lower left" in problem for problem in problems)


@pytest.mark.parametrize("size, good", [
    ((9600, 5760), True), ((9605, 5760), False), ((9600, 5755), False), ((9120, 6240), True),
])
def test_a_size_off_the_routing_pitch_fails(tmp_path, size, good):
    labels = dict(GOOD, DB=(10, size[0] - 3000, 500))
    _, problems = problems_of(write_cell(tmp_path, labels, size=size))
    print(size, problems)
    assert (problems == []) is good
    if not good:
        assert any("not a whole number of 0.48 um routing pitches" in p for p in problems)


def test_a_missing_label_fails(tmp_path):
    path = write_cell(tmp_path, GOOD)
    record = json.loads(path.with_suffix(".json").read_text())
    path.with_suffix(".json").write_text(json.dumps({"ports": record["ports"] + ["GA"]}))
    _, problems = problems_of(path)
    assert any("port GA has no label" in problem for problem in problems)


@pytest.mark.parametrize("case, message", [
    ("no_gds", "is missing"),
    ("garbled_gds", "can't be read"),
    ("garbled_record", "not valid JSON"),
    ("no_ports", "gives no list of ports"),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, case, message):
    path = write_cell(tmp_path, GOOD)
    if case == "no_gds":
        path.unlink()
    elif case == "garbled_gds":
        path.write_bytes(b"not a gds")
    elif case == "garbled_record":
        path.with_suffix(".json").write_text("{")
    elif case == "no_ports":
        path.with_suffix(".json").write_text("{}")
    status = ports.main([str(path)])
    out = capsys.readouterr().out
    print(out)
    assert status == 1 and message in out


def test_the_readme_table_is_rewritten_between_its_markers(tmp_path):
    path = write_cell(tmp_path, GOOD)
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{ports.BEGIN} old -->\nold\n{ports.END}\n\nEnd\n")
    status = ports.main([str(path), "--readme", str(readme)])
    text = readme.read_text()
    print(text)
    assert status == 0
    assert "\nold\n" not in text and text.endswith("\nEnd\n")
    assert "cell: 9.60 um x 5.76 um, 55.3 um2" in text
    assert "| DA | Metal2 | bottom | 0.50 um |" in text
    readme.write_text("# Title\n")
    assert ports.main([str(path), "--readme", str(readme)]) == 1

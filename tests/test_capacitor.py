"""MIM capacitor arrays"""

import copy
import json
import math

import klayout.db as db
import pytest

from sg13blocks import build, kit, spice
from sg13blocks.layout import capacitor

from conftest import CASES

DESIGN = CASES / "designs" / "capacitor_cc.toml"
TARGET = 1.6e-12
FREQUENCY = 1e6

# Kit GDS layers
MIM = (36, 0)
TEXTS = {(30, 25): "Metal3", (67, 25): "Metal5", (134, 25): "TopMetal2"}


@pytest.fixture(scope="module")
def drawn():
    params = capacitor.Params(name="cap_cc", capacitance=TARGET)
    cell, record = capacitor.draw(params)
    return params, record


# One cap_cmim unit from the kit's 1.5 fF/um2 and 0.04 fF/um of edge
UNIT_7 = 74.62e-15        # 73.5 fF of area (49 um2) and 1.12 fF of edge (28 um)
UNIT_2_3 = 8.303e-15      # 7.935 fF of area (5.29 um2) and 0.368 fF of edge (9.2 um)


def test_kit_values_are_read_from_the_models():
    carea, cperi = capacitor.coefficients()
    print(f"cap_typ: {carea * 1e15:g} fF/um2, {cperi * 1e18:g} aF/um")
    # Compare in fF and aF, because approx() passes anything within 1e-12 of a value in farads
    assert carea * 1e15 == pytest.approx(1.5)
    assert cperi * 1e18 == pytest.approx(40.0)
    wcs, _ = capacitor.coefficients(corner="cap_wcs")
    assert wcs * 1e15 == pytest.approx(1.65)


def test_active_count_follows_the_target(drawn):
    _, record = drawn
    # 1.6 pF / 74.62 fF = 21.44, so 21 units
    expected = 21
    actives = [s for s in record["sites"] if s["kind"] == "active"]
    print(f"unit side {record['unit_side']} nm, {len(actives)} active units, expected {expected}")
    assert record["unit_side"] == 7000
    assert record["unit_capacitance"] * 1e15 == pytest.approx(UNIT_7 * 1e15, rel=1e-9)
    assert len(actives) == record["active"] == expected
    assert capacitor.check_count(record) == []


def test_units_fill_the_grid_without_dummies(drawn):
    _, record = drawn
    rows, columns = record["array_rows"], record["array_columns"]
    places = sorted((s["row"], s["column"]) for s in record["sites"])
    print(f"{rows} x {columns} grid, {len(places)} units, {record['dummies']} dummies")
    # 21 units on a 5-column grid: four full rows and one unit at the left of the top row
    assert (rows, columns) == (5, 5)
    assert places == [(r, c) for r in range(4) for c in range(5)] + [(4, 0)]
    assert record["dummies"] == 0 and all(s["kind"] == "active" for s in record["sites"])
    assert capacitor.check_grid(record) == []


def test_bottom_plate_lies_under_the_units(drawn):
    params, record = drawn
    cell, _ = capacitor.draw(params)
    # Metal5 covers the four full rows and, from the top row's bottom edge, its one unit,
    # 0.6 um beyond their MIM: two rects, the second overlapping the first by 0.6 um. The
    # array's box starts where the pins' stacks leave room for it.
    pitch, side = record["pitch"], record["unit_side"]
    x0, y0 = record["box"][:2]
    plates = [shape["rect"] for shape in cell.shapes if shape["role"].get("kind") == "bottom"]
    full = [x0, y0, x0 + 2 * 600 + 5 * pitch - 1400, y0 + 600 + 4 * pitch]
    top = [x0, y0 + 4 * pitch, x0 + 2 * 600 + pitch - 1400, y0 + 2 * 600 + 5 * pitch - 1400]
    print(f"Metal5 rects {plates}, expected {[full, top]}")
    assert plates == [full, top]
    assert record["box"][2:] == [x0 + 2 * 600 + 5 * pitch - 1400, y0 + 2 * 600 + 5 * pitch - 1400]
    assert side == 7000


def test_capacitance_is_near_the_target(drawn):
    _, record = drawn
    # 21 x 74.62 fF
    value = 1.56702e-12
    print(f"{record['active']} units give {record['capacitance'] * 1e12:.5f} pF, expected "
          f"{value * 1e12:.5f} pF, for {TARGET * 1e12:g} pF")
    assert record["capacitance"] * 1e12 == pytest.approx(value * 1e12)
    assert abs(record["capacitance"] - TARGET) <= 0.05 * TARGET
    assert capacitor.check_record(record) == []


def test_capacitance_agrees_with_ngspice(drawn, tmp_path):
    params, record = drawn
    (tmp_path / "cap_cc.spice").write_text(capacitor.netlist(params, record))
    deck = "\n".join([
        "* cap_cc capacitance from the AC current",
        ".lib cornerCAP.lib cap_typ",
        ".include cap_cc.spice",
        "Vplus plus 0 dc 0 ac 1",
        "Xcap plus 0 cap_cc",
        ".control",
        "set noaskquit",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let c = abs(i(Vplus)) / (2 * pi * {FREQUENCY:g})",
        'echo "cap c=$&c"',
        ".endc",
        ".end",
        "",
    ])
    text = spice.run_deck(deck, tmp_path, "cap")
    simulated = spice.values(text, "cap")[0]["c"]
    print(f"ngspice {simulated * 1e12:.4f} pF, record {record['capacitance'] * 1e12:.4f} pF")
    assert abs(simulated - record["capacitance"]) <= 0.10 * record["capacitance"]


@pytest.mark.parametrize("units, columns", [(1, 0), (2, 0), (3, 0), (10, 0), (10, 3), (7, 7)])
def test_other_shapes_keep_the_grid_and_count(units, columns):
    params = capacitor.Params(name="cap_shape", capacitance=units * UNIT_7, columns=columns)
    _, record = capacitor.draw(params)
    print(f"{units} units, columns {columns}: {record['rows']} x {record['columns']} block, "
          f"{record['dummies']} dummies")
    assert record["active"] == units
    assert capacitor.check_record(record) == []


# Cases past each limit, on copies of the good record

def without_unit(record, row=0, column=2):
    broken = copy.deepcopy(record)
    index = next(i for i, s in enumerate(broken["sites"])
                 if s["row"] == row and s["column"] == column)
    del broken["sites"][index]
    broken["active"] -= 1
    broken["capacitance"] = broken["active"] * broken["unit_capacitance"]
    return broken


def test_missing_unit_fails_the_grid_check(drawn):
    _, record = drawn
    problems = capacitor.check_grid(without_unit(record))
    print(problems)
    assert problems == ["grid: site at row 0, column 2 is missing"]
    assert capacitor.check_record(without_unit(record))


def test_dummy_site_fails_the_grid_check(drawn):
    _, record = drawn
    broken = copy.deepcopy(record)
    broken["sites"][0]["kind"] = "dummy"
    x1, y1 = broken["sites"][0]["rect"][:2]
    problems = capacitor.check_grid(broken)
    print(problems)
    assert problems == [f"grid: site at ({x1}, {y1}) is a dummy; the capacitor is one device "
                        "and draws no dummy"]


def test_one_unit_short_fails_the_count_check(drawn):
    _, record = drawn
    # Take the top row's last unit away, which keeps the grid filled from the left
    last = max(record["sites"], key=lambda s: (s["row"], s["column"]))
    broken = without_unit(record, last["row"], last["column"])
    problems = capacitor.check_count(broken)
    print(problems)
    assert problems == [f"count: {record['active'] - 1} active units, "
                        f"the target needs {record['active']}"]
    assert capacitor.check_grid(broken) == []


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ('{"target": 1.6e-12, "sites": [', "not valid JSON"),
    ("[]", "not a JSON object"),
])
def test_unreadable_record_fails(tmp_path, text, message):
    path = tmp_path / "cap.json"
    if text is not None:
        path.write_text(text)
    problems = capacitor.check_file(path)
    print(problems)
    assert len(problems) == 1 and message in problems[0]


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("sites"), "sites is missing"),
    (lambda r: r.pop("carea"), "carea is missing"),
    (lambda r: r.update(active="21"), "active is missing or not a whole number"),
    (lambda r: r["sites"][3].update(rect=[0, 0, 10]), "garbled site"),
    (lambda r: r["sites"][3].update(kind="spare"), "garbled site"),
])
def test_garbled_record_fails(drawn, change, message):
    _, record = drawn
    broken = json.loads(json.dumps(record))
    change(broken)
    problems = capacitor.check_record(broken)
    print(problems)
    assert problems and message in problems[0]


# Parameters that the kit can't draw

@pytest.mark.parametrize("name, cell, message", [
    ("capacitor_tiny", "cap_tiny", "too small for one 7 um unit"),
    ("capacitor_small_unit", "cap_small_unit", "under the kit's minimum of 1.14 um"),
    ("capacitor_negative", "cap_negative", "must be a number above 0"),
    ("capacitor_nokit", "cap_nokit", "unknown kit 'nokit'"),
])
def test_bad_design_stops_and_writes_nothing(tmp_path, name, cell, message):
    out = tmp_path / "build"
    with pytest.raises(kit.KitError, match=message) as error:
        build.build(CASES / "designs" / f"{name}.toml", cell, out)
    print(error.value)
    assert not out.exists()


@pytest.mark.parametrize("values, message", [
    ({"unit": 2.25}, "too small for the top plate's TopMetal1 pad"),
    ({"unit": 80.0}, "over the kit's largest cap_cmim"),
    ({"unit": 7.003}, "must lie on the 5 nm grid"),
    ({"units": 1.3}, "more than 5"),
    ({"columns": 30}, "more than the 21 units"),
    ({"columns": -1}, "columns = -1"),
])
def test_unit_and_shape_limits_stop(values, message):
    values = dict(values)
    if "units" in values:
        values["capacitance"] = values.pop("units") * UNIT_7
    params = capacitor.Params(name="cap_bad", **{"capacitance": TARGET, **values})
    with pytest.raises(kit.KitError, match=message) as error:
        capacitor.draw(params)
    print(error.value)


@pytest.mark.parametrize("error, passes", [(0.049, True), (0.051, False)])
def test_tolerance_edge(error, passes):
    params = capacitor.Params(name="cap_edge", capacitance=4 * UNIT_7 / (1 - error))
    print(f"target {params.capacitance * 1e15:.2f} fF, four units {4 * UNIT_7 * 1e15:.2f} fF")
    if passes:
        _, record = capacitor.draw(params)
        assert record["active"] == 4
        assert capacitor.check_record(record) == []
    else:
        with pytest.raises(kit.KitError, match="5.1 percent from 4 x"):
            capacitor.draw(params)


def test_smallest_unit_draws():
    params = capacitor.Params(name="cap_small", capacitance=4 * UNIT_2_3, unit=2.3)
    _, record = capacitor.draw(params)
    print(f"2.3 um unit: {record['unit_capacitance'] * 1e15:.4f} fF, expected "
          f"{UNIT_2_3 * 1e15:.4f} fF, {record['active']} units")
    assert record["unit_capacitance"] * 1e15 == pytest.approx(UNIT_2_3 * 1e15, rel=1e-9)
    assert record["active"] == 4
    assert capacitor.check_record(record) == []


# Built with Magic

def test_magic_build(tmp_path):
    build.build(DESIGN, "cap_cc", tmp_path)
    gds = tmp_path / "layout" / "cap_cc.gds"
    spice_path = tmp_path / "netlist" / "cap_cc.spice"
    assert gds.is_file() and gds.stat().st_size > 0
    lines = spice_path.read_text().splitlines()
    print(lines[0])
    assert lines[0].startswith("* Generated by sg13blocks")

    # Compare the netlist, the record and the GDS
    record = json.loads((tmp_path / "layout" / "cap_cc.json").read_text())
    assert capacitor.check_record(record) == []
    assert ".subckt cap_cc PLUS MINUS" in lines
    actives = [line.split() for line in lines if line.startswith("XC")]
    dummies = [line.split() for line in lines if line.startswith("XD")]
    assert len(actives) == record["active"] and len(dummies) == record["dummies"]
    assert all(row[1:4] == ["PLUS", "MINUS", "cap_cmim"] for row in actives)
    assert all(row[1:4] == ["MINUS", "MINUS", "cap_cmim"] for row in dummies)
    assert not any(field.startswith("m=") for row in actives + dummies for field in row)

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    mims = db.Region(top.begin_shapes_rec(layout.find_layer(*MIM))).merged()
    labels = {}
    for layer, metal in TEXTS.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = metal
    print(f"{mims.count()} MIM units in the GDS, labels {labels}")
    assert mims.count() == len(record["sites"])
    assert labels == {"PLUS": "Metal3", "MINUS": "Metal3"}
    assert math.isclose(mims.area() * layout.dbu ** 2, len(record["sites"]) * 49.0)

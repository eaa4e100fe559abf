"""Wide-metal spacing check on drawn cases and on the built cells"""

import sys

import pytest

from sg13blocks.checks import gds, wide_metal

from conftest import CASES, CELLS

sys.path.insert(0, str(CASES))

import wide_metal_layouts as layouts  # noqa: E402

# Rule, layer, width, run, space and the width of the narrow neighbour, all in nm
RULES = [
    ("M1.e", "Metal1", 300, 1000, 220, 150),
    ("M2.e", "Metal2", 390, 1000, 240, 195),
    ("M3.e", "Metal3", 390, 1000, 240, 195),
    ("M4.e", "Metal4", 390, 1000, 240, 195),
    ("M5.e", "Metal5", 390, 1000, 240, 195),
    ("M1.f", "Metal1", 10000, 10000, 600, 5000),
    ("M3.f", "Metal3", 10000, 10000, 600, 5000),
    ("TM2.bR", "TopMetal2", 5000, 50000, 5000, 2500),
]

# Offsets from the rule in nm (width, run, space) and whether the case passes
VARIANTS = {
    "space_5nm_short": (5, 5, -5, False),
    "space_at_rule": (5, 5, 0, True),
    "width_at_threshold": (0, 5, -5, True),
    "run_at_threshold": (5, 0, -5, True),
    "width_and_run_5nm_past": (5, 5, -5, False),
}


def report(results):
    for result in results:
        verdict = "pass" if result.passed else "FAIL"
        print(f"  {result.rule:6} {verdict} {result.describe()}")


def only(results, rule):
    """Return the result of one rule; every other rule must pass."""
    found = [r for r in results if r.rule == rule]
    assert len(found) == 1
    others = [r for r in results if r.rule != rule and not r.passed]
    assert not others, f"other rules failed: {[r.rule for r in others]}"
    return found[0]


@pytest.mark.parametrize("variant", sorted(VARIANTS))
@pytest.mark.parametrize("rule, layer, width, run, space, other", RULES, ids=[r[0] for r in RULES])
def test_parallel_lines(tmp_path, rule, layer, width, run, space, other, variant):
    extra_width, extra_run, extra_space = VARIANTS[variant][:3]
    passes = VARIANTS[variant][3]
    width += extra_width
    run += extra_run
    space += extra_space
    overhang = width - extra_width
    path = layouts.parallel_lines(tmp_path / "lines.gds", layer, width, run, space, other, overhang)
    print(f"\n{rule} {variant}: width {width} nm, run {run} nm, space {space} nm")
    results = wide_metal.measure(path)
    report(results)

    result = only(results, rule)
    assert result.layer == layer
    assert result.passed is passes
    if passes:
        assert result.violations == 0 and result.least is None and result.place is None
    else:
        assert result.violations == 1
        assert result.least == pytest.approx(space / 1000)
        assert result.place == pytest.approx(((width + space / 2) / 1000, run / 2000))


def test_both_lines_wide_fails(tmp_path):
    path = layouts.parallel_lines(tmp_path / "both.gds", "Metal1", 305, 1005, 215, 305)
    print("\ntwo lines 305 nm wide, 215 nm apart over 1005 nm")
    results = wide_metal.measure(path)
    report(results)
    result = only(results, "M1.e")
    assert not result.passed
    assert result.violations == 1
    assert result.least == pytest.approx(0.215)


@pytest.mark.parametrize("draw", [layouts.wide_pair, layouts.wide_beside_narrow],
                         ids=["wide_pair", "wide_beside_narrow"])
def test_wide_metal2_lines_fail(tmp_path, capsys, draw):
    path = draw(tmp_path / "lines.gds")
    results = wide_metal.measure(path)
    status = wide_metal.main([str(path)])
    out = capsys.readouterr().out
    with capsys.disabled():
        print(f"\n{draw.__doc__}\nexit {status}")
        report(results)
    result = only(results, "M2.e")
    assert status == 1
    assert result.violations == 1
    assert result.least == pytest.approx(0.22)
    assert result.place == pytest.approx((1.11, 2.5))
    assert ("wide_metal: FAIL Metal2 0.24 um beside > 0.39 um over > 1 um: "
            "1 place, least space 0.22 um at (1.11, 2.5)") in out


@pytest.mark.parametrize("space, passes", [(215, False), (220, True)])
def test_notch_of_one_polygon(tmp_path, space, passes):
    path = layouts.notch(tmp_path / "notch.gds", "Metal1", 305, 1005, space, 200, 200)
    print(f"\nnotch of {space} nm in one polygon")
    results = wide_metal.measure(path)
    report(results)
    result = only(results, "M1.e")
    assert result.passed is passes
    if not passes:
        assert result.least == pytest.approx(space / 1000)


@pytest.mark.parametrize("length, passes", [(1000, True), (1005, False)])
def test_run_counts_only_beside_the_wide_part(tmp_path, length, passes):
    path = layouts.bulge(tmp_path / "bulge.gds", length, 215)
    print(f"\nnarrow line wide along {length} nm, 215 nm from a neighbour over 3000 nm")
    results = wide_metal.measure(path)
    report(results)
    assert only(results, "M1.e").passed is passes


@pytest.mark.parametrize("left, right", [(200, 210), (210, 200)])
def test_least_of_two_spaces_in_either_order(tmp_path, left, right):
    places = layouts.two_gaps(tmp_path / "gaps.gds", left, right)
    print(f"\nspaces {left} nm left and {right} nm right of a wide line")
    results = wide_metal.measure(tmp_path / "gaps.gds")
    report(results)
    result = only(results, "M1.e")
    assert not result.passed
    assert result.violations == 2
    assert result.least == pytest.approx(0.2)
    assert result.place == pytest.approx(places[200])


def test_empty_layer_says_so_and_passes(tmp_path):
    path = layouts.parallel_lines(tmp_path / "lines.gds", "Metal1", 305, 1005, 220, 200)
    results = wide_metal.measure(path)
    report(results)
    empty = [r for r in results if r.layer != "Metal1"]
    assert empty and all(r.empty and r.passed for r in empty)
    assert all("no shapes" in r.describe() for r in empty)
    assert all(not r.empty for r in results if r.layer == "Metal1")


def unreadable(tmp_path):
    """Return each unreadable input as (path, cell, expected message)."""
    good = layouts.parallel_lines(tmp_path / "good.gds", "Metal1", 305, 1005, 220, 200)
    return {
        "missing": (tmp_path / "absent.gds", None, "not found"),
        "wrong_cell": (good, "nocell", "cell nocell is not in GDS"),
        "garbled": (layouts.garbled(tmp_path / "garbled.gds"), None, "can't read GDS"),
        "no_metal": (layouts.no_metal(tmp_path / "no_metal.gds"), None, "no shape on Metal1"),
    }


@pytest.mark.parametrize("case", ["missing", "wrong_cell", "garbled", "no_metal"])
def test_unreadable_input_fails(tmp_path, capsys, case):
    path, cell, message = unreadable(tmp_path)[case]
    with pytest.raises(gds.CheckError, match=message) as error:
        wide_metal.measure(path, cell)

    argv = [str(path)] + (["--cell", cell] if cell else [])
    assert wide_metal.main(argv) == 1
    out = capsys.readouterr().out
    with capsys.disabled():
        print(f"\n{case}: measure raised: {error.value}\n{case}: main printed: {out}", end="")
    assert out.startswith("FAIL ") and message in out


def test_command_line(tmp_path, capsys):
    good = layouts.parallel_lines(tmp_path / "good.gds", "Metal1", 305, 1005, 220, 200)
    bad = layouts.parallel_lines(tmp_path / "bad.gds", "Metal1", 305, 1005, 215, 200)
    assert wide_metal.main([str(good)]) == 0
    assert wide_metal.main([str(bad), str(good)]) == 1
    assert wide_metal.main([str(good), "--cell", layouts.CELL]) == 0
    out = capsys.readouterr().out
    with capsys.disabled():
        print("\n" + out, end="")
    assert "wide_metal: pass Metal1 0.22 um beside > 0.3 um over > 1 um: no violation" in out
    assert ("wide_metal: FAIL Metal1 0.22 um beside > 0.3 um over > 1 um: "
            "1 place, least space 0.215 um at (0.4125, 0.5025)") in out
    assert "wide_metal: pass Metal2 0.24 um beside > 0.39 um over > 1 um: no shapes" in out


@pytest.mark.parametrize("name", [name for _, name in CELLS])
def test_built_cell_passes(built, name):
    print(f"\n{name}")
    results = wide_metal.measure(built / "layout" / f"{name}.gds")
    report(results)
    assert all(r.passed for r in results)
    assert not all(r.empty for r in results)

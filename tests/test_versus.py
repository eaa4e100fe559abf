"""Hand figures against ngspice"""

import math

import pytest

from sg13blocks.analysis import sizing, versus
from sg13blocks.analysis.process_fit import CORNERS
from sg13blocks.analysis.schematic_table import TableError

from conftest import ROOT

DESIGN = ROOT / "designs" / "opamp.toml"


@pytest.fixture(scope="module")
def design():
    return sizing.sized(DESIGN)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_device_against_its_operating_point(design, corner, tmp_path):
    for name, id_hand, id_sim, gm_hand, gm_sim in versus.device_figures(design, corner, tmp_path):
        print(f"{corner} {name}: Id {id_hand * 1e6:.1f} / {id_sim * 1e6:.1f} uA, "
              f"gm {gm_hand * 1e6:.0f} / {gm_sim * 1e6:.0f} uS")
        assert versus.within(id_hand, id_sim, versus.FACTOR), f"{name} Id"
        assert versus.within(gm_hand, gm_sim, versus.FACTOR), f"{name} gm"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_buffer_ag_and_rout_against_ngspice(design, corner, tmp_path):
    figures = versus.buffer_figures(design, corner, tmp_path)
    for key, (hand, simulated) in figures.items():
        print(f"{corner} buffer {key}: hand {hand:.4g}, ngspice {simulated:.4g}")
        assert versus.within(hand, simulated, versus.BUFFER_FACTOR), key


def test_within_limits_both_ways():
    for hand, simulated in ((1.0, 2.0), (2.0, 1.0)):
        print(f"{hand} against {simulated}")
        assert not versus.within(hand, simulated, 2.0)
        assert versus.within(hand, simulated * 0.999 if simulated > hand else simulated * 1.001,
                             2.0)
        assert not versus.within(hand, simulated * 1.001 if simulated > hand
                                 else simulated * 0.999, 2.0)


# Factor, hand figure, simulated figure and whether the pair passes
EDGES = {
    "device_2x": ("FACTOR", 2.0e-4, 1.0e-4, False),
    "device_0.5x": ("FACTOR", 0.5e-4, 1.0e-4, False),
    "device_1.9x": ("FACTOR", 1.9e-4, 1.0e-4, True),
    "device_0.53x": ("FACTOR", 0.53e-4, 1.0e-4, True),
    "buffer_1.5x_above": ("BUFFER_FACTOR", 3.0, 2.0, False),
    "buffer_1.5x_below": ("BUFFER_FACTOR", 2.0, 3.0, False),
    "buffer_1.45x": ("BUFFER_FACTOR", 1.45, 1.0, True),
    "buffer_0.69x": ("BUFFER_FACTOR", 0.69, 1.0, True),
}


@pytest.mark.parametrize("swapped", [False, True], ids=["hand_first", "simulated_first"])
@pytest.mark.parametrize("case", list(EDGES))
def test_ratio_at_the_factor_fails(case, swapped):
    name, hand, simulated, passes = EDGES[case]
    factor = getattr(versus, name)
    if swapped:
        hand, simulated = simulated, hand
    print(f"{case}: hand {hand:g} against {simulated:g}, ratio {hand / simulated:.4g}, "
          f"{name} {factor:g}, expected {'pass' if passes else 'fail'}")
    assert versus.within(hand, simulated, factor) is passes


def test_factors_are_two_and_one_and_a_half():
    print(f"devices {versus.FACTOR:g}, buffer {versus.BUFFER_FACTOR:g}")
    assert versus.FACTOR == 2.0
    assert versus.BUFFER_FACTOR == 1.5


@pytest.mark.parametrize("hand, simulated", [(None, 1.0), (1.0, "1.0"), (1.0, math.nan),
                                             (-1.0, 1.0), (1.0, 0.0), (True, 1.0)])
def test_within_refuses_garbled_figures(hand, simulated):
    with pytest.raises(ValueError):
        versus.within(hand, simulated, 2.0)


def test_widest_picks_in_both_orders():
    low, high, near = ("M3", 1.0, 0.7), ("M9", 1.0, 1.5), ("M1", 1.0, 1.02)
    for order in ([low, high, near], [near, high, low]):
        print("order", [entry[0] for entry in order])
        assert versus.widest(order) == high
    assert versus.widest([("M5", 2.0, 1.0), ("M7", 1.0, 1.9)]) == ("M5", 2.0, 1.0)
    assert versus.widest([("M7", 1.0, 1.9), ("M5", 2.0, 1.0)]) == ("M5", 2.0, 1.0)


# The whole op amp against its benches, whose runs tests/test_signoff_output.py reads

def test_bounds_are_those_of_the_issue():
    bounds = {row: (kind, bound) for row, _, _, kind, bound in versus.WHOLE}
    print(bounds)
    assert bounds == {"idd": ("ratio", 0.10), "rout": ("ratio", 0.10), "ugf": ("ratio", 0.10),
                      "gain": ("difference", 2.0), "pm": ("difference", 5.0),
                      "buffer_pm": ("difference", 5.0), "noise": ("ratio", 0.20),
                      "psrr": ("difference", 6.0)}
    assert versus.OFFSET[3:] == ("ratio", 0.25)


# Kind, bound, hand and simulated figure, and whether the pair agrees: just inside and just
# past each bound, with the hand figure above and below
WHOLE_EDGES = {
    "ratio_inside_above": ("ratio", 0.10, 1.0999, 1.0, True),
    "ratio_past_above": ("ratio", 0.10, 1.1001, 1.0, False),
    "ratio_inside_below": ("ratio", 0.10, 0.9001, 1.0, True),
    "ratio_past_below": ("ratio", 0.10, 0.8999, 1.0, False),
    "gain_inside_above": ("difference", 2.0, 52.99, 51.0, True),
    "gain_past_above": ("difference", 2.0, 53.01, 51.0, False),
    "gain_inside_below": ("difference", 2.0, 49.01, 51.0, True),
    "gain_past_below": ("difference", 2.0, 48.99, 51.0, False),
    "margin_inside_above": ("difference", 5.0, 84.99, 80.0, True),
    "margin_past_above": ("difference", 5.0, 85.01, 80.0, False),
    "margin_inside_below": ("difference", 5.0, 75.01, 80.0, True),
    "margin_past_below": ("difference", 5.0, 74.99, 80.0, False),
    "noise_inside_above": ("ratio", 0.20, 12.479, 10.4, True),
    "noise_past_above": ("ratio", 0.20, 12.481, 10.4, False),
    "noise_inside_below": ("ratio", 0.20, 8.321, 10.4, True),
    "noise_past_below": ("ratio", 0.20, 8.319, 10.4, False),
    "psrr_inside_above": ("difference", 6.0, 66.89, 60.9, True),
    "psrr_past_above": ("difference", 6.0, 66.91, 60.9, False),
    "psrr_inside_below": ("difference", 6.0, 54.91, 60.9, True),
    "psrr_past_below": ("difference", 6.0, 54.89, 60.9, False),
    "offset_inside_above": ("ratio", 0.25, 4.8374, 3.87, True),
    "offset_past_above": ("ratio", 0.25, 4.8376, 3.87, False),
    "offset_inside_below": ("ratio", 0.25, 2.9026, 3.87, True),
    "offset_past_below": ("ratio", 0.25, 2.9024, 3.87, False),
}


@pytest.mark.parametrize("case", list(WHOLE_EDGES))
def test_whole_bound_edges(case):
    kind, bound, hand, simulated, passes = WHOLE_EDGES[case]
    print(f"{case}: hand {hand:g} against {simulated:g}, {kind} within {bound:g}")
    assert versus.agrees(kind, bound, hand, simulated) is passes


@pytest.mark.parametrize("kind, hand, simulated", [
    ("ratio", None, 1.0), ("ratio", 1.0, "1.0"), ("ratio", 1.0, math.nan), ("ratio", True, 1.0),
    ("ratio", 1.0, 0.0), ("ratio", -1.0, 1.0), ("difference", math.inf, 1.0), ("sum", 1.0, 1.0)])
def test_agrees_refuses_garbled_figures(kind, hand, simulated):
    with pytest.raises(ValueError):
        versus.agrees(kind, 1.0, hand, simulated)


HEADER = "row,where,value,unit,netlist\n"
GOOD = {
    "loop": "".join(f"{row},{corner},{value},{unit},schematic\n"
                    for row, unit, value in (("gain", "dB", 51.8), ("ugf", "MHz", 90.3),
                                             ("pm", "deg", 79.0))
                    for corner in CORNERS),
    "rout": "".join(f"rout,{corner},37.9,Ohm,schematic\n" for corner in CORNERS),
    "supply": "".join(f"idd,{corner},1.52,mA,schematic\n" for corner in CORNERS),
    "buffer": "".join(f"buffer_pm,{corner},69.8,deg,schematic\n" for corner in CORNERS),
    "noise": "".join(f"noise,{corner},10.4,nV/rtHz,schematic\n" for corner in CORNERS),
    "psrr": "".join(f"psrr,{corner},60.9,dB,schematic\n" for corner in CORNERS),
}


def write_values(folder, texts):
    paths = []
    for bench, text in texts.items():
        path = folder / f"{bench}.csv"
        path.write_text(HEADER + text)
        paths.append(path)
    return paths


def test_read_benches_gathers_every_row(tmp_path):
    found = versus.read_benches(write_values(tmp_path, GOOD))
    print(found)
    assert len(found) == len(versus.WHOLE) * len(CORNERS)
    assert found["pm", "ss_hot"] == 79.0 and found["idd", "ff_cold"] == 1.52


@pytest.mark.parametrize("case, message", [
    ("missing_file", "is missing"),
    ("missing_bench", "no schematic figure for buffer_pm at tt"),
    ("missing_corner", "no schematic figure for rout at ff_cold"),
    ("garbled_value", "is not a number"),
    ("wrong_unit", "is in 'V', not 'mA'"),
    ("short_line", "fields, not 5"),
    ("two_values", "given twice"),
])
def test_read_benches_refuses_missing_or_garbled_output(tmp_path, case, message):
    texts = dict(GOOD)
    if case == "missing_bench":
        del texts["buffer"]
    elif case == "missing_corner":
        texts["rout"] = texts["rout"].replace("rout,ff_cold,37.9,Ohm,schematic\n", "")
    elif case == "garbled_value":
        texts["loop"] = texts["loop"].replace("pm,tt,79.0", "pm,tt,seventy-nine")
    elif case == "wrong_unit":
        texts["supply"] = texts["supply"].replace("idd,tt,1.52,mA", "idd,tt,1.52,V")
    elif case == "short_line":
        texts["rout"] += "rout,tt,37.9\n"
    elif case == "two_values":
        texts["again"] = texts["rout"].replace("rout,tt,37.9", "rout,tt,40.1")
    paths = write_values(tmp_path, texts)
    if case == "missing_file":
        paths.append(tmp_path / "absent.csv")
    with pytest.raises(TableError, match=message):
        versus.read_benches(paths)


def test_passives_as_built():
    # Rz is one rppd segment 2 um wide and 4.85 um long: 260 Ohm/sq x 4.85 / (2 + 0.012) plus
    # two heads of 35 Ohm um / 2 um = 661.74 Ohm. Cc is 23 units of 7.07 um and the lag
    # capacitor 48, each of 1.5 fF/um2 x 7.07^2 + 0.04 fF/um x 4 x 7.07 ... as the kit's typical
    # cmim model gives, 76.109 fF
    design = versus.built(DESIGN)
    unit = 76.109e-15
    print(f"Rz {design.rz:.2f} Ohm, Cc {design.inputs.cc * 1e12:.4f} pF, lag "
          f"{design.lag_resistance:.2f} Ohm and {design.lag_capacitance * 1e12:.4f} pF")
    assert design.rz == pytest.approx(260 * 4.85 / 2.012 + 35, rel=1e-4)
    assert design.lag_resistance == pytest.approx(260 * 3.25 / 2.012 + 35, rel=1e-4)
    assert design.inputs.cc == pytest.approx(23 * unit, rel=1e-4)
    assert design.lag_capacitance == pytest.approx(48 * unit, rel=1e-4)


def test_comparison_goes_into_the_document(tmp_path, capsys):
    document = tmp_path / "doc.rst"
    document.write_text(f"Title\n\n{versus.WHOLE_BEGIN}\nold\n{versus.WHOLE_END}\n\nEnd\n")
    paths = write_values(tmp_path, GOOD)
    status = versus.main(["--design", str(DESIGN), "--values", *map(str, paths),
                          "--document", str(document)])
    out = capsys.readouterr().out
    print(out)
    text = document.read_text()
    assert "\nold\n" not in text and text.startswith("Title") and text.endswith("End\n")
    assert "generated by python3 -m sg13blocks.analysis.versus --document" in text
    # The made-up bench figures put the phase margins past 5 deg
    assert status == 1
    assert "pm" in out and "OFF" in out


def test_document_without_markers_fails(tmp_path, capsys):
    document = tmp_path / "doc.rst"
    document.write_text("Title\n")
    paths = write_values(tmp_path, GOOD)
    status = versus.main(["--design", str(DESIGN), "--values", *map(str, paths),
                          "--document", str(document)])
    error = capsys.readouterr().err
    print(error)
    assert status == 2 and "exactly one" in error
    assert document.read_text() == "Title\n"

"""Sizing of the op amp from its design inputs"""

import re

import pytest

from sg13blocks import build
from sg13blocks.analysis import sizing
from sg13blocks.analysis.sizing import Prediction

from conftest import CASES, ROOT

DESIGN = ROOT / "designs" / "opamp.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")

# Binding rows of the specification, as the sizing predicts them
LIMITS = {
    "gain_db": (45, None),
    "ugf_mhz": (60, None),
    "pm_deg": (55, None),
    "rout_ohm": (None, 50),
    "idd_ma": (None, 2),
    "vos_3sigma_mv": (None, 8),
    "buffer_pm_deg": (50, None),
}


@pytest.fixture(scope="module")
def predictions():
    design = sizing.sized(DESIGN)
    return design, {corner: sizing.predict(design, corner) for corner in CORNERS}


def test_every_device_is_sized(predictions):
    design, _ = predictions
    for name, device in design.devices.items():
        print(f"{name}: {device.device} {device.fingers} x {device.finger_width}/{device.length} um")
        assert device.fingers >= 1 and device.finger_width >= 0.15 and device.length >= 0.13
    assert design.devices["M1"].fingers % 4 == 0
    assert design.devices["M9"].current == pytest.approx(design.devices["M8"].current)


@pytest.mark.parametrize("corner", CORNERS)
def test_predicted_figures_meet_the_binding_rows(predictions, corner):
    figures = predictions[1][corner].figures
    for key, (low, high) in LIMITS.items():
        print(f"{corner}: {key} = {figures[key]:.3g}")
        assert low is None or figures[key] >= low, key
        assert high is None or figures[key] <= high, key
    assert figures["least_margin_v"] > 0


def test_buffer_budget_follows_the_pair(predictions):
    design, by_corner = predictions
    tt = by_corner["tt"]
    pair = design.devices["MA1"]
    expected = design.devices["M9"].current * tt.points["MA1"].gm / pair.current
    print(f"A G = {tt.figures['buffer_ag_ms']:.2f} mS")
    assert tt.figures["buffer_ag_ms"] == pytest.approx(expected * 1e3)
    gds = tt.points["M8"].gds + tt.points["M9"].gds
    assert tt.figures["rout_dc_ohm"] == pytest.approx(1 / (expected + gds))


def test_ss_hot_is_the_slowest_corner(predictions):
    _, by_corner = predictions
    corner, ugf = sizing.worst(list(by_corner.values()), "ugf_mhz")
    print(f"least UGF {ugf:.1f} MHz at {corner}")
    assert corner == "ss_hot"


def fake(corner, **figures):
    return Prediction(corner, {}, figures)


def test_worst_picks_in_both_orders():
    low, high = fake("a", ugf_mhz=70.0), fake("b", ugf_mhz=90.0)
    for order in ([low, high], [high, low]):
        print("order", [p.corner for p in order])
        assert sizing.worst(order, "ugf_mhz") == ("a", 70.0)
        assert sizing.worst(order, "ugf_mhz", lowest=False) == ("b", 90.0)


class Margin:
    def __init__(self, margin):
        self.margin = margin


def test_least_margin_picks_in_both_orders():
    for order in (("M5", "M7"), ("M7", "M5")):
        points = {name: Margin(0.10 if name == "M5" else 0.30) for name in order}
        print("order", order)
        assert sizing.least_margin(points) == ("M5", 0.10)


def test_slew_model_limits():
    # Large steps slew at I/Cc; a tail that never saturates leaves an exponential
    tail, cc, ugf = 100e-6, 1e-12, 100e6
    slewing = sizing.slew_rate(tail, cc, gm1=1.0, ugf=ugf)
    print(f"slewing only: {slewing / 1e6:.1f} V/us")
    assert slewing == pytest.approx(tail / cc, rel=1e-3)
    linear = sizing.slew_rate(tail, cc, gm1=1e-6, ugf=ugf)
    expected = 0.8 * 0.4 / (1 / (2 * 3.141592653589793 * ugf) * 2.1972245773)
    print(f"linear only: {linear / 1e6:.1f} V/us against {expected / 1e6:.1f}")
    assert linear == pytest.approx(expected, rel=1e-6)


BAD = {
    "missing_cc": r"missing entry 'cc'",
    "garbled_units": r"M6 = 'forty' is not a whole number",
    "unbalanced": r"M6 carries 195.0 uA and M7 200.0 uA",
    "unequal_loads": r"MA3 and MA4 must have equal unit counts",
    "missing_group": r"missing table \[nload\]",
    "negative_ibias": r"ibias = -2e-05 is not in",
    "unknown_entry": r"unknown entries \['tail_current'\]",
    "gm_id_too_high": r"gm/Id = 29.0 is outside the sweep",
    "width_not_fitted": r"no gm/Id sweep for sg13_lv_nmos, L = 0.13 um, finger 1.5 um",
    "truncated": r"is not valid TOML",
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_sizing_input_stops(name, capsys):
    status = sizing.main(["--design", str(CASES / "designs" / f"sizing_{name}.toml")])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert error.startswith("error: ")
    assert re.search(BAD[name], error)


def test_pair_takes_its_size_from_the_sizing():
    design = build.load_design(DESIGN)
    params, _ = build.params_for(design, "pair_input", DESIGN)
    device = sizing.sized(DESIGN).devices["M1"]
    print(f"pair_input: {params.fingers} fingers of {params.finger_width}/{params.length} um")
    assert (params.device, params.fingers, params.finger_width, params.length) == \
        (device.device, device.fingers, device.finger_width, device.length)


@pytest.mark.parametrize("name, message", [
    ("size_clash", r"\['fingers'\] come from the sizing of M1"),
    ("size_unknown", r"the sizing has no device 'M99'"),
    ("missing_cc", r"missing entry 'cc'"),
])
def test_sized_cell_with_bad_input_writes_nothing(name, message, tmp_path, capsys):
    out = tmp_path / "build"
    status = build.main(["--design", str(CASES / "designs" / f"sizing_{name}.toml"),
                         "--out", str(out), "pair_input"])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert re.search(message, error)
    assert not out.exists()

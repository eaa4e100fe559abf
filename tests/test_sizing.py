"""Sizing of the op amp from its design inputs"""

import re
from dataclasses import replace
from types import SimpleNamespace

import pytest

from sg13blocks import build, spice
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
}

# The project's row on the buffer's local margin
BUFFER_PM_DEG = 50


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
    # MAT carries 5 uA x 18 = 90 uA and MA1 half of it; MNT carries 10 uA x 64/8 = 80 uA and MA5
    # half of it. The bleed takes 20 uA x 12/8, which leaves 45 + 40 - 30 = 55 uA in MA3 and
    # 15 + 40 = 55 uA in MP, and M9 and M8 each copy 55 uA x 148/8. The switch devices carry the
    # NMOS tail that they steer at the bottom edge.
    for name, current in (("MA1", 45e-6), ("MA5", 40e-6), ("MBL3", 30e-6), ("MA8", 40e-6),
                          ("MA3", 55e-6), ("MA4", 15e-6), ("MN", 15e-6), ("MP", 55e-6), ("M9", 1017.5e-6),
                          ("M8", 1017.5e-6), ("MS2", 80e-6)):
        print(f"{name}: {design.devices[name].current * 1e6:.1f} uA, expected {current * 1e6:g} uA")
        assert design.devices[name].current == pytest.approx(current, rel=1e-9)


@pytest.mark.parametrize("corner", CORNERS)
def test_predicted_figures_meet_the_binding_rows(predictions, corner):
    figures = predictions[1][corner].figures
    for key, (low, high) in LIMITS.items():
        print(f"{corner}: {key} = {figures[key]:.3g}")
        assert low is None or figures[key] >= low, key
        assert high is None or figures[key] <= high, key


@pytest.mark.parametrize("corner", CORNERS)
def test_every_device_is_saturated(predictions, corner):
    figures = predictions[1][corner].figures
    print(f"{corner}: least margin {figures['least_margin_v'] * 1e3:.0f} mV at "
          f"{figures['least_margin_device']}")
    assert figures["least_margin_v"] > 0


@pytest.mark.parametrize("corner", CORNERS)
def test_predicted_buffer_margin_meets_its_row(predictions, corner):
    margin = predictions[1][corner].figures["buffer_pm_deg"]
    print(f"{corner}: buffer_pm_deg = {margin:.3g}, row at least {BUFFER_PM_DEG}")
    assert margin >= BUFFER_PM_DEG


def test_buffer_transconductance_of_made_up_devices():
    # Without a bleed or an NMOS pair the diode carries MA1's 100 uA: 1 mA x (2 mS / 100 uA)
    points = {"MA1": SimpleNamespace(gm=2e-3, current=100e-6), "MA5": SimpleNamespace(gm=0.0),
              "MA3": SimpleNamespace(current=100e-6), "M9": SimpleNamespace(current=1e-3)}
    ag = sizing.buffer_transconductance(None, points)
    print(f"no bleed: A G = {ag * 1e3:.3f} mS, expected 20 mS")
    assert ag == pytest.approx(20e-3, rel=1e-9)

    # A bleed of 50 uA leaves 50 uA in the diode, so the same output copies 20 times its current
    points["MA3"] = SimpleNamespace(current=50e-6)
    ag = sizing.buffer_transconductance(None, points)
    print(f"50 uA bleed: A G = {ag * 1e3:.3f} mS, expected 40 mS")
    assert ag == pytest.approx(40e-3, rel=1e-9)

    # The NMOS pair's 1 mS adds to the PMOS pair's: 3 mS x 20 = 60 mS
    points["MA5"] = SimpleNamespace(gm=1e-3)
    ag = sizing.buffer_transconductance(None, points)
    print(f"both pairs: A G = {ag * 1e3:.3f} mS, expected 60 mS")
    assert ag == pytest.approx(60e-3, rel=1e-9)


def test_copy_runs_at_its_own_vds(tmp_path):
    # M9 against its diode MA3 at the diode's VGS, from the sweeps and from ngspice: one finger
    # of the nbuffer group at 0.55 V (the diode) and at 0.3 V and 0.8 V (the copy)
    design = sizing.sized(DESIGN)
    diode = design.devices["MA3"]
    vgs = sizing.process.density_point("tt", diode.device, diode.length, diode.finger_width,
                                       diode.width, diode.current, 0.55).vgs
    lines = ["* one nbuffer finger at three VDS", ".lib cornerMOSlv.lib mos_tt", ".temp 27"]
    for name, vds in (("a", 0.55), ("b", 0.3), ("c", 0.8)):
        lines += [f"V{name} d{name} 0 {vds}", f"X{name} d{name} g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1"]
    lines += [f"Vg g 0 {vgs:.6f}", ".control", "set noaskquit", "set num_threads=1", "op",
              'echo "ids a=$&@n.xa.nsg13_lv_nmos[ids] b=$&@n.xb.nsg13_lv_nmos[ids] '
              'c=$&@n.xc.nsg13_lv_nmos[ids]"', ".endc", ".end", ""]
    row = spice.values(spice.run_deck("\n".join(lines), tmp_path, "copy"), "ids")[0]
    units = design.inputs.units["M9"] / design.inputs.units["MA3"]
    for name, vds in (("b", 0.3), ("c", 0.8)):
        factor = sizing.copy_factor(design, "tt", "M9", "MA3", {"M9": vds, "MA3": 0.55})
        expected = units * row[name] / row["a"]
        print(f"M9 at {vds} V over MA3 at 0.55 V: {factor:.3f}, ngspice {expected:.3f}")
        assert factor == pytest.approx(expected, rel=0.02)
    # Equal VDS copies the unit ratio exactly
    assert sizing.copy_factor(design, "tt", "M9", "MA3", {"M9": 0.55, "MA3": 0.55}) == \
        pytest.approx(units, rel=1e-9)


def test_pair_split_balances_the_output_copies():
    # The PMOS pair alone: equal copies split 200 uA evenly; a source path copying 20 against
    # 18 moves current to MA1 until 18 (MA1 - 40 uA) = 20 (MA2 - 40 uA), at MA1 = 3920/38 uA
    for sink, source, first in ((18, 18, 100.0), (18, 20, 103.1579), (20, 18, 96.8421)):
        one, two, five, six = sizing.split_pairs(200.0, 0.0, 40.0, 40.0, sink, source)
        print(f"sink {sink}, source {source}: MA1 {one:.4f} uA, MA2 {two:.4f} uA")
        assert one == pytest.approx(first, rel=1e-5)
        assert one + two == pytest.approx(200.0, rel=1e-12)
        assert five == six == 0.0
        assert sink * (one - 40) == pytest.approx(source * (two - 40), rel=1e-9)


def test_both_pairs_move_together():
    # 90 uA and 80 uA tails, 20 uA bleeds: a sink of 16 against a source of 15 moves both pairs
    # by -65/5270 of their tails, where 16 (MA1 + MA6 - 20) = 15 (MA2 - 20 + MA5)
    for sink, source, share in ((15, 15, 0.0), (16, 15, -65 / 5270), (15, 16, 65 / 5270)):
        one, two, five, six = sizing.split_pairs(90.0, 80.0, 20.0, 20.0, sink, source)
        print(f"sink {sink}, source {source}: MA1 {one:.4f}, MA2 {two:.4f}, MA5 {five:.4f}, "
              f"MA6 {six:.4f} uA")
        assert one == pytest.approx(90 * (0.5 + share), rel=1e-9)
        assert six == pytest.approx(80 * (0.5 + share), rel=1e-9)
        assert sink * (one + six - 20) == pytest.approx(source * (two - 20 + five), rel=1e-9)


def test_pmos_side_under_its_bleed_leaves_ma4_idle():
    # The NMOS pair alone with 20 uA bleeds: 15 (MA6 - 20) = 15 MA5 at MA6 = 50 uA
    one, two, five, six = sizing.split_pairs(0.0, 80.0, 20.0, 20.0, 15, 15)
    print(f"MA5 {five:.4f} uA, MA6 {six:.4f} uA")
    assert (one, two) == (0.0, 0.0)
    assert (five, six) == (pytest.approx(30.0, rel=1e-9), pytest.approx(50.0, rel=1e-9))


def test_a_split_past_the_tail_stops():
    # Bleeds larger than the NMOS tail leave no split that balances the copies
    with pytest.raises(sizing.DesignError, match="can't balance"):
        sizing.split_pairs(0.0, 80.0, 100.0, 20.0, 15, 15)


def test_supply_current_sums_the_sources():
    # IBIAS 20 uA, then MB2 20, M5 140, M7 120, MAT 90, MTB 10, MRB 10, MP 60, MA7 40, MA8 40,
    # MS1 5, MS2 5 and M8 1080 uA, made-up figures; M9, MN and MBL3 draw from other sources
    currents = {"MB2": 20e-6, "M5": 140e-6, "M7": 120e-6, "MAT": 90e-6, "MTB": 10e-6,
                "MRB": 10e-6, "MP": 60e-6, "MA7": 40e-6, "MA8": 40e-6, "MS1": 5e-6,
                "MS2": 5e-6, "M8": 1.08e-3, "M9": 5e-3, "MN": 1e-3, "MBL3": 1e-3}
    points = {name: SimpleNamespace(current=value) for name, value in currents.items()}
    total = sizing.supply_current(SimpleNamespace(inputs=SimpleNamespace(ibias=20e-6)), points)
    print(f"idd {total * 1e3:.3f} mA, expected 1.640 mA")
    assert total == pytest.approx(1.64e-3, rel=1e-9)


def test_buffer_budget_follows_the_pair(predictions, monkeypatch):
    design, _ = predictions

    # Replace six values of the tt point by round numbers
    points = sizing.operate(design, "tt")
    points["MA1"] = replace(points["MA1"], gm=1.8e-3)
    points["MA5"] = replace(points["MA5"], gm=0.6e-3)
    points["MA3"] = replace(points["MA3"], current=60e-6)
    points["M8"] = replace(points["M8"], gds=0.6e-3)
    points["M9"] = replace(points["M9"], gds=0.4e-3, current=1.08e-3)
    monkeypatch.setattr(sizing, "operate", lambda *_: points)
    figures = sizing.predict(design, "tt").figures

    # A G = (1.8 + 0.6 mS) x 1.08 mA / 60 uA = 43.2 mS, so Rout = 1 / (43.2 + 0.6 + 0.4 mS)
    # = 22.624 Ohm
    # and the loaded gain is 43.2 / (44.2 + 0.5 mS of the 2 kOhm load) = 0.966443
    print(f"A G = {figures['buffer_ag_ms']:.3f} mS, Rout {figures['rout_dc_ohm']:.3f} Ohm, "
          f"gain {figures['buffer_gain']:.5f}")
    assert figures["buffer_ag_ms"] == pytest.approx(43.2, rel=1e-9)
    assert figures["rout_dc_ohm"] == pytest.approx(22.6244, rel=1e-5)
    assert figures["buffer_gain"] == pytest.approx(0.966443, rel=1e-5)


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

    # 100 uA into 1 pF is 100 V/us
    slewing = sizing.slew_rate(tail, cc, gm1=1.0, ugf=ugf)
    print(f"slewing only: {slewing / 1e6:.2f} V/us, expected 100 V/us")
    assert slewing == pytest.approx(100e6, rel=1e-3)

    # tau = 1/(2 pi 100 MHz) = 1.59155 ns, 10 to 90 percent takes ln(9) tau = 3.49699 ns,
    # so 0.32 V of the 0.4 V step gives 91.5072 V/us
    linear = sizing.slew_rate(tail, cc, gm1=1e-6, ugf=ugf)
    print(f"linear only: {linear / 1e6:.4f} V/us, expected 91.5072 V/us")
    assert linear == pytest.approx(91.5072e6, rel=1e-6)

    # gm1 = 1 mS leaves the last 100 mV linear: 10 percent (40 mV) is reached at 0.4 ns,
    # 90 percent at 300 mV / 100 V/us + tau ln(100/40) = 3 + 1.45833 ns, so 0.32 V / 4.05833 ns
    both = sizing.slew_rate(tail, cc, gm1=1e-3, ugf=ugf)
    print(f"slewing then linear: {both / 1e6:.4f} V/us, expected 78.8503 V/us")
    assert both == pytest.approx(78.8503e6, rel=1e-6)


BAD = {
    "missing_cc": r"missing entry 'cc'",
    "garbled_units": r"M6 = 'forty' is not a whole number",
    "unbalanced": r"M8 carries 962.5 uA and M9 1017.5 uA",
    "unequal_loads": r"MA4 and MN must have equal unit counts \(4 and 6\)",
    "unequal_bleeds": r"MBL3 and MBL4 must have equal unit counts \(12 and 10\)",
    "bleeds_take_all": r"the bleeds take 50.0 uA of the 45.0 uA on each side",
    "unequal_cascodes": r"MC1 and MC2 must have equal unit counts \(4 and 6\)",
    "unbalanced_cascodes": r"MC2 carries 30.0 uA and MC1 20.0 uA",
    "missing_group": r"missing table \[nload\]",
    "negative_ibias": r"ibias = -2e-05 is not in",
    "unknown_entry": r"unknown entries \['tail_current'\]",
    "gm_id_too_high": r"gm/Id = 29.0 is outside the sweep",
    "width_not_fitted": r"no gm/Id sweep for sg13_lv_nmos, L = 0.13 um, finger 1.5 um",
    "truncated": r"is not valid TOML",
    # 1.29 / gm6 = 353.5 Ohm at tt is 318.13 Ohm at bcs, under 1/gm6 = 318.37 Ohm at ss_hot;
    # 1.30 clears it
    "nulling_under_the_limit": r"Rz of 353 Ohm falls to 318 Ohm with rppd at ff_cold, not above "
                               r"1/gm6 = 318 Ohm at ss_hot",
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_sizing_input_stops(name, capsys):
    status = sizing.main(["--design", str(CASES / "designs" / f"sizing_{name}.toml")])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert error.startswith("error: ")
    assert re.search(BAD[name], error)


def test_nulling_just_over_the_limit_sizes(capsys):
    status = sizing.main(["--design", str(CASES / "designs" / "sizing_nulling_over_the_limit.toml")])
    out = capsys.readouterr().out
    print(out.splitlines()[-1])
    assert status == 0
    assert "nulling zero" in out


def test_zero_and_second_pole_of_round_numbers():
    # Cc 2 pF and Rz 1.5 kOhm over 1/gm6 = 1 kOhm give 1/(2 pi 2 pF 500 Ohm) = 159.15 MHz,
    # and Rz under 1/gm6 moves the zero to the right half plane
    assert sizing.nulling_zero(2e-12, 1500.0, 1e-3) == pytest.approx(159.155e6, rel=1e-5)
    assert sizing.nulling_zero(2e-12, 500.0, 1e-3) == pytest.approx(-159.155e6, rel=1e-5)

    # gm6 of 2 mS over 0.5 pF on the first output and 0.5 pF on the second is 318.31 MHz
    names = ("M2", "M4", "M6", "M7", "MA1", "MA5")
    points = {name: SimpleNamespace(cjd=0.0, cgd=0.0, cgg=0.0, gm=0.0) for name in names}
    points["M6"] = SimpleNamespace(cjd=0.1e-12, cgd=0.0, cgg=0.5e-12, gm=2e-3)
    points["MA1"] = SimpleNamespace(cjd=0.0, cgd=0.05e-12, cgg=0.4e-12, gm=0.0)
    points["MA5"] = SimpleNamespace(cjd=0.0, cgd=0.05e-12, cgg=0.2e-12, gm=0.0)
    pole = sizing.second_pole(points)
    print(f"second pole {pole / 1e6:.2f} MHz, expected 318.31 MHz")
    assert pole == pytest.approx(318.31e6, rel=1e-5)


def test_pair_takes_its_size_from_the_sizing():
    design = build.load_design(DESIGN)
    params, _ = build.params_for(design, "pair_input", DESIGN)
    device = sizing.sized(DESIGN).devices["M1"]
    print(f"pair_input: {params.fingers} fingers of {params.finger_width}/{params.length} um")
    # M1 carries 160 uA / 2 = 80 uA. The tt sweep of a 5 um PMOS finger at L = 0.5 um
    # reaches gm/Id = 14 at 1.12 uA/um, so 72 um or 14.3 fingers, rounded up to a multiple of 4
    expected = ("sg13_lv_pmos", 16, 5.0, 0.5)
    assert (params.device, params.fingers, params.finger_width, params.length) == expected
    assert (device.device, device.fingers, device.finger_width, device.length) == expected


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


def test_supply_rejection_of_round_numbers():
    # Tail path: gds5 (gds1 + gds3) / (2 gm1 gm3) = 50 uS x 50 uS / (2 x 1 mS x 1 mS) = 1.25e-3.
    # Second stage: gds7 2 pi f Cc / (gm1 gm6) = 20 uS x 2 pi x 1 MHz x 2 pF / (1 mS x 4 mS)
    # = 6.2832e-5. Together 1.31283e-3, a rejection of 761.71 (57.635 dB)
    points = {"M5": SimpleNamespace(gds=50e-6), "M1": SimpleNamespace(gm=1e-3, gds=10e-6),
              "M3": SimpleNamespace(gm=1e-3, gds=40e-6), "M7": SimpleNamespace(gds=20e-6),
              "M6": SimpleNamespace(gm=4e-3)}
    found = sizing.supply_rejection(points, 2e-12)
    print(f"rejection {found:.2f}, expected 761.71")
    assert found == pytest.approx(761.71, rel=1e-4)
    points["M7"] = SimpleNamespace(gds=0.0)
    assert sizing.supply_rejection(points, 2e-12) == pytest.approx(800.0, rel=1e-9)


def test_input_noise_of_a_made_up_table(monkeypatch):
    # M1: 4e-16 white and 1e-10 / f flicker, 5e-16 V2/Hz at 1 MHz, over 16 instances and on
    # both sides: 6.25e-17. M3: 2e-16 white, no flicker to speak of, over 12 instances, times
    # (gm3/gm1)^2 = 0.25, on both sides: 8.3333e-18. Together 7.0833e-17, 8.4163 nV/rtHz
    table = {"tt": {"M1": {"white": 4e-16, "flicker": 1e-10, "exponent": 1.0},
                    "M3": {"white": 2e-16, "flicker": 1e-30, "exponent": 1.0}}}
    monkeypatch.setattr(sizing.noise_table, "read_table", lambda: table)
    design = SimpleNamespace(devices={"M1": SimpleNamespace(fingers=16),
                                      "M3": SimpleNamespace(fingers=12)})
    points = {"M1": SimpleNamespace(gm=2e-3), "M3": SimpleNamespace(gm=1e-3)}
    found = sizing.input_noise(design, points, "tt")
    print(f"noise {found * 1e9:.4f} nV/rtHz, expected 8.4163")
    assert found == pytest.approx(8.4163e-9, rel=1e-4)

"""Benches of the op amp outside signoff"""

import math
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from sg13blocks import benches, post, spice

from conftest import CASES, ROOT, negative_axis_crossings

BENCHES = ROOT / "benches"
WORK = ROOT / "build" / "test_benches"
OPAMP = ROOT / "build" / "netlist" / "opamp.spice"
SIGNOFF = ROOT / "signoff" / "opamp.toml"
LOOP_FIGURES = ["gain_db", "ugf_mhz", "pm_deg"]
MARGIN_FIGURES = ["gm_db", "peak_db"]
TOYS = {loop["name"]: loop for loop in
        tomllib.loads((CASES / "loops" / "toy_loops.toml").read_text())["loop"]}

# Load of every bench
LOAD_OHM = 2e3
LOAD_FARAD = 2e-12

# Impedance level of the toys' resonant stages
STAGE_OHM = 1e3

# Top of the loop bench's sweep
SWEEP_TOP_HZ = 30e9


def fresh(name):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def require_opamp():
    # Fail rather than skip, so that a missing op amp netlist can't pass unseen
    print(f"looking for {OPAMP}")
    assert OPAMP.is_file(), f"{OPAMP} is missing: build the op amp netlist before this test"


# Figure lines

def test_figures_are_read_by_name():
    text = "noise\nugf = 1.19e+08\ngain_db = 55.8184\nugf_mhz =   118.872 \npm_deg = -3.5\n"
    found = benches.figures(text, LOOP_FIGURES)
    print(f"read {found}")
    assert found == {"gain_db": 55.8184, "ugf_mhz": 118.872, "pm_deg": -3.5}


@pytest.mark.parametrize("text, message", [
    ("gain_db = 55.8\nugf_mhz = 118.9\n", "printed no pm_deg"),
    ("gain_db = 55.8\nugf_mhz = 118.9\npm_deg = abc\n", "garbled figure line 'pm_deg = abc'"),
    ("gain_db = 55.8\nugf_mhz = 118.9\npm_deg = \n", "garbled figure line"),
    ("gain_db = 55.8\nugf_mhz = 118.9\npm_deg = nan\n", "garbled figure line"),
    ("gain_db = 55.8\nugf_mhz = 118.9\npm_deg = 77 deg\n", "garbled figure line"),
    ("", "printed nothing"),
    ("\n  \n", "printed nothing"),
    ("gain_db = 55.8\nugf_mhz = 118.9\npm_deg = 77\npm_deg = 12\n", "as 77 and 12"),
    ("gain_db = 55.8\nugf_mhz = 118.9\npm_deg = 12\npm_deg = 77\n", "as 12 and 77"),
])
def test_bad_figure_lines_fail(text, message):
    print(f"{text!r}: expecting {message!r}")
    with pytest.raises(benches.BenchError, match=message):
        benches.figures(text, LOOP_FIGURES)


def test_a_figure_printed_twice_with_one_value_is_read():
    found = benches.figures("rout_ohm = 31.08\nrout_ohm = 31.08\n", ["rout_ohm"])
    print(f"read {found}")
    assert found == {"rout_ohm": 31.08}


# Runnable decks

def test_cell_netlists_are_found_deepest_first(tmp_path):
    (tmp_path / "top.spice").write_text(
        ".subckt top a b vss\nXpair a b\n+ vss pair_input\nXm1 a b vss vss sg13_lv_nmos w=1u l=1u\n"
        "* Xcomment a b nothing\n.ends\n")
    (tmp_path / "pair_input.spice").write_text(
        ".subckt pair_input a b vss\nXr a b vss res_rz\n.ends\n")
    (tmp_path / "res_rz.spice").write_text(".subckt res_rz a b vss\nXr a b 0 rppd w=1u l=2u\n.ends\n")
    (tmp_path / "unused.spice").write_text(".subckt unused a\n.ends\n")
    found = [path.name for path in benches.cell_netlists("top", tmp_path)]
    print(f"includes {found}")
    assert found == ["res_rz.spice", "pair_input.spice", "top.spice"]


def test_missing_or_looping_netlists_fail(tmp_path):
    with pytest.raises(benches.BenchError, match="top.spice is missing"):
        benches.cell_netlists("top", tmp_path)
    (tmp_path / "top.spice").write_text(".subckt top a\nXa a cell\n.ends\n")
    (tmp_path / "cell.spice").write_text(".subckt cell a\nXb a top\n.ends\n")
    with pytest.raises(benches.BenchError, match="instantiates itself"):
        benches.cell_netlists("top", tmp_path)
    (tmp_path / "top.spice").write_text(".subckt top a\nXa a\n.ends\n")
    with pytest.raises(benches.BenchError, match="names no subcircuit"):
        benches.cell_netlists("top", tmp_path)


def test_runnable_deck_holds_the_corner_and_the_netlists(tmp_path):
    (tmp_path / "opamp.spice").write_text(".subckt opamp a\nR1 a 0 1k\n.ends\n")
    text = benches.runnable(BENCHES / "supply.sp", "ss_hot", folder=tmp_path)
    lines = text.splitlines()
    print("\n".join(lines[:8]))
    assert lines[0] == "* Supply current of the unity-gain follower"
    assert lines[1:7] == [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs",
                          ".lib cornerCAP.lib cap_wcs", ".temp 85", ".param vdd=1.2",
                          f".include {(tmp_path / 'opamp.spice').resolve()}"]
    assert "Vdd vdd 0 {vdd}" in lines


def test_runnable_deck_refuses_an_unknown_corner_or_bench(tmp_path):
    (tmp_path / "opamp.spice").write_text(".subckt opamp a\n.ends\n")
    with pytest.raises(benches.BenchError, match="unknown corner 'nokit'"):
        benches.runnable(BENCHES / "supply.sp", "nokit", folder=tmp_path)
    with pytest.raises(benches.BenchError, match="absent.sp is missing"):
        benches.runnable(BENCHES / "absent.sp", "tt", folder=tmp_path)
    (tmp_path / "untitled.sp").write_text("V1 a 0 1\n.end\n")
    with pytest.raises(benches.BenchError, match="title line"):
        benches.runnable(tmp_path / "untitled.sp", "tt", folder=tmp_path)


def test_every_bench_has_a_title_and_one_thread():
    for name in ("loop", "rout", "supply"):
        text = (BENCHES / f"{name}.sp").read_text()
        print(f"{name}.sp: {text.splitlines()[0]}")
        assert text.startswith("* ")
        assert spice.one_thread(text)
        assert "seed" not in text


# Loop figures from a response

def one_pole(frequency, gain=1000.0, pole=1e5):
    return gain / (1 + 1j * frequency / pole)


def test_loop_figures_of_a_single_pole():
    frequency = np.logspace(0, 10, 2001)
    found = benches.loop_figures(frequency, one_pole(frequency))
    crossing = 1e5 * math.sqrt(1000.0 ** 2 - 1)
    print(f"found {found}, crossing {crossing / 1e6:.4f} MHz")
    assert found["gain_db"] == pytest.approx(60.0, abs=1e-6)
    assert found["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=1e-4)
    assert found["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(crossing / 1e5)) +
                                            math.degrees(math.atan(1 / 1e5)), abs=0.01)


@pytest.mark.parametrize("margins", [(30.0, 80.0), (80.0, 30.0)])
def test_loop_figures_take_the_first_crossing(margins):
    # Two falls through 0 dB, at 1 kHz and 100 kHz, with the margins given
    frequency = np.array([1.0, 1e2, 1e3, 1e4, 1e5, 1e6])
    magnitude = np.array([40.0, 20.0, 0.0, 20.0, 0.0, -20.0])
    phase = np.array([0.0, -90.0, margins[0] - 180, -100.0, margins[1] - 180, -200.0])
    response = 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))
    found = benches.loop_figures(frequency, response)
    print(f"margins {margins}: found {found}")
    assert found["ugf_mhz"] == pytest.approx(1e-3)
    assert found["pm_deg"] == pytest.approx(margins[0])


def test_loop_figures_unwrap_past_minus_180():
    frequency = np.logspace(0, 8, 801)
    response = 1000.0 / (1 + 1j * frequency / 1e3) ** 3
    found = benches.loop_figures(frequency, response)
    crossing = 1e3 * math.sqrt(1000.0 ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(crossing / 1e3)) + \
        3 * math.degrees(math.atan(1 / 1e3))
    print(f"found {found}, expected margin {margin:.2f} deg")
    assert margin < 0
    assert found["pm_deg"] == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("frequency, response, message", [
    ([1.0, 10.0], [0.5, 0.1], "never crosses 0 dB"),
    ([1.0, 10.0], [100.0, 50.0], "never crosses 0 dB"),
    ([1.0, 10.0], [-100.0, -0.1], "feedback is not negative"),
    ([1.0, 10.0], [100.0, math.nan], "not finite"),
    ([1.0, 10.0, 100.0], [100.0, 0.1], "equal vectors"),
    ([1.0], [100.0], "two or more points"),
    ([], [], "two or more points"),
    ([10.0, 1.0], [100.0, 0.1], "positive and rising"),
    ([0.0, 1.0], [100.0, 0.1], "positive and rising"),
    ([1.0, 10.0], [100.0, 0.0], "zero at some frequency"),
])
def test_bad_loop_responses_fail(frequency, response, message):
    print(f"{response}: expecting {message!r}")
    with pytest.raises(benches.BenchError, match=message):
        benches.loop_figures(frequency, response)


# Ideal loops through the benches

def pole_lines(loop):
    """Buffered stages from node n0: RC poles, then any delay, resonance and notch, then the
    series resistance to OUT."""
    lines = []
    node = 0
    for index, pole in enumerate(loop["poles_hz"], 1):
        lines += [f"Rpole{index} n{node} p{index} 1k",
                  f"Cpole{index} p{index} vss {1 / (2 * math.pi * 1e3 * pole):.9g}",
                  f"Ebuffer{index} n{node + 1} vss p{index} vss 1"]
        node += 1

    # Delay through a line matched at its far end
    if "delay_s" in loop:
        lines += [f"Tdelay n{node} vss delayed vss z0=50 td={loop['delay_s']:.9g}",
                  "Rmatch delayed vss 50",
                  f"Edelay n{node + 1} vss delayed vss 1"]
        node += 1

    # Series R-L-C, taken across C
    if "resonance" in loop:
        centre, quality = loop["resonance"]
        inductance, capacitance = tank(centre)
        lines += [f"Rresonance n{node} tank_r {STAGE_OHM / quality:.9g}",
                  f"Lresonance tank_r tank_l {inductance:.9g}",
                  f"Cresonance tank_l vss {capacitance:.9g}",
                  f"Eresonance n{node + 1} vss tank_l vss 1"]
        node += 1

    # Series R into r-L-C to ground
    if "notch" in loop:
        centre, zero_q, pole_q = loop["notch"]
        inductance, capacitance = tank(centre)
        lines += [f"Rnotch n{node} notch {STAGE_OHM / pole_q - STAGE_OHM / zero_q:.9g}",
                  f"Rzero notch notch_r {STAGE_OHM / zero_q:.9g}",
                  f"Lnotch notch_r notch_l {inductance:.9g}",
                  f"Cnotch notch_l vss {capacitance:.9g}",
                  f"Enotch n{node + 1} vss notch vss 1"]
        node += 1
    return lines + [f"Rout n{node} out {loop['ro']:g}"]


def toy_netlist(loop):
    lines = [f"* ideal loop {loop['name']}", ".subckt opamp inp inn out sense ibias vdd vss",
             f"Egain n0 vss inp inn {loop['a0']:g}", *pole_lines(loop),
             f"Rin inn vss {loop['ri']:g}", "Rbias ibias vss 10k", "Rsupply vdd vss 1k",
             ".ends opamp", ""]
    return "\n".join(lines)


def toy_folder(name):
    folder = fresh(f"toy_{name}")
    (folder / "opamp.spice").write_text(toy_netlist(TOYS[name]))
    return folder


def tank(centre):
    """Inductance and capacitance that resonate at the centre with an impedance of STAGE_OHM."""
    omega = 2 * math.pi * centre
    return STAGE_OHM / omega, 1 / (STAGE_OHM * omega)


def second_order(ratio, quality):
    """1 - x^2 + jx/Q and its phase, which atan2 keeps continuous through the centre."""
    return 1 - ratio ** 2 + 1j * ratio / quality, np.degrees(np.arctan2(ratio / quality,
                                                                          1 - ratio ** 2))


def toy_loop_gain(loop, frequency):
    """Return ratio of the ideal loop with the benches' load, and its continuous phase."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = 1 / loop["ri"] + 1 / LOAD_OHM + 2j * math.pi * frequency * LOAD_FARAD
    divider = 1 / (1 + loop["ro"] * admittance)
    gain = loop["a0"] * divider
    phase = np.degrees(np.angle(divider))
    for pole in loop["poles_hz"]:
        gain = gain / (1 + 1j * frequency / pole)
        phase = phase - np.degrees(np.arctan(frequency / pole))
    if "delay_s" in loop:
        gain = gain * np.exp(-2j * math.pi * frequency * loop["delay_s"])
        phase = phase - 360 * frequency * loop["delay_s"]
    if "resonance" in loop:
        centre, quality = loop["resonance"]
        denominator, lag = second_order(frequency / centre, quality)
        gain = gain / denominator
        phase = phase - lag
    if "notch" in loop:
        centre, zero_q, pole_q = loop["notch"]
        numerator, lead = second_order(frequency / centre, zero_q)
        denominator, lag = second_order(frequency / centre, pole_q)
        gain = gain * numerator / denominator
        phase = phase + lead - lag
    return gain, phase


def toy_figures(loop, start=1.0):
    def decibels(frequency):
        return 20 * math.log10(abs(toy_loop_gain(loop, frequency)[0]))

    # Bisect the 0 dB crossing in log frequency; these loops fall monotonically
    low, high = math.log10(start), math.log10(30e9)
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if decibels(10 ** middle) > 0 else (low, middle)
    crossing = 10 ** low
    phase = toy_loop_gain(loop, crossing)[1] - toy_loop_gain(loop, start)[1]
    return {"gain_db": decibels(start), "ugf_mhz": crossing / 1e6, "pm_deg": 180 + phase}


def dense_grid(per_decade=2000):
    decades = math.log10(SWEEP_TOP_HZ)
    return np.logspace(0, decades, round(per_decade * decades) + 1)


def toy_gain_margin(loop):
    """Least margin of a toy where its loop gain crosses the negative real axis, whether it is
    only the bound at 30 GHz, and every crossing as (frequency, phase, margin)."""
    def gain(frequency):
        return toy_loop_gain(loop, frequency)[0]

    crossings = []
    for where in negative_axis_crossings(gain):
        value, phase = toy_loop_gain(loop, where)
        crossings.append((where, float(phase), -20 * math.log10(abs(value))))
    if not crossings:
        return -20 * math.log10(abs(gain(SWEEP_TOP_HZ))), True, []
    return min(margin for _, _, margin in crossings), False, crossings


MEASURED = [name for name, loop in TOYS.items() if "fails" not in loop]
REFUSED = [name for name, loop in TOYS.items() if "fails" in loop]


@pytest.mark.parametrize("name", MEASURED)
def test_loop_bench_gives_the_known_loop_gain(name):
    expected = toy_figures(TOYS[name])
    folder = toy_folder(name)
    found = benches.run_bench(BENCHES / "loop.sp", "tt", folder / "loop", LOOP_FIGURES,
                              netlists=folder)
    for figure in LOOP_FIGURES:
        print(f"{name}: {figure} bench {found[figure]:.4f}, known {expected[figure]:.4f}")
    assert found["gain_db"] == pytest.approx(expected["gain_db"], abs=0.01)
    assert found["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.005)
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.5)


def test_an_unstable_loop_prints_a_negative_margin():
    name = "three_poles_unstable"
    expected = toy_figures(TOYS[name])
    assert expected["pm_deg"] < -10
    margin, bound, _ = toy_gain_margin(TOYS[name])
    folder = toy_folder(name)
    found = benches.run_bench(BENCHES / "loop.sp", "tt", folder / "loop", LOOP_FIGURES,
                              netlists=folder)
    gain_margin = post.loop_bench(folder / "loop")["gm_db"]
    print(f"{name}: pm_deg bench {found['pm_deg']:.2f}, known {expected['pm_deg']:.2f}; "
          f"gm_db bench {gain_margin:.4f}, known {margin:.4f}")
    assert found["pm_deg"] < 0
    assert not bound
    assert gain_margin < 0
    assert gain_margin == pytest.approx(margin, abs=0.05)


# Gain margin and peaking

CLOSED_LOOP = """* Closed-loop response of the unity-gain follower
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vinp inp 0 dc 0.5 ac 1
Vcm cm 0 0.5
Rload out cm 2k
Cload out cm 2p
Xop inp out out out ibias vdd 0 opamp

.control
set noaskquit
set num_threads=1
ac dec 1000 1meg 10g
let closed_db=db(v(out))
let peak_db=vecmax(closed_db)
echo "peak_db = $&peak_db"
.endc
.end
"""


def toy_margin_bench(name):
    """Run the loop bench on a toy in its own folder and return that folder and the post's
    figures."""
    folder = toy_folder(name)
    run_at_tt("loop", folder / "loop", folder)
    return folder / "loop", post.loop_bench(folder / "loop")


def zero_db_crossings(loop):
    above = np.abs(toy_loop_gain(loop, dense_grid())[0]) > 1
    return int(np.count_nonzero(above[1:] != above[:-1]))


def test_loop_bench_gain_margin_of_three_equal_poles():
    name = "three_poles_6_db"
    loop = TOYS[name]
    dc_gain = loop["a0"] / (1 + loop["ro"] * (1 / loop["ri"] + 1 / LOAD_OHM))
    hand = 20 * math.log10(8 / dc_gain)
    margin, bound, _ = toy_gain_margin(loop)
    _, found = toy_margin_bench(name)
    print(f"{name}: gm_db bench {found['gm_db']:.4f}, 20 log10(8/A) {hand:.4f}, "
          f"crossing {margin:.4f}")
    assert not bound and "note" not in found
    assert hand == pytest.approx(6.0, abs=0.1)
    assert found["gm_db"] == pytest.approx(hand, abs=0.05)
    assert found["gm_db"] == pytest.approx(margin, abs=0.05)


def test_loop_bench_notes_a_bound_without_a_crossing():
    name = "two_poles_low_ro"
    loop = TOYS[name]
    margin, bound, _ = toy_gain_margin(loop)
    top = -20 * math.log10(abs(toy_loop_gain(loop, SWEEP_TOP_HZ)[0]))
    folder, _ = toy_margin_bench(name)

    # Run the post as signoff does
    command = [sys.executable, "-m", "sg13blocks.post", "loop", "--folder", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"{name}: {' '.join(command[1:])} printed\n{result.stdout}{result.stderr}", end="")
    found = benches.figures(result.stdout, MARGIN_FIGURES)
    notes = [line for line in result.stdout.splitlines() if line.startswith("note:")]
    print(f"{name}: gm_db bench {found['gm_db']:.4f}, -|T(30 GHz)| {top:.4f}")
    assert result.returncode == 0
    assert bound
    assert len(notes) == 1
    assert found["gm_db"] == pytest.approx(top, abs=0.05)


@pytest.mark.parametrize("name, least", [("pole_and_delay", -180), ("delay_and_resonance", -540)])
def test_loop_bench_takes_the_least_of_several_crossings(name, least):
    loop = TOYS[name]
    margin, bound, crossings = toy_gain_margin(loop)

    # Name each crossing by its phase, an odd multiple of -180 deg
    phases = [round(phase / 180) * 180 for _, phase, _ in crossings]
    margins = dict(zip(phases, (value for _, _, value in crossings)))
    for (frequency, phase, value), whole in zip(crossings[:3], phases):
        print(f"{name}: crosses {whole} deg at {frequency / 1e9:.4f} GHz, margin {value:.3f} dB")
    assert phases[:2] == [-180, -540]
    assert min(margins[-180], margins[-540]) == margins[least] == margin
    assert zero_db_crossings(loop) == 1

    _, found = toy_margin_bench(name)
    print(f"{name}: gm_db bench {found['gm_db']:.4f}, least crossing {margin:.4f} "
          f"at {least} deg")
    assert not bound
    assert found["gm_db"] == pytest.approx(margin, abs=0.1)


def test_loop_bench_gain_margin_through_a_sharp_notch():
    name = "notch_past_crossing"
    loop = TOYS[name]
    centre = loop["notch"][0]
    margin, bound, crossings = toy_gain_margin(loop)
    folder, found = toy_margin_bench(name)

    # Find the largest phase step between neighbours in the bench's own table
    frequency, gain = post.complex_loop(post.read_table(folder / "loop.txt", 3))
    steps = np.abs(np.degrees(np.angle(gain[1:] / gain[:-1])))
    index = int(np.argmax(steps))
    print(f"{name}: phase steps {steps[index]:.1f} deg from {frequency[index] / 1e6:.4f} MHz to "
          f"{frequency[index + 1] / 1e6:.4f} MHz, notch at {centre / 1e6:.4f} MHz")
    listed = ", ".join(f"{value:.2f} dB at {where / 1e6:.3f} MHz" for where, _, value in crossings)
    print(f"{name}: gm_db bench {found['gm_db']:.4f}, least crossing {margin:.4f} of {listed}")
    assert steps[index] > 150
    assert frequency[index] < centre < frequency[index + 1]
    assert not bound
    assert found["gm_db"] == pytest.approx(margin, abs=0.1)


def test_loop_bench_peaking_matches_the_closed_loop():
    name = "three_poles_6_db"
    folder, found = toy_margin_bench(name)
    text = benches.assemble(CLOSED_LOOP, "tt", folder=folder.parent, name="closed loop deck")
    stdout = spice.run_deck(text, folder.parent / "closed_loop", "closed_loop")
    closed = benches.figures(stdout, ["peak_db"])["peak_db"]
    print(f"{name}: peak_db loop bench {found['peak_db']:.4f}, closed loop {closed:.4f}")
    assert found["peak_db"] > 3
    assert found["peak_db"] == pytest.approx(closed, abs=0.2)


@pytest.mark.parametrize("name, designed", [("three_poles_7_9_db", 7.9),
                                            ("three_poles_8_1_db", 8.1)])
def test_gain_margin_row_at_its_limit(name, designed):
    rows = {row["name"]: row for row in tomllib.loads(SIGNOFF.read_text())["spec"]}
    row = rows["gain_margin"]
    margin, bound, _ = toy_gain_margin(TOYS[name])
    _, found = toy_margin_bench(name)
    print(f"{name}: gm_db bench {found['gm_db']:.4f}, crossing {margin:.4f}, "
          f"row {row['figure']} min {row['min']}")
    assert row["figure"] == "loop.gm_db"
    assert not bound
    assert margin == pytest.approx(designed, abs=0.01)
    assert (found["gm_db"] < row["min"]) == (designed < row["min"])


@pytest.mark.parametrize("name", REFUSED)
def test_loop_bench_stops_without_a_crossing_or_with_positive_feedback(name):
    folder = toy_folder(name)
    message = TOYS[name]["fails"]
    print(f"{name}: expecting {message!r}")
    with pytest.raises(spice.SpiceError, match=message):
        benches.run_bench(BENCHES / "loop.sp", "tt", folder / "loop", LOOP_FIGURES,
                          netlists=folder)


# At 10 kOhm the load's 2 pF moves the printed figure by 0.8 percent unless it is removed
@pytest.mark.parametrize("name", ["two_poles", "high_output_resistance"])
def test_rout_bench_removes_the_load(name):
    folder = toy_folder(name)
    found = benches.run_bench(BENCHES / "rout.sp", "tt", folder / "rout", ["rout_ohm"],
                              netlists=folder)
    print(f"{name}: rout_ohm bench {found['rout_ohm']}, series resistor {TOYS[name]['ro']}")
    assert found["rout_ohm"] == pytest.approx(TOYS[name]["ro"], rel=1e-4)


def test_supply_bench_counts_the_bias_current():
    name = "one_pole"
    folder = toy_folder(name)
    found = benches.run_bench(BENCHES / "supply.sp", "tt", folder / "supply", ["idd_ma"],
                              netlists=folder)
    # 1.2 V across the ideal loop's 1 kOhm, plus 20 uA of IBIAS
    print(f"{name}: idd_ma bench {found['idd_ma']}, known 1.22")
    assert found["idd_ma"] == pytest.approx(1.22, rel=1e-4)


# Post-processed benches on toys

RLC = CASES / "loops" / "ringdown_rlc.spice"
STEP_AMPERE = 50e-6
LEVEL = ".param level=0.5"

# Local loop from SENSE to OUT, with the target clipped near the rails. SENSE needs a load of its
# own, because the probe's current run divides by the current that SENSE draws.
BUFFER_TOY = {"name": "clipped_buffer", "a0": 1000.0, "poles_hz": [1e5, 200e6], "ro": 100.0,
              "ri": 10e3, "rs": 10e3, "clip_v": [0.15, 0.85]}

# The buffer bench's sweep starts at 1 kHz
BUFFER_START_HZ = 1e3


def element_value(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            return float(words[-1])
    raise AssertionError(f"{path.name} has no element {name}")


def run_at_tt(bench, folder, netlists=benches.NETLISTS, level=None):
    """Run a bench at tt in its own folder, with the follower at a level if one is given."""
    text = benches.runnable(BENCHES / f"{bench}.sp", "tt", folder=netlists)
    if level is not None:
        assert text.count(LEVEL) == 1, f"{bench}.sp holds no '{LEVEL}' line"
        text = text.replace(LEVEL, f".param level={level:g}")
    return spice.run_deck(text, folder, bench)


def buffer_toy_netlist(toy):
    low, high = toy["clip_v"]
    lines = [f"* ideal buffer {toy['name']}: loop from SENSE to OUT, INP clipped at {low:g} V and "
             f"{high:g} V", ".subckt opamp inp inn out sense ibias vdd vss",
             f"Btarget target vss v=min(max(v(inp), {low:g}), {high:g})",
             f"Egain n0 vss target sense {toy['a0']:g}", *pole_lines(toy),
             f"Rin inn vss {toy['ri']:g}", f"Rsense sense vss {toy['rs']:g}",
             "Rbias ibias vss 10k", "Rsupply vdd vss 1k", ".ends opamp", ""]
    return "\n".join(lines)


def closed_loop_corner(loop, start):
    """Frequency at which loop/(1 + loop) of a toy falls 3 dB below its value at start."""
    def closed(frequency):
        gain = toy_loop_gain(loop, frequency)[0]
        return abs(gain / (1 + gain))

    # Step up by 1 percent to the first fall below the target, then bisect that step
    target = closed(start) / math.sqrt(2)
    frequency = start
    while closed(frequency * 1.01) >= target:
        frequency *= 1.01
        assert frequency < 30e9, "the toy's closed loop does not fall 3 dB"
    low, high = math.log10(frequency), math.log10(frequency * 1.01)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if closed(10 ** middle) >= target else (low, middle)
    return 10 ** low


def follower_output(toy, target):
    """DC output of the buffer toy for a target, with the load to 0.5 V and both input resistors
    on OUT."""
    ro = toy["ro"]
    return ((toy["a0"] * target + ro * 0.5 / LOAD_OHM) /
            (1 + toy["a0"] + ro / LOAD_OHM + ro / toy["ri"] + ro / toy["rs"]))


def test_ringdown_bench_gives_the_hand_ring_of_a_parallel_rlc():
    folder = fresh("toy_ringdown_rlc")
    shutil.copy(RLC, folder / "opamp.spice")
    run_at_tt("ringdown", folder / "ringdown", folder)
    found = post.ringdown_bench(folder / "ringdown")

    # Work out the ring of Rd || 2 kOhm, L and 2 pF
    inductance = element_value(RLC, "Lring")
    resistance = 1 / (1 / element_value(RLC, "Rdamp") + 1 / LOAD_OHM)
    sigma = 1 / (2 * resistance * LOAD_FARAD)
    omega = math.sqrt(1 / (inductance * LOAD_FARAD) - sigma ** 2)
    ratio = math.exp(-math.pi * sigma / omega)

    def ring(time):
        return STEP_AMPERE / (LOAD_FARAD * omega) * np.exp(-sigma * time) * np.sin(omega * time)

    # Refer both extrema to OUT at the end of the 25 ns window, as the bench does. This ring is
    # still 0.13 mV off its final value there, which moves the ratio by 2 percent.
    peak = math.atan(omega / sigma) / omega
    first = float(ring(peak))
    end = float(ring(25e-9))
    referred = (first * ratio + end) / (first - end)

    # Take the first edge's ring over the last 10 ns of its 25 ns window
    tail = ring(np.linspace(15e-9, 25e-9, 200001))
    residual = (tail.max() - tail.min()) * 1e6
    print(f"parallel RLC ringing at {omega / (2 * math.pi) / 1e6:.2f} MHz: "
          f"ratio bench {found['ratio']:.4f}, hand {referred:.4f} "
          f"(about the final value {ratio:.4f}); "
          f"residual_uv bench {found['residual_uv']:.2f}, hand {residual:.2f}")
    assert ratio == pytest.approx(0.3, abs=0.01)
    assert found["ratio"] == pytest.approx(referred, rel=0.02)
    assert found["residual_uv"] == pytest.approx(residual, rel=0.05)


def test_buffer_bench_gives_the_hand_loop_and_window():
    toy = BUFFER_TOY
    folder = fresh(f"toy_{toy['name']}")
    (folder / "opamp.spice").write_text(buffer_toy_netlist(toy))
    run_at_tt("buffer", folder / "buffer", folder)
    found = post.buffer_bench(folder / "buffer")

    # SENSE's resistor loads OUT in the loop, and INN's only at DC through the 1 GH choke
    loop = dict(toy, ri=toy["rs"])
    margin = toy_figures(loop, BUFFER_START_HZ)["pm_deg"]
    bandwidth = closed_loop_corner(loop, BUFFER_START_HZ) / 1e6
    low = follower_output(toy, toy["clip_v"][0]) - post.TRACK_VOLTS
    high = follower_output(toy, toy["clip_v"][1]) + post.TRACK_VOLTS
    known = {"pm_deg": margin, "bw_mhz": bandwidth, "window_low_v": low, "window_high_v": high}
    for name, value in known.items():
        print(f"{toy['name']}: {name} bench {found[name]:.6g}, hand {value:.6g}")
    assert found["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert found["bw_mhz"] == pytest.approx(bandwidth, rel=0.01)
    assert found["window_low_v"] == pytest.approx(low, abs=1e-3)
    assert found["window_high_v"] == pytest.approx(high, abs=1e-3)
    assert low == pytest.approx(0.140, abs=1e-3) and high == pytest.approx(0.860, abs=1e-3)


@pytest.mark.parametrize("level", [0.2, 0.8])
def test_loop_and_ringdown_benches_at_a_level_on_a_linear_toy(level):
    name = "two_poles"
    folder = toy_folder(name)
    expected = toy_figures(TOYS[name])
    stdout = run_at_tt("loop", folder / f"loop_{level:g}", folder, level)
    margin = benches.figures(stdout, LOOP_FIGURES)["pm_deg"]
    run_at_tt("ringdown", folder / f"ringdown_{level:g}", folder, level)
    ring = post.ringdown_bench(folder / f"ringdown_{level:g}")
    held = post.read_table(folder / f"ringdown_{level:g}" / "ringdown.txt", 4)[0, 1]
    assert held == pytest.approx(level, abs=0.01), f"OUT starts at {held:g} V"
    run_at_tt("ringdown", folder / "ringdown", folder)
    centre = post.ringdown_bench(folder / "ringdown")
    print(f"{name} held at {held:.4f} V: pm_deg bench {margin:.3f}, known {expected['pm_deg']:.3f}; "
          f"ratio {ring['ratio']:.5f}, at 0.5 V {centre['ratio']:.5f}; "
          f"residual_uv {ring['residual_uv']:.3f}, at 0.5 V {centre['residual_uv']:.3f}")
    assert margin == pytest.approx(expected["pm_deg"], abs=0.5)
    assert centre["ratio"] > 0.05
    assert ring["ratio"] == pytest.approx(centre["ratio"], rel=0.01)


# Slew on toys

SLEW_FIGURES = ["rise_vus", "fall_vus"]

# An integrator of 2 pF fed by 10 mS of error, its current held to 100 uA charging and 160 uA
# discharging, so that OUT slews at 50 V/us up and 80 V/us down. The error falls under 16 mV
# only in the last 4 percent of each 0.4 V edge, after its 90 percent point. Above its top
# the charging current stops.
SLEW_TOY = """* ideal slewing follower, {top:g} V top
.subckt opamp inp inn out sense ibias vdd vss
Bcharge vss node i=v(node) >= {top:g} ? min(max(min(1e-2*(v(inp)-v(inn)), 100u), -160u), 0) : max(min(1e-2*(v(inp)-v(inn)), 100u), -160u)
Cnode node vss 2p
Ebuffer out vss node vss 1
Rbias ibias vss 10k
Rsupply vdd vss 1k
.ends opamp
"""


def slew_toy(name, top):
    folder = fresh(f"toy_slew_{name}")
    (folder / "opamp.spice").write_text(SLEW_TOY.format(top=top))
    return benches.run_bench(BENCHES / "slew.sp", "tt", folder / "slew", SLEW_FIGURES,
                             netlists=folder)


def test_slew_bench_tells_the_edges_apart():
    found = slew_toy("unequal", 2.0)
    print(f"50 V/us up and 80 V/us down: rise_vus {found['rise_vus']:.3f}, "
          f"fall_vus {found['fall_vus']:.3f}")
    assert found["rise_vus"] == pytest.approx(50.0, rel=0.01)
    assert found["fall_vus"] == pytest.approx(80.0, rel=0.01)


def test_slew_bench_reads_a_clipped_edge_at_its_own_rate():
    # OUT stops at 0.5 V; 10 to 90 percent of the input's 0.4 V would read 62.5 V/us
    found = slew_toy("clipped", 0.5)
    print(f"clipped at 0.5 V: rise_vus {found['rise_vus']:.3f}, fall_vus {found['fall_vus']:.3f}")
    assert found["rise_vus"] == pytest.approx(50.0, rel=0.01)
    assert found["fall_vus"] == pytest.approx(80.0, rel=0.01)


def test_slew_bench_stops_when_out_does_not_move():
    # OUT held below 0.21 V never rises by 0.1 V
    folder = fresh("toy_slew_stuck")
    (folder / "opamp.spice").write_text(SLEW_TOY.format(top=0.21))
    print("OUT held at 0.21 V: expecting 'rises by only'")
    with pytest.raises(spice.SpiceError, match="rises by only"):
        benches.run_bench(BENCHES / "slew.sp", "tt", folder / "slew", SLEW_FIGURES,
                          netlists=folder)


# Transient run lengths

# CI runs each transient deck at several corners on two cores, so that each must take at most
# 5000 of its largest time steps. ngspice adds a few points at the edges, which this count of
# steps leaves out.
MOST_STEPS = 5000
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                          re.IGNORECASE)


def spice_number(word):
    match = SPICE_NUMBER.fullmatch(word)
    if not match:
        raise ValueError(f"unparsed number {word!r}")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def tran_steps(text):
    """Span from 0 over the largest time step of a deck's one tran line, whose largest step is
    ngspice's default, the least of tstep and a fiftieth of the span, unless the line sets it."""
    lines = [line.split()[1:] for line in text.splitlines()
             if line.split() and line.split()[0].lower() in ("tran", ".tran")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} tran lines, not one")
    words = [word for word in lines[0] if word.lower() != "uic"]
    if not 2 <= len(words) <= 4:
        raise ValueError(f"tran line with {len(words)} values: {' '.join(lines[0])}")
    step, stop, *rest = (spice_number(word) for word in words)
    start = rest[0] if rest else 0.0
    largest = rest[1] if len(rest) == 2 else min(step, (stop - start) / 50)
    if step <= 0 or largest <= 0 or not 0 <= start < stop:
        raise ValueError(f"tran line out of order: {' '.join(lines[0])}")
    return stop / largest


@pytest.mark.parametrize("deck, fits", [("ringdown.sp", True), ("slew.sp", True),
                                        ("thd.sp", True), ("tran 10p 50n 0 10p", True),
                                        ("tran 10p 50.01n 0 10p", False),
                                        ("tran 10p 50n 0 ten", False)])
def test_transient_decks_take_at_most_5000_steps(deck, fits):
    if deck.endswith(".sp"):
        text = (BENCHES / deck).read_text()
    else:
        text = f"* made-up deck\n.control\n{deck}\n.endc\n.end\n"
    try:
        steps, why = tran_steps(text), ""
    except ValueError as error:
        steps, why = math.inf, str(error)
    print(f"{deck}: {steps:.1f} steps {why}")
    assert (steps <= MOST_STEPS * (1 + 1e-9)) == fits


# The op amp's schematic

def open_loop_response(corner, deck="open_loop"):
    folder = fresh(f"{deck}_{corner}")
    text = benches.runnable(CASES / f"{deck}.sp", corner)
    stdout = spice.run_deck(text, folder, deck)
    points = benches.figures(stdout, ["points"])["points"]
    data = np.loadtxt(folder / f"{deck}.txt", skiprows=1, ndmin=2)
    if data.shape != (points, 3):
        raise AssertionError(f"{deck}.txt holds {data.shape} values, not {points:g} rows of 3")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def open_loop_figures(corner, deck="open_loop"):
    return benches.loop_figures(*open_loop_response(corner, deck))


def test_loop_bench_matches_the_open_loop_response():
    require_opamp()
    loop = benches.run_bench(BENCHES / "loop.sp", "tt", fresh("loop_tt"), LOOP_FIGURES)
    open_loop = open_loop_figures("tt")
    for figure in LOOP_FIGURES:
        print(f"tt: {figure} loop bench {loop[figure]:.3f}, open loop {open_loop[figure]:.3f}")
    assert loop["gain_db"] == pytest.approx(open_loop["gain_db"], abs=0.1)
    assert loop["ugf_mhz"] == pytest.approx(open_loop["ugf_mhz"], rel=0.02)
    assert loop["pm_deg"] == pytest.approx(open_loop["pm_deg"], abs=1.0)


def test_buffer_bench_matches_the_open_loop_response_of_the_buffer():
    require_opamp()
    folder = fresh("buffer_tt")
    run_at_tt("buffer", folder)
    found = post.buffer_bench(folder)
    table = post.read_table(folder / "buffer_loop.txt", 3)
    bench = benches.loop_figures(*post.complex_loop(table))
    open_loop = open_loop_figures("tt", "buffer_open_loop")
    print(f"tt: buffer pm_deg bench {found['pm_deg']:.3f}, open loop {open_loop['pm_deg']:.3f}; "
          f"crossing bench {bench['ugf_mhz']:.2f} MHz, open loop {open_loop['ugf_mhz']:.2f} MHz")
    assert bench["pm_deg"] == found["pm_deg"]
    assert found["pm_deg"] == pytest.approx(open_loop["pm_deg"], abs=1.0)


# The probe returns the loop through INN, whose path differs from INP's above the UGF (a gain
# margin 0.8 dB lower from INP at tt), so this deck drives INN, with a replica's INN on OUT
def test_loop_bench_gain_margin_matches_the_open_loop_response_from_inn():
    require_opamp()
    folder = fresh("loop_margin_tt")
    run_at_tt("loop", folder)
    found = post.loop_bench(folder)
    frequency, response = open_loop_response("tt", "inn_open_loop")
    margin, bound = post.gain_margin(frequency, response)
    peak = post.closed_loop_peak(frequency, response)
    print(f"tt: gm_db loop bench {found['gm_db']:.3f}, open loop from INN {margin:.3f}; "
          f"peak_db loop bench {found['peak_db']:.3f}, open loop from INN {peak:.3f}")
    assert not bound and "note" not in found
    assert found["gm_db"] == pytest.approx(margin, abs=0.5)
    assert found["peak_db"] == pytest.approx(peak, abs=0.2)

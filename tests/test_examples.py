"""Lecture example figures"""

import subprocess
import sys

import pytest

from sg13blocks.analysis import examples

from conftest import ROOT

# Figures that differ from the lecture at the printed digits
MISMATCHES = {
    ("Example 7.1-1", "LG"),
    ("Example 7.1-1", "Rout"),
    ("Example 7.1-2", "W8"),
    ("Example 7.1-2", "Avd(0)"),
    ("Example 7.1-2", "P"),
}


def all_figures():
    for example in examples.examples():
        short = example.title.removeprefix(f"{examples.SOURCE}, ")
        for item in example.figures:
            yield short, item


@pytest.mark.parametrize("group, item", list(all_figures()),
                         ids=lambda value: value if isinstance(value, str) else value.name)
def test_printed_figure_is_reproduced(group, item):
    print(f"{group}: {item.name} = {item.computed:.6g} {item.unit}, printed {item.printed}, match {item.match}")
    assert item.match == ((group, item.name) not in MISMATCHES)


def test_model_table():
    print(examples.MODEL)
    assert examples.MODEL["n"]["k_prime"] == 110e-6
    assert examples.MODEL["p"]["k_prime"] == 50e-6
    assert examples.MODEL["n"]["lambda"] + examples.MODEL["p"]["lambda"] == pytest.approx(0.09)


def test_rout_follows_the_formula_not_the_print():
    example = examples.example_7_1_1()
    loop_gain = example.figure("LG")
    rout = example.figure("Rout")
    print(f"LG {loop_gain.computed:.2f} against printed {loop_gain.printed}")
    print(f"Rout {rout.computed:.1f} Ohm against printed {rout.printed} Ohm")
    assert loop_gain.computed == pytest.approx(52.1, abs=0.05)
    assert rout.computed == pytest.approx(209.2, abs=0.5)
    assert not rout.match


def test_report_names_the_loop_gain_mismatch():
    text = examples.report()
    print(text)
    closing = [line for line in text.splitlines() if line.startswith("Mismatches:")]
    assert "LG (52.1 against printed 104.2)" in closing[0]
    assert "Rout (209 Ohm against printed 106 Ohm)" in closing[0]
    assert "without the 1/2" in text.lower()


def test_w8_and_power_round_away_from_the_print():
    w8 = examples.example_7_1_2().figure("W8")
    power = examples.example_7_1_2().figure("P")
    print(f"W8 {w8.computed:.2f} um, P {power.computed:.4f} mW")
    assert str(examples.at_printed_digits(w8.computed, "146")) == "147"
    assert str(examples.at_printed_digits(power.computed, "6.27")) == "6.28"


def test_gmbs9_follows_gm9_from_k_prime(monkeypatch):
    print(f"gmbs9 {examples.example_7_1_2().figure('gmbs9').computed:.4f} uS at the table's K'N")
    # 469.04 uS x 0.4 over 2 root(0.7 V + 2 V) = 57.090 uS
    assert examples.example_7_1_2().figure("gmbs9").computed == pytest.approx(57.090, abs=0.001)

    monkeypatch.setitem(examples.MODEL["n"], "k_prime", 440e-6)
    gmbs9 = examples.example_7_1_2().figure("gmbs9")
    print(f"gmbs9 {gmbs9.computed:.3f} uS at K'N = 440 uA/V2")
    # four times K'N doubles gm9 to 938.08 uS, so gmbs9 = 2 x 57.090 = 114.18 uS
    assert gmbs9.computed == pytest.approx(114.18, abs=0.01)


@pytest.mark.parametrize("polarity, name, value, expected", [
    # 469.04 over (469.04 + 57.09 + 4 + 5) = 0.876498
    ("n", "lambda", 0.04, 0.876498),
    # no body effect: 469.04 over (469.04 + 4 + 5) = 0.981173
    ("n", "gamma", 0.0, 0.981173),
    # gds9 = 0.08 x 100 uA = 8 uS: 469.04 over (469.04 + 57.09 + 8 + 5) = 0.869995
    ("n", "lambda", 0.08, 0.869995),
    # gds8 = 0.10 x 100 uA = 10 uS: 469.04 over (469.04 + 57.09 + 4 + 10) = 0.868384
    ("p", "lambda", 0.10, 0.868384),
])
def test_mos_follower_gain_follows_the_model(monkeypatch, polarity, name, value, expected):
    monkeypatch.setitem(examples.MODEL[polarity], name, value)
    a_mos = examples.example_7_1_2().figure("A_MOS")
    print(f"{name} of {polarity} = {value}: A_MOS {a_mos.computed:.6f}, expect {expected}")
    assert a_mos.computed == pytest.approx(expected, abs=2e-6)


def test_mos_follower_gain_keeps_the_print():
    a_mos = examples.example_7_1_2().figure("A_MOS")
    print(f"A_MOS {a_mos.computed:.6f} against printed {a_mos.printed}")
    assert a_mos.match
    assert str(examples.at_printed_digits(a_mos.computed, a_mos.printed)) == "0.8765"


@pytest.mark.parametrize("thermal_voltage, a_bjt, a_vd", [
    # 500 over (25.8 + 500) = 0.950932, and 7777 x 0.876498 x 0.950932 = 6482.05
    (0.0258, 0.950932, 6482.05),
    # 1/gm10 = 50 mV / 1 mA = 50 Ohm: 500 over 550 = 0.909091, and 7777 x 0.876498 x 0.909091 = 6196.84
    (0.05, 0.909091, 6196.84),
])
def test_bjt_follower_and_total_gain_follow_the_thermal_voltage(monkeypatch, thermal_voltage, a_bjt, a_vd):
    monkeypatch.setattr(examples, "THERMAL_VOLTAGE", thermal_voltage)
    example = examples.example_7_1_2()
    print(f"Vt {thermal_voltage} V: A_BJT {example.figure('A_BJT').computed:.6f}, "
          f"Avd(0) {example.figure('Avd(0)').computed:.2f}")
    assert example.figure("A_BJT").computed == pytest.approx(a_bjt, abs=2e-6)
    assert example.figure("Avd(0)").computed == pytest.approx(a_vd, abs=0.01)


def test_total_gain_is_one_below_the_print():
    a_vd = examples.example_7_1_2().figure("Avd(0)")
    print(f"Avd(0) {a_vd.computed:.2f} against printed {a_vd.printed}")
    assert not a_vd.match
    assert a_vd.mismatch_text() == "Avd(0) (6482 V/V against printed 6483 V/V)"


def test_power_adds_up_the_branch_currents():
    example = examples.example_7_1_2()
    total = example.figure("I total")
    power = example.figure("P")
    print(f"I total {total.computed:.1f} uA, P {power.computed:.4f} mW")
    # reference 30 + tail 30 + M7 95 + M8 100 + M11 1000 = 1255 uA
    assert total.computed == pytest.approx(1255, abs=1e-6)
    assert total.match
    # 5 V x 1255 uA = 6.275 mW
    assert power.computed == pytest.approx(6.275, abs=1e-9)


@pytest.mark.parametrize("name, value, expected", [
    # I11 = 20 V/us x 100 pF = 2 mA: 5 V x (30 + 30 + 95 + 100 + 2000) uA = 11.275 mW
    ("slew_rate", 20e6, 11.275),
    # 6 V x 1255 uA = 7.530 mW
    ("vdd", 3.5, 7.530),
])
def test_power_follows_the_specifications(monkeypatch, name, value, expected):
    monkeypatch.setitem(examples.SPECIFICATIONS_7_1_2, name, value)
    power = examples.example_7_1_2().figure("P")
    print(f"{name} = {value}: P {power.computed:.4f} mW, expect {expected}")
    assert power.computed == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("computed, printed, expected", [
    (104.2499, "104.2", True),
    (104.2501, "104.2", False),
    (104.1501, "104.2", True),
    (104.1499, "104.2", False),
    (106.4999, "106", True),
    (106.5001, "106", False),
    (105.5001, "106", True),
    (105.4999, "106", False),
    (6.275, "6.28", True),
])
def test_half_unit_of_the_last_printed_digit(computed, printed, expected):
    print(f"{computed} against {printed}: expect {expected}")
    assert examples.matches(computed, printed) is expected


@pytest.mark.parametrize("printed", ["1O4.2", "104,2", "104.2.1", "", "1e2"])
def test_garbled_printed_value_is_refused(printed):
    print(f"printed value {printed!r}")
    with pytest.raises(ValueError, match="not a plain decimal number"):
        examples.matches(104.2, printed)


def test_command_reports_and_exits_cleanly():
    result = subprocess.run([sys.executable, "-m", "sg13blocks.analysis.examples"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    lines = result.stdout.splitlines()
    assert result.returncode == 0
    assert len(lines) <= 40
    assert sum(line.startswith(("Mismatches:", "No mismatches.")) for line in lines) == 3

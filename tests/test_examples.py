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

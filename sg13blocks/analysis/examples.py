"""Buffered op amp lecture examples"""

import math
import re
import sys
from dataclasses import dataclass, field
from decimal import ROUND_HALF_UP, Decimal

SOURCE = "Lecture 300, Buffered Op Amps"

# Table 3.1-2 (Allen and Holberg)
MODEL = {
    "n": {"vt0": 0.7, "k_prime": 110e-6, "gamma": 0.4, "lambda": 0.04, "two_phi_f": 0.7},
    "p": {"vt0": -0.7, "k_prime": 50e-6, "gamma": 0.57, "lambda": 0.05, "two_phi_f": 0.8},
}

# BJT and thermal voltage of Example 7.1-2
BETA_F = 100
THERMAL_VOLTAGE = 0.0258

# Specifications of Example 7.1-2
SPECIFICATIONS_7_1_2 = {
    "vdd": 2.5,
    "vss": -2.5,
    "slew_rate": 10e6,
    "load_capacitance": 100e-12,
    "load_resistance": 500.0,
    "rout": 100.0,
}

PRINTED_NUMBER = re.compile(r"[+-]?\d+(\.\d+)?")


def printed_value(text):
    if not isinstance(text, str) or not PRINTED_NUMBER.fullmatch(text.strip()):
        raise ValueError(f"printed value {text!r} is not a plain decimal number such as 104.2")
    return Decimal(text.strip())


def at_printed_digits(computed, printed):
    target = printed_value(printed)
    if not math.isfinite(computed):
        raise ValueError(f"computed value {computed!r} is not finite")

    # round half up at the printed digits
    # Float noise is cut at 12 significant digits first. Without that, an exact tie
    # such as 6.275 can sit just below the half-unit and round down.
    return Decimal(f"{computed:.12g}").quantize(target, rounding=ROUND_HALF_UP)


def matches(computed, printed):
    return at_printed_digits(computed, printed) == printed_value(printed)


@dataclass
class Figure:
    name: str
    formula: str
    computed: float
    printed: str
    unit: str
    match: bool = field(init=False)

    def __post_init__(self):
        self.match = matches(self.computed, self.printed)

    def decimals(self):
        return max(0, -printed_value(self.printed).as_tuple().exponent)

    def mismatch_text(self):
        unit = f" {self.unit}" if self.unit else ""
        return (f"{self.name} ({at_printed_digits(self.computed, self.printed)}{unit} "
                f"against printed {self.printed}{unit})")


@dataclass
class Example:
    title: str
    figures: list
    notes: list = field(default_factory=list)

    def figure(self, name):
        for item in self.figures:
            if item.name == name:
                return item
        raise KeyError(name)

    def mismatches(self):
        return [item for item in self.figures if not item.match]


def gm(k_prime, ratio, current):
    return math.sqrt(2 * k_prime * ratio * current)


def example_7_1_1():
    n, p = MODEL["n"], MODEL["p"]

    # find Ro without feedback
    current = 1e-3
    ro = 1 / ((n["lambda"] + p["lambda"]) * current)

    # compute the loop transconductances
    gm2 = gm(n["k_prime"], 10, 100e-6)
    gm4 = gm(p["k_prime"], 1, 100e-6)
    gm6 = gm(p["k_prime"], 10, 1000e-6)
    gm7 = 1e-3

    # apply the lecture's LG formula
    loop_gain = gm2 / (2 * gm4) * (gm6 + gm7) * ro
    rout = ro / (1 + loop_gain)

    # redo the printed product, which drops the 1/2
    product = gm2 / gm4 * (gm6 + gm7) * ro
    product_rout = ro / (1 + product)

    figures = [
        Figure("Ro", "1 over (lambda_N + lambda_P) times 1 mA", ro / 1e3, "11.11", "kOhm"),
        Figure("gm2", "root of 2 K'N (W/L = 10) 100 uA", gm2 * 1e6, "469", "uS"),
        Figure("gm4", "root of 2 K'P (W/L = 1) 100 uA", gm4 * 1e6, "100", "uS"),
        Figure("gm6", "root of 2 K'P (W/L = 10) 1000 uA", gm6 * 1e3, "1", "mS"),
        Figure("LG", "gm2 over 2 gm4, times (gm6 + gm7) Ro", loop_gain, "104.2", ""),
        Figure("Rout", "Ro over (1 + LG)", rout, "106", "Ohm"),
    ]
    notes = [
        f"Without the 1/2, (gm2/gm4)(gm6 + gm7) Ro = {product:.1f} and Ro/(1 + LG) = {product_rout:.0f} Ohm "
        f"as printed. Rout stays at the formula's {rout:.0f} Ohm.",
    ]
    return Example(f"{SOURCE}, Example 7.1-1", figures, notes)


def figure_7_1_11():
    n = MODEL["n"]

    # add the BJT and MOS follower terms
    gm10 = 500e-6 / THERMAL_VOLTAGE
    gm9 = gm(n["k_prime"], 100, 100e-6)
    bjt_term = 1 / gm10
    mos_term = 1 / (gm9 * (1 + BETA_F))

    figures = [
        Figure("1/gm10", "Vt over I10 = 500 uA", bjt_term, "51.6", "Ohm"),
        Figure("1/(gm9(1+beta))", "1 over gm9 (1 + beta_F), W9/L9 = 100 at I8 = 100 uA", mos_term, "6.7", "Ohm"),
        Figure("Rout", "sum of the two terms", bjt_term + mos_term, "58.3", "Ohm"),
    ]
    return Example(f"{SOURCE}, Two-Stage Op Amp with a Class-A BJT Output Buffer Stage (Fig. 7.1-11)",
                   figures)


def example_7_1_2():
    n, p = MODEL["n"], MODEL["p"]
    spec = SPECIFICATIONS_7_1_2

    # bias the BJT follower
    i11 = spec["slew_rate"] * spec["load_capacitance"]
    w11 = 44 * (i11 / 30e-6)
    inverse_gm10 = THERMAL_VOLTAGE / i11

    # bias the MOS follower
    drive = 2e-3 / (1 + BETA_F)
    i8 = 100e-6
    w8 = 44 * (i8 / 30e-6)

    # size M9 for the output resistance
    gm9_needed = 1 / ((spec["rout"] - inverse_gm10) * (1 + BETA_F))
    ratio_needed = gm9_needed ** 2 / (2 * n["k_prime"] * i8)

    # set M9 to W/L = 10 at V_SB9 = 2 V
    gm9 = gm(n["k_prime"], 10, i8)
    gmbs9 = gm9 * n["gamma"] / (2 * math.sqrt(n["two_phi_f"] + 2.0))

    # take the follower gains
    # The 4 uS is gds9 (lambda_N, M9) and the 5 uS is gds8 (lambda_P, M8), both at 100 uA.
    # The line has no g_pi10 term although the gain formula of Fig. 7.1-11 has one, so it is left out.
    gds9 = n["lambda"] * i8
    gds8 = p["lambda"] * i8
    a_mos = gm9 / (gm9 + gmbs9 + gds9 + gds8)
    a_bjt = spec["load_resistance"] / (inverse_gm10 + spec["load_resistance"])

    # multiply out the gain
    # 7777 is the two-stage gain that the lecture carries over from Example 6.3-1.
    a_vd = 7777 * a_mos * a_bjt
    a_vd_rounded = 7777 * 0.8765 * 0.951

    # add up the branch currents
    # The lecture states no list for the 1255 uA. The 30 uA reference is the one in the
    # mirror ratios of W11 and W8. The 30 uA tail is Example 6.3-1's, carried over with
    # its widths, and I7 = 95 uA is given on the Class-AB slides for the same W6 = 43 um.
    branches = {"reference": 30e-6, "tail": 30e-6, "M7": 95e-6, "M8": i8, "M11": i11}
    total = sum(branches.values())
    power = (spec["vdd"] - spec["vss"]) * total

    figures = [
        Figure("I11", "SR times C_L", i11 * 1e3, "1", "mA"),
        Figure("W11", "44 um times I11 / 30 uA", w11, "1467", "um"),
        Figure("1/gm10", "0.0258 V over I11", inverse_gm10, "25.8", "Ohm"),
        Figure("IB10 at 2 mA", "2 mA over (1 + beta_F)", drive * 1e6, "20", "uA"),
        Figure("W8", "44 um times 100 uA / 30 uA", w8, "146", "um"),
        Figure("gm9 for Rout", "1 over (100 Ohm - 1/gm10)(1 + beta_F)", gm9_needed * 1e6, "133.4", "uS"),
        Figure("W/L for Rout", "gm9 squared over 2 K'N I9", ratio_needed, "0.809", ""),
        Figure("gm9", "root of 2 K'N (W/L = 10) 100 uA", gm9 * 1e6, "469", "uS"),
        Figure("gmbs9", "gm9 gamma_N over 2 root(2phi_F + V_SB9)", gmbs9 * 1e6, "57.1", "uS"),
        Figure("A_MOS", "gm9 over (gm9 + gmbs9 + gds9 + gds8)", a_mos, "0.8765", "V/V"),
        Figure("A_BJT", "R_L over (1/gm10 + R_L)", a_bjt, "0.951", "V/V"),
        Figure("Avd(0)", "7777 times A_MOS times A_BJT", a_vd, "6483", "V/V"),
        Figure("I total", "reference, tail, I7, I8 and I11", total * 1e6, "1255", "uA"),
        Figure("P", "(VDD - VSS) times I total", power * 1e3, "6.27", "mW"),
    ]
    currents = " + ".join(f"{value * 1e6:.0f}" for value in branches.values())
    notes = [
        f"The printed 6483 follows from the rounded gains, 7777 x 0.8765 x 0.951 = {a_vd_rounded:.2f}.",
        f"I total is {currents} uA ({', '.join(branches)}), so P is {power * 1e3:.3f} mW exactly.",
    ]
    return Example(f"{SOURCE}, Example 7.1-2", figures, notes)


def examples():
    return [example_7_1_1(), figure_7_1_11(), example_7_1_2()]


def report(items=None):
    items = examples() if items is None else items
    lines = [
        SOURCE,
        "A figure matches when the computed value, rounded half up to the printed digits, equals the printed one.",
        f"{'figure':<15} {'computed':>11} {'printed':>8}  {'unit':<5} match",
    ]
    for example in items:
        lines.append("")
        lines.append(example.title.removeprefix(f"{SOURCE}, "))
        for item in example.figures:
            computed = f"{item.computed:.{item.decimals() + 2}f}"
            lines.append(f"{item.name:<15} {computed:>11} {item.printed:>8}  {item.unit:<5} "
                         f"{'yes' if item.match else 'no'}")
        wrong = example.mismatches()
        if wrong:
            lines.append(f"Mismatches: {', '.join(item.mismatch_text() for item in wrong)}.")
        else:
            lines.append("No mismatches.")
        lines.extend(example.notes)
    return "\n".join(lines)


def main():
    print(report())
    return 0


if __name__ == "__main__":
    sys.exit(main())

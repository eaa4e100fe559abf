"""Hand figures against ngspice"""

import math

import pytest

from sg13blocks.analysis import sizing, versus
from sg13blocks.analysis.process_fit import CORNERS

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

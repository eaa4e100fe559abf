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
        assert versus.within(hand, simulated, 2.0)
        assert versus.within(hand, simulated * 0.999 if simulated > hand else simulated * 1.001,
                             2.0)
        assert not versus.within(hand, simulated * 1.001 if simulated > hand
                                 else simulated * 0.999, 2.0)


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

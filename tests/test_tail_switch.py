"""Output-device currents across the range, kept by the tail switch"""

import pytest

from sg13blocks.analysis import sizing, tail_switch
from sg13blocks.analysis.versus import BUFFER_FACTOR, within

from conftest import ROOT

DESIGN = ROOT / "designs" / "opamp.toml"
OPAMP = ROOT / "build" / "netlist" / "opamp.spice"
WORK = ROOT / "build" / "test_tail_switch"
CORNERS = ("tt", "ss_hot", "ff_cold")


def row(level, m8, m9, steered=0.0):
    return {"level": level, "out": level, "m8": m8, "m9": m9, "steered": steered}


def line(level, m8=900e-6, m9=900e-6, steered=10e-6):
    return f"level level={level} out={level} m8={m8} m9={m9} steered={steered}"


# Check of the figures

def test_ratios_are_taken_against_the_middle():
    # 1.8 mA at 0.5 V; 1.3 mA at 0.2 V is 0.7222 and 1.98 mA at 0.8 V is 1.1
    ratios = tail_switch.edge_ratios([row(0.2, 0.6e-3, 0.7e-3), row(0.5, 0.9e-3, 0.9e-3),
                                      row(0.8, 1.0e-3, 0.98e-3)])
    print(ratios)
    assert ratios[0.2] == pytest.approx(1.3 / 1.8, rel=1e-9)
    assert ratios[0.5] == pytest.approx(1.0, rel=1e-12)
    assert ratios[0.8] == pytest.approx(1.1, rel=1e-9)


@pytest.mark.parametrize("total, passes", [(1.261e-3, True), (1.259e-3, False),
                                           (2.339e-3, True), (2.341e-3, False)])
def test_an_edge_just_past_30_percent_fails(total, passes):
    # The middle carries 1.8 mA, so the bound is 1.26 mA to 2.34 mA at either edge
    for low, high in ((total, 1.8e-3), (1.8e-3, total)):
        rows = [row(0.2, low / 2, low / 2), row(0.5, 0.9e-3, 0.9e-3), row(0.8, high / 2, high / 2)]
        level, ratio = tail_switch.worst_edge(tail_switch.edge_ratios(rows))
        print(f"low {low * 1e3:.3f} mA, high {high * 1e3:.3f} mA: worst {level} V at {ratio:.4f}")
        assert (abs(ratio - 1) <= tail_switch.LIMIT) is passes
        assert level == (0.2 if low != 1.8e-3 else 0.8)


def test_worst_edge_picks_in_both_orders():
    for ratios in ({0.2: 0.8, 0.5: 1.0, 0.8: 0.9}, {0.8: 0.9, 0.5: 1.0, 0.2: 0.8}):
        print(ratios)
        assert tail_switch.worst_edge(ratios) == (0.2, 0.8)
    for ratios in ({0.2: 0.9, 0.5: 1.0, 0.8: 0.75}, {0.8: 0.75, 0.5: 1.0, 0.2: 0.9}):
        assert tail_switch.worst_edge(ratios) == (0.8, 0.75)


def test_levels_are_read_in_order():
    text = "\n".join([line(0.8, m8=1e-3), "ngspice chatter", line(0.2), line(0.5)])
    rows = tail_switch.read_levels(text)
    print(rows)
    assert [r["level"] for r in rows] == [0.2, 0.5, 0.8]
    assert rows[2]["m8"] == 1e-3


@pytest.mark.parametrize("text, message", [
    ("", "printed no 'level' line"),
    ("\n".join([line(0.2), line(0.5)]), "no row at 0.8 V"),
    ("\n".join([line(0.2), line(0.5), "level level=0.8 out=0.8 m8=nan m9=1e-3 steered=0"]),
     "no number for m8"),
    ("\n".join([line(0.2), line(0.5), "level level=0.8 out=0.8 m9=1e-3 steered=0"]),
     "no number for m8"),
    ("\n".join([line(0.2), line(0.5), "level level=0.8 out=0.8 m8 m9=1e-3 steered=0"]),
     "unparsed field"),
])
def test_missing_or_garbled_runs_fail(text, message):
    with pytest.raises(tail_switch.CheckError, match=message):
        tail_switch.read_levels(text)


def test_a_middle_without_current_fails():
    with pytest.raises(tail_switch.CheckError, match="no current"):
        tail_switch.edge_ratios([row(0.2, 1e-3, 1e-3), row(0.5, 0.0, 0.0), row(0.8, 1e-3, 1e-3)])


def test_fingers_are_found_by_their_drain():
    text = ("* cell\n.subckt mirror_sink G S DM9 VSS VDD\nXD1 S S S VSS sg13_lv_nmos w=1u l=0.13u\n"
            "XMA3_2 G G S VSS sg13_lv_nmos w=1u l=0.13u\nXM9_3 DM9 G S VSS sg13_lv_nmos\n"
            "XM9_4 DM9 G S VSS sg13_lv_nmos\n.ends\n")
    assert tail_switch.finger_names(text, "DM9") == ["xm9_3", "xm9_4"]
    with pytest.raises(tail_switch.CheckError, match="no finger"):
        tail_switch.finger_names(text, "DM8")


def test_a_cell_placed_twice_or_never_fails():
    top = ".subckt opamp A B\nXsink d3 VSS OUT VSS VDD mirror_sink\nXs2 a b c d e mirror_sink\n.ends\n"
    with pytest.raises(tail_switch.CheckError, match="2 times"):
        tail_switch.cell_instance(top, "mirror_sink")
    with pytest.raises(tail_switch.CheckError, match="0 times"):
        tail_switch.cell_instance(top, "mirror_source")


# The schematic

@pytest.mark.parametrize("corner", CORNERS)
def test_output_devices_keep_their_current_at_both_edges(corner):
    # Fail rather than skip, so that a missing op amp netlist can't pass unseen
    assert OPAMP.is_file(), f"{OPAMP} is missing: build the op amp netlist before this test"
    rows = tail_switch.run(corner, WORK)
    ratios = tail_switch.edge_ratios(rows)
    for found in rows:
        print(f"{corner} {found['level']} V: M8 {found['m8'] * 1e6:.1f} uA, "
              f"M9 {found['m9'] * 1e6:.1f} uA, {ratios[found['level']]:.3f} of 0.5 V, "
              f"steered {found['steered'] * 1e6:.1f} uA")
    level, ratio = tail_switch.worst_edge(ratios)
    assert abs(ratio - 1) <= tail_switch.LIMIT, f"{level} V"

    # The steered current at the bottom edge against the hand model's copy of the NMOS tail
    hand = sizing.operate(sizing.sized(DESIGN), corner, "low")["MS2"].current
    print(f"{corner}: steered hand {hand * 1e6:.1f} uA, ngspice {rows[0]['steered'] * 1e6:.1f} uA")
    assert within(hand, rows[0]["steered"], BUFFER_FACTOR)

    # It is idle at the top edge, where the NMOS pair carries its own tail
    assert rows[2]["steered"] < 0.05 * hand

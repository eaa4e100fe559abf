"""Matched nets of extracted netlists"""

import os

import pytest

from sg13blocks.checks import matched
from sg13blocks.checks.matched import MatchError

# DA: 10 fF to S in two pieces and 2 fF to DB; DB: 2 fF to DA and 10.2 fF to VSS. A
# capacitor between two pieces of one net counts for neither.
NETLIST = """* made-up extraction
.subckt pair GA GB DA DB S VSS
Cw0 DA__label0xn2 S__label2xn53 6e-15
Cw1 DA S 4e-15
Cw2 DA__label0xn2 DB__label1xn2 2e-15
Cw3 DB__label1xt4 VSS 10.2e-15
Cw4 DA DA__label0xn2 7e-15
Rw0 DA DA__label0xn2 1.5
.ends pair
"""


def test_totals_add_every_piece_of_a_net():
    totals = matched.capacitances(NETLIST)
    print(totals)
    assert totals["DA"] == pytest.approx(12e-15)
    assert totals["DB"] == pytest.approx(12.2e-15)
    assert totals["S"] == pytest.approx(10e-15)


@pytest.mark.parametrize("value, good", [(12.23e-15, True), (12.25e-15, False)])
def test_a_pair_just_past_two_percent_fails(value, good):
    # DA carries 12 fF; DB 12.23 fF is 1.92 percent over it, 12.25 fF 2.08 percent
    text = NETLIST.replace("Cw3 DB__label1xt4 VSS 10.2e-15", f"Cw3 DB__label1xt4 VSS {value - 2e-15:g}")
    rows = matched.check("pair", text, (("DA", "DB"),))
    print(rows)
    assert rows[0][-1] is good


def test_mismatch_is_the_same_both_ways():
    assert matched.mismatch(10.0, 10.3) == pytest.approx(0.03)
    assert matched.mismatch(10.3, 10.0) == pytest.approx(0.03)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("6e-15", "six"), "unparsed capacitor"),
    (NETLIST.replace("Cw1 DA S 4e-15", "Cw1 DA S -4e-15"), "negative capacitance"),
    ("\n".join(line for line in NETLIST.splitlines() if not line.startswith("C")),
     "no extracted capacitor"),
    (NETLIST.replace("DB__label1xt4", "S").replace("DA__label0xn2 DB__label1xn2",
                                                   "DA__label0xn2 S"), "no capacitance on net DB"),
])
def test_garbled_or_missing_input_fails(text, message):
    with pytest.raises(MatchError, match=message):
        matched.check("pair", text, (("DA", "DB"),))


def test_a_cell_without_matched_nets_fails():
    with pytest.raises(MatchError, match="no matched nets"):
        matched.check("cap_cc", NETLIST)


def test_a_missing_netlist_fails(tmp_path, capsys):
    status = matched.main(["--netlists", str(tmp_path), "pair_input"])
    out = capsys.readouterr().out
    print(out)
    assert status == 1 and "is missing" in out


# The netlist a second after, at, and a second before its GDS
@pytest.mark.parametrize("offset, passes", [(1, True), (0, True), (-1, False)])
def test_a_netlist_older_than_its_layout_fails(tmp_path, capsys, offset, passes):
    netlists, layouts = tmp_path / "netlists", tmp_path / "layout"
    netlists.mkdir()
    layouts.mkdir()
    (netlists / "pair_input.spice").write_text(NETLIST)
    (layouts / "pair_input.gds").write_bytes(b"gds")
    os.utime(layouts / "pair_input.gds", (1000, 1000))
    os.utime(netlists / "pair_input.spice", (1000 + offset, 1000 + offset))
    status = matched.main(["--netlists", str(netlists), "--layouts", str(layouts),
                           "pair_input"])
    out = capsys.readouterr().out
    print(out)
    assert ("older than" in out) is not passes
    assert status == (0 if passes else 1)


def test_a_missing_layout_fails(tmp_path, capsys):
    (tmp_path / "pair_input.spice").write_text(NETLIST)
    status = matched.main(["--netlists", str(tmp_path), "--layouts", str(tmp_path / "none"),
                           "pair_input"])
    out = capsys.readouterr().out
    print(out)
    assert status == 1 and "pair_input.gds is missing" in out

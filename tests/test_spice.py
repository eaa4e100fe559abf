"""Batch ngspice runs and their parsing"""

import pytest

from sg13blocks import spice

GOOD = """* divider
V1 a 0 1.2
R1 a b 1k
R2 b 0 3k
.control
set noaskquit
op
let half=v(b)
echo "divider vb=$&half"
.endc
.end
"""


def test_run_and_parse_a_divider(tmp_path):
    text = spice.run_deck(GOOD, tmp_path, "divider")
    row = spice.values(text, "divider")[0]
    print(f"vb = {row['vb']}")
    assert row["vb"] == pytest.approx(0.9)
    assert (tmp_path / ".spiceinit").is_file()


def test_a_deck_with_an_unknown_model_fails(tmp_path):
    deck = GOOD.replace("R2 b 0 3k", "X2 b 0 0 0 sg13_lv_jfet w=1u l=1u")
    with pytest.raises(spice.SpiceError):
        spice.run_deck(deck, tmp_path, "broken")


def test_values_refuse_missing_and_garbled_lines():
    with pytest.raises(spice.SpiceError, match="printed no 'divider' line"):
        spice.values("nothing here\n", "divider")
    with pytest.raises(spice.SpiceError, match="unparsed field"):
        spice.values("divider vb 0.9\n", "divider")


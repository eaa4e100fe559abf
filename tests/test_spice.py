"""Batch ngspice runs and their parsing"""

import pytest

from sg13blocks import spice
from sg13blocks.analysis import process_fit, sizing, versus

from conftest import ROOT

GOOD = """* divider
V1 a 0 1.2
R1 a b 1k
R2 b 0 3k
.control
set noaskquit
set num_threads=1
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



def test_a_deck_without_one_thread_is_refused(tmp_path):
    deck = GOOD.replace("set num_threads=1\n", "")
    with pytest.raises(spice.SpiceError, match="num_threads=1"):
        spice.run_deck(deck, tmp_path, "threads")
    assert not (tmp_path / "threads.log").exists()


def test_a_thread_count_outside_the_control_block_is_refused(tmp_path):
    deck = GOOD.replace("set num_threads=1\n", "").replace("* divider\n",
                                                              "* divider\n* set num_threads=1\n")
    with pytest.raises(spice.SpiceError, match="num_threads=1"):
        spice.run_deck(deck, tmp_path, "threads")


def control_block(text):
    lines = text.splitlines()
    return lines[lines.index(".control"):lines.index(".endc")]


def test_every_deck_of_the_project_runs_one_thread():
    design = sizing.sized(ROOT / "designs" / "opamp.toml")
    geometries = [("sg13_lv_nmos", 0.5, 1.0)]
    decks = {"process fit": process_fit.deck("tt", geometries),
             "device operating points": versus.device_deck(design, "tt"),
             "buffer A G and Rout": versus.buffer_deck(design, "tt")}
    for name, text in decks.items():
        print(f"{name}: looking for set num_threads=1 in the control block")
        assert "set num_threads=1" in control_block(text), name

"""Bad design files stop the build"""

import re

import pytest

from sg13blocks import build

from conftest import CASES

BAD = {
    "unknown_device": "unknown device type 'sg13_lv_jfet'",
    "odd_fingers": "18 fingers per device can't be split ABBA",
    "narrow_finger": "finger width 0.145 um is under the kit's minimum of 0.15 um",
    "uncontacted_finger": "finger width 0.295 um can't hold a diffusion contact",
    "nokit": "unknown kit 'nokit'",
    "missing_length": r"missing keys \['length'\]",
    "garbled": "is not valid TOML",
    "absent": "not found",
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_design_stops_and_writes_nothing(name, tmp_path, capsys):
    out = tmp_path / "build"
    status = build.main(["--design", str(CASES / "designs" / f"{name}.toml"),
                         "--out", str(out), "pair_case"])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert error.startswith("error: ")
    assert re.search(BAD[name], error)
    assert not out.exists()


def test_unknown_cell_stops(tmp_path, capsys):
    out = tmp_path / "build"
    status = build.main(["--design", str(CASES / "designs" / "nmos_small.toml"),
                         "--out", str(out), "pair_nowhere"])
    assert status == 2
    assert "'pair_nowhere' is not in the design file" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("width, length", [(0.3, 0.13), (0.3, 0.5)])
def test_minimum_sizes_draw(width, length):
    from sg13blocks.layout import pair
    params = pair.PairParams(name="pair_min", device="sg13_lv_nmos", finger_width=width,
                             length=length, fingers=4)
    cell, record = pair.draw(params)
    assert record["pattern"] == "AB/BA"

"""Shared test fixtures"""

import math
from pathlib import Path

import numpy as np
import pytest

from sg13blocks import build

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"

# What make test leaves for the tests marked after_signoff: the signoff run and the schematic
# run of the AC and operating-point benches
SIGNOFF_RUN = BUILD / "signoff" / "opamp"
SCHEMATIC_BENCHES = BUILD / "schematic_benches"

# Cells built once per session: design file, cell name
CELLS = [
    (ROOT / "designs" / "opamp.toml", "pair_input"),
    (ROOT / "designs" / "opamp.toml", "mirror_bias"),
    (ROOT / "designs" / "opamp.toml", "mirror_load"),
    (ROOT / "designs" / "opamp.toml", "cap_cc"),
    (ROOT / "designs" / "opamp.toml", "res_rz"),
    (ROOT / "designs" / "opamp.toml", "guard_ring"),
    (ROOT / "designs" / "opamp.toml", "pair_error"),
    (ROOT / "designs" / "opamp.toml", "mirror_nbias"),
    (ROOT / "designs" / "opamp.toml", "cascode_ref"),
    (ROOT / "designs" / "opamp.toml", "cascode_copy"),
    (ROOT / "designs" / "opamp.toml", "stage_second"),
    (ROOT / "designs" / "opamp.toml", "mirror_sink"),
    (ROOT / "designs" / "opamp.toml", "mirror_copy"),
    (ROOT / "designs" / "opamp.toml", "mirror_source"),
    (ROOT / "designs" / "opamp.toml", "res_lag"),
    (ROOT / "designs" / "opamp.toml", "cap_lag"),
    (ROOT / "designs" / "opamp.toml", "mirror_aux"),
    (ROOT / "designs" / "opamp.toml", "pair_nerror"),
    (ROOT / "designs" / "opamp.toml", "mirror_ntail"),
    (ROOT / "designs" / "opamp.toml", "tail_switch"),
    (ROOT / "designs" / "opamp.toml", "switch_ref"),
    (ROOT / "designs" / "opamp.toml", "mirror_steer"),
    (ROOT / "designs" / "opamp.toml", "mirror_fold"),
    (ROOT / "designs" / "opamp.toml", "bias_second"),
    (ROOT / "designs" / "opamp.toml", "bias_error"),
    (CASES / "designs" / "nmos_small.toml", "pair_nmos"),
    (CASES / "designs" / "nmos_small.toml", "ring_ptap"),
]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    for design, name in CELLS:
        print(f"building {name} from {design.name}")
        build.build(design, name, out)
    return out


def negative_axis_crossings(loop, per_decade=2000, top=30e9):
    """Frequencies at which an analytic loop crosses the negative real axis, bracketed on a
    dense grid from 1 Hz and bisected in log frequency."""
    decades = math.log10(top)
    grid = np.logspace(0, decades, round(per_decade * decades) + 1)
    sign = np.sign(loop(grid).imag)
    found = []
    for index in np.flatnonzero(sign[:-1] != sign[1:]):
        low, high = math.log10(grid[index]), math.log10(grid[index + 1])
        for _ in range(60):
            middle = (low + high) / 2
            if np.sign(loop(10 ** middle).imag) == sign[index]:
                low = middle
            else:
                high = middle
        if loop(10 ** high).real < 0:
            found.append(10 ** high)
    return found


def built_at(build=BUILD):
    """Time of the newest netlist or layout in the build folder."""
    made = [path.stat().st_mtime for pattern in ("netlist/*.spice", "layout/*.gds")
            for path in Path(build).glob(pattern)]
    assert made, f"{build} holds no netlist or layout: run make first"
    return max(made)


def signoff_output(path, build=BUILD):
    """A file that signoff wrote, which must exist and be newer than the build it judged."""
    path = Path(path)
    print(f"reading {path}")
    assert path.is_file(), f"{path} is missing: make test runs signoff before this test"
    age = built_at(build) - path.stat().st_mtime
    assert age <= 0, f"{path} is {age:.0f} s older than the build: run signoff again"
    return path

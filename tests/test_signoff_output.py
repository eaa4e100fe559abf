"""Hand figures against what signoff ran"""

import csv
import os
import re
import tomllib
from pathlib import Path

import pytest

from sg13blocks.analysis import mc, sizing, versus
from sg13blocks.analysis.process_fit import CORNERS
from sg13blocks.analysis.schematic_table import read_values

from conftest import ROOT, SCHEMATIC_BENCHES, SIGNOFF_RUN, built_at, signoff_output

DESIGN = ROOT / "designs" / "opamp.toml"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"

# Design targets of the schematic: the noise at most 12 nV/rtHz and the PSRR at least 40 dB at
# every corner
NOISE_TARGET_NV = 12.0
PSRR_TARGET_DB = 40.0

# The hand sigma of the offset against the offset row's samples: 30 samples put the sample
# sigma anywhere from 0.74 to 1.26 of the true one, so they hold it only within a factor of 2
OFFSET_FACTOR = 2.0


@pytest.fixture(scope="module")
def schematic_benches():
    return versus.read_benches([signoff_output(SCHEMATIC_BENCHES / "spec" / "values.csv")])


@pytest.mark.after_signoff
def test_whole_op_amp_against_its_benches(schematic_benches):
    design = versus.built(DESIGN)
    predictions = {corner: sizing.predict(design, corner).figures for corner in CORNERS}
    rows = versus.whole_rows(predictions, schematic_benches)
    print(versus.whole_table(rows))
    assert len(rows) == len(versus.WHOLE) * len(CORNERS)
    off = [f"{row[1]} at {row[0]}" for row in rows if not row[-1]]
    assert not off, f"past their bounds: {off}"


@pytest.mark.after_signoff
def test_noise_and_psrr_meet_their_design_targets(schematic_benches):
    for corner in CORNERS:
        print(f"{corner}: noise {schematic_benches['noise', corner]:.2f} nV/rtHz, psrr "
              f"{schematic_benches['psrr', corner]:.1f} dB")
        assert schematic_benches["noise", corner] <= NOISE_TARGET_NV
        assert schematic_benches["psrr", corner] >= PSRR_TARGET_DB


# The hand model slews at M5's quiescent current, 151 uA at tt with M5 at its own VDS. On the
# rising edge M7's drain lifts the PMOS bias line and the tail rises towards VDD with OUT, so
# M5 gives less, and the rise lies 20 percent under the hand figure; the fall lies 19 percent
# over it. The slew row's run at tt is the schematic's until the op amp has a layout, and
# read_values takes schematic figures alone, so this test fails once it is not.
@pytest.mark.after_signoff
@pytest.mark.parametrize("edge", ["slew_rise", "slew_fall"])
def test_slew_against_the_hand_figure_at_tt(edge):
    found = read_values(signoff_output(SIGNOFF_RUN / "spec" / "values.csv"),
                        {"slew_rise": "V/us", "slew_fall": "V/us"})
    hand = sizing.predict(sizing.sized(DESIGN), "tt").figures["slew_vus"]
    print(f"tt: {edge} signoff run {found[edge, 'tt']:.1f} V/us, hand {hand:.1f} V/us, "
          f"{found[edge, 'tt'] / hand - 1:+.0%}")
    assert found[edge, "tt"] == pytest.approx(hand, rel=0.25)


@pytest.mark.after_signoff
def test_offset_sigma_against_the_offset_rows_samples():
    row = next(row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "offset")
    signoff_output(SIGNOFF_RUN / "report.json")
    values = mc.read_samples(SIGNOFF_RUN, row["samples"])
    stats = mc.statistics(values)
    design = sizing.sized(DESIGN)
    hand = sizing.offset_sigma(design, sizing.operate(design, "tt")) * 1e3
    print(f"{len(values)} samples of the offset row: mean {stats['mean']:.3f} mV, sigma "
          f"{stats['sigma']:.3f} mV; hand sigma {hand:.3f} mV, ratio {hand / stats['sigma']:.3f}")

    # Take signoff's own mean minus and plus three sigma, so that the samples read here are
    # known to be the ones it judged
    path = signoff_output(SIGNOFF_RUN / "spec" / "values.csv")
    with path.open(newline="") as handle:
        judged = sorted(float(line[2]) for line in csv.reader(handle) if line[:1] == ["offset"])
    print(f"signoff's mean minus and plus three sigma: {judged}")
    assert judged == pytest.approx([stats["low"], stats["high"]], abs=1e-6)
    assert versus.within(hand, stats["sigma"], OFFSET_FACTOR)



# Time points that ngspice took in each transient run of the signoff run, from the line that it
# writes into every run's log; the decks' own steps leave out the points that it adds at edges
MOST_POINTS = 5000
TRANSIENTS = ("slew", "thd", "ringdown")
DATA_ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\S+)\s*$", re.MULTILINE)


def transient_points(spec):
    """Points of every run of each transient bench under a spec folder, by bench and run."""
    found = {}
    for bench in TRANSIENTS:
        runs = sorted(path for path in (Path(spec) / bench).glob("*") if path.is_dir())
        corners = {run.name.split("_level_")[0] for run in runs}
        assert corners >= set(CORNERS), f"{spec}/{bench} holds runs at {sorted(corners)}"
        for run in runs:
            log = run / "run.log"
            assert log.is_file(), f"{log} is missing"
            rows = DATA_ROWS.findall(log.read_text())
            assert len(rows) == 1, f"{log} gives {len(rows)} lines of data rows, not one"
            assert rows[0].isdigit(), f"{log}: data rows {rows[0]!r} is not a count"
            found[bench, run.name] = int(rows[0])
    return found


@pytest.mark.after_signoff
def test_transient_runs_take_at_most_5000_points():
    signoff_output(SIGNOFF_RUN / "report.json")
    found = transient_points(SIGNOFF_RUN / "spec")
    for (bench, run), points in sorted(found.items()):
        print(f"{bench} {run}: {points} points")
    assert max(found.values()) <= MOST_POINTS


def write_transient_logs(spec, points, text=None):
    for bench in TRANSIENTS:
        for corner in CORNERS:
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(text if text is not None else
                                            f"Circuit: x\nNo. of Data Rows : {points}\n")


@pytest.mark.parametrize("points, fits", [(5000, True), (5001, False)])
def test_transient_points_just_inside_and_past_the_limit(tmp_path, points, fits):
    write_transient_logs(tmp_path, points)
    (tmp_path / "thd" / "tt" / "run.log").write_text("No. of Data Rows : 2508\n")
    found = transient_points(tmp_path)
    print(f"{points} points in every run but one: largest {max(found.values())}")
    assert len(found) == len(TRANSIENTS) * len(CORNERS)
    assert (max(found.values()) <= MOST_POINTS) is fits


@pytest.mark.parametrize("case, message", [
    ("no_line", "0 lines of data rows"),
    ("garbled", "is not a count"),
    ("twice", "2 lines of data rows"),
    ("missing_corner", "holds runs at"),
])
def test_missing_or_garbled_transient_logs_fail(tmp_path, case, message):
    text = {"no_line": "Circuit: x\n", "garbled": "No. of Data Rows : many\n",
            "twice": "No. of Data Rows : 10\nNo. of Data Rows : 10\n"}.get(case)
    write_transient_logs(tmp_path, 4000, text)
    if case == "missing_corner":
        (tmp_path / "slew" / "ss_hot" / "run.log").unlink()
        (tmp_path / "slew" / "ss_hot").rmdir()
    with pytest.raises(AssertionError, match=message):
        transient_points(tmp_path)


# What signoff left must be there and newer than the build

def make_build(folder):
    (folder / "netlist").mkdir(parents=True)
    (folder / "layout").mkdir()
    for name, stamp in (("netlist/opamp.spice", 2000), ("layout/pair_input.gds", 3000)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (stamp, stamp))


@pytest.mark.parametrize("stamp, fresh", [(3001, True), (3000, True), (2999, False)])
def test_signoff_output_must_be_newer_than_the_newest_build_file(tmp_path, stamp, fresh):
    build = tmp_path / "build"
    make_build(build)
    output = tmp_path / "values.csv"
    output.write_text("row\n")
    os.utime(output, (stamp, stamp))
    print(f"output at {stamp}, newest build file at {built_at(build):.0f}")
    if fresh:
        assert signoff_output(output, build) == output
    else:
        with pytest.raises(AssertionError, match="older than the build"):
            signoff_output(output, build)


def test_missing_signoff_output_or_build_fails(tmp_path):
    build = tmp_path / "build"
    with pytest.raises(AssertionError, match="holds no netlist or layout"):
        built_at(build)
    make_build(build)
    with pytest.raises(AssertionError, match="is missing"):
        signoff_output(tmp_path / "absent.csv", build)

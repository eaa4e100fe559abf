"""Mismatch Monte Carlo of the offset"""

import math

import pytest

from sg13blocks.analysis import mc, sizing
from sg13blocks.analysis.schematic_table import TableError


def write_samples(out, values):
    for index, value in enumerate(values, 1):
        folder = mc.sample_folder(out, index)
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Circuit: offset\nvos_mv = {value}\n")


def test_statistics_of_known_samples():
    # Mean 1, sample sigma sqrt(((-1)^2 + 0 + 1^2) / 2) = 1
    for order in ([0.0, 1.0, 2.0], [2.0, 0.0, 1.0]):
        found = mc.statistics(order)
        print(order, found)
        assert found == {"mean": 1.0, "sigma": 1.0, "low": -2.0, "high": 4.0}


def test_samples_are_read_in_seed_order(tmp_path):
    write_samples(tmp_path, [0.5, -0.25, 1.5])
    assert mc.read_samples(tmp_path, 3) == [0.5, -0.25, 1.5]
    assert mc.finished(tmp_path) == 3


@pytest.mark.parametrize("case, message", [
    ("missing", "sample 3 left no"),
    ("garbled", "is not a number"),
    ("twice", "holds 2 lines"),
])
def test_missing_or_garbled_samples_fail(tmp_path, case, message):
    write_samples(tmp_path, [0.5, -0.25] + (["x"] if case == "garbled" else []) +
                  ([0.1] if case == "twice" else []))
    if case == "twice":
        log = mc.sample_folder(tmp_path, 3) / "run.log"
        log.write_text(log.read_text() + "vos_mv = 0.2\n")
    with pytest.raises(TableError, match=message):
        mc.read_samples(tmp_path, 3)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan]])
def test_statistics_need_two_finite_samples(values):
    with pytest.raises(TableError):
        mc.statistics(values)


def test_histogram_is_a_png(tmp_path):
    values = [0.1 * k for k in range(-10, 11)]
    path = tmp_path / "offset.png"
    mc.histogram(values, path, mc.statistics(values))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_table_names_the_run():
    text = mc.block(300, {"mean": 0.2, "sigma": 1.1, "low": -3.1, "high": 3.5}, 1.07,
                    "schematic", "abc1234")
    print(text)
    assert text.startswith(mc.BEGIN) and text.rstrip().endswith(mc.END)
    assert "300 mismatch samples" in text and "commit abc1234" in text
    assert "     - 3.500" in text


def samples_of(mean, sigma, count=300):
    """Samples with exactly this mean and sample sigma."""
    step = sigma / math.sqrt(count / (count - 1))
    return [mean + step, mean - step] * (count // 2)


# Mean and sigma of the samples and the hand sigma (mV), and the exit status of make mc: just
# inside and just past the 4 mV target on each side, and the hand sigma just inside and just
# past 25 percent of the samples' either way
@pytest.mark.parametrize("mean, sigma, hand, status", [
    (0.0, 1.33, 1.2, 0), (0.0, 1.34, 1.2, 1), (0.02, 1.32, 1.2, 0), (0.03, 1.33, 1.2, 1),
    (-0.03, 1.33, 1.2, 1), (0.0, 0.961, 1.2, 0), (0.0, 0.959, 1.2, 1), (0.0, 1.199, 0.9, 0),
    (0.0, 1.201, 0.9, 1)])
def test_make_mc_holds_the_target_and_the_hand_sigma(tmp_path, monkeypatch, capsys, mean, sigma,
                                                     hand, status):
    monkeypatch.setattr(mc, "run", lambda samples, out, schematic=True: samples_of(mean, sigma))
    monkeypatch.setattr(sizing, "sized", lambda path: None)
    monkeypatch.setattr(sizing, "operate", lambda design, corner: None)
    monkeypatch.setattr(sizing, "offset_sigma", lambda design, points: hand * 1e-3)
    found = mc.main(["--out", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert found == status
    assert ("MISSED" in out) is (abs(mean) + 3 * sigma > mc.TARGET_MV)

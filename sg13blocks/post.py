"""Figures of the ring-down and buffer benches"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .benches import BenchError, loop_figures

# A deviation below this share of the largest one is taken as numerical noise
EXTREMUM_FLOOR = 0.1

SETTLE_SECONDS = 10e-9
TRACK_VOLTS = 10e-3
QUIESCENT_VOLTS = 0.5


def read_table(path, columns):
    """The rows of a wrdata file, each of exactly the given number of finite values."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise BenchError(f"{path}, line {number}: {len(words)} columns where {columns} "
                             f"were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}, line {number}: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}, line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two rows")
    return np.array(rows)


def same_scale(table, stride):
    """The scale column of a wrdata table, after checking that every vector shares it."""
    scale = table[:, 0]
    for column in range(stride, table.shape[1], stride):
        if not np.array_equal(table[:, column], scale):
            raise BenchError("the vectors of the table do not share one scale")
    if np.any(np.diff(scale) <= 0):
        raise BenchError("the scale of the table does not rise")
    return scale


# Ring-down

def step_edges(current):
    """Indices of the first sample past each crossing of the step's half-swing."""
    low, high = current.min(), current.max()
    if high <= low:
        raise BenchError("the step current never changes")
    above = current > (low + high) / 2
    return list(np.flatnonzero(above[1:] != above[:-1]) + 1)


def ring_down(time, value):
    """Second extremum over the first, about the final value, and the peak-to-peak
    deviation over the last 10 ns of one edge's window."""
    if time[-1] - time[0] < SETTLE_SECONDS:
        raise BenchError(f"the window after the step lasts {(time[-1] - time[0]) * 1e9:.3g} ns, "
                         f"less than the {SETTLE_SECONDS * 1e9:g} ns of the residual")
    deviation = value - value[-1]
    size = np.abs(deviation)
    if size.max() == 0:
        raise BenchError("OUT does not move after the step")

    # Take the first turning point above the noise floor as the first extremum. Flat steps
    # are skipped, because wrdata's nine digits can hold a peak over two equal samples.
    slope = np.sign(np.diff(deviation))
    moving = np.flatnonzero(slope)
    turns = moving[1:][slope[moving[1:]] != slope[moving[:-1]]]
    turns = [index for index in turns if size[index] >= EXTREMUM_FLOOR * size.max()]
    if not turns:
        raise BenchError("OUT has no extremum after the step, so it was not settled before it")
    first = turns[0]
    sense = np.sign(deviation[first])

    # Take the largest excursion of the opposite lobe as the second
    opposite = np.flatnonzero(sense * deviation[first:] < 0)
    second = 0.0
    if len(opposite):
        start = first + opposite[0]
        back = np.flatnonzero(sense * deviation[start:] >= 0)
        end = start + back[0] if len(back) else len(deviation)
        second = float(np.max(-sense * deviation[start:end]))

    settled = value[time >= time[-1] - SETTLE_SECONDS]
    return {"ratio": second / float(size[first]),
            "residual_uv": float(settled.max() - settled.min()) * 1e6}


def ring_down_edges(time, value, current):
    """Worst ring-down ratio and residual over every edge of the step."""
    edges = step_edges(current)
    if not edges:
        raise BenchError("the step current has no edge")
    bounds = edges + [len(time)]
    worst = {"ratio": 0.0, "residual_uv": 0.0}
    for start, end in zip(bounds[:-1], bounds[1:]):
        found = ring_down(time[start:end], value[start:end])
        worst = {name: max(worst[name], found[name]) for name in worst}
    return worst


# Buffer loop and follower window

def closed_loop_bandwidth(frequency, loop):
    """Frequency at which loop/(1 + loop) falls 3 dB below its value at the first frequency."""
    closed = np.abs(loop / (1 + loop))
    falls = np.flatnonzero(closed < closed[0] / math.sqrt(2))
    if not len(falls) or falls[0] == 0:
        raise BenchError(f"the closed loop does not fall 3 dB by {frequency[-1]:g} Hz")
    index = falls[0]
    target = 20 * math.log10(closed[0] / math.sqrt(2))
    above, below = 20 * np.log10(closed[index - 1:index + 1])
    share = (above - target) / (above - below)
    low, high = np.log10(frequency[index - 1:index + 1])
    return float(10 ** (low + share * (high - low)))


def follower_window(vin, vout, limit=TRACK_VOLTS, centre=QUIESCENT_VOLTS):
    """Lowest and highest input of the span around the centre where OUT tracks within the limit.

    A span that reaches an end of the sweep is reported at that end.
    """
    if np.any(np.diff(vin) <= 0):
        raise BenchError("the input sweep does not rise")
    if not vin[0] < centre < vin[-1]:
        raise BenchError(f"the input sweep from {vin[0]:g} V to {vin[-1]:g} V misses {centre:g} V")
    error = np.abs(vout - vin)
    middle = int(np.argmin(np.abs(vin - centre)))
    if error[middle] > limit:
        raise BenchError(f"OUT is {error[middle] * 1e3:.1f} mV from the input at {vin[middle]:g} V")

    def edge(step):
        index = middle
        while 0 <= index + step < len(vin) and error[index + step] <= limit:
            index += step
        if not 0 <= index + step < len(vin):
            return float(vin[index])
        share = (limit - error[index]) / (error[index + step] - error[index])
        return float(vin[index] + share * (vin[index + step] - vin[index]))

    return edge(-1), edge(1)


def complex_loop(table):
    """Frequency and complex loop gain of a wrdata table with one complex vector."""
    if table.shape[1] != 3:
        raise BenchError("a loop table holds frequency, real and imaginary columns")
    return same_scale(table, 3), table[:, 1] + 1j * table[:, 2]


# Bench figures

def ringdown_bench(folder):
    table = read_table(Path(folder) / "ringdown.txt", 4)
    time = same_scale(table, 2)
    return ring_down_edges(time, table[:, 1], table[:, 3])


def buffer_bench(folder):
    folder = Path(folder)
    frequency, loop = complex_loop(read_table(folder / "buffer_loop.txt", 3))
    figures = loop_figures(frequency, loop)
    sweep = read_table(folder / "buffer_window.txt", 4)
    same_scale(sweep, 2)
    low, high = follower_window(sweep[:, 1], sweep[:, 3])
    return {"pm_deg": figures["pm_deg"],
            "bw_mhz": closed_loop_bandwidth(frequency, loop) / 1e6,
            "window_low_v": low, "window_high_v": high}


BENCHES = {"ringdown": ringdown_bench, "buffer": buffer_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="the run's folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: no run folder: give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[args.bench](folder)
    except BenchError as error:
        print(f"Error: {args.bench} bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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

# An output whose swing over the last SETTLE_SECONDS is at least this share of its whole
# swing after the step has not rung down
UNSETTLED = 0.5

# A sample of the step current within this share of the step from the level of its edge's
# window has not started the next edge
LEVEL_SHARE = 0.01

TRACK_VOLTS = 10e-3
QUIESCENT_VOLTS = 0.5

# Top of the gain margin's search, and the band of the closed-loop peaking
MARGIN_TOP_HZ = 30e9
PEAK_BAND_HZ = (1e6, 10e9)

# Share of a frequency by which a sweep's computed end may miss its nominal value
SWEEP_SLACK = 1e-6

# Distortion: the fundamental, the cycles that the run must hold, the harmonics counted, the
# points of the last period and the largest gap from the ngspice figure
THD_HZ = 1e6
THD_CYCLES = 5
THD_HARMONICS = 10
THD_POINTS = 4096
THD_AGREEMENT_DB = 1.0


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
    deviation over the last 10 ns of one edge's window.

    An output that has not rung down, still swinging over the last 10 ns by half its whole
    swing, has no final value to measure about: its ratio is also taken as the second swing
    between turning points over the first, from the first extremum on, and the larger of the
    two is reported, so that an oscillation that does not decay reads 1 or more.
    """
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
    every = moving[1:][slope[moving[1:]] != slope[moving[:-1]]]
    turns = [index for index in every if size[index] >= EXTREMUM_FLOOR * size.max()]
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

    # An output that still swings over the last 10 ns by half its whole swing has not rung
    # down; the swings between its first three turning points from the first extremum on
    # then give the ratio too
    ratio = second / float(size[first])
    settled = value[time >= time[-1] - SETTLE_SECONDS]
    unsettled = settled.max() - settled.min() >= UNSETTLED * (value.max() - value.min())
    later = [index for index in every if index >= first][:3]
    if unsettled and len(later) == 3:
        one, two = (abs(float(value[b] - value[a])) for a, b in zip(later, later[1:]))
        if one > 0:
            ratio = max(ratio, two / one)

    return {"ratio": ratio,
            "residual_uv": float(settled.max() - settled.min()) * 1e6}


def edge_windows(current):
    """First and past-the-last index of each edge's window of samples.

    A window starts at the first sample past the step's half-swing and ends before the next
    edge's ramp has moved the current off the level that this edge settles to, so that the
    next edge's first samples do not count as this one's residual.
    """
    edges = step_edges(current)
    if not edges:
        raise BenchError("the step current has no edge")
    step = current.max() - current.min()
    windows = []
    for start, following in zip(edges, edges[1:] + [len(current)]):
        span = current[start:following]
        held = np.flatnonzero(np.abs(span - np.median(span)) <= LEVEL_SHARE * step)
        if not len(held):
            raise BenchError("the step current does not settle between its edges")
        windows.append((start, start + int(held[-1]) + 1))
    return windows


def ring_down_edges(time, value, current):
    """Worst ring-down ratio and residual over every edge of the step."""
    worst = {"ratio": 0.0, "residual_uv": 0.0}
    for start, end in edge_windows(current):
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


# Outer loop margins

def polar_fit(frequency, loop, points, index):
    """Gain in dB and phase in deg as polynomials in log frequency through the points, the
    phase unwrapped over them and referred to the angle at the index."""
    x = np.log10(frequency[points]) - math.log10(frequency[index])
    phase = np.degrees(np.unwrap(np.angle(loop[points])))
    phase += math.degrees(np.angle(loop[index])) - phase[points == index][0]
    degree = len(points) - 1
    return (np.polyfit(x, 20 * np.log10(np.abs(loop[points])), degree),
            np.polyfit(x, phase, degree), float(x[points == index + 1][0]))


def axis_crossing(frequency, loop, index):
    """-|T| in dB where T crosses the negative real axis between two neighbours, or None
    where it crosses the positive one.

    The gain and the phase are taken as cubics in log frequency through up to four points
    around the pair, because a straight chord between the points cuts inside the curve and
    reads |T| low where the phase moves fast, near a resonance. Where the phase cubic is not
    monotonic between the pair, as over sparse points, the two points alone are joined.
    """
    start, end = (math.degrees(np.angle(loop[index])),
                  math.degrees(np.angle(loop[index + 1] / loop[index])))
    end += start

    # Find the multiple of 180 deg between the two points; an even one is the positive axis
    multiple = math.ceil(min(start, end) / 180)
    if multiple % 2 == 0:
        return None

    points = np.arange(max(0, index - 1), min(len(frequency), index + 3))
    gain, turn, width = polar_fit(frequency, loop, points, index)
    inside = np.polyval(turn, np.linspace(0, width, 65))
    if np.any(np.diff(inside) * (end - start) < 0):
        gain, turn, width = polar_fit(frequency, loop, np.array([index, index + 1]), index)

    # Bisect the phase onto the multiple
    low, high = 0.0, width
    for _ in range(60):
        middle = (low + high) / 2
        if (np.polyval(turn, middle) - 180 * multiple > 0) == (start > end):
            low = middle
        else:
            high = middle
    return -float(np.polyval(gain, (low + high) / 2))


def gain_margin(frequency, loop, top=MARGIN_TOP_HZ):
    """Least -|T| in dB where T crosses the negative real axis, and whether it is only a bound.

    A crossing is a sign change of Im T between neighbours, or a point on the axis, with
    Re T negative there. This finds -180 deg, -540 deg and so on without unwrapping the
    phase. Without such a crossing the figure is -|T| at the last frequency, which must
    reach the top of the search.
    """
    if frequency[-1] < top * (1 - SWEEP_SLACK):
        raise BenchError(f"the loop sweep ends at {frequency[-1]:g} Hz, short of {top:g} Hz")

    # Take points on the axis, then sign changes between neighbours
    on_axis = loop.real[(loop.imag == 0) & (loop.real < 0)]
    margins = [-20 * math.log10(-value) for value in on_axis]
    for index in np.flatnonzero(loop.imag[:-1] * loop.imag[1:] < 0):
        margin = axis_crossing(frequency, loop, index)
        if margin is not None:
            margins.append(margin)
    if not margins:
        return -20 * math.log10(abs(loop[-1])), True
    return min(margins), False


def closed_loop_peak(frequency, loop, band=PEAK_BAND_HZ):
    """Largest |T/(1 + T)| in dB over the band."""
    low, high = band
    if frequency[0] > low * (1 + SWEEP_SLACK) or frequency[-1] < high * (1 - SWEEP_SLACK):
        raise BenchError(f"the loop sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz "
                         f"does not cover {low:g} Hz to {high:g} Hz")
    inside = (frequency >= low * (1 - SWEEP_SLACK)) & (frequency <= high * (1 + SWEEP_SLACK))
    closed = loop[inside] / (1 + loop[inside])
    if not np.all(np.isfinite(closed)) or np.any(closed == 0):
        raise BenchError("the closed loop is not finite in the peaking band")
    return float(20 * np.log10(np.abs(closed).max()))


# Distortion

def harmonic_distortion(time, value, fundamental=THD_HZ, harmonics=THD_HARMONICS,
                        points=THD_POINTS):
    """THD in dB of the last period: the harmonics 2 to N over the fundamental, in amplitude."""
    period = 1 / fundamental
    if time[-1] - time[0] < THD_CYCLES * period * (1 - SWEEP_SLACK):
        raise BenchError(f"the waveform lasts {(time[-1] - time[0]) * 1e6:.3g} us, less than "
                         f"{THD_CYCLES} periods of {fundamental / 1e6:g} MHz")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the time of the waveform does not rise")

    # Resample the last period on a uniform grid and take its harmonics
    grid = time[-1] - period + np.arange(points) * period / points
    spectrum = np.fft.rfft(np.interp(grid, time, value)) / points
    if abs(spectrum[1]) == 0:
        raise BenchError("the waveform holds no fundamental")
    distortion = math.sqrt(float(np.sum(np.abs(spectrum[2:harmonics + 1]) ** 2)))
    if distortion == 0:
        raise BenchError("the waveform holds no harmonic at all, so its THD has no level")
    return 20 * math.log10(distortion / abs(spectrum[1]))


def read_figure(path):
    """The one number that a file holds."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    words = path.read_text().split()
    if len(words) != 1:
        raise BenchError(f"{path} holds {len(words)} words, not one number")
    try:
        value = float(words[0])
    except ValueError:
        raise BenchError(f"{path}: unparsed number {words[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{path}: the number is not finite")
    return value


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


def loop_bench(folder):
    frequency, loop = complex_loop(read_table(Path(folder) / "loop.txt", 3))

    # Refuse the loops that the deck voids
    loop_figures(frequency, loop)
    margin, bound = gain_margin(frequency, loop)
    figures = {"gm_db": margin, "peak_db": closed_loop_peak(frequency, loop)}
    if bound:
        figures["note"] = (f"T does not cross the negative real axis below {frequency[-1]:g} Hz, "
                           f"so gm_db is -|T| there, a lower bound")
    return figures


def thd_bench(folder):
    folder = Path(folder)
    table = read_table(folder / "thd.txt", 2)
    own = harmonic_distortion(same_scale(table, 2), table[:, 1])
    spice = read_figure(folder / "thd_ngspice.txt")
    if abs(own - spice) > THD_AGREEMENT_DB:
        raise BenchError(f"the THD from the waveform, {own:.2f} dB, is more than "
                         f"{THD_AGREEMENT_DB:g} dB from ngspice's {spice:.2f} dB")
    return {"thd_fft_db": own}


# Noise shares

def read_raw(path):
    """The first point of every vector in an ngspice ASCII raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except ValueError:
        raise BenchError(f"{path} is not an ngspice ASCII raw file") from None
    names = []
    for line in lines[start + 1:values]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise BenchError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[1])
    numbers = [line.split()[-1] for line in lines[values + 1:values + 1 + len(names)]]
    if len(numbers) != len(names):
        raise BenchError(f"{path} holds {len(numbers)} values for {len(names)} vectors")
    found = {}
    for name, text in zip(names, numbers):
        try:
            value = float(text.split(",")[0])
        except ValueError:
            raise BenchError(f"{path}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}: {name} = {text!r} is not a number")
        found[name] = value
    return found


# Instances of the first stage whose devices make a share; their dummies (D*) carry no current
SHARE_GROUPS = {"pair": "xop.xpair.", "load": "xop.xload."}

# The devices' parts must add up to the total within this fraction
SHARE_AGREEMENT = 0.01


def noise_shares(vectors):
    """Share (percent of the output noise power) of the input pair, of the first-stage load and
    of the rest, and the input-referred density, from a .noise run's vectors."""
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise BenchError(f"the noise run holds no {name}")
    total = vectors["onoise_spectrum"] ** 2
    # A device's total is the vector named after it alone; its parts carry a suffix
    devices = {name[len("onoise_"):]: value ** 2 for name, value in vectors.items()
               if name.startswith("onoise_") and name != "onoise_spectrum" and
               not name.endswith(PART_SUFFIXES)}
    if not devices:
        raise BenchError("the noise run holds no device's contribution")
    if abs(sum(devices.values()) / total - 1) > SHARE_AGREEMENT:
        raise BenchError(f"the devices' contributions add to {sum(devices.values()) / total:.4f} "
                         "of the output noise, not 1")
    shares = {}
    for group, prefix in SHARE_GROUPS.items():
        members = [power for name, power in devices.items() if name.startswith("n." + prefix)
                   and not name[len("n." + prefix):].startswith("xd")]
        if not members:
            raise BenchError(f"the noise run holds no device of the {group}")
        shares[f"share_{group}_pct"] = 100 * sum(members) / total
    shares["share_rest_pct"] = 100 - sum(shares.values())
    shares["vn_nv"] = vectors["inoise_spectrum"] * 1e9
    return shares


# Suffixes of the parts of one device's noise in ngspice's vectors
PART_SUFFIXES = ("_flicker", "_ibd", "_ibs", "_idid", "_ididedge", "_igd", "_igig", "_igs",
                 "_rbulk", "_rdrain", "_rgate", "_rjund", "_rjuns", "_rsource", "_rwell")


def noise_shares_bench(folder):
    return noise_shares(read_raw(Path(folder) / "noise_shares.raw"))


BENCHES = {"ringdown": ringdown_bench, "buffer": buffer_bench, "loop": loop_bench,
           "thd": thd_bench, "noise_shares": noise_shares_bench}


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
        print(f"note: {value}" if name == "note" else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

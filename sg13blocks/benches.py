"""Benches outside signoff"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np

from . import spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
NETLISTS = ROOT / "build" / "netlist"
TOP = "opamp"

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")


class BenchError(RuntimeError):
    """A bench that can't be built, run or read."""


def corners(path=LIMITS):
    """Corners of the specification, by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"limits file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"limits file {path} can't be read: {error}") from error
    found = {}
    for corner in data.get("corner", []):
        try:
            found[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                     "temp": float(corner["temp"]),
                                     "res": corner.get("res", "typ"),
                                     "cap": corner.get("cap", "typ")}
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"limits file {path}: corner {corner!r} lacks {error}") from error
    if not found:
        raise BenchError(f"limits file {path} holds no corner")
    return found


def header(corner, limits=LIMITS):
    """Model, temperature and supply lines of one corner."""
    known = corners(limits)
    if corner not in known:
        raise BenchError(f"unknown corner {corner!r}: expected one of {', '.join(known)}")
    values = known[corner]
    return [f".lib cornerMOSlv.lib mos_{values['process']}",
            f".lib cornerRES.lib res_{values['res']}",
            f".lib cornerCAP.lib cap_{values['cap']}",
            f".temp {values['temp']:g}",
            f".param vdd={values['vdd']:g}"]


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instantiated(text):
    """Names of the subcircuits that the X lines of a netlist call, in order."""
    names = []
    for line in logical_lines(text):
        if line[0] not in "xX":
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        if len(words) < 2:
            raise BenchError(f"instance line {line!r} names no subcircuit")
        name = words[-1].lower()
        if name not in names:
            names.append(name)
    return names


def cell_netlists(top=TOP, folder=NETLISTS):
    """The top cell's netlist and every cell netlist under it, deepest first."""
    folder = Path(folder)
    start = folder / f"{top}.spice"
    if not start.is_file():
        raise BenchError(f"netlist {start} is missing")

    # Walk the hierarchy, taking a name without a file in the folder as a kit device
    found = []
    def visit(path, trail):
        for name in instantiated(path.read_text()):
            child = folder / f"{name}.spice"
            if child in trail:
                raise BenchError(f"{child.name} instantiates itself through {path.name}")
            if child.is_file() and child not in found:
                visit(child, trail + [child])
        found.append(path)
    visit(start, [start])
    return found


def runnable(bench, corner, top=TOP, folder=NETLISTS, limits=LIMITS):
    """A bench deck with the models, corner and cell netlists that signoff would add."""
    bench = Path(bench)
    if not bench.is_file():
        raise BenchError(f"bench {bench} is missing")
    return assemble(bench.read_text(), corner, top, folder, limits, str(bench))


def assemble(text, corner, top=TOP, folder=NETLISTS, limits=LIMITS, name="the bench"):
    """The text of a deck with the models, corner and cell netlists put after its title."""
    title, *body = text.splitlines()
    if not title.startswith("*"):
        raise BenchError(f"{name} does not start with a title line")
    includes = [f".include {path.resolve()}" for path in cell_netlists(top, folder)]
    return "\n".join([title, *header(corner, limits), *includes, *body, ""])


def figures(text, names):
    """The 'name = number' lines of a run, one value for each name."""
    if not text.strip():
        raise BenchError("the run printed nothing")
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not re.fullmatch(spice.NUMBER, value) or not math.isfinite(float(value)):
            raise BenchError(f"garbled figure line {line.strip()!r}")
        number = float(value)
        if name in found and found[name] != number:
            raise BenchError(f"{name} is printed twice, as {found[name]:g} and {number:g}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return found


def run_bench(bench, corner, folder, names, top=TOP, netlists=NETLISTS, limits=LIMITS):
    """Run a bench at one corner in its own folder and return its figures."""
    bench = Path(bench)
    text = runnable(bench, corner, top, netlists, limits)
    stdout = spice.run_deck(text, folder, bench.stem)
    return figures(stdout, names)


def loop_figures(frequency, response):
    """Gain at the first frequency, unity-gain frequency and phase margin of a loop response.

    The phase is unwrapped and referred to 0 deg at the first frequency, and the
    crossing is the first fall through 0 dB, interpolated in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise BenchError("a loop response needs equal vectors of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise BenchError("the loop response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError("the frequencies must be positive and rising")
    if np.any(response == 0):
        raise BenchError("the loop response is zero at some frequency")

    magnitude = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    if abs(phase[0]) >= 90:
        raise BenchError(f"the loop response has a phase of {phase[0]:.1f} deg at "
                         f"{frequency[0]:g} Hz, so the feedback is not negative")
    phase -= phase[0]

    # Find the first fall through 0 dB
    if magnitude[0] <= 0:
        raise BenchError(f"the gain at {frequency[0]:g} Hz is {magnitude[0]:.2f} dB, "
                         "so it never crosses 0 dB")
    falls = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if not len(falls):
        raise BenchError(f"the gain is still {magnitude[-1]:.2f} dB at {frequency[-1]:g} Hz, "
                         "so it never crosses 0 dB")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    low, high = np.log10(frequency[index:index + 2])
    crossing = 10 ** (low + share * (high - low))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return {"gain_db": float(magnitude[0]), "ugf_mhz": float(crossing / 1e6),
            "pm_deg": float(180 + crossing_phase)}

"""Noise of the first stage's devices from one-device .noise runs at their operating bias"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from ..spice import run_deck, values
from .noise_table import DEVICES, NOISE_TABLE, NoiseFitError, write_table
from .process_fit import CORNERS
from .sizing import operate, sized

# Decades of the .noise sweep, ten points a decade
FREQUENCIES = (1.0, 1e9)

# Span of the flicker fit (Hz) and the frequency whose density is white (Hz): where the
# flicker term is under a thousandth of the white one at 1 GHz for the geometries in use
FLICKER_SPAN = (1.0, 1e4)
WHITE_FREQUENCY = 1e9


def deck(corner, device, point):
    """One unit instance at its VGS and VDS, its drain loaded by a noiseless 1 kOhm at AC.

    The input-referred noise is the drain's current noise over gm, one instance at its own
    share of the device's current.
    """
    process, temp, _ = CORNERS[corner]
    sign = 1 if device.device.endswith("nmos") else -1
    return "\n".join([
        f"* {device.name} at its operating bias, {corner}",
        f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}",
        f"Vg g 0 dc {sign * point.vgs:.6f} ac 1",
        f"Vd supply 0 {sign * point.vds:.6f}",
        "Lfeed supply d 1e9",
        "Cblock d load 1",
        "Rload load 0 1k noisy=0",
        f"X1 d g 0 0 {device.device} w={device.finger_width}u l={device.length}u ng=1",
        ".control", "set noaskquit", "set num_threads=1",
        f"noise v(d) vg dec 10 {FREQUENCIES[0]:g} {FREQUENCIES[1]:g}",
        "setplot noise1",
        "let density=inoise_spectrum",
        "let count=length(frequency)",
        "let k=0",
        "while k < count",
        "  let f=frequency[k]",
        "  let s=density[k]",
        '  echo "point f=$&f s=$&s"',
        "  let k=k+1",
        "end",
        ".endc", ".end", ""])


def fit(frequency, density):
    """White density and flicker law (K at 1 Hz, exponent) of an input-referred spectrum.

    density is in V/rtHz. The white part is the density squared at WHITE_FREQUENCY; the
    flicker part is a straight line in log-log through what remains over FLICKER_SPAN.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or len(frequency) != len(density) or len(frequency) < 4:
        raise NoiseFitError("a noise spectrum needs matching frequency and density columns")
    power = density ** 2
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or \
            np.any(np.diff(frequency) <= 0):
        raise NoiseFitError("a noise spectrum holds a density that is not positive, or its "
                            "frequencies do not rise")
    if not (frequency[0] <= FLICKER_SPAN[0] and frequency[-1] >= WHITE_FREQUENCY):
        raise NoiseFitError(f"the spectrum from {frequency[0]:g} Hz to {frequency[-1]:g} Hz "
                            f"does not span {FLICKER_SPAN[0]:g} Hz to {WHITE_FREQUENCY:g} Hz")
    white = float(np.interp(math.log(WHITE_FREQUENCY), np.log(frequency), power))
    span = (frequency >= FLICKER_SPAN[0]) & (frequency <= FLICKER_SPAN[1])
    excess = power[span] - white
    if np.any(excess <= 0):
        raise NoiseFitError("the spectrum has no flicker excess over its white density below "
                            f"{FLICKER_SPAN[1]:g} Hz")
    slope, intercept = np.polyfit(np.log(frequency[span]), np.log(excess), 1)
    return {"white": white, "flicker": float(math.exp(intercept)), "exponent": float(-slope)}


def measure(sizing, corner, folder):
    """Fit of each device in DEVICES at this corner, one instance at the quiescent point."""
    points = operate(sizing, corner)
    found = {}
    for name in DEVICES:
        device, point = sizing.devices[name], points[name]
        # One instance carries its share of the device's current at the device's VGS
        text = run_deck(deck(corner, device, point), Path(folder) / corner / name, name)
        rows = values(text, "point")
        entry = fit([row["f"] for row in rows], [row["s"] for row in rows])
        entry.update({"vgs": point.vgs, "vds": point.vds, "units": device.fingers})
        found[name] = entry
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the noise of the first stage's devices")
    parser.add_argument("--design", default="designs/opamp.toml")
    parser.add_argument("--work", default="build/noise_fit")
    parser.add_argument("--out", default=str(NOISE_TABLE), help="table to write")
    args = parser.parse_args(argv)
    sizing = sized(args.design)
    fits = {}
    for corner in CORNERS:
        fits[corner] = measure(sizing, corner, args.work)
        for name, entry in fits[corner].items():
            print(f"{corner:8s} {name}: white {math.sqrt(entry['white']) * 1e9:.2f} nV/rtHz, "
                  f"flicker {math.sqrt(entry['flicker']) * 1e6:.2f} uV/rtHz at 1 Hz, "
                  f"f^-{entry['exponent']:.3f}", flush=True)
    write_table(fits, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Square-law fit and gm/Id tables of the kit's devices"""

import csv
import math
import tomllib
from dataclasses import dataclass
from functools import cache

import numpy as np

from .process_fit import FIT_TABLE, SWEEP_TABLE, SWEEP_VDS


class ProcessError(ValueError):
    """A lookup that the process tables can't answer."""


@dataclass(frozen=True)
class SquareLaw:
    kprime: float
    vt: float
    lam: float

    def current(self, width, length, vgs, vds):
        over = max(vgs - self.vt, 0.0)
        return self.kprime / 2 * width / length * over ** 2 * (1 + self.lam * vds)

    def vgs(self, width, length, current, vds):
        return self.vt + math.sqrt(2 * current / (self.kprime * width / length *
                                                  (1 + self.lam * vds)))

    def gm(self, width, length, current, vds):
        return math.sqrt(2 * self.kprime * width / length * current * (1 + self.lam * vds))

    def gds(self, current, vds):
        return self.lam * current / (1 + self.lam * vds)


@cache
def tables():
    for path in (FIT_TABLE, SWEEP_TABLE):
        if not path.is_file():
            raise ProcessError(f"process table {path} is missing: run "
                               "python3 -m sg13blocks.analysis.process_fit")
    fits = tomllib.loads(FIT_TABLE.read_text())
    sweeps = {}
    with SWEEP_TABLE.open() as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            key = (row["corner"], row["device"], float(row["length"]), float(row["width"]))
            sweeps.setdefault(key, []).append({k: float(v) for k, v in row.items()
                                               if k not in ("corner", "device", "length")})
    arrays = {key: {q: np.array([p[q] for p in points]) for q in points[0]}
              for key, points in sweeps.items()}
    return fits, arrays


def square_law(corner, device, length, width):
    fits, _ = tables()
    for fit in fits.get("fit", []):
        if (fit["corner"], fit["device"]) == (corner, device) and \
                math.isclose(fit["length"], length) and math.isclose(fit["width"], width):
            return SquareLaw(fit["kprime"], fit["vt"], fit["lambda"])
    raise ProcessError(f"no square-law fit for {device}, L = {length} um, finger {width} um at "
                       f"{corner}: rerun python3 -m sg13blocks.analysis.process_fit")


def sweep(corner, device, length, width):
    _, arrays = tables()
    key = (corner, device, float(length), float(width))
    if key not in arrays:
        raise ProcessError(f"no gm/Id sweep for {device}, L = {length} um, finger {width} um "
                           f"at {corner}: rerun python3 -m sg13blocks.analysis.process_fit")
    return arrays[key]


def mismatch(device):
    fits, _ = tables()
    entry = fits["mismatch"].get(device)
    if entry is None:
        raise ProcessError(f"no mismatch coefficients for {device}")
    return entry["avt"], entry["abeta"]


def passives(corner):
    fits, _ = tables()
    if corner not in fits["passives"]:
        raise ProcessError(f"no passive values for corner {corner}")
    return fits["passives"][corner]


@dataclass(frozen=True)
class TablePoint:
    """A device's small-signal values from the sweep, for its width and current."""
    vgs: float
    gm: float
    gds: float
    cgg: float          # intrinsic and overlap
    cgd: float          # overlap and intrinsic gate-drain
    cjd: float          # drain junction of one unshared finger
    thermal: float      # drain noise current density, A2/Hz
    flicker: float      # drain flicker density at 1 Hz, A2/Hz


def density_point(corner, device, length, finger_width, width, current, vds=SWEEP_VDS):
    """Look up the sweep at the device's current density, moved to the sweep's VDS.

    The sweep holds one VDS, so the density is first referred to it through gds/Id. Short
    devices in weak inversion lose a third of their current from 0.6 V to 0.3 V by DIBL.
    """
    data = sweep(corner, device, length, finger_width)
    density = data["ids"] / finger_width
    logs = np.log(density)
    target = current / width
    for _ in range(3):
        slope = float(np.interp(np.log(target), logs, data["gds"] / data["ids"]))
        target = current / width / (1 + slope * (vds - SWEEP_VDS))
    if not density[0] < target < density[-1]:
        raise ProcessError(f"{device} L = {length} um at {corner}: Id/W = {target * 1e6:.3g} "
                           "uA/um is outside the sweep")
    where = np.log(target)
    scale = width / finger_width

    def at(name, per_width=True):
        value = float(np.interp(where, logs, data[name]))
        return value * scale if per_width else value

    ratio = at("gm", False) / at("ids", False)
    return TablePoint(
        vgs=at("vgs", False),
        gm=ratio * current,
        gds=at("gds", False) / at("ids", False) * current,
        cgg=at("cgg") + at("cgsol") + at("cgdol"),
        cgd=at("cgdol") + abs(at("cgd")),
        cjd=at("cjd"),
        thermal=at("sid"),
        flicker=at("sfl"),
    )


def density_for_gm_id(corner, device, length, finger_width, gm_id):
    """Id/W (A/um) at which gm/Id equals gm_id, at the sweep's VDS."""
    data = sweep(corner, device, length, finger_width)
    ratio = data["gm"] / data["ids"]
    density = data["ids"] / finger_width
    if not ratio.min() < gm_id < ratio.max():
        raise ProcessError(f"{device} L = {length} um at {corner}: gm/Id = {gm_id} is outside "
                           f"the sweep ({ratio.min():.1f} to {ratio.max():.1f})")
    # gm/Id falls as the density rises above the weak-inversion plateau
    peak = int(np.argmax(ratio))
    falling = slice(peak, None)
    return float(np.exp(np.interp(-gm_id, -ratio[falling], np.log(density[falling]))))

"""Square-law fit and gm/Id tables of the kit's devices"""

import csv
import math
import tomllib
from dataclasses import dataclass
from functools import cache

import numpy as np
from scipy.interpolate import PchipInterpolator

from .process_fit import BODY_VSB, FIT_TABLE, SWEEP_TABLE, SWEEP_VDS, VDS_TABLE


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


@cache
def low_tables():
    """The sweeps at lower VDS, by geometry: VDS, VGS and the current, gm and gds."""
    if not VDS_TABLE.is_file():
        raise ProcessError(f"process table {VDS_TABLE} is missing: run "
                           "python3 -m sg13blocks.analysis.process_fit")
    found = {}
    with VDS_TABLE.open() as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            key = (row["corner"], row["device"], float(row["length"]), float(row["width"]))
            found.setdefault(key, {}).setdefault(float(row["vds"]), []).append(
                {q: float(row[q]) for q in ("vgs", "ids", "gm", "gds")})
    return {key: {vds: {q: np.array([p[q] for p in points]) for q in points[0]}
                  for vds, points in by_vds.items()} for key, by_vds in found.items()}


@cache
def vds_curves(corner, device, length, width):
    """Gate steps of one finger's sweeps, with log Id and gm as monotone cubics in VDS."""
    key = (corner, device, length, width)
    lows = low_tables().get(key)
    if lows is None:
        raise ProcessError(f"no low-VDS sweep for {device}, L = {length} um, finger {width} um "
                           f"at {corner}: rerun python3 -m sg13blocks.analysis.process_fit")
    main = sweep(corner, device, length, width)
    gates = next(iter(lows.values()))["vgs"]
    steps = {SWEEP_VDS: {q: np.interp(gates, main["vgs"], main[q]) for q in ("ids", "gm", "gds")}}
    steps.update(lows)
    levels = sorted(steps)
    # Each quantity runs through the levels as a monotone cubic (PCHIP) in VDS, gate step by
    # gate step; gds is the slope of the one that gives log Id
    log_ids = PchipInterpolator(levels, np.log([steps[level]["ids"] for level in levels]))
    gm = PchipInterpolator(levels, [steps[level]["gm"] for level in levels])
    return gates, log_ids, gm


def curves_at(corner, device, length, width, vds):
    """log Id, gm and gds of one finger against VGS at a VDS under the sweep's.

    Each runs in VDS, gate step by gate step, through the lower sweeps and the main sweep,
    carried on below the lowest.
    """
    gates, log_ids, gm = vds_curves(corner, device, float(length), float(width))
    at = np.exp(log_ids(vds))
    return gates.copy(), np.log(at), gm(vds), at * log_ids(vds, 1)


def square_law(corner, device, length, width):
    fits, _ = tables()
    for fit in fits.get("fit", []):
        if (fit["corner"], fit["device"]) == (corner, device) and \
                math.isclose(fit["length"], length) and math.isclose(fit["width"], width):
            return SquareLaw(fit["kprime"], fit["vt"], fit["lambda"])
    raise ProcessError(f"no square-law fit for {device}, L = {length} um, finger {width} um at "
                       f"{corner}: rerun python3 -m sg13blocks.analysis.process_fit")


# Surface potential 2 phi_F of the body-effect law, V
SURFACE = 0.8


def body_shift(corner, device, length, width, vsb):
    """Rise of VGS at equal current with the source vsb above the bulk.

    The fit holds the shift at one VSB; the law gamma (sqrt(2 phi + VSB) - sqrt(2 phi)) carries
    it to others.
    """
    if vsb == 0:
        return 0.0
    fits, _ = tables()
    for fit in fits.get("fit", []):
        if (fit["corner"], fit["device"]) == (corner, device) and \
                math.isclose(fit["length"], length) and math.isclose(fit["width"], width):
            if "body_shift" not in fit:
                break
            law = math.sqrt(SURFACE + max(vsb, -SURFACE / 2)) - math.sqrt(SURFACE)
            return fit["body_shift"] * law / (math.sqrt(SURFACE + BODY_VSB) - math.sqrt(SURFACE))
    raise ProcessError(f"no body-effect fit for {device}, L = {length} um, finger {width} um at "
                       f"{corner}: rerun python3 -m sg13blocks.analysis.process_fit")


def sweep(corner, device, length, width):
    _, arrays = tables()
    key = (corner, device, float(length), float(width))
    if key not in arrays:
        raise ProcessError(f"no gm/Id sweep for {device}, L = {length} um, finger {width} um "
                           f"at {corner}: rerun python3 -m sg13blocks.analysis.process_fit")
    return arrays[key]


def mismatch(device):
    """The kit's mismatch coefficients of one device type: avt (V um) and abeta (um) over
    sqrt(W L) of one instance, and dw and dl (m), the sigma of its drawn width and length."""
    fits, _ = tables()
    entry = fits["mismatch"].get(device)
    if entry is None:
        raise ProcessError(f"no mismatch coefficients for {device}")
    missing = [key for key in ("avt", "abeta", "dw", "dl") if key not in entry]
    if missing:
        raise ProcessError(f"the mismatch coefficients of {device} lack {', '.join(missing)}: "
                           "rerun python3 -m sg13blocks.analysis.process_fit")
    return entry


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
    cdg: float          # intrinsic drain-gate transcapacitance beyond the intrinsic gate-drain
    cjd: float          # drain junction of one unshared finger
    thermal: float      # drain noise current density, A2/Hz
    flicker: float      # drain flicker density at 1 Hz, A2/Hz


def charges(at):
    """Capacitances and noise of a TablePoint, from a lookup of the main sweep's columns."""
    return {"cgg": at("cgg") + at("cgsol") + at("cgdol"),
            "cgd": at("cgdol") + abs(at("cgd")),
            "cdg": abs(at("cdg")) - abs(at("cgd")),
            "cjd": at("cjd"), "thermal": at("sid"), "flicker": at("sfl")}


def density_point(corner, device, length, finger_width, width, current, vds=SWEEP_VDS):
    """Look up the sweep at the device's current density, moved to the sweep's VDS.

    The sweep holds one VDS, so the density is first referred to it through gds/Id. Short
    devices in weak inversion lose a third of their current from 0.6 V to 0.3 V by DIBL.
    """
    data = sweep(corner, device, length, finger_width)
    density = data["ids"] / finger_width
    logs = np.log(density)
    if vds < SWEEP_VDS:
        return low_point(corner, device, length, finger_width, width, current, vds, data)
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
    return TablePoint(vgs=at("vgs", False), gm=ratio * current,
                      gds=at("gds", False) / at("ids", False) * current, **charges(at))


def low_point(corner, device, length, finger_width, width, current, vds, data):
    """density_point under the sweep's VDS, from the lower sweeps; capacitance and noise come
    from the main sweep at the same VGS."""
    gates, log_ids, gm, gds = curves_at(corner, device, length, finger_width, vds)
    target = math.log(current * finger_width / width)
    if not log_ids[0] < target < log_ids[-1]:
        raise ProcessError(f"{device} L = {length} um at {corner}: Id/W = "
                           f"{current / width * 1e6:.3g} uA/um at VDS = {vds:.3f} V is outside "
                           "the sweep")
    vgs = float(np.interp(target, log_ids, gates))
    scale = width / finger_width
    per_finger = math.exp(target)

    def at(name, per_width=True):
        value = float(np.interp(vgs, data["vgs"], data[name]))
        return value * scale if per_width else value

    return TablePoint(vgs=vgs, gm=float(np.interp(vgs, gates, gm)) / per_finger * current,
                      gds=float(np.interp(vgs, gates, gds)) / per_finger * current, **charges(at))


def current_for_vgs(corner, device, length, finger_width, width, vgs, vds=SWEEP_VDS):
    """Drain current at this VGS, read from the sweep and moved to this VDS by gds/Id.

    A VGS under the sweep gives no current, and one over it stops. The sweep ties source and
    bulk, so a device whose source sits above its bulk carries somewhat less than this.
    """
    data = sweep(corner, device, length, finger_width)
    if vgs < data["vgs"][0]:
        return 0.0
    if vgs > data["vgs"][-1]:
        raise ProcessError(f"{device} L = {length} um at {corner}: VGS = {vgs:.3f} V is over "
                           "the sweep")
    if vds < SWEEP_VDS:
        gates, log_ids, _, _ = curves_at(corner, device, length, finger_width, vds)
        return math.exp(float(np.interp(vgs, gates, log_ids))) * width / finger_width
    where = float(np.interp(vgs, data["vgs"], np.log(data["ids"])))
    slope = float(np.interp(where, np.log(data["ids"]), data["gds"] / data["ids"]))
    return math.exp(where) * width / finger_width * max(1 + slope * (vds - SWEEP_VDS), 0.0)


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

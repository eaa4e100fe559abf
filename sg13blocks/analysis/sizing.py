"""Sizing and predicted figures of the buffered op amp"""

import argparse
import math
import sys
from dataclasses import dataclass, field, replace

import numpy as np

from .. import kit
from ..benches import BenchError, loop_figures
from ..design import DesignError
from . import noise_table, process
from .inputs import GROUPS, PAIRS, load, parse
from .process_fit import CORNERS

SLEW_LOW, SLEW_HIGH = 0.2, 0.6
FREQUENCIES = np.logspace(2, np.log10(30e9), 4000)
ROUT_FREQUENCY = 1e6
NOISE_FREQUENCY = 1e6
PSRR_FREQUENCY = 1e6

# Mirror arrays drawn as one cell: group, branches and the diode branch
MIRRORS = {
    "nbias": ("nbias", ("MB1", "MB2", "MBL3", "MBL4"), "MB1"),
    "cascode_ref": ("ncascode", ("MC1",), ""),
    "cascode_copy": ("ncascode", ("MC2",), ""),
    "bias": ("pbias", ("MB3", "M5"), "MB3"),
    "bias_second": ("pbias", ("M7",), ""),
    "bias_error": ("pbias", ("MAT",), ""),
    "aux": ("pbias", ("MTB", "MRB"), ""),
    "load": ("nload", ("M3", "M4"), "M3"),
    "second": ("nsecond", ("M6",), ""),
    "sink": ("nbuffer", ("MA3", "M9"), "MA3"),
    "copy": ("nbuffer", ("MA4", "MN"), "MA4"),
    "source": ("pbuffer", ("MP", "M8"), "MP"),
    "ntail": ("ntail", ("MTD", "MNT"), "MTD"),
    "switch": ("nswitch", ("MSW",), ""),
    "reference": ("nref", ("MR",), ""),
    "fold": ("pfold", ("MA7", "MA8"), "MA7"),
    "steer": ("pfold", ("MS1", "MS2"), "MS1"),
}

# Drains of a multi-finger device are shared by two fingers
SHARED_DRAIN = 1.0

# Follower levels of the prediction: both error pairs conduct at the quiescent point, the
# PMOS pair alone at the bottom edge (the switch steers the NMOS tail into it) and the NMOS
# pair alone at the top edge
LEVELS = {"mid": None, "low": 0.2, "high": 0.8}

# M6's VGS may differ from M3's by this much; divided by the first stage's gain of about 40,
# it leaves about 1 mV of systematic input offset against the offset row's 8 mV
SECOND_STAGE_VGS = 0.04

# Least VDS at which a table lookup is made for a device pressed against its rail
LEAST_VDS = 0.05

# A device carrying less than this many times the sweep's least current counts as idle
IDLE = 2.0


@dataclass
class Device:
    name: str
    device: str
    length: float
    finger_width: float
    fingers: int
    current: float
    kind: str               # "unit" (strong inversion) or "pair" (gm/Id table)
    group: str

    @property
    def width(self):
        return round(self.finger_width * self.fingers, 6)


@dataclass
class Sizing:
    inputs: object
    devices: dict
    rz: float               # at tt
    lag_resistance: float
    lag_capacitance: float


@dataclass
class Point:
    vgs: float
    vds: float
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdg: float              # drain-gate transcapacitance beyond cgd
    cjd: float
    thermal: float
    flicker: float
    margin: float           # VDS beyond the saturation voltage
    current: float          # at this corner, each copy at its own VDS
    vsb: float = 0.0        # source above bulk


@dataclass
class Prediction:
    corner: str
    points: dict
    figures: dict = field(default_factory=dict)


def currents(inputs):
    """Design current of every device at the quiescent point, from IBIAS and the unit counts.

    The switch devices carry the NMOS tail that they steer at the bottom of the range.
    """
    units = inputs.units
    current = {"MB1": inputs.ibias, "MC1": inputs.ibias}
    for name in ("MB2", "MBL3", "MBL4"):
        current[name] = inputs.ibias * units[name] / units["MB1"]
    current["MC2"] = current["MB3"] = current["MB2"]
    for name in ("M5", "M7", "MAT", "MTB", "MRB"):
        current[name] = current["MB3"] * units[name] / units["MB3"]
    current["MTD"] = current["MTB"]
    current["MNT"] = current["MTD"] * units["MNT"] / units["MTD"]
    current["MR"] = current["MRB"]

    current["M1"] = current["M2"] = current["M5"] / 2
    current["M3"] = current["M4"] = current["M1"]
    current["M6"] = current["M7"]

    # Both error pairs split evenly; the NMOS sense side reaches MA3's node through the fold
    current["MA1"] = current["MA2"] = current["MAT"] / 2
    current["MA5"] = current["MA6"] = current["MNT"] / 2
    current["MA7"] = current["MA6"]
    current["MA8"] = current["MA7"] * units["MA8"] / units["MA7"]
    current["MA3"] = current["MA1"] + current["MA8"] - current["MBL3"]
    current["MA4"] = current["MA2"] - current["MBL4"]
    if min(current["MA3"], current["MA4"]) <= 0:
        raise DesignError(f"the bleeds take {current['MBL4'] * 1e6:.1f} uA of the "
                          f"{current['MA2'] * 1e6:.1f} uA on each side of the PMOS error pair, "
                          "which leaves the diodes no current")
    current["MN"] = current["MA4"] * units["MN"] / units["MA4"]
    current["MP"] = current["MN"] + current["MA5"]
    current["M9"] = current["MA3"] * units["M9"] / units["MA3"]
    current["M8"] = current["MP"] * units["M8"] / units["MP"]
    current["MSW"] = current["MS1"] = current["MNT"]
    current["MS2"] = current["MS1"] * units["MS2"] / units["MS1"]

    # Check the balances that the topology needs
    for left, right, why in (("M3", "M4", "the first-stage mirror"),
                             ("MA4", "MN", "MP's current when the switch steers the tail"),
                             ("MA7", "MA8", "the fold of the NMOS pair"),
                             ("MS1", "MS2", "the steered tail"),
                             ("MBL3", "MBL4", "the error amplifier's bleeds"),
                             ("MC1", "MC2", "the bias cascodes")):
        if units[left] != units[right]:
            raise DesignError(f"{left} and {right} must have equal unit counts "
                              f"({units[left]} and {units[right]}) to balance {why}")
    for left, right, why in (("M8", "M9", "the output stage"),
                             ("MC2", "MC1", "the bias cascodes")):
        if not math.isclose(current[left], current[right], rel_tol=0.01):
            raise DesignError(f"{left} carries {current[left] * 1e6:.1f} uA and {right} "
                              f"{current[right] * 1e6:.1f} uA: the unit counts must balance {why}")
    return current


def size(inputs):
    current = currents(inputs)
    devices = {}
    for group, (device, members) in GROUPS.items():
        entry = inputs.groups[group]
        for name in members:
            devices[name] = Device(name, device, entry.length, entry.finger_width,
                                   inputs.units[name], current[name], "unit", group)

    for pair, (device, members, _) in PAIRS.items():
        entry = inputs.pairs[pair]
        density = process.density_for_gm_id("tt", device, entry.length, entry.finger_width,
                                            entry.gm_id)
        width = current[members[0]] / density
        fingers = 4 * math.ceil(width / entry.finger_width / 4)
        for name in members:
            devices[name] = Device(name, device, entry.length, entry.finger_width, fingers,
                                   current[name], "pair", pair)

    # Passives at tt
    bare = Sizing(inputs, devices, 0.0, 0.0, 0.0)
    tt = operate(bare, "tt")

    # M6 must sit at M3's VGS, or the first stage runs unbalanced and offsets the input
    if abs(tt["M6"].vgs - tt["M3"].vgs) > SECOND_STAGE_VGS:
        raise DesignError(f"M6 sits at a VGS of {tt['M6'].vgs:.3f} V and M3 at "
                          f"{tt['M3'].vgs:.3f} V, more than {SECOND_STAGE_VGS * 1e3:.0f} mV apart: "
                          "resize the second stage so that the first stage stays balanced")
    rz = inputs.nulling / tt["M6"].gm

    # Keep the zero in the left half plane with rppd at its lowest and M6 at its weakest
    gm6 = {corner: operate(bare, corner)["M6"].gm for corner in CORNERS}
    lowest = min(CORNERS, key=lambda corner: process.passives(corner)["rppd_sheet"])
    weakest = min(gm6, key=gm6.get)
    low = rz * process.passives(lowest)["rppd_sheet"] / process.passives("tt")["rppd_sheet"]
    inverse = 1 / gm6[weakest]
    if low <= inverse:
        raise DesignError(f"Rz of {rz:.0f} Ohm falls to {low:.0f} Ohm with rppd at {lowest}, "
                          f"not above 1/gm6 = {inverse:.0f} Ohm at {weakest}: raise the nulling "
                          "factor")
    diode = tt["MA3"].gm
    lag_resistance = 1 / ((inputs.lag - 1) * diode) if inputs.lag > 1 else 0.0
    lag_capacitance = 0.0
    if inputs.lag > 1:
        lag_capacitance = 1 / (2 * math.pi * inputs.lag_pole * (lag_resistance + 1 / diode))
    return Sizing(inputs, devices, rz, lag_resistance, lag_capacitance)


def device_point(device, corner, vds, current=None, vsb=0.0):
    """Small-signal values of a device from the gm/Id sweep at its current and its own VDS.

    A source vsb above the bulk raises VGS by the fitted body effect.
    """
    current = device.current if current is None else current
    vds = max(vds, LEAST_VDS)
    data = process.sweep(corner, device.device, device.length, device.finger_width)
    if current < IDLE * data["ids"][0] * device.width / device.finger_width:
        # An idle device keeps its capacitance and loses its gain
        idle = device_point(device, corner, process.SWEEP_VDS, device.current, vsb)
        return replace(idle, gm=0.0, gds=0.0, thermal=0.0, flicker=0.0, margin=math.inf,
                       current=0.0)
    table = process.density_point(corner, device.device, device.length, device.finger_width,
                                  device.width, current, vds)
    table = replace(table, vgs=table.vgs + process.body_shift(
        corner, device.device, device.length, device.finger_width, vsb))
    cjd = table.cjd * (SHARED_DRAIN if device.fingers > 1 else 1.0)
    if device.kind == "unit":
        # Strong inversion saturates at VGS - VT, with VT from the square-law fit
        law = process.square_law(corner, device.device, device.length, device.finger_width)
        margin = vds - (table.vgs - law.vt)
    else:
        # Weak inversion saturates at a few thermal voltages, strong at 2 Id/gm
        margin = vds - max(2 / (table.gm / current), 0.1)
    return Point(table.vgs, vds, table.gm, table.gds, table.cgg, table.cgd, table.cdg, cjd,
                 table.thermal, table.flicker, margin, current, vsb)


def copy_factor(sizing, corner, copy, diode, vds):
    """Current of a mirror copy per unit of its diode's, each at its own VDS.

    Both share the diode's VGS, at which the sweeps give each device's current at its VDS;
    the sweeps hold the current per length, down into the triode region.
    """
    devices, units = sizing.devices, sizing.inputs.units
    reference = devices[diode]
    vgs = process.density_point(corner, reference.device, reference.length,
                                reference.finger_width, reference.width, reference.current,
                                max(vds[diode], LEAST_VDS)).vgs

    def unit_current(name):
        device = devices[name]
        return process.current_for_vgs(corner, device.device, device.length,
                                       device.finger_width, device.finger_width, vgs,
                                       max(vds[name], LEAST_VDS))

    return units[copy] / units[diode] * unit_current(copy) / unit_current(diode)


def split_pairs(p_tail, n_tail, bleed3, bleed4, sink, source, fold=1.0, copy=1.0):
    """Currents of MA1, MA2, MA5 and MA6 at which M9 and M8 carry the same current.

    Both pairs move by the same share of their tails. sink is M9's current per unit of MA3's,
    source M8's per unit of MP's, fold MA8's per unit of MA7's and copy MN's per unit of MA4's.
    A PMOS side too weak to outrun its bleed leaves MA4 idle.
    """
    def balance(with_copy):
        # sink (MA1 + fold MA6 - bleed3) = source (copy (MA2 - bleed4) + MA5), linear in the share
        a = sink * (p_tail + fold * n_tail)
        b = source * ((copy * p_tail if with_copy else 0.0) + n_tail)
        offset = sink * bleed3 - (source * copy * bleed4 if with_copy else 0.0)
        return (b / 2 - a / 2 + offset) / (a + b)

    share = balance(True)
    if p_tail * (0.5 - share) <= bleed4:
        share = balance(False)
    if not -0.5 < share < 0.5:
        raise DesignError("the error pairs can't balance the output devices: one side would "
                          "take the whole tail")
    return (p_tail * (0.5 + share), p_tail * (0.5 - share),
            n_tail * (0.5 - share), n_tail * (0.5 + share))


def tail_node(sizing, corner, out, reference, drain, tail_copy):
    """Voltage of the NMOS pair's tail node and the currents of the switch and of the pair.

    MNT pulls the node down with its copied current, which falls as its VDS (the node) falls;
    the pair, with its gates at OUT, and the switch, with its gate at the reference diode's
    VGS, each take the current that their VGS gives. The node settles where the three meet.
    tail_copy(vds) is MNT's current at that VDS; drain is the switch's drain voltage.
    """
    devices = sizing.devices
    pair, switch = devices["MA5"], devices["MSW"]

    def taken(node):
        def current(device, vgs, vds):
            # The node lifts the sources of the switch and the pair above the bulk
            shift = process.body_shift(corner, device.device, device.length,
                                       device.finger_width, node)
            return process.current_for_vgs(corner, device.device, device.length,
                                           device.finger_width, device.width, vgs - shift,
                                           max(vds, LEAST_VDS))
        steered = current(switch, reference - node, drain - node)
        # Both halves of the pair at the quiescent split, their drains near the diodes
        paired = 2 * current(pair, out - node, sizing.inputs.vdd / 2 - node) \
            if out > node else 0.0
        return steered, paired

    def excess(node):
        steered, paired = taken(node)
        return steered + paired - tail_copy(node)

    low, high = 0.0, out
    if excess(high) >= 0:
        low = high
    for _ in range(40):
        if high - low < 1e-5:
            break
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    node = (low + high) / 2
    steered, paired = taken(node)
    # The pair and the switch share what MNT carries at this node
    total = tail_copy(node)
    share = total / (steered + paired) if steered + paired > 0 else 0.0
    return node, steered * share, paired * share


def operate(sizing, corner, level="mid", passes=6):
    """Operating point of every device at one corner and follower level.

    Node voltages and branch currents are solved together by repeated passes, because each
    mirror copy carries the current of its diode at its own VDS. At the edges only the buffer
    moves: the first stage and the bias keep their quiescent voltages.
    """
    if level not in LEVELS:
        raise DesignError(f"unknown follower level {level!r}")
    inputs, devices = sizing.inputs, sizing.devices
    vdd, vcm = inputs.vdd, inputs.vcm
    out = LEVELS[level] if LEVELS[level] is not None else vcm
    vds = {name: vdd / 2 for name in devices}
    current = {name: device.current for name, device in devices.items()}
    if level == "mid":
        current["MSW"] = current["MS1"] = current["MS2"] = 0.0
    points = {}
    vsb = dict.fromkeys(devices, 0.0)
    for _ in range(passes):
        points = {name: device_point(devices[name], corner, vds[name], current[name], vsb[name])
                  for name in devices}
        vgs = {name: p.vgs for name, p in points.items()}
        source_input = vcm + vgs["M1"]
        source_error = out + vgs["MA1"]
        gate_p = vdd - vgs["MB3"]
        switch_drain = vdd - vgs["MS1"]

        def tail_copy(node):
            vds["MNT"] = node
            return current["MTD"] * copy_factor(sizing, corner, "MNT", "MTD", vds)

        vds["MTD"] = vgs["MTD"]
        source_n, steered, paired = tail_node(sizing, corner, out, vgs["MR"], switch_drain,
                                              tail_copy)

        # Sources above their bulk: the PMOS error pair in its VDD well, the NMOS pair and the
        # switch on the NMOS tail node, and the cascodes on MB1's and MB2's drains
        vsb.update({"MA1": vdd - source_error, "MA2": vdd - source_error,
                    "MA5": source_n, "MA6": source_n, "MSW": source_n,
                    "MC1": vgs["MB1"], "MC2": vgs["MB1"]})

        # The cascode holds MB2's drain at MB1's VGS
        vds.update({
            "MC1": vgs["MC1"], "MB1": vgs["MB1"], "MB2": vgs["MB1"],
            "MC2": gate_p - vgs["MB1"], "MB3": vgs["MB3"],
            "MTB": vdd - vgs["MTD"], "MRB": vdd - vgs["MR"], "MTD": vgs["MTD"], "MR": vgs["MR"],
            "MBL3": vgs["MA3"], "MBL4": vgs["MA4"],
            "M3": vgs["M3"], "M4": vgs["M3"],
            "M1": source_input - vgs["M3"], "M2": source_input - vgs["M3"],
            "M5": vdd - source_input,
            "M6": out, "M7": vdd - out,
            "MA1": source_error - vgs["MA3"], "MA2": source_error - vgs["MA4"],
            "MAT": vdd - source_error,
            "MA5": vdd - vgs["MP"] - source_n, "MA6": vdd - vgs["MA7"] - source_n,
            "MNT": source_n,
            "MA7": vgs["MA7"], "MA8": vdd - vgs["MA3"],
            "MSW": switch_drain - source_n, "MS1": vgs["MS1"],
            "MS2": vdd - source_error,
            "MA3": vgs["MA3"], "MA4": vgs["MA4"], "MP": vgs["MP"], "MN": vdd - vgs["MP"],
            "M9": out, "M8": vdd - out,
        })

        # Copy the currents down the mirrors
        def copied(copy, diode):
            return current[diode] * copy_factor(sizing, corner, copy, diode, vds)

        current["MB1"] = current["MC1"] = inputs.ibias
        for name in ("MB2", "MBL3", "MBL4"):
            current[name] = copied(name, "MB1")
        current["MC2"] = current["MB3"] = current["MB2"]
        for name in ("M5", "M7", "MAT", "MTB", "MRB"):
            current[name] = copied(name, "MB3")
        current["MTD"] = current["MTB"]
        current["MR"] = current["MRB"]
        current["M1"] = current["M2"] = current["M3"] = current["M4"] = current["M5"] / 2
        current["M6"] = current["M7"]

        # The switch steers what it takes of the NMOS tail into the PMOS tail, all of it at the
        # bottom edge and a part at the quiescent point; the PMOS tail runs out of headroom at
        # the top
        current["MNT"] = steered + paired
        current["MSW"] = current["MS1"] = steered
        current["MS2"] = copied("MS2", "MS1")
        p_tail, n_tail = current["MAT"] + current["MS2"], paired
        if level == "high":
            p_tail = 0.0

        # The buffer's loop sets the pairs' split so that M8 and M9 carry the same current
        sink = copy_factor(sizing, corner, "M9", "MA3", vds)
        source = copy_factor(sizing, corner, "M8", "MP", vds)
        fold = copy_factor(sizing, corner, "MA8", "MA7", vds)
        copy = copy_factor(sizing, corner, "MN", "MA4", vds)
        current["MA1"], current["MA2"], current["MA5"], current["MA6"] = split_pairs(
            p_tail, n_tail, current["MBL3"], current["MBL4"], sink, source, fold, copy)
        current["MA7"] = current["MA6"]
        current["MA8"] = current["MA6"] * fold
        current["MA3"] = current["MA1"] + current["MA8"] - current["MBL3"]
        current["MA4"] = max(current["MA2"] - current["MBL4"], 0.0)
        if current["MA3"] <= 0:
            raise DesignError(f"{corner}: the bleeds leave the error amplifier's diodes no "
                              f"current at the {level} level")
        current["MN"] = current["MA4"] * copy
        current["MP"] = current["MN"] + current["MA5"]
        current["M8"] = current["MP"] * source
        current["M9"] = current["MA3"] * sink
    return points


def corner_passives(sizing, corner):
    values = process.passives(corner)
    sheet = values["rppd_sheet"] / process.passives("tt")["rppd_sheet"]
    scale = values["cap_scale"]
    return {"cc": sizing.inputs.cc * scale, "rz": sizing.rz * sheet,
            "lag_resistance": sizing.lag_resistance * sheet,
            "lag_capacitance": sizing.lag_capacitance * scale}


NODES = ("m", "v1", "x", "v2", "d3", "d4", "p", "q", "out", "pb", "nb", "tail", "ta", "sn", "w")

# A leak on every node keeps the matrix regular where an idle pair leaves a node floating
LEAK = 1e-12

# Each device as (gate, drain, source); None is a rail or an input, both AC ground. MA2 and
# MA6 sense OUT through the sense node, which the buffer's own loop breaks.
WIRING = {
    "M1": (None, "m", "tail"), "M2": (None, "v1", "tail"),
    "M3": ("m", "m", None), "M4": ("m", "v1", None),
    "M5": ("pb", "tail", None), "M7": ("pb", "v2", None), "MAT": ("pb", "ta", None),
    "MTB": ("pb", None, None), "MRB": ("pb", None, None), "MB3": ("pb", "pb", None),
    "MB1": ("nb", "nb", None), "MB2": ("nb", None, None),
    "MBL3": ("nb", "d3", None), "MBL4": ("nb", "d4", None),
    "M6": ("v1", "v2", None),
    "MA1": ("v2", "d3", "ta"), "MA2": ("sense", "d4", "ta"),
    "MA5": ("v2", "p", "sn"), "MA6": ("sense", "q", "sn"),
    "MNT": (None, "sn", None), "MTD": (None, None, None),
    "MSW": (None, "w", "sn"), "MS1": ("w", "w", None), "MS2": ("w", "ta", None),
    "MR": (None, None, None), "MC1": (None, None, None), "MC2": (None, None, None),
    "MA3": ("d3", "d3", None), "MA8": ("q", "d3", None), "MA7": ("q", "q", None),
    "MA4": ("d4", "d4", None), "MN": ("d4", "p", None), "MP": ("p", "p", None),
    "M9": ("d3", "out", None), "M8": ("p", "out", None),
}

# The input pair sits in a well of its own, tied to its sources
OWN_WELL = ("M1", "M2")

# Devices whose source sits above their bulk, which adds a body transconductance
BODIED = ("MA1", "MA2", "MA5", "MA6", "MSW")


def body_transconductance(sizing, points, corner, name):
    """gmb from the slope of the fitted body effect at the device's source voltage."""
    device, point = sizing.devices[name], points[name]
    step = 0.01
    rise = process.body_shift(corner, device.device, device.length, device.finger_width,
                              point.vsb + step) - \
        process.body_shift(corner, device.device, device.length, device.finger_width, point.vsb)
    return point.gm * rise / step


def admittance(sizing, points, corner, frequencies, load=True, local=True):
    """Nodal admittance of the small-signal op amp, one matrix per frequency.

    Every device is a transconductance from gate to source with gds from drain to source,
    cgd from gate to drain, the rest of cgg from gate to source and its drain-gate
    transcapacitance beyond cgd from gate to drain; the junction of each drain and of each
    source on an inner node go to AC ground, but the input pair's drains lie in its well,
    which its source holds. With local=False the sense
    gates of both error pairs are left undriven, so that the buffer's own loop is open there.
    """
    p = points
    passive = corner_passives(sizing, corner)
    s = 2j * np.pi * frequencies
    n = len(NODES)
    index = {name: k for k, name in enumerate(NODES)}
    matrix = np.zeros((len(s), n, n), dtype=complex)
    for k in range(n):
        matrix[:, k, k] += LEAK

    def add(row, column, value):
        if row is not None and column is not None:
            matrix[:, index[row], index[column]] += value

    def branch(a, b, value):
        add(a, a, value)
        add(b, b, value)
        add(a, b, -value)
        add(b, a, -value)

    for name, (gate, drain, source) in WIRING.items():
        point = p[name]
        if gate == "sense":
            gate = "out" if local else None
        gmb = body_transconductance(sizing, points, corner, name) if name in BODIED else 0.0
        # Current leaving the drain: gm (vg - vs) + gds (vd - vs) - gmb vs
        add(drain, gate, point.gm)
        add(drain, drain, point.gds)
        add(drain, source, -(point.gm + point.gds + gmb))
        add(source, gate, -point.gm)
        add(source, drain, -point.gds)
        add(source, source, point.gm + point.gds + gmb)
        branch(gate, drain, s * point.cgd)
        branch(gate, source, s * (point.cgg - point.cgd))
        # The channel's charge moves to the drain by cdg more than cgd, taken from the source
        add(drain, gate, -s * point.cdg)
        add(source, gate, s * point.cdg)
        if name in OWN_WELL:
            # The drain junction lies in the well, which the source holds
            branch(drain, source, s * point.cjd)
        else:
            add(drain, drain, s * point.cjd)
            add(source, source, s * point.cjd)

    # Nulling resistor and Miller capacitor
    branch("v1", "x", 1 / passive["rz"])
    branch("x", "v2", s * passive["cc"])

    # Lag network on each diode node: a resistor in series with a capacitor to a rail
    if passive["lag_capacitance"] > 0:
        lag = s * passive["lag_capacitance"] / (1 + s * passive["lag_capacitance"] *
                                                passive["lag_resistance"])
        add("d3", "d3", lag)
        add("p", "p", lag)

    if load:
        add("out", "out", 1 / sizing.inputs.load_resistance + s * sizing.inputs.load_capacitance)
    return matrix, index


def solve(matrix, index, drive, node):
    """Voltage at a node for currents injected at nodes, one set per frequency."""
    vector = np.zeros((matrix.shape[0], len(NODES)), dtype=complex)
    for name, value in drive.items():
        vector[:, index[name]] += value
    return np.linalg.solve(matrix, vector[..., None])[:, index[node], 0]


def open_loop(sizing, points, corner):
    """Output per volt at the non-inverting input (M2's gate), the inverting one grounded."""
    matrix, index = admittance(sizing, points, corner, FREQUENCIES)
    two = points["M2"]
    # The input drives M2's transconductance and, through its gate's capacitance, its drain
    # and the tail
    s = 2j * np.pi * FREQUENCIES
    drive = {"v1": -two.gm + s * (two.cgd + two.cdg),
             "tail": two.gm + s * (two.cgg - two.cgd - two.cdg)}
    return solve(matrix, index, drive, "out")


def buffer_loop(sizing, points, corner):
    """Loop gain of the buffer alone, broken at the sensing gates of both error pairs."""
    matrix, index = admittance(sizing, points, corner, FREQUENCIES, local=False)
    # The test source drives both sense gates: their transconductance and their capacitance
    s = 2j * np.pi * FREQUENCIES
    drive = {}
    for name, drain, source in (("MA2", "d4", "ta"), ("MA6", "q", "sn")):
        point = points[name]
        drive[drain] = -point.gm + s * (point.cgd + point.cdg)
        drive[source] = point.gm + s * (point.cgg - point.cgd - point.cdg)
    return -solve(matrix, index, drive, "out")


def output_resistance(sizing, points, corner, frequency=ROUT_FREQUENCY):
    """Open-loop output resistance with the load removed, inputs grounded."""
    frequencies = np.array([frequency])
    matrix, index = admittance(sizing, points, corner, frequencies, load=False)
    return float(abs(solve(matrix, index, {"out": 1.0}, "out")[0]))


def buffer_transconductance(sizing, points):
    """A G of the buffer: gm of both error pairs times the output copy's ratio to its diode.

    Without bleeds this is I_out (gm/Id)_A; a bleed beside each diode raises it by the share
    of the pairs' current that the bleed takes.
    """
    return (points["MA1"].gm + points["MA5"].gm) * points["M9"].current / points["MA3"].current


def slew_rate(tail, cc, gm1, ugf, low=SLEW_LOW, high=SLEW_HIGH):
    """10 to 90 percent rate of the follower step: slewing, then linear settling."""
    step = high - low
    linear = min(step, tail / gm1)
    rate = tail / cc
    tau = 1 / (2 * math.pi * ugf)

    def time(fraction):
        level = fraction * step
        if level <= step - linear:
            return level / rate
        return (step - linear) / rate + tau * math.log(linear / (step - level))

    return 0.8 * step / (time(0.9) - time(0.1))


def offset_sigma(sizing, points):
    """Input offset, one sigma, of the pair and the mirror load.

    The kit draws each instance's VT, mobility factor, W and L with the sigmas of its
    mismatch section; a device of N unit instances averages N such draws. A current-factor
    error dI/I reaches the input as dI/I times Id/gm1, and the load's VT error as gm3/gm1
    of it; both sides of the pair and of the load count.
    """
    devices = sizing.devices
    total = 0.0
    for name in ("M1", "M3"):
        device, point = devices[name], points[name]
        kit = process.mismatch(device.device)
        units = device.fingers
        area = device.width * device.length
        vt = kit["avt"] / math.sqrt(area) * point.gm / points["M1"].gm
        beta = math.sqrt(kit["abeta"] ** 2 / area +
                         (kit["dw"] * 1e6 / device.finger_width) ** 2 / units +
                         (kit["dl"] * 1e6 / device.length) ** 2 / units)
        current = beta * point.current / points["M1"].gm
        total += 2 * (vt ** 2 + current ** 2)
    return math.sqrt(total)


def input_noise(sizing, points, corner, frequency=NOISE_FREQUENCY):
    """Input-referred voltage noise density (V/rtHz) of the first stage.

    Each device's instance noise, white and flicker, comes from the fit of a one-device
    .noise run at the quiescent bias; N instances in parallel divide it by N, and the load's
    reaches the input through gm3/gm1. Both sides of the pair and of the load count.
    """
    table = noise_table.read_table()
    total = 0.0
    for name in noise_table.DEVICES:
        entry = table[corner][name]
        weight = points[name].gm / points["M1"].gm
        total += 2 * weight ** 2 * noise_table.density(entry, frequency) / \
            sizing.devices[name].fingers
    return math.sqrt(total)


def supply_rejection(points, cc, frequency=PSRR_FREQUENCY):
    """Rejection of VDD at the follower's output (V/V), from the two paths that VDD drives.

    The bias gates follow VDD, so each PMOS source's current moves by its gds times VDD.
    M5's share splits evenly in the pair as a common-mode current, which the mirror passes
    to v1 short by (gds1 + gds3) / gm3; M7's goes into v2, where the Miller loop refers it
    to the input as 2 pi f Cc / (gm1 gm6). The two input-referred parts add.
    """
    p = points
    tail = p["M5"].gds * (p["M1"].gds + p["M3"].gds) / (2 * p["M1"].gm * p["M3"].gm)
    second = p["M7"].gds * 2 * math.pi * frequency * cc / (p["M1"].gm * p["M6"].gm)
    return 1 / (tail + second)


def nulling_zero(cc, rz, gm6):
    """Zero of the Miller network in Hz, negative in the right half plane."""
    return 1 / (2 * math.pi * cc * (rz - 1 / gm6))


def second_pole(points):
    """gm6 over the capacitance of the two stage outputs, the error pairs' gates included."""
    p = points
    first = p["M2"].cjd + p["M2"].cgd + p["M4"].cjd + p["M4"].cgd + p["M6"].cgg
    second = (p["M6"].cjd + p["M6"].cgd + p["M7"].cjd + p["M7"].cgd + p["MA1"].cgg / 2 +
              p["MA1"].cgd + p["MA5"].cgg / 2 + p["MA5"].cgd)
    return p["M6"].gm / (2 * math.pi * (first + second))


def supply_current(sizing, points):
    """Current from VDD: IBIAS and every PMOS source at this corner."""
    branches = ("MB2", "M5", "M7", "MAT", "MTB", "MRB", "MP", "MA7", "MA8", "MS1", "MS2", "M8")
    return sizing.inputs.ibias + sum(points[name].current for name in branches)


def predict(sizing, corner):
    points = operate(sizing, corner)
    result = Prediction(corner, points)
    figures = loop_figures(FREQUENCIES, open_loop(sizing, points, corner))
    local = loop_figures(FREQUENCIES, buffer_loop(sizing, points, corner))
    figures["buffer_ugf_mhz"] = local["ugf_mhz"]
    figures["buffer_pm_deg"] = local["pm_deg"]
    passive = corner_passives(sizing, corner)
    ag = buffer_transconductance(sizing, points)
    figures.update({
        "buffer_ag_ms": ag * 1e3,
        "buffer_gain": ag / (ag + points["M8"].gds + points["M9"].gds +
                             1 / sizing.inputs.load_resistance),
        "rout_ohm": output_resistance(sizing, points, corner),
        "zero_mhz": nulling_zero(passive["cc"], passive["rz"], points["M6"].gm) / 1e6,
        "p2_mhz": second_pole(points) / 1e6,
        "rout_dc_ohm": 1 / (ag + points["M8"].gds + points["M9"].gds),
        "idd_ma": supply_current(sizing, points) * 1e3,
        "slew_vus": slew_rate(points["M5"].current, passive["cc"], points["M1"].gm,
                              figures["ugf_mhz"] * 1e6) / 1e6,
        "vos_3sigma_mv": 3 * offset_sigma(sizing, points) * 1e3,
        "vn_nv": input_noise(sizing, points, corner) * 1e9,
        "psrr_db": 20 * math.log10(supply_rejection(points, passive["cc"])),
    })
    name, margin = least_margin(points)
    figures["least_margin_v"] = margin
    figures["least_margin_device"] = name

    # One pair near each edge of the range
    output = points["M8"].current + points["M9"].current
    for level in ("low", "high"):
        edge = operate(sizing, corner, level)
        local = loop_figures(FREQUENCIES, buffer_loop(sizing, edge, corner))
        figures[f"{level}_buffer_pm_deg"] = local["pm_deg"]
        figures[f"{level}_rout_ohm"] = output_resistance(sizing, edge, corner)
        figures[f"{level}_output_ratio"] = (edge["M8"].current + edge["M9"].current) / output
        if level == "low":
            figures["low_steered_ua"] = edge["MS2"].current * 1e6
    result.figures = figures
    return result


def least_margin(points):
    """The device with the least saturation margin and that margin."""
    name = min(points, key=lambda n: (points[n].margin, n))
    return name, points[name].margin


def worst(predictions, figure, lowest=True):
    """The corner whose figure is lowest (or highest) and that value."""
    pick = min if lowest else max
    best = pick(predictions, key=lambda p: p.figures[figure])
    return best.corner, best.figures[figure]


def report(sizing, predictions):
    lines = ["Devices (W and L in um, at tt, each copy at its own VDS; the switch takes part of "
             "the NMOS tail)",
             f"{'device':6s} {'type':13s} {'W':>8s} {'L':>5s} {'fingers':>7s} {'finger':>6s} "
             f"{'Id uA':>7s} {'VGS':>6s} {'VDS':>6s} {'gm uS':>8s} {'gm/Id':>6s}"]
    tt = next(p for p in predictions if p.corner == "tt")
    for name, device in sizing.devices.items():
        point = tt.points[name]
        lines.append(f"{name:6s} {device.device:13s} {device.width:8.2f} {device.length:5.2f} "
                     f"{device.fingers:7d} {device.finger_width:6.2f} "
                     f"{point.current * 1e6:7.1f} {point.vgs:6.3f} {point.vds:6.3f} "
                     f"{point.gm * 1e6:8.1f} "
                     f"{point.gm / point.current if point.current else 0:6.1f}")
    lines += ["", "Passives at tt",
              f"Cc {sizing.inputs.cc * 1e12:.2f} pF, Rz {sizing.rz:.0f} Ohm, "
              f"lag {sizing.lag_resistance:.0f} Ohm in series with "
              f"{sizing.lag_capacitance * 1e12:.2f} pF on each buffer diode node", ""]

    labels = (("gain_db", "gain", "dB", ".1f"), ("ugf_mhz", "UGF", "MHz", ".1f"),
              ("pm_deg", "phase margin", "deg", ".1f"), ("rout_ohm", "Rout at 1 MHz", "Ohm", ".1f"),
              ("zero_mhz", "nulling zero", "MHz", ".0f"), ("p2_mhz", "second pole", "MHz", ".0f"),
              ("buffer_ugf_mhz", "buffer loop crossing", "MHz", ".0f"),
              ("buffer_pm_deg", "buffer local margin", "deg", ".1f"),
              ("buffer_ag_ms", "buffer A G", "mS", ".2f"),
              ("rout_dc_ohm", "1/(A G + gds8 + gds9)", "Ohm", ".1f"), ("buffer_gain", "buffer loaded gain",
                                                            "", ".3f"),
              ("idd_ma", "supply current", "mA", ".3f"), ("slew_vus", "slew, 10 to 90 %", "V/us",
                                                          ".1f"),
              ("vos_3sigma_mv", "offset, 3 sigma", "mV", ".2f"),
              ("vn_nv", "input noise at 1 MHz", "nV/rtHz", ".1f"),
              ("psrr_db", "supply rejection at 1 MHz", "dB", ".1f"),
              ("least_margin_v", "least saturation margin", "V", ".3f"),
              ("least_margin_device", "  at device", "", "s"),
              ("low_buffer_pm_deg", "buffer margin at 0.2 V", "deg", ".1f"),
              ("high_buffer_pm_deg", "buffer margin at 0.8 V", "deg", ".1f"),
              ("low_rout_ohm", "Rout at 0.2 V", "Ohm", ".1f"),
              ("high_rout_ohm", "Rout at 0.8 V", "Ohm", ".1f"),
              ("low_output_ratio", "output current at 0.2 V", "of 0.5 V", ".3f"),
              ("high_output_ratio", "output current at 0.8 V", "of 0.5 V", ".3f"),
              ("low_steered_ua", "steered tail at 0.2 V", "uA", ".1f"))
    header = f"{'figure':32s}" + "".join(f"{p.corner:>10s}" for p in predictions)
    lines += ["Predicted figures", header]
    for key, label, unit, spec in labels:
        name = f"{label} ({unit})" if unit else label
        text = f"{name:32s}"
        text += "".join(f"{format(p.figures[key], spec):>10s}" for p in predictions)
        lines.append(text)
    return "\n".join(lines)


def sized(path="designs/opamp.toml"):
    return size(load(path))


def cell_size(design, path, name):
    """Parameters of a cell drawn from the sizing: a device, a mirror or a passive."""
    sizing = size(parse(design, path))
    if name == "Cc":
        return {"capacitance": sizing.inputs.cc}
    if name == "Rz":
        return {"resistance": sizing.rz}
    if name == "Rlag":
        return {"resistance": sizing.lag_resistance}
    if name == "Clag":
        return {"capacitance": sizing.lag_capacitance}
    if name in MIRRORS:
        group_name, members, diode = MIRRORS[name]
        group = sizing.inputs.groups[group_name]
        return {"device": group.device, "length": group.length,
                "finger_width": group.finger_width, "diode": diode,
                "branches": {member: sizing.inputs.units[member] for member in members}}
    if name not in sizing.devices:
        raise DesignError(f"{path}: the sizing has no device {name!r}")
    device = sizing.devices[name]
    return {"device": device.device, "finger_width": device.finger_width,
            "length": device.length, "fingers": device.fingers}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the op amp and predict its figures")
    parser.add_argument("--design", default="designs/opamp.toml")
    args = parser.parse_args(argv)
    try:
        sizing = sized(args.design)
        predictions = [predict(sizing, corner) for corner in CORNERS]
    except (DesignError, kit.KitError, process.ProcessError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(sizing, predictions))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""ABBA common-centroid pair"""

from dataclasses import dataclass

from .. import kit
from . import rules as R
from ..netlist import render
from .guard_ring import draw_rings, grow, label_ring
from .tcl import Cell, Rect

SD = 420                    # source and drain column width
COLUMN_M1 = 260             # Metal1 over a column of cuts
PAD = 300                   # poly pad around a gate cut
BUS = 600                   # Metal2 bus width
BUS_GAP = 400
GATE_BUS = 260              # Metal1 gate bus height
RING_CLEARANCE = 600


@dataclass
class PairParams:
    name: str = "pair"
    device: str = "sg13_lv_pmos"
    finger_width: float = 5.0
    length: float = 0.5
    fingers: int = 20           # per device
    kit: str = kit.KIT


def validate(params):
    kit.check_kit(params.kit)
    spec = kit.device(params.device)
    if not isinstance(params.fingers, int) or params.fingers < 4 or params.fingers % 4:
        raise kit.KitError(
            f"{params.fingers} fingers per device can't be split ABBA: use a multiple of 4")
    if params.finger_width < spec["min_width"]:
        raise kit.KitError(
            f"finger width {params.finger_width} um is under the kit's minimum of "
            f"{spec['min_width']} um for {params.device}")
    if R.nm(params.finger_width) < R.CONTACTED_WIDTH:
        raise kit.KitError(
            f"finger width {params.finger_width} um can't hold a diffusion contact: "
            f"use at least {R.CONTACTED_WIDTH / 1000:g} um")
    if params.length < spec["min_length"]:
        raise kit.KitError(
            f"length {params.length} um is under the kit's minimum of "
            f"{spec['min_length']} um for {params.device}")
    if R.nm(params.finger_width) != round(params.finger_width * 1000, 6) or \
            R.nm(params.length) != round(params.length * 1000, 6):
        raise kit.KitError("finger width and length must lie on the 5 nm grid")


def pattern(fingers):
    """Device of each two-finger unit, left to right."""
    units = 2 * (fingers // 2)
    return ["ABBA"[k % 4] for k in range(units)]


def draw(params):
    validate(params)
    polarity = kit.device(params.device)["polarity"]
    diff, diff_cont, ring_tap = ("pdiff", "pdc", "ntap") if polarity == "p" else \
        ("ndiff", "ndc", "ptap")
    cell = Cell(params.name)
    wf, length = R.nm(params.finger_width), R.nm(params.length)
    pitch = length + SD
    units = pattern(params.fingers)
    gates = ["dummy"] + [dev for dev in units for _ in (0, 1)] + ["dummy"]
    count = len(gates)

    def column(i):
        return i * pitch + SD // 2

    def gate_x(j):
        return j * pitch + SD, (j + 1) * pitch

    # Column nets: odd columns and both row ends are source
    nets = []
    for i in range(count + 1):
        if i in (0, count) or i % 2:
            nets.append("S")
        else:
            nets.append("D" + gates[i - 1])

    # Buses above the row
    top = wf
    bus_y = {}
    y = top + 900
    for net in ("S", "DA", "DB"):
        bus_y[net] = (y, y + BUS)
        y += BUS + BUS_GAP

    # Gate buses below the row: B nearer, A further down
    half = R.CONT // 2
    gate_bus = {"B": (-630, -630 + GATE_BUS)}
    gate_bus["A"] = (gate_bus["B"][0] - 300 - GATE_BUS, gate_bus["B"][0] - 300)

    # Diffusion strip
    cell.paint(diff, Rect(0, 0, count * pitch + SD, wf), role={"kind": "diff"})

    # Gates, contacted below (active) or above (dummies)
    dummy_y = top + 350
    for j, dev in enumerate(gates):
        x1, x2 = gate_x(j)
        xc = (x1 + x2) // 2
        pad = max(length, PAD)
        if dev == "dummy":
            poly = Rect(x1, -R.POLY_ENDCAP, x2, dummy_y + R.CONT + R.CONT_IN_POLY)
            contact_y = dummy_y + half
        else:
            contact_y = sum(gate_bus[dev]) // 2
            poly = Rect(x1, contact_y - half - R.CONT_IN_POLY, x2, top + R.POLY_ENDCAP)
        cell.paint("poly", poly)
        cell.paint("poly", Rect(xc - pad // 2, contact_y - half - R.CONT_IN_POLY,
                                xc + pad // 2, contact_y + half + R.CONT_IN_POLY))
        cell.paint("pc", Rect(xc - half, contact_y - half, xc + half, contact_y + half))
        cell.shapes.append({"layer": "gate", "role": {"device": dev, "index": j},
                            "rect": [x1, 0, x2, wf]})

    # Gate buses on Metal1
    for dev in ("A", "B"):
        xs = [sum(gate_x(j)) // 2 for j, d in enumerate(gates) if d == dev]
        y1, y2 = gate_bus[dev]
        cell.paint("m1", Rect(min(xs) - COLUMN_M1 // 2, y1, max(xs) + COLUMN_M1 // 2, y2),
                   role={"kind": "gate_bus", "net": "G" + dev})

    # Dummy gates tied to the source columns beside them
    for j in (0, count - 1):
        cell.paint("m1", Rect(column(j) - COLUMN_M1 // 2, dummy_y - 50,
                              column(j + 1) + COLUMN_M1 // 2, dummy_y + R.CONT + 50))

    # Source and drain columns up to their buses
    for i, net in enumerate(nets):
        xc = column(i)
        cell.paint(diff_cont, Rect(xc - half, R.CONT_IN_ACT, xc + half, wf - R.CONT_IN_ACT))
        y1, y2 = bus_y[net]
        cell.paint("m1", Rect(xc - COLUMN_M1 // 2, R.CONT_IN_ACT - R.M1_END,
                              xc + COLUMN_M1 // 2, y2), role={"kind": "column", "net": net})
        yc = (y1 + y2) // 2
        cell.paint("via1", Rect(xc - R.VIA1_REGION // 2, yc - R.VIA1_REGION // 2,
                                xc + R.VIA1_REGION // 2, yc + R.VIA1_REGION // 2))

    # Rings around everything drawn so far
    box = Rect(-SD - 300, gate_bus["A"][0] - 100, count * pitch + 2 * SD + 300,
               bus_y["DB"][1] + 100)
    box = grow(box, RING_CLEARANCE)
    if polarity == "p":
        inner, outer = draw_rings(cell, box, ring_tap, "S", "VSS")
    else:
        inner, outer = draw_rings(cell, box, ring_tap, "VSS", "VDD")

    # Drain and source buses on Metal2
    ends = {}
    for net in ("DA", "DB", "S"):
        xs = [column(i) for i, n in enumerate(nets) if n == net]
        ends[net] = [min(xs) - COLUMN_M1 // 2, max(xs) + COLUMN_M1 // 2]
    if polarity == "p":
        # Reach the n-well ring from the source bus
        ring_mid = inner.width // 2
        ends["S"] = [inner.outer.x1, inner.outer.x2]
        y1, y2 = bus_y["S"]
        yc = (y1 + y2) // 2
        for xc in (inner.outer.x1 + ring_mid, inner.outer.x2 - ring_mid):
            cell.paint("via1", Rect(xc - R.VIA1_REGION // 2, yc - R.VIA1_REGION // 2,
                                    xc + R.VIA1_REGION // 2, yc + R.VIA1_REGION // 2))
    for net, (x1, x2) in ends.items():
        y1, y2 = bus_y[net]
        cell.paint("m2", Rect(x1, y1, x2, y2), role={"kind": "bus", "net": net})

    # Port labels
    for net in ("DA", "DB", "S"):
        x1, x2 = ends[net]
        y1, y2 = bus_y[net]
        cell.label(net, "m2", Rect(x1, y1, x1 + BUS, y2))
    for dev in ("A", "B"):
        xs = [sum(gate_x(j)) // 2 for j, d in enumerate(gates) if d == dev]
        y1, y2 = gate_bus[dev]
        cell.label("G" + dev, "m1", Rect(min(xs) - COLUMN_M1 // 2, y1,
                                          min(xs) + COLUMN_M1 // 2, y2))
    if polarity == "p":
        label_ring(cell, outer)
        ports = ["GA", "GB", "DA", "DB", "S", "VSS"]
    else:
        label_ring(cell, inner)
        label_ring(cell, outer)
        ports = ["GA", "GB", "DA", "DB", "S", "VSS", "VDD"]

    record = {
        "device": params.device,
        "finger_width": wf,
        "length": length,
        "fingers": params.fingers,
        "dummies_per_end": 1,
        "pattern": "".join(units),
        "ports": ports,
        "box": box.as_list(),
        "rings": ["inner", "outer"],
    }
    return cell, record


Params = PairParams
netlist = render.pair

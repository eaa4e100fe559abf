"""Two-row common-centroid pair"""

from dataclasses import dataclass

from .. import kit
from . import edge
from . import rules as R
from ..netlist import render
from .guard_ring import boundary_margin, draw_rings, grow, label_ring
from .row import BUS, BUS_GAP, COLUMN_M1, GATE_BUS, RING_CLEARANCE, SD, Row
from .row import bus_ends, check_fingers, draw_row, layers, via1
from .tcl import Cell, Rect


@dataclass
class PairParams:
    name: str = "pair"
    device: str = "sg13_lv_pmos"
    finger_width: float = 5.0
    length: float = 0.5
    fingers: int = 20           # per device
    well: str = "S"             # n-well net of a PMOS pair: its source, or VDD
    kit: str = kit.KIT


OPTIONAL = ("well",)
WELLS = ("S", "VDD")
DUMMIES_PER_END = 2

# Gate buses below the upper row: B nearer, A further down. The lower row is the upper one
# mirrored about AXIS with A and B swapped, so its buses run A nearer, B further.
GATE_NEAR = (-630, -630 + GATE_BUS)
GATE_FAR = (GATE_NEAR[0] - 300 - GATE_BUS, GATE_NEAR[0] - 300)
AXIS = GATE_FAR[0] - 150

# Straps beside the rows, as distances from the row's end (nm): the gates on Metal1, the
# source and the drains on Metal3
STRAP = 300
GATE_STRAP = 450
SOURCE_STRAP = 1050
DRAIN_STRAP = 1650
STRAP_REACH = 2100
GATE_PIN_Y = GATE_FAR[1] + 130 + edge.PIN // 2
VIA2_REGION = 260

SWAP = {"A": "B", "B": "A", "DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA"}


def validate(params):
    kit.check_kit(params.kit)
    kit.device(params.device)
    if params.well not in WELLS:
        raise kit.KitError(f"well net {params.well!r} is not one of {', '.join(WELLS)}")
    if params.well != "S" and kit.device(params.device)["polarity"] != "p":
        raise kit.KitError(f"an NMOS pair sits on the substrate, so its well can't be "
                           f"{params.well!r}")
    if not isinstance(params.fingers, int) or params.fingers < 4 or params.fingers % 4:
        raise kit.KitError(
            f"{params.fingers} fingers per device can't be split ABBA over BAAB: use a "
            "multiple of 4")
    check_fingers(params)


def pattern(fingers):
    """Device of each two-finger unit, left to right, in the upper and the lower row."""
    upper = ["ABBA"[k % 4] for k in range(fingers // 2)]
    return upper, [SWAP[dev] for dev in upper]


def mirror_y(rect):
    return Rect(rect.x1, 2 * AXIS - rect.y2, rect.x2, 2 * AXIS - rect.y1)


def flip(span):
    y1, y2 = span
    return 2 * AXIS - y2, 2 * AXIS - y1


def via2(cell, xc, yc):
    half = VIA2_REGION // 2
    cell.paint("via2", Rect(xc - half, yc - half, xc + half, yc + half))


def draw_half(params, row, bus_y):
    """The upper row with its buses; the lower row is this half mirrored."""
    half = Cell(params.name)
    nets = row.nets(lambda dev: "D" + dev)
    gate_bus = {"B": GATE_NEAR, "A": GATE_FAR}
    draw_row(half, row, params.device, {dev: sum(gate_bus[dev]) // 2 for dev in "AB"},
             nets, bus_y)
    for dev in ("A", "B"):
        xs = row.gate_centres(dev)
        y1, y2 = gate_bus[dev]
        half.paint("m1", Rect(min(xs) - COLUMN_M1 // 2, y1, max(xs) + COLUMN_M1 // 2, y2),
                   role={"kind": "gate_bus", "net": "G" + dev})
    ends = bus_ends(row, nets, ("S", "DA", "DB"))
    for net, (x1, x2) in ends.items():
        y1, y2 = bus_y[net]
        half.paint("m2", Rect(x1, y1, x2, y2), role={"kind": "bus", "net": net})
    return half, ends


def draw(params):
    validate(params)
    polarity = kit.device(params.device)["polarity"]
    ring_tap = layers(params.device)[2]
    cell = Cell(params.name)
    wf = R.nm(params.finger_width)
    upper, lower = pattern(params.fingers)
    dummies = ["dummy"] * DUMMIES_PER_END
    row = Row(wf, R.nm(params.length), dummies + [dev for dev in upper for _ in (0, 1)]
              + dummies)
    right = row.count * row.pitch + SD

    # Buses above the upper row, from the row outward: S, DA, DB
    bus_y = {}
    y = wf + 900
    for net in ("S", "DA", "DB"):
        bus_y[net] = (y, y + BUS)
        y += BUS + BUS_GAP

    # Both rows: the lower one carries DB nearer its row than DA
    half, ends = draw_half(params, row, bus_y)
    cell.place(half, lambda rect: rect)
    cell.place(half, mirror_y, rename=SWAP)
    buses = {}
    for net, span in bus_y.items():
        buses[(net, "upper")] = span
        buses[(SWAP.get(net, net), "lower")] = flip(span)
    gates = {("A", "upper"): GATE_FAR, ("B", "upper"): GATE_NEAR,
             ("A", "lower"): flip(GATE_NEAR), ("B", "lower"): flip(GATE_FAR)}

    # Rings around the rows and the straps beside them, grown onto the routing pitch
    box = Rect(-STRAP_REACH, min(y1 for y1, _ in buses.values()) - 100,
               right + STRAP_REACH, max(y2 for _, y2 in buses.values()) + 100)
    box, boundary = edge.fit(grow(box, RING_CLEARANCE), boundary_margin(ring_tap))
    if polarity == "p":
        inner, outer = draw_rings(cell, box, ring_tap, params.well, "VSS")
    else:
        inner, outer = draw_rings(cell, box, ring_tap, "VSS", "VDD")

    # A on the left, B on the right, each placed as the mirror image of the other
    def at(side, distance):
        return -distance if side == "left" else right + distance

    sides = {"A": "left", "B": "right"}
    for dev, side in sides.items():
        gate_x = at(side, GATE_STRAP)
        drain_x = at(side, DRAIN_STRAP)

        # Gate buses out to a Metal1 strap, and a Metal2 pin across the rings
        tops = []
        for where in ("upper", "lower"):
            y1, y2 = gates[(dev, where)]
            xs = row.gate_centres(dev if where == "upper" else SWAP[dev])
            inner_end = min(xs) - COLUMN_M1 // 2 if side == "left" else max(xs) + COLUMN_M1 // 2
            outer_end = gate_x - STRAP // 2 if side == "left" else gate_x + STRAP // 2
            cell.paint("m1", Rect(outer_end, y1, inner_end, y2))
            tops += [y1, y2]
        cell.paint("m1", Rect(gate_x - STRAP // 2, min(tops), gate_x + STRAP // 2,
                              GATE_PIN_Y + edge.PIN // 2 + 20),
                   role={"kind": "gate_strap", "net": "G" + dev})
        via1(cell, gate_x, GATE_PIN_Y)
        inward = STRAP // 2 + 50
        edge.pin(cell, "G" + dev, "m2", boundary, side, GATE_PIN_Y,
                 gate_x + inward if side == "left" else gate_x - inward)

        # Drain buses out to a Metal3 strap, and a Metal3 pin on the axis
        net = "D" + dev
        centres = []
        for where in ("upper", "lower"):
            y1, y2 = buses[(net, where)]
            x1, x2 = ends[net if where == "upper" else SWAP[net]]
            reach = drain_x - STRAP // 2 if side == "left" else drain_x + STRAP // 2
            cell.paint("m2", Rect(reach, y1, x1 if side == "left" else x2, y2))
            via2(cell, drain_x, (y1 + y2) // 2)
            centres.append((y1 + y2) // 2)
        cell.paint("m3", Rect(drain_x - STRAP // 2, min(centres) - VIA2_REGION // 2 - 50,
                              drain_x + STRAP // 2, max(centres) + VIA2_REGION // 2 + 50),
                   role={"kind": "drain_strap", "net": net})
        edge.pin(cell, net, "m3", boundary, side, AXIS, drain_x)

    # Source buses across the whole cell, joined by a Metal3 strap on each side
    source = [buses[("S", where)] for where in ("upper", "lower")]
    for y1, y2 in source:
        cell.paint("m2", Rect(boundary.x1, y1, boundary.x2, y2), role={"kind": "bus", "net": "S"})
    for side in ("left", "right"):
        source_x = at(side, SOURCE_STRAP)
        centres = [(y1 + y2) // 2 for y1, y2 in source]
        for yc in centres:
            via2(cell, source_x, yc)
        cell.paint("m3", Rect(source_x - STRAP // 2, min(centres) - VIA2_REGION // 2 - 50,
                              source_x + STRAP // 2, max(centres) + VIA2_REGION // 2 + 50),
                   role={"kind": "source_strap", "net": "S"})
    if polarity == "p" and params.well == "S":
        for y1, y2 in source:
            for xc in (inner.outer.x1 + inner.width // 2, inner.outer.x2 - inner.width // 2):
                via1(cell, xc, (y1 + y2) // 2)
    y1, y2 = source[0]
    cell.label("S", "m2", Rect(boundary.x1, y1, boundary.x1 + edge.LABEL, y2))

    # Supply labels on the rings
    if polarity == "p" and params.well == "VDD":
        label_ring(cell, inner)
        label_ring(cell, outer)
        ports = ["GA", "GB", "DA", "DB", "S", "VDD", "VSS"]
    elif polarity == "p":
        label_ring(cell, outer)
        ports = ["GA", "GB", "DA", "DB", "S", "VSS"]
    else:
        label_ring(cell, inner)
        label_ring(cell, outer)
        ports = ["GA", "GB", "DA", "DB", "S", "VSS", "VDD"]

    # Origin at the lower left
    cell.shift(-boundary.x1, -boundary.y1)
    box = Rect(box.x1 - boundary.x1, box.y1 - boundary.y1, box.x2 - boundary.x1,
               box.y2 - boundary.y1)

    record = {
        "kind": "pair",
        "device": params.device,
        "finger_width": wf,
        "length": row.length,
        "fingers": params.fingers,
        "dummies_per_end": DUMMIES_PER_END,
        "well": params.well if polarity == "p" else "VSS",
        "pattern": "/".join("".join(units) for units in (upper, lower)),
        "ports": ports,
        "box": box.as_list(),
        "rings": ["inner", "outer"],
    }
    return cell, record


Params = PairParams
netlist = render.pair

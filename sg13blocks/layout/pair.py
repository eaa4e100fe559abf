"""ABBA common-centroid pair"""

from dataclasses import dataclass

from .. import kit
from . import rules as R
from ..netlist import render
from .guard_ring import draw_rings, grow, label_ring
from .row import BUS, BUS_GAP, COLUMN_M1, GATE_BUS, RING_CLEARANCE, SD, Row
from .row import bus_ends, check_fingers, draw_row, layers, source_to_well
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
            f"{params.fingers} fingers per device can't be split ABBA: use a multiple of 4")
    check_fingers(params)


def pattern(fingers):
    """Device of each two-finger unit, left to right."""
    units = 2 * (fingers // 2)
    return ["ABBA"[k % 4] for k in range(units)]


def draw(params):
    validate(params)
    polarity = kit.device(params.device)["polarity"]
    ring_tap = layers(params.device)[2]
    cell = Cell(params.name)
    wf = R.nm(params.finger_width)
    units = pattern(params.fingers)
    row = Row(wf, R.nm(params.length), ["dummy"] + [dev for dev in units for _ in (0, 1)]
              + ["dummy"])
    nets = row.nets(lambda dev: "D" + dev)

    # Buses above the row
    bus_y = {}
    y = wf + 900
    for net in ("S", "DA", "DB"):
        bus_y[net] = (y, y + BUS)
        y += BUS + BUS_GAP

    # Gate buses below the row: B nearer, A further down
    gate_bus = {"B": (-630, -630 + GATE_BUS)}
    gate_bus["A"] = (gate_bus["B"][0] - 300 - GATE_BUS, gate_bus["B"][0] - 300)

    # Fingers, dummies and columns
    draw_row(cell, row, params.device, {dev: sum(gate_bus[dev]) // 2 for dev in "AB"},
             nets, bus_y)

    # Gate buses on Metal1
    for dev in ("A", "B"):
        xs = row.gate_centres(dev)
        y1, y2 = gate_bus[dev]
        cell.paint("m1", Rect(min(xs) - COLUMN_M1 // 2, y1, max(xs) + COLUMN_M1 // 2, y2),
                   role={"kind": "gate_bus", "net": "G" + dev})

    # Rings around everything drawn so far
    box = Rect(-SD - 300, gate_bus["A"][0] - 100, row.count * row.pitch + 2 * SD + 300,
               bus_y["DB"][1] + 100)
    box = grow(box, RING_CLEARANCE)
    if polarity == "p":
        inner, outer = draw_rings(cell, box, ring_tap, params.well, "VSS")
    else:
        inner, outer = draw_rings(cell, box, ring_tap, "VSS", "VDD")

    # Drain and source buses on Metal2
    ends = bus_ends(row, nets, ("DA", "DB", "S"))
    if polarity == "p" and params.well == "S":
        source_to_well(cell, inner, ends, bus_y)
    for net, (x1, x2) in ends.items():
        y1, y2 = bus_y[net]
        cell.paint("m2", Rect(x1, y1, x2, y2), role={"kind": "bus", "net": net})

    # Port labels
    for net in ("DA", "DB", "S"):
        x1, x2 = ends[net]
        y1, y2 = bus_y[net]
        cell.label(net, "m2", Rect(x1, y1, x1 + BUS, y2))
    for dev in ("A", "B"):
        xs = row.gate_centres(dev)
        y1, y2 = gate_bus[dev]
        cell.label("G" + dev, "m1", Rect(min(xs) - COLUMN_M1 // 2, y1,
                                          min(xs) + COLUMN_M1 // 2, y2))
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

    record = {
        "kind": "pair",
        "device": params.device,
        "finger_width": wf,
        "length": row.length,
        "fingers": params.fingers,
        "dummies_per_end": 1,
        "well": params.well if polarity == "p" else "VSS",
        "pattern": "".join(units),
        "ports": ports,
        "box": box.as_list(),
        "rings": ["inner", "outer"],
    }
    return cell, record


Params = PairParams
netlist = render.pair

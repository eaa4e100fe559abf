"""Ratioed current-mirror array"""

from dataclasses import dataclass, field

from .. import kit
from ..netlist import render
from . import rules as R
from .guard_ring import boundary_margin, draw_rings, grow, label_ring
from .row import BUS, BUS_GAP, COLUMN_M1, GATE_BUS, RING_CLEARANCE, SD, Row
from .row import bus_ends, check_fingers, draw_row, layers, via1
from . import edge
from .tcl import Cell, Rect

VIA2_REGION = 260           # Magic's via2 area around one cut
M3_STRAP = 300
STACK_PAD = 400             # Metal2 landing of the via stack on the gate bus
ENDCAP = 100
STRAP_CLEARANCE = 700       # diode strap to the row's first column
DUMMIES_PER_END = 2

# Gate bus of the lower row, turned about AXIS, lies this far below the upper row's
AXIS = -630 - 350

# Joins beside the rows, as distances from the row's end (nm): the gate buses on Metal1,
# then one Metal3 strap a bus net
GATE_JOIN = 1300
STRAP_START = 1900
STRAP_STEP = 600
STRAP_REACH = 300
GATE_PIN_ROOM = 500


@dataclass
class Params:
    name: str = "mirror"
    device: str = "sg13_lv_nmos"
    finger_width: float = 1.0
    length: float = 0.5
    branches: dict = field(default_factory=dict)     # branch name: unit fingers
    diode: str = ""                                  # branch whose drain is the gate
    matched: list = field(default_factory=list)      # two branches whose drains must match
    kit: str = kit.KIT


OPTIONAL = ("matched",)


def validate(params):
    kit.check_kit(params.kit)
    kit.device(params.device)
    if not params.branches:
        raise kit.KitError("a mirror needs at least one branch")
    for branch, units in params.branches.items():
        if not branch.isidentifier():
            raise kit.KitError(f"branch name {branch!r} can't name a port")
        if not isinstance(units, int) or isinstance(units, bool) or units < 2 or units % 2:
            raise kit.KitError(
                f"branch {branch} has {units!r} unit fingers: the array pairs fingers on a "
                "shared drain, so each branch needs an even count of at least 2")
    if params.diode and params.diode not in params.branches:
        raise kit.KitError(f"diode branch {params.diode!r} is not one of the branches")
    if params.diode and len(params.branches) < 2:
        raise kit.KitError(f"diode branch {params.diode!r} has no other branch to mirror into")
    check_fingers(params)
    if params.matched:
        pair = params.matched
        if len(pair) != 2 or not all(isinstance(b, str) for b in pair) or \
                len(set(pair)) != 2 or set(pair) - set(params.branches) or \
                params.diode in pair or params.branches[pair[0]] != params.branches[pair[1]] or \
                any(units % 4 for units in params.branches.values()):
            raise kit.KitError(
                f"matched branches {pair!r} must be two branches other than the diode, with "
                "equal fingers, in an array whose every branch has a multiple of 4 fingers")
    rows = arrange(params.branches, params.matched)
    if len(params.branches) > 1 and len(rows) == 1 and rows[0][0] == rows[0][-1]:
        raise kit.KitError(
            f"branches {', '.join(params.branches)} can't be drawn with the row ends split "
            "between them: give each a multiple of 4 fingers")


def spread(counts):
    """Order the units so that each branch is spread evenly along the row."""
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    order = []
    for k in range(total):
        due = {b: counts[b] * (k + 0.5) / total - placed[b] for b in counts if placed[b] < counts[b]}
        branch = max(due, key=lambda b: (due[b], -list(counts).index(b)))
        placed[branch] += 1
        order.append(branch)
    return order


def interleave(branches):
    """Two-finger units left to right, mirror-symmetric about the row's centre."""
    pairs = {b: units // 2 for b, units in branches.items()}
    half = spread({b: n // 2 for b, n in pairs.items() if n // 2})
    centre = [b for b, n in pairs.items() if n % 2]
    return half + centre + half[::-1]


def split_ends(units):
    """Give a row that starts and ends in one branch a different last unit, keeping every
    branch's centroid: the last unit trades places with a unit of another branch i places in,
    and an inner unit of the end branch trades with one of that other branch i places to its
    right, so that each branch moves by i one way and by i the other."""
    units = list(units)
    last = len(units) - 1
    if units[0] != units[last]:
        return units
    end = units[0]
    for i in range(1, last):
        other = units[last - i]
        if other == end:
            continue
        for j in range(1, last - i):
            taken = {0, last, last - i}
            if units[j] == end and units[j + i] == other and not {j, j + i} & taken:
                units[last], units[last - i] = other, end
                units[j], units[j + i] = other, end
                return units
    return units


def arrange(branches, matched=()):
    """Two-finger units of each row, left to right.

    With every branch a multiple of 4 fingers there are two rows, the lower one the upper
    turned by 180 degrees, so every branch has its centroid at the array's centre whatever
    the order in a row. The upper row is ordered so that it ends in two different branches.
    With two matched branches the lower row is instead the upper one mirrored with the two
    swapped, so that their drains see the same wiring, and the upper row is mirror-symmetric
    with the matched units taking turns in its outermost and every other shared place.
    Otherwise the array is one mirror-symmetric row, whose ends are then split by two
    trades of units that leave every centroid in place.
    """
    if len(branches) < 2:
        return [interleave(branches)]
    if any(units % 4 for units in branches.values()):
        return [split_ends(interleave(branches))]
    if matched:
        first, second = matched
        merged = {b: units // 2 for b, units in branches.items() if b not in matched}
        merged[first] = branches[first]
        upper = interleave(merged)
        if upper[0] != first:
            k = upper.index(first)
            for a, b in ((0, k), (len(upper) - 1, len(upper) - 1 - k)):
                upper[a], upper[b] = upper[b], upper[a]
        places = [k for k, b in enumerate(upper) if b == first]
        for turn, k in enumerate(places):
            upper[k] = second if turn % 2 else first
        swap = {first: second, second: first}
        return [upper, [swap.get(b, b) for b in upper]]
    upper = spread({b: units // 4 for b, units in branches.items()})
    if upper[0] == upper[-1]:
        k = max(k for k, b in enumerate(upper) if b != upper[0])
        upper[k], upper[-1] = upper[-1], upper[k]
    return [upper, upper[::-1]]


def via2(cell, xc, yc):
    half = VIA2_REGION // 2
    cell.paint("via2", Rect(xc - half, yc - half, xc + half, yc + half))


def draw_half(params, row, bus_nets, bus_y, gate_bus, drain_net):
    """One row with its buses above, its gate bus below and the diode strap at the left."""
    half = Cell(params.name)
    nets = row.nets(drain_net)
    draw_row(half, row, params.device, dict.fromkeys(params.branches, sum(gate_bus) // 2),
             nets, bus_y)

    # Gate bus on Metal1, reaching left to the diode strap
    xs = [x for branch in params.branches for x in row.gate_centres(branch)]
    strap_x = row.column(0) - STRAP_CLEARANCE - M3_STRAP // 2
    # Without a diode the bus reaches past the first gate to land the gate pin's via
    left = strap_x - VIA2_REGION // 2 - ENDCAP if params.diode else \
        min(xs) - COLUMN_M1 // 2 - GATE_PIN_ROOM
    span = (left, max(xs) + COLUMN_M1 // 2)
    half.paint("m1", Rect(span[0], gate_bus[0], span[1], gate_bus[1]),
               role={"kind": "gate_bus", "net": "G"})

    # Drain and source buses on Metal2
    ends = bus_ends(row, nets, bus_nets)
    if params.diode:
        ends["G"][0] = strap_x - VIA2_REGION // 2 - ENDCAP

    # Stretch a drain bus over a single column to the width of a via stack
    for net, (x1, x2) in ends.items():
        if x2 - x1 < BUS:
            middle = R.snap((x1 + x2) / 2)
            ends[net] = [middle - BUS // 2, middle + BUS // 2]
    for net, (x1, x2) in ends.items():
        y1, y2 = bus_y[net]
        half.paint("m2", Rect(x1, y1, x2, y2), role={"kind": "bus", "net": net})

    # Diode strap on Metal3 from the gate bus up to the diode's drain bus
    if params.diode:
        gate_y = sum(gate_bus) // 2
        drain_y = sum(bus_y["G"]) // 2
        region = VIA2_REGION // 2
        half.paint("m3", Rect(strap_x - M3_STRAP // 2, gate_y - region - 50,
                              strap_x + M3_STRAP // 2, drain_y + region + 50),
                   role={"kind": "diode_strap", "net": "G"})
        half.paint("m2", Rect(strap_x - STACK_PAD // 2, gate_y - STACK_PAD // 2,
                              strap_x + STACK_PAD // 2, gate_y + STACK_PAD // 2))
        half.paint("via1", Rect(strap_x - region, gate_y - region, strap_x + region,
                                gate_y + region))
        for yc in (gate_y, drain_y):
            half.paint("via2", Rect(strap_x - region, yc - region, strap_x + region,
                                    yc + region))
    return half, ends, span


def draw(params):
    validate(params)
    polarity = kit.device(params.device)["polarity"]
    ring_tap = layers(params.device)[2]
    cell = Cell(params.name)
    wf = R.nm(params.finger_width)
    rows = arrange(params.branches, params.matched)
    dummies = ["dummy"] * DUMMIES_PER_END
    upper = Row(wf, R.nm(params.length), dummies + [b for b in rows[0] for _ in (0, 1)]
                + dummies)
    right = upper.count * upper.pitch + SD
    drains = [b for b in params.branches if b != params.diode]

    def drain_net(branch):
        return "G" if branch == params.diode else "D" + branch

    # Buses above the upper row, source first
    bus_y = {}
    y = wf + 900
    bus_nets = ["S"] + [drain_net(b) for b in params.branches]
    for net in bus_nets:
        bus_y[net] = (y, y + BUS)
        y += BUS + BUS_GAP
    gate_bus = (-630, -630 + GATE_BUS)
    half, ends, (gate_left, gate_right) = draw_half(params, upper, bus_nets, bus_y, gate_bus,
                                                    drain_net)
    cell.place(half, lambda rect: rect)

    # The lower row: the upper one turned about the point between the gate buses
    def turn(rect):
        return Rect(right - rect.x2, 2 * AXIS - rect.y2, right - rect.x1, 2 * AXIS - rect.y1)

    # With matched branches it is the upper one mirrored about AXIS with the two swapped
    def mirrored(rect):
        return Rect(rect.x1, 2 * AXIS - rect.y2, rect.x2, 2 * AXIS - rect.y1)

    swap = {}
    if params.matched:
        first, second = params.matched
        swap = {first: second, second: first, "D" + first: "D" + second,
                "D" + second: "D" + first}
    lower, lower_ends = {}, {}
    if len(rows) == 2 and swap:
        cell.place(half, mirrored, rename=swap)
        for net in bus_y:
            y1, y2 = bus_y[swap.get(net, net)]
            lower[net] = (2 * AXIS - y2, 2 * AXIS - y1)
            lower_ends[net] = ends[swap.get(net, net)]
        gate_span = (gate_left, gate_right)
    elif len(rows) == 2:
        cell.place(half, turn)
        for net, (y1, y2) in bus_y.items():
            lower[net] = (2 * AXIS - y2, 2 * AXIS - y1)
            lower_ends[net] = (right - ends[net][1], right - ends[net][0])
        gate_span = (right - gate_right, right - gate_left)
    spans = list(bus_y.values()) + list(lower.values())
    low = min(y1 for y1, _ in spans) if lower else gate_bus[0] - 100
    high = max(y2 for _, y2 in spans)

    # Straps that join each net's buses of the two rows, on Metal3 at both ends
    strap = {net: STRAP_START + STRAP_STEP * k for k, net in enumerate(bus_nets)}

    # Matched drains trade places at the right, so that each has one inner and one outer strap
    strap_right = dict(strap)
    if swap:
        first, second = ("D" + b for b in params.matched)
        strap_right[first], strap_right[second] = strap[second], strap[first]
    reach = max(strap.values()) + STRAP_REACH if lower else -min(gate_left, -SD) + 300

    # Rings around the rows and the straps, grown onto the routing pitch
    box = Rect(-reach, low - 100, right + reach, high + 100)
    box, boundary = edge.fit(grow(box, RING_CLEARANCE), boundary_margin(ring_tap))
    if polarity == "p":
        inner, outer = draw_rings(cell, box, ring_tap, "S", "VSS")
    else:
        inner, outer = draw_rings(cell, box, ring_tap, "VSS", "VDD")

    if lower:
        for net in bus_nets:
            for side in ("left", "right"):
                xc = -strap[net] if side == "left" else right + strap_right[net]
                centres = []
                for spans_of, ends_of in ((bus_y, ends), (lower, lower_ends)):
                    y1, y2 = spans_of[net]
                    x1, x2 = ends_of[net]
                    if side == "left":
                        cell.paint("m2", Rect(xc - M3_STRAP // 2, y1, x1, y2))
                    else:
                        cell.paint("m2", Rect(x2, y1, xc + M3_STRAP // 2, y2))
                    centres.append((y1 + y2) // 2)
                    via2(cell, xc, (y1 + y2) // 2)
                cell.paint("m3", Rect(xc - M3_STRAP // 2, min(centres) - VIA2_REGION // 2 - 50,
                                      xc + M3_STRAP // 2, max(centres) + VIA2_REGION // 2 + 50),
                           role={"kind": "strap", "net": net})

        # Gate buses of the two rows joined on Metal1 at both ends
        gate_lower = (2 * AXIS - gate_bus[1], 2 * AXIS - gate_bus[0])
        for side in ("left", "right"):
            xc = -GATE_JOIN if side == "left" else right + GATE_JOIN
            for (y1, y2), (x1, x2) in ((gate_bus, (gate_left, gate_right)),
                                       (gate_lower, gate_span)):
                if side == "left":
                    cell.paint("m1", Rect(xc - M3_STRAP // 2, y1, x1, y2))
                else:
                    cell.paint("m1", Rect(x2, y1, xc + M3_STRAP // 2, y2))
            cell.paint("m1", Rect(xc - M3_STRAP // 2, gate_lower[0], xc + M3_STRAP // 2,
                                  gate_bus[1]), role={"kind": "gate_join", "net": "G"})

    # A PMOS source bus reaches over the n-well ring, with a via on each side
    if polarity == "p":
        for y1, y2 in [bus_y["S"]] + ([lower["S"]] if lower else []):
            cell.paint("m2", Rect(inner.outer.x1, y1, inner.outer.x2, y2))
            for xc in (inner.outer.x1 + inner.width // 2, inner.outer.x2 - inner.width // 2):
                via1(cell, xc, (y1 + y2) // 2)

    # Pins at the left side: the upper row's buses, and the gate bus without a diode
    for net in bus_nets:
        y1, y2 = bus_y[net]
        stub = Rect(boundary.x1, y1, ends[net][0], y2)
        cell.paint("m2", stub, role={"kind": "pin", "net": net})
        cell.label(net, "m2", Rect(boundary.x1, y1, boundary.x1 + edge.LABEL, y2))

        # Give the lower row's bus the same run, so that each matched drain sees one of each
        if swap:
            y1, y2 = lower[net]
            cell.paint("m2", Rect(boundary.x1, y1, lower_ends[net][0], y2))
    if not params.diode:
        gate_y = sum(gate_bus) // 2
        start = gate_left + GATE_PIN_ROOM // 2
        via1(cell, start, gate_y)
        edge.pin(cell, "G", "m2", boundary, "left", gate_y, start + edge.PIN // 2 + 50)

    ports = ["G", "S"] + ["D" + b for b in drains]
    if polarity == "p":
        label_ring(cell, outer)
        ports.append("VSS")
    else:
        label_ring(cell, inner)
        label_ring(cell, outer)
        ports += ["VSS", "VDD"]

    # Origin at the lower left
    cell.shift(-boundary.x1, -boundary.y1)
    box = Rect(box.x1 - boundary.x1, box.y1 - boundary.y1, box.x2 - boundary.x1,
               box.y2 - boundary.y1)

    record = {
        "kind": "mirror",
        "device": params.device,
        "finger_width": wf,
        "length": upper.length,
        "branches": dict(params.branches),
        "diode": params.diode,
        "matched": list(params.matched),
        "dummies_per_end": DUMMIES_PER_END,
        "rows": rows,
        "units": [b for units in rows for b in units],
        "ports": ports,
        "box": box.as_list(),
        "rings": ["inner", "outer"],
    }
    return cell, record


def netlist(params, record):
    polarity = kit.device(params.device)["polarity"]
    dummies = ["dummy"] * record["dummies_per_end"]
    gates = [gate for units in record["rows"]
             for gate in dummies + [b for b in units for _ in (0, 1)] + dummies]
    fingers = [{"branch": b,
                "drain": "G" if b == params.diode else "D" + b} for b in gates]
    return render.render(
        "mirror.spice.j2",
        name=params.name,
        device=params.device,
        branches=params.branches,
        diode=params.diode,
        w=f"{params.finger_width:g}",
        l=f"{params.length:g}",
        fingers=fingers,
        ports=record["ports"],
        bulk="S" if polarity == "p" else "VSS",
    )

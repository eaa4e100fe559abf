"""Guard ring and dummy structure check"""

import argparse
import json
import sys
from dataclasses import dataclass, field

import klayout.db as db

from ..kit import LAYERS
from .geometry import lacking
from .gds import Cell, CheckError

# Cuts and the conductors that they join, bottom up
JOINS = (
    ("Cont", ("diffusion", "GatPoly", "Metal1")),
    ("Via1", ("Metal1", "Metal2")),
    ("Via2", ("Metal2", "Metal3")),
    ("Via3", ("Metal3", "Metal4")),
    ("Via4", ("Metal4", "Metal5")),
    ("TopVia1", ("Metal5", "TopMetal1")),
    ("Vmim", ("MIM", "TopMetal1")),
    ("TopVia2", ("TopMetal1", "TopMetal2")),
)

# Probe offset into the diffusion beside a gate, in database units
PROBE = 20

RING_NAMES = {"ptap": "P+ substrate ring", "ntap": "N+ well ring"}

# Devices that each kind of cell draws
DRAWS = {
    "pair": "MOS gates",
    "mirror": "MOS gates",
    "capacitor": "MIM units",
    "resistor": "rppd bodies",
    "guard_ring": None,
}


@dataclass
class Found:
    cell: str
    devices: int = 0
    rings: dict = field(default_factory=dict)       # tap kind: closed rings around the devices
    rows: list = field(default_factory=list)        # per row: (dummies, gates, ends tied)
    array: tuple = ()                               # MIM sites: rows, columns, dummies
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


def record_for(path):
    record_path = path.with_suffix(".json")
    if not record_path.is_file():
        raise CheckError(f"generator record {record_path} not found")
    try:
        record = json.loads(record_path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"generator record {record_path} is not valid JSON: {error}") from None
    if not isinstance(record, dict):
        raise CheckError(f"generator record {record_path} is not a JSON object")
    problem = lacking(record)
    if problem:
        raise CheckError(f"generator record {record_path} {problem}")
    return record


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def closed_rings(region, devices, box):
    """Polygons of a tap region that close around every device, or around the box."""
    rings = 0
    for polygon in region.each():
        for hole in holes(polygon):
            inside = db.Region(hole)
            target = devices if not devices.is_empty() else db.Region(box)
            if (target - inside).is_empty():
                rings += 1
    return rings


def connectivity(cell):
    """Extract the nets of diffusion, poly, metal and MIM plates, with no devices."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(cell.layout, cell.cell, []))
    layers = {}
    for name in LAYERS:
        index = cell.layout.find_layer(*LAYERS[name])
        if index is None:
            index = cell.layout.layer(*LAYERS[name])
        layers[name] = l2n.make_layer(index, name)
    layers["diffusion"] = layers["Activ"] - layers["GatPoly"]
    l2n.register(layers["diffusion"], "diffusion")

    # Join the conductors through their cuts
    for cut, conductors in JOINS:
        l2n.connect(layers[cut])
        for name in conductors:
            l2n.connect(layers[name])
            l2n.connect(layers[cut], layers[name])
    l2n.extract_netlist()
    return l2n, layers


def net_at(l2n, layer, point):
    net = l2n.probe_net(layer, point)
    return None if net is None else net.cluster_id


def check_rows(cell, gates, found, per_end=1, devices=1):
    """Every row of gates starts and ends with per_end dummies, gates tied to both sides, and
    where the cell holds several devices, the outermost active gates of the rows drain into
    more than one net."""
    l2n, layers = connectivity(cell)
    poly, diffusion = layers["GatPoly"], layers["diffusion"]
    activ = cell.region("Activ")
    ends = set()
    for row in activ.each():
        inside = gates.interacting(db.Region(row))
        if inside.is_empty():
            continue
        stripes = sorted(inside.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
        box = row.bbox()
        along_x = box.width() >= box.height()
        if not along_x:
            stripes.sort(key=lambda p: p.bbox().bottom)
        tied, drains = [], []
        for stripe in stripes:
            b = stripe.bbox()
            centre = b.center()
            if along_x:
                sides = (db.Point(b.left - PROBE, centre.y), db.Point(b.right + PROBE, centre.y))
            else:
                sides = (db.Point(centre.x, b.bottom - PROBE), db.Point(centre.x, b.top + PROBE))
            gate = net_at(l2n, poly, centre)
            nets = [net_at(l2n, diffusion, point) for point in sides]
            tied.append(gate is not None and all(net == gate for net in nets))
            drains.append(nets)
        dummies = sum(tied)
        found.rows.append((dummies, len(stripes), (tied[0], tied[-1])))
        where = f"row at ({cell.um(box.left):.2f}, {cell.um(box.bottom):.2f}) um"
        for side, order in (("first", tied), ("last", tied[::-1])):
            leading = next((k for k, ok in enumerate(order) if not ok), len(order))
            if leading == 0:
                found.problems.append(f"{where}: the {side} gate is not a dummy")
            elif leading < per_end:
                found.problems.append(f"{where}: {leading} dummies at the {side} end, the "
                                      f"generator drew {per_end}")

        # The drain of an outermost active gate lies on its side away from the row end
        active = [k for k, ok in enumerate(tied) if not ok]
        if active:
            ends.update((drains[active[0]][1], drains[active[-1]][0]))
    if devices > 1 and found.rows and len(ends) < 2:
        found.problems.append("the outermost active gates of every row drain into one net")


def check_array(cell, record, found):
    """A grid of MIM units filled row by row from the lower left, each with its top plate on
    a net of its own; a dummy, whose plates share one net, is a fault, since the capacitor is
    one device."""
    l2n, layers = connectivity(cell)
    units = list(cell.region("MIM").each())
    xs = sorted({unit.bbox().left for unit in units})
    ys = sorted({unit.bbox().bottom for unit in units})
    placed = {}
    for unit in units:
        b = unit.bbox()
        top = net_at(l2n, layers["MIM"], b.center())
        bottom = net_at(l2n, layers["Metal5"], b.center())
        placed[(ys.index(b.bottom), xs.index(b.left))] = top is not None and top == bottom
    dummies = sum(placed.values())
    found.array = (len(ys), len(xs), dummies)
    last = len(ys) - 1
    for row in range(len(ys)):
        reach = len(xs) if row < last else len([key for key in placed if key[0] == last])
        for column in range(reach):
            if (row, column) not in placed:
                found.problems.append(f"MIM site at row {row}, column {column} is missing")
            elif placed[(row, column)]:
                found.problems.append(f"MIM unit at row {row}, column {column} has both plates "
                                      "on one net")
    expected = record.get("active")
    if not isinstance(expected, int) or isinstance(expected, bool):
        raise CheckError(f"{cell.name}: the generator record gives no unit count")
    if len(units) - dummies != expected:
        found.problems.append(f"{len(units) - dummies} MIM units, the generator drew {expected}")


def check(path, name=None):
    cell = Cell(path, name)
    record = record_for(cell.path)
    found = Found(cell.name)

    # Sort the diffusion into taps and find the devices
    activ, nwell = cell.region("Activ"), cell.region("NWell")
    psd, poly = cell.region("pSD"), cell.region("GatPoly")
    taps = {"ptap": (activ & psd) - nwell, "ntap": (activ & nwell) - psd}
    gates = (activ & poly).merged()
    resistors = cell.region("PolyRes")
    devices = (gates + resistors).merged()
    found.devices = gates.count() + resistors.count()
    mims = cell.region("MIM")
    if found.devices == 0 and mims.is_empty() and "rings" not in record:
        raise CheckError(f"{cell.name}: no MOS gate, rppd body, MIM unit or generator ring "
                         "to check")

    # Match the devices in the GDS to the kind of cell in the record
    cell_kind = record["kind"]
    held = {"MOS gates": not gates.is_empty(), "rppd bodies": not resistors.is_empty(),
            "MIM units": not mims.is_empty()}
    for devices_name, present in held.items():
        listed = DRAWS[cell_kind] == devices_name
        if present and not listed:
            found.problems.append(f"the GDS holds {devices_name}, which a {cell_kind} does "
                                  "not draw")
        if listed and not present:
            found.problems.append(f"the record of a {cell_kind} draws {devices_name} but the "
                                  "GDS holds none")

    # Ask for the rings that the devices need and the generator drew
    needed = {}
    if not gates.is_empty():
        needed = {"ptap": 1, "ntap": 1}
    elif not resistors.is_empty():
        needed = {"ptap": 1}
    drawn = len(record.get("rings", []))
    box = db.Box(*record["box"])
    for kind, region in taps.items():
        found.rings[kind] = closed_rings(region.merged(), devices, box)
    for kind, count in needed.items():
        if found.rings[kind] < count:
            found.problems.append(f"no closed {RING_NAMES[kind]} around the devices")
    closed = sum(found.rings.values())
    if closed < drawn:
        found.problems.append(f"{closed} closed rings, the generator drew {drawn}")

    # Check the dummy ring of a MIM array. Only a capacitor record gives the dummy count,
    # and MIM units under a record of another kind are already reported.
    if not mims.is_empty() and DRAWS[cell_kind] == "MIM units":
        check_array(cell, record, found)

    # Check the dummies at every row end
    if not gates.is_empty():
        per_end = record.get("dummies_per_end")
        check_rows(cell, gates, found, per_end or 1, device_count(record))
        if per_end is not None:
            expected = 2 * per_end * len(found.rows)
            dummies = sum(row[0] for row in found.rows)
            if dummies < expected:
                found.problems.append(f"{dummies} dummies, the generator drew {expected}")
    return found


def device_count(record):
    """Devices that the generator drew: the two of a pair, the branches of a mirror."""
    if record["kind"] == "pair":
        return 2
    if record["kind"] == "mirror" and isinstance(record.get("branches"), dict):
        return len(record["branches"])
    return 1


def describe(found):
    rings = ", ".join(f"{count} closed {RING_NAMES[kind]}" for kind, count in found.rings.items())
    text = f"{found.devices} devices, {rings}"
    if found.array:
        rows, columns, dummies = found.array
        text += f", {rows} x {columns} MIM sites with {dummies} dummies"
    if found.rows:
        dummies = sum(row[0] for row in found.rows)
        gates = sum(row[1] for row in found.rows)
        rows = len(found.rows)
        text += f", {rows} row{'s' if rows > 1 else ''} of {gates} gates with {dummies} dummies"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check guard rings and dummies in a GDS")
    parser.add_argument("layouts", nargs="+")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    status = 0
    for path in args.layouts:
        try:
            found = check(path, args.cell)
        except CheckError as error:
            print(f"{path}: FAIL {error}")
            status = 1
            continue
        verdict = "pass" if found.passed else "FAIL"
        print(f"{found.cell}: {verdict} {describe(found)}")
        for problem in found.problems:
            print(f"{found.cell}: FAIL {problem}")
        if not found.passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

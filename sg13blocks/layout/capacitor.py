"""MIM capacitor unit array"""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..netlist import render
from . import edge
from . import rules as R
from .tcl import Cell, Rect

DEVICE = "cap_cmim"
CORNER = "cap_typ"

# Kit limits on one cap_cmim (um, um2)
MIM_MIN_WIDTH = 1.14        # MIM.a
MIM_MIN_AREA = 1.3          # MIM.f
MIM_MAX_AREA = 5625.0       # MIM.g

# Array geometry (nm)
VMIM_SURROUND = 200         # MIM around the Vmim region, as the kit's generator draws it
TM1_WIDTH = 1640            # TM1.a
TM1_SPACE = 1640            # TM1.b
GAP = 1400                  # MIM to MIM; keeps the TopMetal1 pads of two sites TM1.b apart
STRAP = 3000                # TopMetal1 strap between sites
MARGIN = 600                # Metal5 beyond the outer MIM edges, MIM.c
VIA6_SIZES = (3860, 1900)   # 2 x 2 or one TopVia2 cut in Magic's via6 area
EXIT_WIDTH = 4000           # TopMetal2 strap of PLUS, under the 5 um of TM2.bR

# Via stacks of the pins down to Metal3 (nm): PLUS left of the array, TM1.b clear of the
# units' TopMetal1, and MINUS on a Metal5 tab at the lower right
STACK_X = 3000
TOP_PAD = 4000
VIA5_AREA = 620             # one TopVia1 cut in Magic's via5 area
VIA6_AREA = 1900            # one TopVia2 cut
PAD = 1000
CUT_AREA = 400
TAB = 1500
PIN_DROP = 1000             # least run of the pins below the array

TOLERANCE = 0.05            # drawn capacitance against the target
MAX_SITES = 1024            # Magic extracts 256 units in 2 to 3 minutes

OPTIONAL = ("unit", "columns")


@dataclass
class Params:
    name: str
    capacitance: float              # F, the target
    unit: float = 7.0               # um, side of one square unit
    columns: int = 0                # active columns; 0 keeps the active block near square
    kit: str = kit.KIT


def coefficients(name=kit.KIT, corner=CORNER):
    """Areal (F/um2) and edge (F/um) capacitance of cap_cmim in the kit's ngspice models.

    The kit's subcircuit hands w and l to cmim_core in um (w/sf with sf = 1e-6 and scale=1),
    so CJ is per um2 and CJSW per um of edge.
    """
    models = kit.kit_root(name) / "libs.tech" / "ngspice" / "models"
    corners, library = models / "cornerCAP.lib", models / "capacitors_mod.lib"
    for path in (corners, library):
        if not path.is_file():
            raise kit.KitError(f"missing capacitor model file {path}")

    # Read the corner's parameters
    section = re.search(rf"^\.LIB\s+{corner}\s*$(.*?)^\.ENDL", corners.read_text(),
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not section:
        raise kit.KitError(f"{corners} has no section {corner}")
    params = {}
    for key, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", section.group(1),
                                 re.MULTILINE | re.IGNORECASE):
        params[key.lower()] = product(value, params)

    # Read the core model's area and edge terms
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", library.read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not model:
        raise kit.KitError(f"{library} has no cmim_core model")
    terms = {k.upper(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", model.group(1))}
    if "CJ" not in terms or "CJSW" not in terms:
        raise kit.KitError(f"cmim_core in {library} lacks CJ or CJSW")
    return product(terms["CJ"], params), product(terms["CJSW"], params)


def product(text, params):
    """Value of a kit expression such as 0.9*1.5E-15 or cap_carea."""
    value = 1.0
    for factor in text.split("*"):
        factor = factor.strip().lower()
        if factor in params:
            value *= params[factor]
        else:
            try:
                value *= float(factor)
            except ValueError:
                raise kit.KitError(f"can't evaluate {text!r} in the capacitor models") from None
    return value


def unit_capacitance(side_um, carea, cperi):
    return carea * side_um ** 2 + cperi * 4 * side_um


def validate(params):
    kit.check_kit(params.kit)
    unit, target = params.unit, params.capacitance
    if isinstance(unit, bool) or not isinstance(unit, (int, float)) or not math.isfinite(unit):
        raise kit.KitError(f"unit side {unit!r} is not a number")
    if isinstance(target, bool) or not isinstance(target, (int, float)) \
            or not math.isfinite(target) or target <= 0:
        raise kit.KitError(f"capacitance {target!r} F must be a number above 0")
    if isinstance(params.columns, bool) or not isinstance(params.columns, int) \
            or params.columns < 0:
        raise kit.KitError(f"columns = {params.columns!r} must be 0 or a whole number above 0")

    # Unit side against the kit and against the array's own pads
    if unit < MIM_MIN_WIDTH or unit * unit < MIM_MIN_AREA:
        raise kit.KitError(
            f"unit side {unit:g} um is under the kit's minimum of {MIM_MIN_WIDTH} um and "
            f"{MIM_MIN_AREA} um2 for {DEVICE} (MIM.a, MIM.f)")
    smallest = (max(TM1_WIDTH, VIA6_SIZES[-1]) + 2 * VMIM_SURROUND) / 1000
    if unit < smallest:
        raise kit.KitError(
            f"unit side {unit:g} um is too small for the top plate's TopMetal1 pad and "
            f"its TopVia2: use at least {smallest:g} um")
    if unit * unit > MIM_MAX_AREA:
        raise kit.KitError(
            f"unit side {unit:g} um is over the kit's largest {DEVICE} of {MIM_MAX_AREA:g} um2 "
            "(MIM.g)")
    if R.nm(unit) != round(unit * 1000, 6):
        raise kit.KitError(f"unit side {unit:g} um must lie on the {R.GRID} nm grid")

    # Unit count for the target
    carea, cperi = coefficients(params.kit)
    each = unit_capacitance(unit, carea, cperi)
    count = round(target / each)
    if count < 1:
        raise kit.KitError(
            f"capacitance {target:.4g} F is too small for one {unit:g} um unit of "
            f"{each * 1e15:.2f} fF")
    error = abs(count * each - target) / target
    if error > TOLERANCE:
        raise kit.KitError(
            f"capacitance {target:.4g} F is {100 * error:.1f} percent from {count} x "
            f"{each * 1e15:.2f} fF, more than {100 * TOLERANCE:g}: use a smaller unit")
    if params.columns > count:
        raise kit.KitError(f"{params.columns} columns are more than the {count} units")
    columns = params.columns or math.ceil(math.sqrt(count))
    rows = math.ceil(count / columns)
    if count > MAX_SITES:
        raise kit.KitError(
            f"{count} units are over the {MAX_SITES} that the flow extracts in reasonable "
            "time: use a larger unit")
    return count, rows, columns, carea, cperi, each


def layout_sites(count, rows, columns, side):
    """Every unit of the array, filled row by row from the lower left: (row, column, kind,
    MIM rect). Cc is one capacitor, so no dummy unit surrounds it."""
    pitch = side + GAP
    top_actives = count - (rows - 1) * columns
    sites = []
    for row in range(rows):
        for column in range(columns if row < rows - 1 else top_actives):
            x, y = MARGIN + column * pitch, MARGIN + row * pitch
            sites.append((row, column, "active", Rect(x, y, x + side, y + side)))
    return sites


def centre(rect):
    return rect.x1 + R.snap((rect.x2 - rect.x1) / 2), rect.y1 + R.snap((rect.y2 - rect.y1) / 2)


def shrink(rect, d):
    return Rect(rect.x1 + d, rect.y1 + d, rect.x2 - d, rect.y2 - d)


def bottom_plate(count, rows, columns, side):
    """Metal5 under the units only: the full rows, and the top row as far as it reaches."""
    pitch = side + GAP
    top_actives = count - (rows - 1) * columns
    width = 2 * MARGIN + columns * pitch - GAP
    height = 2 * MARGIN + rows * pitch - GAP
    rects = [Rect(0, (rows - 1) * pitch, 2 * MARGIN + top_actives * pitch - GAP, height)]
    if rows > 1:
        rects.insert(0, Rect(0, 0, width, MARGIN + (rows - 1) * pitch))
    return rects, width, height


def draw(params):
    count, rows, columns, carea, cperi, each = validate(params)
    side = R.nm(params.unit)
    pad = side - 2 * VMIM_SURROUND
    half = min(STRAP, pad) // (2 * R.GRID) * R.GRID
    sites = layout_sites(count, rows, columns, side)
    grid = {(row, column): (kind, rect) for row, column, kind, rect in sites}
    plates, width, height = bottom_plate(count, rows, columns, side)
    cell = Cell(params.name)

    # Paint the bottom plate under the units and every MIM
    for rect in plates:
        cell.paint("m5", rect, role={"kind": "bottom", "net": "MINUS"})
    for row, column, kind, rect in sites:
        cell.paint("mimcap", rect, role={"kind": kind, "row": row, "column": column})
        cell.paint("m6", shrink(rect, VMIM_SURROUND))

    # Join neighbouring top plates on TopMetal1
    for (row, column), (kind, rect) in grid.items():
        x, y = centre(rect)
        for step in ((0, 1), (1, 0)):
            neighbour = grid.get((row + step[0], column + step[1]))
            if neighbour:
                nx, ny = centre(neighbour[1])
                cell.paint("m6", Rect(x - half, y - half, nx + half, ny + half),
                           role={"kind": "strap", "net": "PLUS"})

    # Contact every top plate through Vmim
    for _, _, _, rect in sites:
        cell.paint("mimcc", shrink(rect, VMIM_SURROUND))

    # Bring PLUS out left of the array on TopMetal2, from a unit of a full row
    exit_row = (rows - 1) // 2
    _, exit_rect = grid[(exit_row, 0)]
    x, y = centre(exit_rect)
    stack_x = -STACK_X
    cell.paint("m7", Rect(stack_x, y - EXIT_WIDTH // 2, x + EXIT_WIDTH // 2,
                          y + EXIT_WIDTH // 2), role={"kind": "exit", "net": "PLUS"})
    via = next(size for size in VIA6_SIZES if size <= pad) // 2
    cell.paint("via6", Rect(x - via, y - via, x + via, y + via))

    # Boundary on the routing pitch, with the pins' run below the array
    left = stack_x - TOP_PAD // 2
    right = left + math.ceil((width + TAB - left) / edge.PITCH) * edge.PITCH
    bottom = height - math.ceil((height + PIN_DROP) / edge.PITCH) * edge.PITCH
    boundary = Rect(left, bottom, right, height)

    # Stack PLUS down to Metal3 and MINUS from a Metal5 tab
    def square(xc, yc, size):
        return Rect(xc - size // 2, yc - size // 2, xc + size // 2, yc + size // 2)

    stacks = [("PLUS", stack_x, y), ("MINUS", R.snap((width + right) / 2), TAB // 2)]
    cell.paint("m5", Rect(width - MARGIN, 0, right, TAB), role={"kind": "tab", "net": "MINUS"})
    for net, xc, yc in stacks:
        if net == "PLUS":
            cell.paint("m7", square(xc, yc, TOP_PAD))
            cell.paint("via6", square(xc, yc, VIA6_AREA))
            cell.paint("m6", square(xc, yc, TOP_PAD))
            cell.paint("via5", square(xc, yc, VIA5_AREA))
            cell.paint("m5", square(xc, yc, PAD))
        cell.paint("via4", square(xc, yc, CUT_AREA))
        cell.paint("m4", square(xc, yc, PAD))
        cell.paint("via3", square(xc, yc, CUT_AREA))
        cell.paint("m3", square(xc, yc, PAD))
        edge.pin(cell, net, "m3", boundary, "bottom", xc, yc)

    # Origin at the lower left
    cell.shift(-left, -bottom)

    def moved(rect):
        return Rect(rect.x1 - left, rect.y1 - bottom, rect.x2 - left, rect.y2 - bottom)

    record = {
        "kind": "capacitor",
        "device": DEVICE,
        "corner": CORNER,
        "target": params.capacitance,
        "unit_side": side,
        "pitch": side + GAP,
        "active": len(sites),
        "dummies": 0,
        "rows": rows,
        "columns": columns,
        "array_rows": rows,
        "array_columns": columns,
        "carea": carea,
        "cperi": cperi,
        "unit_capacitance": each,
        "capacitance": len(sites) * each,
        "sites": [{"row": row, "column": column, "kind": kind, "rect": moved(rect).as_list()}
                  for row, column, kind, rect in sites],
        "ports": ["PLUS", "MINUS"],
        "box": moved(Rect(0, 0, width, height)).as_list(),
    }
    return cell, record


def netlist(params, record):
    side = f"{params.unit:g}"
    kinds = [site["kind"] for site in record["sites"]]
    return render.render(
        "capacitor.spice.j2",
        name=params.name,
        device=DEVICE,
        w=side,
        l=side,
        active=kinds.count("active"),
        dummies=kinds.count("dummy"),
        target=f"{params.capacitance * 1e12:.4g}",
        drawn=f"{record['capacitance'] * 1e12:.4g}",
        ports=record["ports"],
    )


# Record checks: each returns a list of problems, empty when the record passes

RECORD_KEYS = {"target": float, "unit_side": int, "active": int, "dummies": int,
               "carea": float, "cperi": float, "capacitance": float, "sites": list}
KIND_NAMES = {float: "number", int: "whole number", list: "list"}


def check_form(record):
    if not isinstance(record, dict):
        return ["record: not a JSON object"]
    problems = []
    for key, kind in RECORD_KEYS.items():
        value = record.get(key)
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            problems.append(f"record: {key} is missing or not a {KIND_NAMES[kind]}")
    for site in record["sites"] if isinstance(record.get("sites"), list) else []:
        rect = site.get("rect") if isinstance(site, dict) else None
        if not (isinstance(rect, list) and len(rect) == 4
                and all(isinstance(v, int) and not isinstance(v, bool) for v in rect)
                and rect[0] < rect[2] and rect[1] < rect[3]
                and site.get("kind") in ("active", "dummy")):
            problems.append(f"record: garbled site {site!r}")
            break
    if not problems and record["target"] <= 0:
        problems.append("record: target is not above 0")
    return problems


def check_count(record):
    """Active sites against the target and against the record's own counts."""
    side_um = record["unit_side"] / 1000
    each = unit_capacitance(side_um, record["carea"], record["cperi"])
    expected = round(record["target"] / each)
    kinds = [site["kind"] for site in record["sites"]]
    actives, dummies = kinds.count("active"), kinds.count("dummy")
    problems = []
    if actives != expected:
        problems.append(f"count: {actives} active units, the target needs {expected}")
    if record["active"] != actives or record["dummies"] != dummies:
        problems.append(f"count: the record gives {record['active']} active and "
                        f"{record['dummies']} dummy sites, its sites hold {actives} and {dummies}")
    return problems


def check_grid(record):
    """Active units only, on an evenly spaced grid filled row by row from the lower left."""
    side = record["unit_side"]
    sites = record["sites"]
    problems = []
    for site in sites:
        x1, y1, x2, y2 = site["rect"]
        if x2 - x1 != side or y2 - y1 != side:
            problems.append(f"grid: site at ({x1}, {y1}) is not a {side} nm square")
        if site["kind"] != "active":
            problems.append(f"grid: site at ({x1}, {y1}) is a {site['kind']}; the capacitor "
                            "is one device and draws no dummy")
    xs = sorted({site["rect"][0] for site in sites})
    ys = sorted({site["rect"][1] for site in sites})
    for name, values in (("columns", xs), ("rows", ys)):
        steps = {b - a for a, b in zip(values, values[1:])}
        if len(steps) > 1:
            problems.append(f"grid: {name} are not evenly spaced ({sorted(steps)} nm)")

    # Place each site on the grid; every row under the top one is full, the top one is
    # filled from the left
    placed = set()
    for site in sites:
        key = (ys.index(site["rect"][1]), xs.index(site["rect"][0]))
        if key in placed:
            problems.append(f"grid: two sites at row {key[0]}, column {key[1]}")
        placed.add(key)
    top = len(ys) - 1
    for row in range(len(ys)):
        reach = len(xs) if row < top else len([key for key in placed if key[0] == top])
        for column in range(reach):
            if (row, column) not in placed:
                problems.append(f"grid: site at row {row}, column {column} is missing")
    return problems


def check_capacitance(record):
    """Capacitance of the active units, from the record's area and edge values."""
    side_um = record["unit_side"] / 1000
    each = unit_capacitance(side_um, record["carea"], record["cperi"])
    actives = sum(1 for site in record["sites"] if site["kind"] == "active")
    drawn = actives * each
    problems = []
    error = abs(drawn - record["target"]) / record["target"]
    if error > TOLERANCE:
        problems.append(f"capacitance: {actives} units give {drawn:.4g} F, "
                        f"{100 * error:.1f} percent from the target {record['target']:.4g} F")
    if abs(record["capacitance"] - drawn) > 1e-6 * drawn:
        problems.append(f"capacitance: the record gives {record['capacitance']:.4g} F, "
                        f"its units give {drawn:.4g} F")
    return problems


def check_record(record):
    """Every problem of a capacitor record; an empty list means that it passes."""
    problems = check_form(record)
    if problems:
        return problems
    return check_count(record) + check_grid(record) + check_capacitance(record)


def check_file(path):
    path = Path(path)
    if not path.is_file():
        return [f"record: {path} not found"]
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        return [f"record: {path} is not valid JSON: {error}"]
    return check_record(record)

"""Ports of the drawn cells against the assembly rules, and their table for the README"""

import argparse
import json
import re
import sys
from pathlib import Path

import klayout.db as db

from ..kit import LAYERS

# Labels lie on the pin datatype of their conductor
LABEL_DATATYPE = 25
ROUTING = ("Metal2", "Metal3")

# A signal port lies within this distance of the cell's boundary (nm)
EDGE_NM = 1000

# Width and height are whole multiples of the routing pitch (nm)
PITCH_NM = 480

# Supply ports are the rings' taps, which the assembly joins by abutment, not by routing
SUPPLIES = ("VDD", "VSS")

# Matched ports, mirror-symmetric about the cell's centre line, within this distance (nm)
MATCHED = (("DA", "DB"), ("GA", "GB"))
SYMMETRY_NM = 10

BEGIN = "<!-- ports begin"
END = "<!-- ports end -->"
COMMAND = "python3 -m sg13blocks.checks.ports"


class PortError(ValueError):
    """A layout or record that can't give its ports."""


def layer_names():
    return {number: name for name, (number, _) in LAYERS.items()}


def read_cell(gds):
    """Boundary (nm) and labels (name: [(layer, x, y)]) of the GDS's top cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise PortError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PortError(f"{gds} can't be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PortError(f"{gds} holds {len(tops)} top cells, not one")
    top = tops[0]
    box = top.bbox()
    if box.empty():
        raise PortError(f"{gds} draws nothing")
    scale = layout.dbu * 1000
    names = layer_names()
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                layer = names.get(info.layer, f"layer {info.layer}")
                labels.setdefault(shape.text.string, []).append(
                    (layer, round(shape.text.x * scale), round(shape.text.y * scale)))
    bounds = tuple(round(v * scale) for v in (box.left, box.bottom, box.right, box.top))
    return bounds, labels


def side_of(bounds, x, y):
    """The nearest side of the boundary to a point, and the distance to it (nm)."""
    left, bottom, right, top = bounds
    sides = {"left": x - left, "right": right - x, "bottom": y - bottom, "top": top - y}
    side = min(sides, key=lambda name: (sides[name], name))
    return side, sides[side]


def judge(name, bounds, labels, ports):
    """Rows (port, layer, side, distance) and the problems against the assembly rules."""
    problems, rows = [], []
    left, bottom, right, top = bounds
    if (left, bottom) != (0, 0):
        problems.append(f"{name}: origin is not at the lower left (the boundary starts at "
                        f"{left}, {bottom} nm)")
    for side, size in (("width", right - left), ("height", top - bottom)):
        if size % PITCH_NM:
            problems.append(f"{name}: {side} {size / 1000:g} um is not a whole number of "
                            f"{PITCH_NM / 1000:g} um routing pitches")
    where = {}
    for port in ports:
        found = labels.get(port)
        if not found:
            problems.append(f"{name}: port {port} has no label")
            continue
        if len(found) > 1:
            problems.append(f"{name}: port {port} has {len(found)} labels")
        layer, x, y = found[0]
        side, distance = side_of(bounds, x, y)
        where[port] = (x, y)
        rows.append((port, layer, side, distance))
        if port in SUPPLIES:
            continue
        if layer not in ROUTING:
            problems.append(f"{name}: port {port} is on {layer}, not on Metal2 or Metal3")
        if distance > EDGE_NM:
            problems.append(f"{name}: port {port} lies {distance / 1000:g} um inside the "
                            f"{side} side, more than {EDGE_NM / 1000:g} um")
    centre = (left + right) / 2
    for first, second in MATCHED:
        if first in where and second in where:
            (x1, y1), (x2, y2) = where[first], where[second]
            if abs(x1 + x2 - 2 * centre) > SYMMETRY_NM or abs(y1 - y2) > SYMMETRY_NM:
                problems.append(f"{name}: ports {first} and {second} are not mirror-symmetric "
                                f"about the centre line ({x1}, {y1} and {x2}, {y2} nm)")
    return rows, problems


def read_ports(record_path):
    path = Path(record_path)
    if not path.is_file():
        raise PortError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PortError(f"{path} is not valid JSON: {error}") from None
    ports = record.get("ports")
    if not isinstance(ports, list) or not ports or \
            not all(isinstance(port, str) for port in ports):
        raise PortError(f"{path} gives no list of ports")
    return ports


def table(cells):
    """The README's port table: one block a cell."""
    lines = [f"{BEGIN} generated by {COMMAND} --readme, do not edit -->", ""]
    for name, bounds, rows in cells:
        left, bottom, right, top = bounds
        width, height = (right - left) / 1000, (top - bottom) / 1000
        lines += [f"{name}: {width:.2f} um x {height:.2f} um, {width * height:.1f} um2", "",
                  "| Port | Layer | Side | From the side |", "|---|---|---|---|"]
        lines += [f"| {port} | {layer} | {side} | {distance / 1000:.2f} um |"
                  for port, layer, side, distance in rows]
        lines.append("")
    lines.append(END)
    return "\n".join(lines) + "\n"


def replace_table(text, block):
    starts = [m.start() for m in re.finditer(re.escape(BEGIN), text)]
    ends = [m.end() for m in re.finditer(re.escape(END), text)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise PortError(f"the README needs exactly one '{BEGIN}' followed by one '{END}'")
    end = ends[0] + (1 if text[ends[0]:ends[0] + 1] == "\n" else 0)
    return text[:starts[0]] + block + text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", help="GDS files, each beside its JSON record")
    parser.add_argument("--readme", help="README whose port table to rewrite")
    args = parser.parse_args(argv)
    failures, cells = 0, []
    for gds in args.layouts:
        gds = Path(gds)
        try:
            ports = read_ports(gds.with_suffix(".json"))
            bounds, labels = read_cell(gds)
        except PortError as error:
            print(f"FAIL {gds.stem}: {error}")
            failures += 1
            continue
        rows, problems = judge(gds.stem, bounds, labels, ports)
        cells.append((gds.stem, bounds, rows))
        for problem in problems:
            print(f"FAIL {problem}")
        failures += bool(problems)
        if not problems:
            print(f"ok   {gds.stem}: origin at the lower left, {len(rows)} ports at the edges")
    if args.readme:
        path = Path(args.readme)
        try:
            path.write_text(replace_table(path.read_text(), table(cells)))
        except (OSError, PortError) as error:
            print(f"FAIL {error}")
            return 1
        print(f"wrote the port table into {path}")
    print(f"{failures} of {len(args.layouts)} cells break the assembly rules")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

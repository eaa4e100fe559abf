"""Hand figure of a net's wiring capacitance"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit
from ..kit import LAYERS
from .gds import Cell, CheckError
from .matched import MATCHED, NETLISTS, MatchError, capacitances
from .structure import connectivity

LAYOUTS = "build/layout"

# The hand figure may lie this fraction above or below the extracted total
LIMIT = 0.20

# Two nets of a pair must be ordered alike by hand and by extraction once their extracted
# totals lie this far apart. The hand figure errs by nearly the same fraction on both nets of
# a pair. In make matched on the cells of commit 042e0f3, its ratio to the extracted total
# differs between the two nets of a pair by 9.2 percent at most (mirror_nbias; 7.7 percent
# in pair_input).
ORDER_MARGIN = 0.10

# Wiring layers that the hand figure covers, and the conductors below each, nearest first
WIRING = ("Metal1", "Metal2", "Metal3")
BELOW = {
    "Metal1": ("GatPoly", "diffusion"),
    "Metal2": ("Metal1", "GatPoly", "diffusion"),
    "Metal3": ("Metal2", "Metal1", "GatPoly", "diffusion"),
}
UPPER_METALS = ("Metal4", "Metal5", "TopMetal1", "TopMetal2")

# Magic's type list and plane for each drawn layer, as the kit's extract section names them
MAGIC = {
    "Metal1": ("allm1", "metal1"),
    "Metal2": ("allm2", "metal2"),
    "Metal3": ("allm3", "metal3"),
    "GatPoly": ("allpoly", "active"),
    "diffusion": ("alldifflvnonfet", "active"),
}

# Statements of the extract section that give capacitance, and their argument counts
DEFAULT_STATEMENTS = {
    "defaultareacap": 3, "defaultperimeter": 3, "defaultsidewall": 4,
    "defaultoverlap": 5, "defaultsideoverlap": 5,
}
PLAIN_STATEMENTS = ("areacap", "perimc", "overlap", "sideoverlap", "sidewall", "perimcap")

# The unit of capacitance stated in the kit's comment above its capacitance rules
UNITS_COMMENT = re.compile(r"units are (\S+) for area caps and (\S+) for perimeter", re.IGNORECASE)
ATTOFARAD = 1e-18


@dataclass
class Coefficients:
    """Capacitance rules of one extraction style, in aF/um^2, aF/um and um."""
    style: str
    halo: float
    areacap: dict = field(default_factory=dict)
    perimeter: dict = field(default_factory=dict)
    sidewall: dict = field(default_factory=dict)
    overlap: dict = field(default_factory=dict)
    sideoverlap: dict = field(default_factory=dict)


@dataclass
class Figure:
    """Hand figure of one net, each term in aF."""
    net: str
    terms: dict = field(default_factory=dict)

    @property
    def total(self):
        return sum(self.terms.values()) * ATTOFARAD


def tech_file(name=kit.KIT):
    return kit.kit_root(name) / "libs.tech" / "magic" / f"{name}.tech"


def expand(path, depth=0):
    """Lines of a Magic tech file with every include read in place."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"Magic tech file {path} not found")
    if depth > 8:
        raise CheckError(f"{path}: includes nest deeper than 8 files")
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if words[:1] == ["include"]:
            if len(words) != 2:
                raise CheckError(f"{path}, line {number}: unreadable include {line.strip()!r}")
            target = path.parent / words[1]
            if not target.is_file():
                target = target.with_name(words[1] + ".tech")
            if not target.is_file():
                raise CheckError(f"{path}, line {number}: included file {words[1]} is missing")
            lines.extend(expand(target, depth + 1))
        else:
            lines.append((path, number, line))
    return lines


def extract_section(lines, path):
    """Lines of the extract section of the first style, with the style and its variant."""
    section = []
    inside = False
    for place in lines:
        word = place[2].strip()
        if not inside and word == "extract":
            inside = True
            continue
        if inside and word == "end":
            break
        if inside:
            section.append(place)
    if not section:
        raise CheckError(f"{path} has no extract section")
    return section


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"{where}: {text!r} is not a number") from None


def read_tech(path=None):
    """Capacitance rules of the default style and variant of a Magic tech file."""
    path = Path(path) if path else tech_file()
    section = extract_section(expand(path), path)

    # Take the first style and its first variant, which Magic loads by default
    styles = [(place, place[2].split()) for place in section if place[2].split()[:1] == ["style"]]
    if not styles:
        raise CheckError(f"{path}: the extract section names no style")
    first, words = styles[0]
    name = words[1] if len(words) > 1 else ""
    variant = "()"
    if len(words) > 3 and words[2] == "variants":
        variant = "".join(words[3:]).split(",")[0]
    style = f"{name}{variant}"
    end = styles[1][0] if len(styles) > 1 else None

    # Collect the statements that hold for that variant
    statements = []
    units = cscale = halo = None
    stated = None
    active = True
    started = False
    for place in section:
        if place is first:
            started = True
            continue
        if place is end:
            break
        if not started:
            continue
        file, line_number, line = place
        where = f"{file.name}, line {line_number}"
        comment = UNITS_COMMENT.search(line)
        if line.strip().startswith("#"):
            if comment:
                stated = comment.groups()
            continue
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "variants":
            listed = "".join(words[1:]).split(",")
            active = "*" in listed or variant in listed
            continue
        if not active:
            continue
        if words[0] == "units":
            units = words[1:]
        elif words[0] == "cscale":
            cscale = number(words[1], where) if len(words) > 1 else None
        elif words[0] == "sidehalo":
            halo = number(words[1], where) if len(words) > 1 else None
        elif words[0] in DEFAULT_STATEMENTS:
            if len(words) != DEFAULT_STATEMENTS[words[0]] + 1:
                raise CheckError(f"{where}: unparsed {words[0]} statement {line.strip()!r}")
            statements.append((where, words))
        elif words[0] in PLAIN_STATEMENTS:
            raise CheckError(f"{where}: {words[0]} statements are not read by the hand check")

    # Check the units that the section states
    if units != ["microns"]:
        raise CheckError(f"{path}: the extract section of style {style} does not state "
                         "'units microns'")
    if cscale != 1:
        raise CheckError(f"{path}: style {style} has cscale {cscale}, and only cscale 1 is read")
    if stated != ("aF/um^2", "aF/um"):
        raise CheckError(f"{path}: the extract section does not state its capacitance in "
                         "aF/um^2 and aF/um")
    if halo is None or halo <= 0:
        raise CheckError(f"{path}: style {style} gives no sidehalo")
    coefficients = Coefficients(style, halo)

    # Sort the statements of the drawn layers
    names = {(types, plane): layer for layer, (types, plane) in MAGIC.items()}

    def layer_of(types, plane):
        for (name_types, name_plane), layer in names.items():
            if plane == name_plane and name_types in types.split(","):
                return layer
        return None

    def store(table, key, value, where):
        if key in table:
            raise CheckError(f"{where}: a second {kind} rule for {key}")
        table[key] = value

    for where, words in statements:
        kind, layer = words[0], layer_of(words[1], words[2])
        if layer is None:
            continue
        if kind == "defaultareacap":
            store(coefficients.areacap, layer, number(words[3], where), where)
        elif kind == "defaultperimeter":
            store(coefficients.perimeter, layer, number(words[3], where), where)
        elif kind == "defaultsidewall":
            store(coefficients.sidewall, layer, (number(words[3], where), number(words[4], where)),
                  where)
        else:
            other = layer_of(words[3], words[4])
            if other is None:
                continue
            table = coefficients.overlap if kind == "defaultoverlap" else coefficients.sideoverlap
            store(table, (layer, other), number(words[5], where), where)

    # Ask for every rule that the hand figure uses
    for layer in WIRING:
        for table, label in ((coefficients.areacap, "defaultareacap"),
                             (coefficients.perimeter, "defaultperimeter"),
                             (coefficients.sidewall, "defaultsidewall")):
            if layer not in table:
                raise CheckError(f"{path}: style {style} has no {label} for {layer} "
                                 f"({' '.join(MAGIC[layer])})")
        for below in BELOW[layer]:
            for table, label in ((coefficients.overlap, "defaultoverlap"),
                                 (coefficients.sideoverlap, "defaultsideoverlap")):
                if (layer, below) not in table:
                    raise CheckError(f"{path}: style {style} has no {label} of {layer} over "
                                     f"{below} ({' '.join(MAGIC[layer])} {' '.join(MAGIC[below])})")
    return coefficients


def find_net(cell, l2n, layers, name):
    """The net that the labels called name lie on."""
    metals = {LAYERS[metal][0]: metal for metal in WIRING + UPPER_METALS}
    found = {}
    for index in cell.layout.layer_indexes():
        metal = metals.get(cell.layout.get_info(index).layer)
        if metal is None:
            continue
        shapes = cell.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text.string == name:
                point = shapes.trans() * shape.text.bbox().center()
                net = l2n.probe_net(layers[metal], point)
                if net is None:
                    raise CheckError(f"{cell.name}: label {name} at ({cell.um(point.x):.3f}, "
                                     f"{cell.um(point.y):.3f}) um lies on no {metal}")
                found[net.cluster_id] = net
            shapes.next()
    if not found:
        raise CheckError(f"{cell.name} has no label {name} on a metal layer")
    if len(found) > 1:
        raise CheckError(f"{cell.name}: the labels {name} lie on {len(found)} different nets")
    return next(iter(found.values()))


def boxes(region):
    """Rectangles that make up a Manhattan region."""
    found = []
    for polygon in region.each():
        parts = [polygon] if polygon.is_box() else polygon.decompose_trapezoids()
        for part in parts:
            if not part.is_box():
                raise CheckError(f"shape {part} is not Manhattan, which the sidewall search "
                                 "needs")
            found.append(part.bbox())
    return found


def strip(edge, halo):
    """The band outside an edge of a merged region, halo deep, and the outward direction."""
    if edge.dx() and edge.dy():
        raise CheckError(f"edge {edge} is not Manhattan, which the sidewall search needs")
    # Polygon hulls run clockwise, so the outside lies to the left of every edge
    outward = db.Vector(-edge.dy(), edge.dx())
    outward = db.Vector((outward.x > 0) - (outward.x < 0), (outward.y > 0) - (outward.y < 0))
    far = db.Vector(outward.x * halo, outward.y * halo)
    band = db.Box(edge.p1, edge.p2 + far)
    return band, outward


def sidewall(own, others, halo, coefficient, offset, dbu):
    """Coupling of a net's edges to the nearest facing shape of another net on the layer,
    in aF: coefficient times the facing run over the separation plus the offset, in um."""
    total = 0.0
    for polygon in own.each():
        for edge in polygon.each_edge():
            band, outward = strip(edge, halo)
            band_region = db.Region(band)
            pieces = [(box, True) for box in boxes(own & band_region)]
            pieces += [(box, False) for box in boxes(others & band_region)]
            if not pieces:
                continue

            # Measure each piece's distance from the edge and its run along it
            along = 1 if edge.dx() else 0
            spans = []
            for box, mine in pieces:
                if along:
                    low, high = box.left, box.right
                    distance = box.bottom - edge.p1.y if outward.y > 0 else edge.p1.y - box.top
                else:
                    low, high = box.bottom, box.top
                    distance = box.left - edge.p1.x if outward.x > 0 else edge.p1.x - box.right
                spans.append((low, high, distance, mine))
            start = min(edge.p1.x, edge.p2.x) if along else min(edge.p1.y, edge.p2.y)
            stop = max(edge.p1.x, edge.p2.x) if along else max(edge.p1.y, edge.p2.y)

            # Keep only the nearest piece at every point of the edge
            cuts = sorted({start, stop} | {value for low, high, _, _ in spans
                                            for value in (low, high) if start < value < stop})
            for left, right in zip(cuts, cuts[1:]):
                covering = [(distance, mine) for low, high, distance, mine in spans
                            if low <= left and high >= right]
                if not covering:
                    continue
                distance, mine = min(covering)
                if mine:
                    continue
                separation = distance * dbu + offset
                if separation <= 0:
                    raise CheckError(f"a separation of {distance * dbu:.3f} um leaves no "
                                     f"positive distance after the sidewall offset {offset:g} um")
                total += coefficient * (right - left) * dbu / separation
    return total


def hand_figure(gds, name, coefficients, cell_name=None):
    """Area, fringe and sidewall capacitance of a net's Metal1 and Metal2, in aF."""
    cell = Cell(gds, cell_name)
    l2n, layers = connectivity(cell)
    net = find_net(cell, l2n, layers, name)

    def own(layer):
        return l2n.shapes_of_net(net, layers[layer], True).merged()

    everything = {layer: cell.region(layer) for layer in WIRING + ("GatPoly",)}
    everything["diffusion"] = (cell.region("Activ") - cell.region("GatPoly")).merged()
    for metal in UPPER_METALS:
        if not own(metal).is_empty():
            raise CheckError(f"{cell.name}: net {name} has {metal} shapes, which the hand "
                             "figure does not cover")
    if all(own(layer).is_empty() for layer in WIRING):
        raise CheckError(f"{cell.name}: net {name} has no Metal1 or Metal2")

    figure = Figure(name)
    area_unit, length_unit = cell.dbu ** 2, cell.dbu
    for layer in WIRING:
        shapes = own(layer)
        area_rest, edge_rest = shapes.dup(), shapes.edges()
        area_sum = fringe_sum = 0.0

        # Split the area and the edges by the conductor below them. What lies over the net's
        # own conductor, such as a drain strap over its own diffusion, counts for nothing.
        for below in BELOW[layer]:
            mine, every = own(below), everything[below]
            over = area_rest & every
            area_sum += (over - mine).area() * area_unit * coefficients.overlap[(layer, below)]
            area_rest -= every
            on = edge_rest.inside_part(every)
            on_other = on - on.inside_part(mine)
            fringe_sum += on_other.length() * length_unit * coefficients.sideoverlap[(layer, below)]
            edge_rest -= on
        area_sum += area_rest.area() * area_unit * coefficients.areacap[layer]
        fringe_sum += edge_rest.length() * length_unit * coefficients.perimeter[layer]

        # Add the sidewall coupling to the other nets on the layer
        coefficient, offset = coefficients.sidewall[layer]
        halo = round(coefficients.halo / cell.dbu)
        side_sum = sidewall(shapes, everything[layer] - shapes, halo, coefficient, offset, cell.dbu)

        figure.terms[f"{layer} area"] = area_sum
        figure.terms[f"{layer} fringe"] = fringe_sum
        figure.terms[f"{layer} sidewall"] = side_sum
    return figure


def ratio(hand, extracted):
    if extracted <= 0:
        raise CheckError(f"the extracted capacitance is {extracted:g} F")
    return hand / extracted


def within(hand, extracted):
    """True when the hand figure lies within LIMIT of the extracted total."""
    return abs(ratio(hand, extracted) - 1) <= LIMIT


def ordered(hands, extracted):
    """True unless the extracted totals of two nets lie more than ORDER_MARGIN apart and the
    hand figures order them the other way."""
    (hand_a, hand_b), (extracted_a, extracted_b) = hands, extracted
    low, high = sorted((extracted_a, extracted_b))
    if low <= 0:
        raise CheckError(f"an extracted total is {low:g} F")
    if high / low - 1 <= ORDER_MARGIN:
        return True
    return (hand_a > hand_b) == (extracted_a > extracted_b)


def extracted_totals(path, names, gds=None):
    """Total capacitance of each named net in an extracted netlist, in F."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"extracted netlist {path} is missing: run signoff run "
                         "signoff/opamp.toml or signoff extract signoff/opamp.toml")
    if gds is not None and Path(gds).is_file() and path.stat().st_mtime < Path(gds).stat().st_mtime:
        raise CheckError(f"{path} is older than {gds}: extract the cell again")
    try:
        totals = capacitances(path.read_text(), str(path))
    except MatchError as error:
        raise CheckError(str(error)) from None
    for name in names:
        if name not in totals:
            raise CheckError(f"{path} holds no capacitance on net {name}")
    return [totals[name] for name in names]


def judge(cell, figures, extracted):
    """Lines of the report and the verdict for one net or the two nets of a pair."""
    lines = []
    passed = True
    for figure, total in zip(figures, extracted, strict=True):
        good = within(figure.total, total)
        passed &= good
        terms = ", ".join(f"{term} {value / 1000:.2f}" for term, value in figure.terms.items())
        lines.append(f"{'ok  ' if good else 'FAIL'} {cell} {figure.net}: hand "
                     f"{figure.total * 1e15:.2f} fF, extracted {total * 1e15:.2f} fF, ratio "
                     f"{ratio(figure.total, total):.3f} (within {LIMIT * 100:g} percent); "
                     f"{terms} fF")
    if len(figures) == 2:
        good = ordered([figure.total for figure in figures], extracted)
        passed &= good
        first, second = (figure.net for figure in figures)
        lines.append(f"{'ok  ' if good else 'FAIL'} {cell}: {first}/{second} hand "
                     f"{figures[0].total / figures[1].total:.3f}, extracted "
                     f"{extracted[0] / extracted[1]:.3f} (ordered alike past "
                     f"{ORDER_MARGIN * 100:g} percent)")
    return lines, passed


def compare(gds, netlist, names, coefficients):
    """Hand figures, extracted totals, report lines and verdict for one net or a pair."""
    if len(names) not in (1, 2):
        raise CheckError("give one net or the two nets of a matched pair")
    extracted = extracted_totals(netlist, names, gds)
    figures = [hand_figure(gds, name, coefficients) for name in names]
    lines, passed = judge(Path(gds).stem, figures, extracted)
    return figures, extracted, lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layouts", default=LAYOUTS, help="folder of the cells' GDS")
    parser.add_argument("--netlists", default=NETLISTS,
                        help="folder of the extracted netlists of a signoff run")
    parser.add_argument("--tech", help="Magic tech file (default: the kit's)")
    parser.add_argument("cell", nargs="?", help="cell (default: every cell with matched nets)")
    parser.add_argument("nets", nargs="*", help="one net or a pair (default: the cell's pair)")
    args = parser.parse_args(argv)

    # Read the kit's rules once for every cell
    try:
        coefficients = read_tech(args.tech)
    except (CheckError, kit.KitError) as error:
        print(f"FAIL {error}")
        return 1
    print(f"rules of extraction style {coefficients.style}, sidehalo {coefficients.halo:g} um")

    # List the nets to compare
    if args.cell is None:
        jobs = [(cell, pair) for cell in sorted(MATCHED) for pair in MATCHED[cell]]
    elif args.nets:
        jobs = [(args.cell, tuple(args.nets))]
    elif args.cell in MATCHED:
        jobs = [(args.cell, pair) for pair in MATCHED[args.cell]]
    else:
        print(f"FAIL {args.cell}: the cell has no matched nets, so name the nets")
        return 1

    failures = 0
    for cell, names in jobs:
        gds = Path(args.layouts) / f"{cell}.gds"
        netlist = Path(args.netlists) / f"{cell}.spice"
        try:
            _, _, lines, passed = compare(gds, netlist, names, coefficients)
        except CheckError as error:
            print(f"FAIL {cell}: {error}")
            failures += 1
            continue
        print("\n".join(lines))
        failures += not passed
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

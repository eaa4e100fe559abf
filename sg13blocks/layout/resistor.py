"""Series rppd resistor"""

import re
from dataclasses import dataclass

import klayout.db as db

from .. import kit
from ..netlist import render
from ..spice import NUMBER
from . import edge
from . import rules as R
from .guard_ring import PSD_OVER_TAP, RING_WIDTH, Ring, draw_ring, label_ring
from .tcl import Cell, Rect, um

# Kit limits for rppd (um)
MIN_WIDTH = 0.5             # Rppd.a
MIN_LENGTH = 0.5            # Rppd.e, SalBlock over the body
SIZE_STEP = 10              # nm, so that half a width or length stays on the grid

# The target must be met within this fraction by whole segments
TOLERANCE = 0.10
MAX_SEGMENTS = 100

# Head geometry of the kit's rppd generator (nm from the body end)
CONTACT_CENTRE = 280
POLY_END = 430
PAD_HALF = 130              # Metal1 pad around the contact row, M1.c1 on the long sides
PAD_INSET = 20

# Bodies stay 0.9 um apart, so SalBlock (0.2 um each side) keeps Sal.b and every body
# gets its own EXTBlock, clear of its neighbour's by more than EXTB.b.
SEGMENT_GAP = 900
RING_CLEARANCE = 800        # poly to ring diffusion, past EXTB.c
DUMMIES_PER_END = 1

EXTBLOCK_OVER_POLY = 180    # Rppd.d
EXTBLOCK_SPACE = 310        # EXTB.b

@dataclass
class Params:
    name: str
    resistance: float               # Ohm, the target
    width: float = 1.0              # um
    segment_length: float = 1.2     # um, body of one segment
    kit: str = kit.KIT


def model_values(name=kit.KIT):
    """Sheet and head values of rppd from the kit's typical ngspice models."""
    models = kit.kit_root(name) / "libs.tech" / "ngspice" / "models"
    corner_path = models / "cornerRES.lib"
    model_path = models / "resistors_mod.lib"
    for path in (corner_path, model_path):
        if not path.is_file():
            raise kit.KitError(f"missing model file {path}")

    def find(pattern, text, where):
        match = re.search(pattern + f"({NUMBER})", text, re.IGNORECASE)
        if not match:
            raise kit.KitError(f"can't read {pattern!r} from {where}")
        return float(match.group(1))

    corner = corner_path.read_text()
    typical = re.search(r"^\.lib\s+res_typ\s*$(.*?)^\.endl\s+res_typ", corner,
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not typical:
        raise kit.KitError(f"{corner_path} has no res_typ section")
    model = model_path.read_text()
    subckt = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd", model,
                       re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not subckt:
        raise kit.KitError(f"{model_path} has no rppd subcircuit")
    body = subckt.group(1)

    # The r3_cmc card gives xw in um, on top of the subcircuit's own weff offset in m
    return {
        "sheet": find(r"rsh_rppd\s*=\s*", typical.group(1), corner_path),
        "rzspec": find(r"rzspec\s*=\s*", body, model_path) * 1e6,
        "width_offset": find(r"weff\s*=\s*w\s*\+\s*", body, model_path) * 1e6
        + find(r"\bxw\s*=\s*", body, model_path),
    }


def segment_resistance(width, length, values):
    """One straight segment in Ohm: body plus both heads, width and length in um."""
    body = values["sheet"] * length / (width + values["width_offset"])
    return body + 2 * values["rzspec"] / width


def choose_segments(target, width, length, values):
    """Return (segments, their total) for the target, or raise past the tolerance."""
    one = segment_resistance(width, length, values)
    count = round(target / one)
    if count < 1:
        raise kit.KitError(
            f"resistance {target:g} Ohm is below one segment of {width:g} x {length:g} um "
            f"({one:.1f} Ohm): shorten segment_length")
    if count > MAX_SEGMENTS:
        raise kit.KitError(
            f"resistance {target:g} Ohm needs {count} segments of {one:.1f} Ohm, over "
            f"{MAX_SEGMENTS}: lengthen segment_length")
    total = count * one
    error = abs(total - target) / target
    if error > TOLERANCE:
        raise kit.KitError(
            f"resistance {target:g} Ohm can't be met within {TOLERANCE:.0%} by whole "
            f"segments of {one:.1f} Ohm ({count} give {total:.1f} Ohm, {error:.1%} off): "
            f"change segment_length")
    return count, total


def validate(params):
    kit.check_kit(params.kit)
    if not params.resistance > 0:
        raise kit.KitError(f"resistance {params.resistance:g} Ohm is not above 0")
    if params.width < MIN_WIDTH:
        raise kit.KitError(
            f"width {params.width:g} um is under the kit's minimum of {MIN_WIDTH} um for rppd")
    if params.segment_length < MIN_LENGTH:
        raise kit.KitError(
            f"segment length {params.segment_length:g} um is under the kit's minimum of "
            f"{MIN_LENGTH} um for rppd")
    for key in ("width", "segment_length"):
        value = getattr(params, key) * 1000.0
        if abs(value - round(value / SIZE_STEP) * SIZE_STEP) > 1e-6:
            raise kit.KitError(f"{key} {getattr(params, key):g} um is not a multiple of "
                               f"{SIZE_STEP} nm")
    values = model_values(params.kit)
    count, total = choose_segments(params.resistance, params.width, params.segment_length,
                                   values)
    return values, count, total


def nodes(count):
    """Series nodes from P to N."""
    return ["P"] + [f"n{j}" for j in range(1, count)] + ["N"]


def draw(params):
    values, count, total = validate(params)
    cell = Cell(params.name)
    width = int(round(params.width * 1000))
    length = int(round(params.segment_length * 1000))
    half_width, half_length = width // 2, length // 2
    pitch = width + SEGMENT_GAP
    places = count + 2 * DUMMIES_PER_END
    chain = nodes(count)

    def centre(k):
        return k * pitch

    def pad(k, side):
        y = half_length + CONTACT_CENTRE
        y = y if side == "top" else -y
        return Rect(centre(k) - half_width + PAD_INSET, y - PAD_HALF,
                    centre(k) + half_width - PAD_INSET, y + PAD_HALF)

    # Draw every device at the origin and move it to its place, because the kit's
    # generator always draws at the origin. Place 0 comes last, so the origin is free.
    device = (f"[dict merge [sg13g2::rppd_defaults] {{w {params.width:g} "
              f"l {params.segment_length:g} bar 0 guard 0 vias 0 doports 0 nx 1 m 1}}]")
    reach = Rect(-half_width - 100, -half_length - POLY_END - 100,
                 half_width + 100, half_length + POLY_END + 100)
    for k in reversed(range(places)):
        cell.command(f"sg13g2::rppd_draw {device}")
        if k:
            cell.command(f"box {um(reach.x1)} {um(reach.y1)} {um(reach.x2)} {um(reach.y2)}")
            cell.command("select area")
            cell.command(f"move e {um(centre(k))}")
            cell.command("select clear")

    # Record the bodies
    for k in range(places):
        rect = [centre(k) - half_width, -half_length, centre(k) + half_width, half_length]
        j = k - DUMMIES_PER_END + 1
        if 1 <= j <= count:
            role = {"kind": "segment", "index": j, "from": chain[j - 1], "to": chain[j]}
        else:
            role = {"kind": "dummy", "side": "left" if j < 1 else "right"}
        cell.shapes.append({"layer": "rppd", "role": role, "rect": rect})

    # Pad every head on Metal1
    for k in range(places):
        for side in ("bottom", "top"):
            cell.paint("m1", pad(k, side))

    # Join the segments at alternating ends
    for j in range(1, count):
        side = "top" if j % 2 else "bottom"
        k = j + DUMMIES_PER_END - 1
        left, right = pad(k, side), pad(k + 1, side)
        cell.paint("m1", Rect(left.x1, left.y1, right.x2, right.y2),
                   role={"kind": "join", "net": chain[j]})

    # Substrate ring
    poly_top = half_length + POLY_END
    box = Rect(centre(0) - half_width - RING_CLEARANCE, -poly_top - RING_CLEARANCE,
               centre(places - 1) + half_width + RING_CLEARANCE, poly_top + RING_CLEARANCE)
    box, boundary = edge.fit(box, RING_WIDTH + PSD_OVER_TAP)
    ring = draw_ring(cell, Ring("VSS", "ptap", box), "substrate")

    # Tie the dummies to the ring
    middle = ring.width // 2
    for k, ring_x in ((0, box.x1 - middle), (places - 1, box.x2 + middle)):
        for side in ("bottom", "top"):
            head = pad(k, side)
            cell.paint("m1", Rect(ring_x, head.y1, centre(k), head.y2),
                       role={"kind": "tie", "net": "VSS"})

    # Pins on Metal2 from the end pads of the chain across the ring
    first = DUMMIES_PER_END
    last = count + DUMMIES_PER_END - 1
    for net, k, side in (("P", first, "bottom"), ("N", last, "top" if count % 2 else "bottom")):
        head = pad(k, side)
        yc = (head.y1 + head.y2) // 2
        half = R.VIA1_REGION // 2
        cell.paint("via1", Rect(centre(k) - half, yc - half, centre(k) + half, yc + half))
        inward = edge.PIN // 2 + 50
        edge.pin(cell, net, "m2", boundary, side, centre(k),
                 yc + inward if side == "bottom" else yc - inward)
    label_ring(cell, ring)

    # Origin at the lower left
    cell.shift(-boundary.x1, -boundary.y1)
    box = Rect(box.x1 - boundary.x1, box.y1 - boundary.y1, box.x2 - boundary.x1,
               box.y2 - boundary.y1)

    record = {
        "kind": "resistor",
        "kit": params.kit,
        "device": "rppd",
        "target": float(params.resistance),
        "width": width,
        "segment_length": length,
        "sheet": values["sheet"],
        "rzspec": values["rzspec"],
        "width_offset": values["width_offset"],
        "segment_resistance": segment_resistance(params.width, params.segment_length, values),
        "segments": count,
        "resistance": total,
        "dummies_per_end": DUMMIES_PER_END,
        "ports": ["P", "N", "VSS"],
        "box": box.as_list(),
        "rings": ["substrate"],
        "shapes": cell.shapes,
    }
    return cell, record


def netlist(params, record):
    count = record["segments"]
    chain = nodes(count)
    return render.render(
        "resistor.spice.j2",
        name=params.name,
        ports=record["ports"],
        links=list(zip(chain[:-1], chain[1:])),
        dummies=2 * record["dummies_per_end"],
        width=f"{record['width'] / 1000:g}",
        length=f"{record['segment_length'] / 1000:g}",
        resistance=f"{record['resistance']:.1f}",
    )


# Record checks

def bodies(record, kind):
    return [s for s in record["shapes"] if s.get("layer") == "rppd"
            and isinstance(s.get("role"), dict) and s["role"].get("kind") == kind]


def garbled(record):
    """Return a reason the record can't be read, or None."""
    if not isinstance(record, dict):
        return "the record is not a table"
    expected = {"kit": str, "target": float, "width": int, "segment_length": int,
                "segments": int, "dummies_per_end": int, "shapes": list}
    for key, kind in expected.items():
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, kind):
            return f"the record has no {kind.__name__} {key}"
    for shape in record["shapes"]:
        rect = shape.get("rect") if isinstance(shape, dict) else None
        if not (isinstance(rect, list) and len(rect) == 4
                and all(isinstance(v, int) for v in rect)
                and rect[0] < rect[2] and rect[1] < rect[3]):
            return f"the record holds a garbled shape: {shape!r}"
    return None


def check_segments(record):
    """The drawn segments against the generator's choice for the target."""
    problems = []
    width, length = record["width"] / 1000, record["segment_length"] / 1000
    try:
        values = model_values(record["kit"])
        expected, _ = choose_segments(record["target"], width, length, values)
    except kit.KitError as error:
        return [f"no segment count fits the target: {error}"]
    drawn = bodies(record, "segment")
    if len(drawn) != expected or record["segments"] != expected:
        problems.append(f"drawn segments {len(drawn)}, recorded {record['segments']}, "
                        f"needed for {record['target']:g} Ohm {expected}")
    for shape in drawn:
        x1, y1, x2, y2 = shape["rect"]
        if (x2 - x1, y2 - y1) != (record["width"], record["segment_length"]):
            problems.append(f"segment {shape['role'].get('index')} is "
                            f"{x2 - x1} x {y2 - y1} nm, not {record['width']} x "
                            f"{record['segment_length']} nm")
    if drawn:
        total = len(drawn) * segment_resistance(width, length, values)
        error = abs(total - record["target"]) / record["target"]
        if error > TOLERANCE:
            problems.append(f"the drawn segments give {total:.1f} Ohm, {error:.1%} off the "
                            f"target, past {TOLERANCE:.0%}")
    return problems


def check_chain(record):
    """Segments in series from P to N."""
    drawn = sorted(bodies(record, "segment"), key=lambda s: s["role"].get("index", 0))
    links = [(s["role"].get("from"), s["role"].get("to")) for s in drawn]
    expected = nodes(len(drawn))
    if links != list(zip(expected[:-1], expected[1:])):
        return [f"the segments do not run in series from P to N: {links}"]
    return []


def check_dummies(record):
    """One set of dummies outside each end of the row."""
    per_end = record["dummies_per_end"]
    segments = bodies(record, "segment")
    dummies = bodies(record, "dummy")
    if not segments:
        return ["no segment to put dummies beside"]
    low = min(s["rect"][0] for s in segments)
    high = max(s["rect"][2] for s in segments)
    left = [d for d in dummies if d["rect"][2] <= low]
    right = [d for d in dummies if d["rect"][0] >= high]
    if len(left) != per_end or len(right) != per_end or len(dummies) != 2 * per_end:
        return [f"dummies left of the segments {len(left)}, right {len(right)}, "
                f"in all {len(dummies)}; expected {per_end} at each end"]
    return []


def check_record(record):
    """Return the problems found in a resistor's record, an empty list when it is good."""
    reason = garbled(record)
    if reason:
        return [f"garbled record: {reason}"]
    return check_segments(record) + check_chain(record) + check_dummies(record)


# EXTBlock over the bodies

def resistor_regions(layout, top):
    """The rppd bodies and all resistor and gate poly."""
    def region(layer):
        index = layout.find_layer(*kit.LAYERS[layer])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    found = region("PolyRes") & region("pSD") & region("SalBlock")
    found = found - region("nSD")
    return found.merged(), (region("GatPoly") + region("PolyRes")).merged()


def extblock_cover(layout, top):
    """The EXTBlock that Rppd.d asks for: the resistor's poly grown on every side."""
    found, poly = resistor_regions(layout, top)
    grow = int(round(EXTBLOCK_OVER_POLY * 1e-3 / layout.dbu))
    cover = poly.interacting(found).sized(grow)

    # Close gaps under EXTB.b between neighbouring covers
    half_space = int(round(EXTBLOCK_SPACE * 1e-3 / layout.dbu / 2))
    return found, cover.sized(half_space).sized(-half_space).merged()


def finish(params, record, gds_path):
    """Add EXTBlock over every rppd body, which Magic leaves out of the GDS."""
    layout = db.Layout()
    layout.read(str(gds_path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{gds_path} has {len(tops)} top cells, expected 1")
    top = tops[0]

    found, cover = extblock_cover(layout, top)
    expected = record["segments"] + 2 * record["dummies_per_end"]
    if found.is_empty():
        raise RuntimeError(f"{gds_path} holds no rppd body to cover with EXTBlock")
    if found.count() != expected:
        raise RuntimeError(f"{gds_path} holds {found.count()} rppd bodies, the record "
                           f"{expected}")

    index = layout.layer(*kit.LAYERS["EXTBlock"])
    shapes = top.shapes(index)
    merged = (db.Region(shapes) + cover).merged()
    shapes.clear()
    shapes.insert(merged)

    if not (cover - db.Region(top.begin_shapes_rec(index))).is_empty():
        raise RuntimeError(f"EXTBlock in {gds_path} leaves part of a resistor uncovered")
    layout.write(str(gds_path))
    print(f"added EXTBlock over {found.count()} rppd bodies in {gds_path}", flush=True)

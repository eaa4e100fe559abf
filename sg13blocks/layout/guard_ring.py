"""Guard rings"""

from dataclasses import dataclass

from .. import kit
from . import rules as R
from ..netlist import render
from . import edge
from .tcl import Cell, Rect

RING_WIDTH = 400
NWELL_MARGIN = R.NWELL_OVER_NTAP
PTAP_GAP = 300                      # P+ ring to the n-well edge
CONT_MARGIN = R.CONT_SPACE          # cut gap where two sides of a ring meet
PSD_OVER_TAP = 30                   # Magic's pSD around a P+ tap


@dataclass
class Ring:
    """A closed square ring of tap diffusion under Metal1."""
    net: str
    tap: str                        # "ntap" or "ptap"
    inner: Rect
    width: int = RING_WIDTH

    @property
    def outer(self):
        w = self.width
        return Rect(self.inner.x1 - w, self.inner.y1 - w, self.inner.x2 + w, self.inner.y2 + w)

    def sides(self):
        o, i = self.outer, self.inner
        return {
            "bottom": Rect(o.x1, o.y1, o.x2, i.y1),
            "top": Rect(o.x1, i.y2, o.x2, o.y2),
            "left": Rect(o.x1, i.y1, i.x1, i.y2),
            "right": Rect(i.x2, i.y1, o.x2, i.y2),
        }


def grow(rect, d):
    return Rect(rect.x1 - d, rect.y1 - d, rect.x2 + d, rect.y2 + d)


def draw_ring(cell, ring, name):
    diff, cont = ("nsd", "nsc") if ring.tap == "ntap" else ("psd", "psc")
    half = R.CONT // 2
    mid = ring.width // 2
    o, i = ring.outer, ring.inner

    # Paint tap diffusion and Metal1 on every side
    for side, rect in ring.sides().items():
        cell.paint(diff, rect, role={"ring": name, "net": ring.net, "side": side, "kind": "diff"})
        cell.paint("m1", rect, role={"ring": name, "net": ring.net, "side": side, "kind": "m1"})

    # Cut contacts along each side, kept apart at the corners
    y_bot, y_top = o.y1 + mid, o.y2 - mid
    x_left, x_right = o.x1 + mid, o.x2 - mid
    along_x = (o.x1 + R.CONT_IN_ACT, o.x2 - R.CONT_IN_ACT)
    along_y = (y_bot + half + CONT_MARGIN, y_top - half - CONT_MARGIN)
    for y in (y_bot, y_top):
        cell.paint(cont, Rect(along_x[0], y - half, along_x[1], y + half))
    for x in (x_left, x_right):
        cell.paint(cont, Rect(x - half, along_y[0], x + half, along_y[1]))
    return ring


def ring_pair(inner_box, inner_tap, inner_net, outer_net):
    """Inner ring at inner_box, outer ring of the other tap around it."""
    inner = Ring(inner_net, inner_tap, inner_box)
    gap = NWELL_MARGIN + PTAP_GAP
    outer_tap = "ptap" if inner_tap == "ntap" else "ntap"
    outer = Ring(outer_net, outer_tap, grow(inner.outer, gap))
    return inner, outer


def draw_rings(cell, inner_box, inner_tap, inner_net, outer_net):
    """Draw both rings and their n-well; return (inner, outer) rings."""
    if inner_tap not in ("ntap", "ptap"):
        raise kit.KitError(f"unknown tap {inner_tap!r}: expected ntap or ptap")
    inner, outer = ring_pair(inner_box, inner_tap, inner_net, outer_net)
    if inner_tap == "ntap":
        well = grow(inner.outer, NWELL_MARGIN)
        cell.paint("nwell", well, role={"well": inner_net})
    else:
        # Draw the n-well as a ring under the outer N+ ring
        for side, rect in outer.sides().items():
            cell.paint("nwell", grow(rect, NWELL_MARGIN), role={"well": outer_net, "side": side})
    draw_ring(cell, inner, "inner")
    draw_ring(cell, outer, "outer")
    return inner, outer


def via(cell, xc, yc):
    half = R.VIA1_REGION // 2
    cell.paint("via1", Rect(xc - half, yc - half, xc + half, yc + half))


def boundary_margin(inner_tap):
    """Distance from the inner ring's box of a ring pair to the cell boundary (nm)."""
    outer = 2 * RING_WIDTH + NWELL_MARGIN + PTAP_GAP
    # The n-well under an outer N+ ring reaches past it, the implant of a P+ ring less far
    return outer + (NWELL_MARGIN if inner_tap == "ptap" else PSD_OVER_TAP)


def label_ring(cell, ring):
    side = ring.sides()["bottom"]
    cell.label(ring.net, "m1", side)


@dataclass
class GuardRingParams:
    name: str = "guard_ring"
    width: float = 10.0
    height: float = 10.0
    inner_tap: str = "ntap"
    kit: str = kit.KIT


def validate(params):
    kit.check_kit(params.kit)
    if params.inner_tap not in ("ntap", "ptap"):
        raise kit.KitError(f"unknown tap {params.inner_tap!r}: expected ntap or ptap")
    if params.width < 1.0 or params.height < 1.0:
        raise kit.KitError(f"box {params.width} x {params.height} um is under 1 um")


def draw(params):
    validate(params)
    cell = Cell(params.name)
    box = Rect(0, 0, R.nm(params.width), R.nm(params.height))
    box, boundary = edge.fit(box, boundary_margin(params.inner_tap))
    nets = ("WELL", "SUB") if params.inner_tap == "ntap" else ("SUB", "WELL")
    inner, outer = draw_rings(cell, box, params.inner_tap, *nets)

    # Pins on Metal2: the inner ring's at the left, the outer ring's at the bottom
    middle = RING_WIDTH // 2
    y = (box.y1 + box.y2) // 2
    x = (box.x1 + box.x2) // 2
    via(cell, inner.outer.x1 + middle, y)
    edge.pin(cell, inner.net, "m2", boundary, "left", y, inner.outer.x1 + middle + 200)
    via(cell, x, outer.outer.y1 + middle)
    edge.pin(cell, outer.net, "m2", boundary, "bottom", x, outer.outer.y1 + middle + 200)

    # Origin at the lower left
    cell.shift(-boundary.x1, -boundary.y1)
    box = Rect(box.x1 - boundary.x1, box.y1 - boundary.y1, box.x2 - boundary.x1,
               box.y2 - boundary.y1)
    record = {"kind": "guard_ring", "box": box.as_list(), "ports": ["WELL", "SUB"],
              "rings": ["inner", "outer"]}
    return cell, record


Params = GuardRingParams
netlist = render.guard_ring

"""Guard rings"""

from dataclasses import dataclass

from .. import kit
from . import rules as R
from ..netlist import render
from .tcl import Cell, Rect

RING_WIDTH = 400
NWELL_MARGIN = R.NWELL_OVER_NTAP
PTAP_GAP = 300                      # P+ ring to the n-well edge
CONT_MARGIN = R.CONT_SPACE          # cut gap where two sides of a ring meet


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
    nets = ("WELL", "SUB") if params.inner_tap == "ntap" else ("SUB", "WELL")
    inner, outer = draw_rings(cell, box, params.inner_tap, *nets)
    label_ring(cell, inner)
    label_ring(cell, outer)
    record = {"kind": "guard_ring", "box": box.as_list(), "ports": ["WELL", "SUB"],
              "rings": ["inner", "outer"]}
    return cell, record


Params = GuardRingParams
netlist = render.guard_ring

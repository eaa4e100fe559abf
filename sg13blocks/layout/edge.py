"""Cell boundary and edge pins"""

from .guard_ring import NWELL_MARGIN, PTAP_GAP, RING_WIDTH, grow
from .tcl import Rect

# Width and height of every ringed cell are whole multiples of this pitch (nm)
PITCH = 480
PIN = 300                   # width of a pin stub
LABEL = 400                 # label length at the boundary
PSD_OVER_TAP = 30           # Magic's pSD around a P+ tap


def margin(inner_tap):
    """Distance from the inner ring's box to the cell boundary (nm)."""
    outer = 2 * RING_WIDTH + NWELL_MARGIN + PTAP_GAP
    # The n-well under an outer N+ ring reaches past it, the implant of a P+ ring less far
    return outer + (NWELL_MARGIN if inner_tap == "ptap" else PSD_OVER_TAP)


def split(extra):
    low = extra // 10 * 5
    return low, extra - low


def fit(box, inner_tap):
    """Grow the ring box so that the boundary lands on the pitch; return (box, boundary)."""
    edge = margin(inner_tap)
    width = box.x2 - box.x1 + 2 * edge
    height = box.y2 - box.y1 + 2 * edge
    left, right = split(-width % PITCH)
    bottom, top = split(-height % PITCH)
    box = Rect(box.x1 - left, box.y1 - bottom, box.x2 + right, box.y2 + top)
    return box, grow(box, edge)


def pin(cell, net, layer, boundary, side, centre, start):
    """Run a stub on layer from start to one side of the boundary and label it there.

    centre is the stub's y for the left and right sides, its x for the bottom and top.
    """
    half = PIN // 2
    if side in ("left", "right"):
        end = boundary.x1 if side == "left" else boundary.x2
        cell.paint(layer, Rect(start, centre - half, end, centre + half),
                   role={"kind": "pin", "net": net})
        inward = LABEL if side == "left" else -LABEL
        cell.label(net, layer, Rect(end, centre - half, end + inward, centre + half))
    else:
        end = boundary.y1 if side == "bottom" else boundary.y2
        cell.paint(layer, Rect(centre - half, start, centre + half, end),
                   role={"kind": "pin", "net": net})
        inward = LABEL if side == "bottom" else -LABEL
        cell.label(net, layer, Rect(centre - half, end, centre + half, end + inward))

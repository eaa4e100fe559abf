"""Cell boundary and edge pins"""

from .tcl import Rect

# Width and height of every ringed cell are whole multiples of this pitch (nm)
PITCH = 480
PIN = 300                   # width of a pin stub
LABEL = 400                 # label length at the boundary


def split(extra):
    low = extra // 10 * 5
    return low, extra - low


def fit(box, edge):
    """Grow a ring's box, which lies edge nm inside the boundary, so that the boundary lands
    on the pitch; return (box, boundary)."""
    width = box.x2 - box.x1 + 2 * edge
    height = box.y2 - box.y1 + 2 * edge
    left, right = split(-width % PITCH)
    bottom, top = split(-height % PITCH)
    box = Rect(box.x1 - left, box.y1 - bottom, box.x2 + right, box.y2 + top)
    return box, Rect(box.x1 - edge, box.y1 - edge, box.x2 + edge, box.y2 + edge)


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

"""Row of gate fingers"""

from dataclasses import dataclass

from .. import kit
from . import rules as R
from .tcl import Rect

SD = 420                    # source and drain column width
COLUMN_M1 = 260             # Metal1 over a column of cuts
PAD = 300                   # poly pad around a gate cut
BUS = 600                   # Metal2 bus width
BUS_GAP = 400
GATE_BUS = 260              # Metal1 gate bus height
RING_CLEARANCE = 600
DUMMY_CONTACT_RISE = 350    # dummy gate cut above the diffusion


def check_fingers(params):
    """Stop on a finger that the kit or the row's contacts can't draw."""
    spec = kit.device(params.device)
    if params.finger_width < spec["min_width"]:
        raise kit.KitError(
            f"finger width {params.finger_width} um is under the kit's minimum of "
            f"{spec['min_width']} um for {params.device}")
    if R.nm(params.finger_width) < R.CONTACTED_WIDTH:
        raise kit.KitError(
            f"finger width {params.finger_width} um can't hold a diffusion contact: "
            f"use at least {R.CONTACTED_WIDTH / 1000:g} um")
    if params.length < spec["min_length"]:
        raise kit.KitError(
            f"length {params.length} um is under the kit's minimum of "
            f"{spec['min_length']} um for {params.device}")
    if R.nm(params.finger_width) != round(params.finger_width * 1000, 6) or \
            R.nm(params.length) != round(params.length * 1000, 6):
        raise kit.KitError("finger width and length must lie on the 5 nm grid")


def layers(device):
    """Diffusion, its contact and the tap of the inner ring for a device type."""
    if kit.device(device)["polarity"] == "p":
        return "pdiff", "pdc", "ntap"
    return "ndiff", "ndc", "ptap"


@dataclass
class Row:
    """One diffusion strip of fingers, a source or drain column between each two."""
    finger_width: int           # nm
    length: int                 # nm
    gates: list                 # device or branch of each finger, "dummy" at the ends

    @property
    def pitch(self):
        return self.length + SD

    @property
    def count(self):
        return len(self.gates)

    def column(self, i):
        return i * self.pitch + SD // 2

    def gate_x(self, j):
        return j * self.pitch + SD, (j + 1) * self.pitch

    def gate_centres(self, wanted):
        return [sum(self.gate_x(j)) // 2 for j, gate in enumerate(self.gates) if gate == wanted]

    @property
    def dummies_per_end(self):
        return next(j for j, gate in enumerate(self.gates) if gate != "dummy")

    def nets(self, drain_net):
        """Net of each column: the middle of each two-finger unit is its drain, the rest source."""
        nets = ["S"] * (self.count + 1)
        first = self.dummies_per_end
        for j in range(first, self.count - first, 2):
            nets[j + 1] = drain_net(self.gates[j])
        return nets


def via1(cell, xc, yc):
    half = R.VIA1_REGION // 2
    cell.paint("via1", Rect(xc - half, yc - half, xc + half, yc + half))


def draw_row(cell, row, device, contact_y, nets, bus_y):
    """Paint the strip, every gate with its cut, the dummy ties and the columns.

    contact_y maps an active finger's device or branch to the height of its gate cut.
    """
    diff, diff_cont, _ = layers(device)
    wf, half = row.finger_width, R.CONT // 2
    pad = max(row.length, PAD)

    # Diffusion strip
    cell.paint(diff, Rect(0, 0, row.count * row.pitch + SD, wf), role={"kind": "diff"})

    # Gates, contacted below (active) or above (dummies)
    dummy_y = wf + DUMMY_CONTACT_RISE
    for j, gate in enumerate(row.gates):
        x1, x2 = row.gate_x(j)
        xc = (x1 + x2) // 2
        if gate == "dummy":
            poly = Rect(x1, -R.POLY_ENDCAP, x2, dummy_y + R.CONT + R.CONT_IN_POLY)
            cut_y = dummy_y + half
        else:
            cut_y = contact_y[gate]
            poly = Rect(x1, cut_y - half - R.CONT_IN_POLY, x2, wf + R.POLY_ENDCAP)
        cell.paint("poly", poly)
        cell.paint("poly", Rect(xc - pad // 2, cut_y - half - R.CONT_IN_POLY,
                                xc + pad // 2, cut_y + half + R.CONT_IN_POLY))
        cell.paint("pc", Rect(xc - half, cut_y - half, xc + half, cut_y + half))
        cell.shapes.append({"layer": "gate", "role": {"device": gate, "index": j},
                            "rect": [x1, 0, x2, wf]})

    # Dummy gates tied to the source columns beside them
    for j in (j for j, gate in enumerate(row.gates) if gate == "dummy"):
        cell.paint("m1", Rect(row.column(j) - COLUMN_M1 // 2, dummy_y - 50,
                              row.column(j + 1) + COLUMN_M1 // 2, dummy_y + R.CONT + 50))

    # Source and drain columns up to their buses
    for i, net in enumerate(nets):
        xc = row.column(i)
        cell.paint(diff_cont, Rect(xc - half, R.CONT_IN_ACT, xc + half, wf - R.CONT_IN_ACT))
        y1, y2 = bus_y[net]
        cell.paint("m1", Rect(xc - COLUMN_M1 // 2, R.CONT_IN_ACT - R.M1_END,
                              xc + COLUMN_M1 // 2, y2), role={"kind": "column", "net": net})
        via1(cell, xc, (y1 + y2) // 2)


def bus_ends(row, nets, bus_nets):
    """Left and right end of each Metal2 bus over its columns."""
    ends = {}
    for net in bus_nets:
        xs = [row.column(i) for i, n in enumerate(nets) if n == net]
        ends[net] = [min(xs) - COLUMN_M1 // 2, max(xs) + COLUMN_M1 // 2]
    return ends

"""Broken copies of built cells for the structure check"""

import json
import shutil
from pathlib import Path

import klayout.db as db

from sg13blocks.kit import LAYERS


def load(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(True)
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.shapes(index))


def replace(layout, top, name, shapes):
    index = layout.layer(*LAYERS[name])
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)


def save(layout, source, target):
    """Write the GDS and copy the generator record beside it."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    shutil.copy(Path(source).with_suffix(".json"), target.with_suffix(".json"))
    return target


def gates(layout, top):
    stripes = region(layout, top, "Activ") & region(layout, top, "GatPoly")
    return sorted((polygon.bbox() for polygon in stripes.merged().each()),
                  key=lambda box: box.left)


def ring_gap(source, target, tap="ptap", gap=5):
    """Cut a gap of `gap` nm across the left side of the P+ or N+ ring."""
    layout, top = load(source)
    activ, psd, nwell = (region(layout, top, name) for name in ("Activ", "pSD", "NWell"))
    ring = (activ & psd) - nwell if tap == "ptap" else (activ & nwell) - psd
    left = min(ring.each(), key=lambda polygon: polygon.bbox().left).bbox()
    middle = left.center().y
    cut = db.Box(left.left - 10, middle, left.left + 2000, middle + gap)
    replace(layout, top, "Activ", activ - (ring.interacting(db.Region(cut)) & db.Region(cut)))
    return save(layout, source, target)


def no_ring(source, target, tap="ptap"):
    """Remove every P+ (or N+) tap from the substrate ring."""
    layout, top = load(source)
    activ, psd, nwell = (region(layout, top, name) for name in ("Activ", "pSD", "NWell"))
    ring = (activ & psd) - nwell if tap == "ptap" else (activ & nwell) - psd
    replace(layout, top, "Activ", activ - ring)
    return save(layout, source, target)


def floating_dummy(source, target, end="first", depth=0):
    """Remove the gate contact of a dummy at one end of the top row, so its gate floats;
    depth counts the gates in from that end."""
    layout, top = load(source)
    found = gates(layout, top)
    upper = max(box.bottom for box in found)
    row = [box for box in found if box.bottom == upper]
    stripe = row[depth if end == "first" else -1 - depth]
    poly = region(layout, top, "GatPoly").interacting(db.Region(stripe))
    contacts = region(layout, top, "Cont") & poly
    replace(layout, top, "Cont", region(layout, top, "Cont") - contacts)
    return save(layout, source, target)


def lower_row_removed(source, target):
    """Remove the diffusion and the gates of the lowest row of a two-row cell."""
    layout, top = load(source)
    found = gates(layout, top)
    lowest = min(box.bottom for box in found)
    stripes = db.Region([box for box in found if box.bottom == lowest])
    activ, poly = region(layout, top, "Activ"), region(layout, top, "GatPoly")
    strip = activ.interacting(stripes)
    replace(layout, top, "GatPoly", poly - poly.interacting(strip))
    replace(layout, top, "Activ", activ - strip)
    return save(layout, source, target)


def mim_missing(source, target, row=0, column=2):
    """Remove one MIM site of the array."""
    layout, top = load(source)
    mim = region(layout, top, "MIM")
    site = mim_site(mim, row, column)
    replace(layout, top, "MIM", mim - db.Region(site))
    return save(layout, source, target)


def mim_shorted(source, target, row=0, column=2):
    """Drop a TopVia1 cut from one unit's top plate pad to the Metal5 bottom plate beside it,
    which puts both plates of every unit on one net."""
    layout, top = load(source)
    mim = region(layout, top, "MIM")
    site = mim_site(mim, row, column)
    # A cut in the gap to the right of the unit, under its TopMetal1 strap to the next one
    centre = site.center()
    cut = db.Box(site.right + 400, centre.y - 210, site.right + 820, centre.y + 210)
    replace(layout, top, "TopVia1", region(layout, top, "TopVia1") + db.Region(cut))
    return save(layout, source, target)


def mim_site(mim, row, column):
    boxes = [polygon.bbox() for polygon in mim.each()]
    xs = sorted({box.left for box in boxes})
    ys = sorted({box.bottom for box in boxes})
    return next(box for box in boxes if box.left == xs[column] and box.bottom == ys[row])


def record_changed(source, target, **values):
    """Copy the GDS and change entries of its generator record."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, target)
    record = json.loads(Path(source).with_suffix(".json").read_text())
    record.update(values)
    target.with_suffix(".json").write_text(json.dumps(record))
    return target

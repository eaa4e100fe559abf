"""Process kit"""

import os
from pathlib import Path

KIT = "ihp-sg13g2"

# Thin-oxide MOS limits from the kit's layout rules (um)
DEVICES = {
    "sg13_lv_nmos": {"polarity": "n", "min_width": 0.15, "min_length": 0.13},
    "sg13_lv_pmos": {"polarity": "p", "min_width": 0.15, "min_length": 0.13},
}

# GDS layer and datatype of each drawn layer the project uses
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}


class KitError(ValueError):
    """A parameter that the kit can't draw or simulate."""


def check_kit(name):
    if name != KIT:
        raise KitError(f"unknown kit {name!r}: only {KIT} is supported")
    return name


def kit_root(name=KIT):
    check_kit(name)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found under {root}")
    return path


def magicrc(name=KIT):
    path = kit_root(name) / "libs.tech" / "magic" / f"{name}.magicrc"
    if not path.is_file():
        raise KitError(f"missing Magic startup file {path}")
    return path


def spiceinit(name=KIT):
    path = kit_root(name) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"missing ngspice start-up file {path}")
    return path


def device(name):
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise KitError(f"unknown device type {name!r}: expected one of {known}")
    return DEVICES[name]

"""Process kit"""

import os
from pathlib import Path

KIT = "ihp-sg13g2"

# Thin-oxide MOS limits from the kit's layout rules (um)
DEVICES = {
    "sg13_lv_nmos": {"polarity": "n", "min_width": 0.15, "min_length": 0.13},
    "sg13_lv_pmos": {"polarity": "p", "min_width": 0.15, "min_length": 0.13},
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

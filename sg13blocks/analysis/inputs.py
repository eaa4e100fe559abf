"""Sizing inputs of the op amp"""

from dataclasses import dataclass

from ..design import DesignError, number, read, whole

# Unit-finger groups and the devices drawn from them
GROUPS = {
    "nbias": ("sg13_lv_nmos", ("MB1", "MB2", "MBL3", "MBL4")),
    "ncascode": ("sg13_lv_nmos", ("MC1", "MC2")),
    "pbias": ("sg13_lv_pmos", ("MB3", "M5", "M7", "MAT", "MTB", "MRB")),
    "nload": ("sg13_lv_nmos", ("M3", "M4")),
    "nsecond": ("sg13_lv_nmos", ("M6",)),
    "nbuffer": ("sg13_lv_nmos", ("MA3", "MA4", "MN", "M9")),
    "pbuffer": ("sg13_lv_pmos", ("MP", "M8")),
    "ntail": ("sg13_lv_nmos", ("MTD", "MNT")),
    "nswitch": ("sg13_lv_nmos", ("MSW",)),
    "nref": ("sg13_lv_nmos", ("MR",)),
    "pfold": ("sg13_lv_pmos", ("MA7", "MA8", "MS1", "MS2")),
}

# Differential pairs, their devices and their tails
PAIRS = {
    "input": ("sg13_lv_pmos", ("M1", "M2"), "M5"),
    "error": ("sg13_lv_pmos", ("MA1", "MA2"), "MAT"),
    "error_n": ("sg13_lv_nmos", ("MA5", "MA6"), "MNT"),
}

SCALARS = {
    "vdd": (1.0, 1.4),
    "vcm": (0.2, 1.0),
    "load_resistance": (1.0, 1e7),
    "load_capacitance": (1e-15, 1e-9),
    "ibias": (1e-6, 1e-3),
    "cc": (1e-14, 1e-10),
    "nulling": (0.1, 10.0),
    "lag": (1.0, 10.0),
    "lag_pole": (1e4, 1e10),
}


@dataclass
class Group:
    device: str
    length: float
    finger_width: float


@dataclass
class Pair:
    device: str
    length: float
    gm_id: float
    finger_width: float


@dataclass
class Inputs:
    vdd: float
    vcm: float
    load_resistance: float
    load_capacitance: float
    ibias: float
    cc: float
    nulling: float
    lag: float
    lag_pole: float
    groups: dict
    units: dict
    pairs: dict


def table(parent, key, where):
    value = parent.get(key)
    if not isinstance(value, dict):
        raise DesignError(f"{where}: missing table [{key}]")
    return value


def load(path):
    return parse(read(path), path)


def parse(design, path):
    sizing = table(design, "sizing", str(path))
    where = f"{path} [sizing]"
    scalars = {key: number(sizing, key, where, *bounds) for key, bounds in SCALARS.items()}

    groups = {}
    entries = table(sizing, "group", where)
    for name, (device, _) in GROUPS.items():
        entry = table(entries, name, f"{where} group")
        at = f"{where} group {name}"
        groups[name] = Group(device, number(entry, "length", at, 0.13, 10.0),
                             number(entry, "finger_width", at, 0.15, 20.0))

    units = {}
    entries = table(sizing, "units", where)
    for _, members in GROUPS.values():
        for name in members:
            units[name] = whole(entries, name, f"{where} units")

    pairs = {}
    entries = table(sizing, "pair", where)
    for name, (device, _, _) in PAIRS.items():
        entry = table(entries, name, f"{where} pair")
        at = f"{where} pair {name}"
        pairs[name] = Pair(device, number(entry, "length", at, 0.13, 10.0),
                           number(entry, "gm_id", at, 2.0, 30.0),
                           number(entry, "finger_width", at, 0.15, 20.0))

    unknown = set(sizing) - set(SCALARS) - {"group", "units", "pair"}
    if unknown:
        raise DesignError(f"{where}: unknown entries {sorted(unknown)}")
    return Inputs(**scalars, groups=groups, units=units, pairs=pairs)


def geometries_in_use(inputs):
    """Device type, length and finger width of every kind of finger in the design."""
    found = {(g.device, g.length, g.finger_width) for g in inputs.groups.values()}
    found |= {(p.device, p.length, p.finger_width) for p in inputs.pairs.values()}
    return sorted(found)

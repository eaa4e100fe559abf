"""Design files"""

import tomllib
from pathlib import Path

from . import kit


class DesignError(ValueError):
    """A design file that can't be read."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} not found")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None
    if "kit" not in design:
        raise DesignError(f"design file {path} names no kit")
    kit.check_kit(design["kit"])
    return design


def number(table, key, where, low=None, high=None):
    """A positive float entry, within [low, high] when given."""
    if key not in table:
        raise DesignError(f"{where}: missing entry {key!r}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: {key} = {value!r} is not a number")
    value = float(value)
    if value <= 0 or (low is not None and value < low) or (high is not None and value > high):
        bounds = f" in [{low}, {high}]" if low is not None or high is not None else " above 0"
        raise DesignError(f"{where}: {key} = {value!r} is not{bounds}")
    return value


def whole(table, key, where):
    """A positive integer entry."""
    if key not in table:
        raise DesignError(f"{where}: missing entry {key!r}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where}: {key} = {value!r} is not a whole number above 0")
    return value

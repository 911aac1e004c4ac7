# ----------------------------------------------------------------------
# record.py  Reading and checking parameter records
# ----------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

from eisdrive import kit

GRID_UM = 0.005


class RecordError(Exception):
    """A record that cannot be used, with the file and field it concerns."""

    def __init__(self, path, field, message):
        self.path = str(path)
        self.field = field
        self.message = message
        where = f"{self.path}: {field}" if field else self.path
        super().__init__(f"{where}: {message}")


def load(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise RecordError(path, None, "file not found") from None
    except UnicodeDecodeError as error:
        raise RecordError(path, None, f"not UTF-8 text ({error.reason})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(path, None, f"not valid TOML: {error}") from None


def check_keys(path, table, known, prefix=""):
    for key in table:
        if key not in known:
            name = f"{prefix}{key}"
            raise RecordError(path, name, f"unknown key; expected one of {', '.join(sorted(known))}")
    for key in known:
        if key not in table:
            raise RecordError(path, f"{prefix}{key}", "missing")


def section(path, record, name):
    value = record.get(name)
    if not isinstance(value, dict):
        raise RecordError(path, name, "missing table" if value is None else "must be a table")
    return value


def text(path, table, key, prefix=""):
    value = table[key]
    if not isinstance(value, str) or not value:
        raise RecordError(path, f"{prefix}{key}", f"must be a non-empty string, got {value!r}")
    return value


def length_um(path, table, key, prefix="", low=None, high=None):
    """A length in um on the 5 nm grid, returned in integer nm."""
    field = f"{prefix}{key}"
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(path, field, f"must be a length in um, got {value!r}")
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise RecordError(path, field, f"{value} um is off the {GRID_UM} um grid")
    if low is not None and value < low - 1e-9:
        raise RecordError(path, field, f"{value} um is below the least drawable {low} um")
    if high is not None and value > high + 1e-9:
        raise RecordError(path, field, f"{value} um is above the largest allowed {high} um")
    return round(steps) * 5


def kit_name(path, record):
    name = text(path, record, "kit")
    if name != kit.KIT:
        raise RecordError(path, "kit", f"kit {name!r} is not supported; eisdrive draws on {kit.KIT} only")
    if not kit.kit_path(name).is_dir():
        raise RecordError(path, "kit", f"kit {name!r} is not installed under {kit.pdk_root()}")
    return name


def device_name(path, table, key, prefix, allowed):
    name = text(path, table, key, prefix)
    field = f"{prefix}{key}"
    if name not in kit.DEVICES or not kit.symbol_path(name).is_file():
        raise RecordError(path, field, f"{name!r} is not a 1.2 V device of {kit.KIT} ({', '.join(kit.DEVICES)})")
    if name not in allowed:
        raise RecordError(path, field, f"{name!r} cannot be used here; expected {' or '.join(allowed)}")
    return name


def number(path, table, key, prefix="", low=None, high=None, unit=""):
    field = f"{prefix}{key}"
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(path, field, f"must be a number, got {value!r}")
    if low is not None and low == high and value != low:
        raise RecordError(path, field, f"{value}{unit} is not allowed; {low}{unit} is the only value allowed")
    if low is not None and value < low:
        raise RecordError(path, field, f"{value}{unit} is below the least allowed {low}{unit}")
    if high is not None and value > high:
        raise RecordError(path, field, f"{value}{unit} is above the largest allowed {high}{unit}")
    return float(value)


def integer(path, table, key, prefix="", low=None, high=None):
    field = f"{prefix}{key}"
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise RecordError(path, field, f"must be a whole number, got {value!r}")
    if low is not None and low == high and value != low:
        raise RecordError(path, field, f"{value} is not allowed; {low} is the only value allowed")
    if low is not None and value < low:
        raise RecordError(path, field, f"{value} is below the least allowed {low}")
    if high is not None and value > high:
        raise RecordError(path, field, f"{value} is above the largest allowed {high}")
    return value


def array(path, table, key, prefix="", least=1):
    field = f"{prefix}{key}"
    value = table[key]
    if not isinstance(value, list) or len(value) < least:
        raise RecordError(path, field, f"must be a list of at least {least} entries, got {value!r}")
    return value

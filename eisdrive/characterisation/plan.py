# ----------------------------------------------------------------------
# plan.py  Characterisation plan: corners, table grid, mismatch pairs
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from eisdrive import record

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
TEMP_RANGE = (-55.0, 150.0)
VOLTAGE_MAX = 1.5
VSB_MAX = 0.8
W_MIN_UM = 0.15
L_RANGE_UM = (0.13, 10.0)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    def points(self):
        count = round((self.stop - self.start) / self.step) + 1
        return np.round(self.start + self.step * np.arange(count), 9)


@dataclass(frozen=True)
class Grid:
    devices: tuple
    widths_um: tuple
    lengths_um: tuple
    vsb: tuple
    vgs: Sweep
    vds: Sweep


@dataclass(frozen=True)
class Pairs:
    devices: tuple
    corner: Corner
    sizes_um: tuple
    samples: int
    seed: int
    vgs: float
    vds: float


@dataclass(frozen=True)
class Plan:
    path: str
    corners: dict
    grid: Grid
    pairs: Pairs


def _um(path, value, field, low, high):
    nm = record.length_um(path, {field: value}, field, "", low=low, high=high)
    return nm / 1000


def _devices(path, table, prefix):
    names = record.array(path, table, "devices", prefix)
    for index, _ in enumerate(names):
        record.device_name(path, {f"devices[{index}]": names[index]}, f"devices[{index}]", prefix, MOS)
    if len(set(names)) != len(names):
        raise record.RecordError(path, f"{prefix}devices", "names a device twice")
    return tuple(names)


def _sweep(path, table, key, prefix):
    field = f"{prefix}{key}"
    value = table[key]
    if not isinstance(value, dict):
        raise record.RecordError(path, field, "must be a table {start, stop, step}")
    record.check_keys(path, value, {"start", "stop", "step"}, f"{field}.")
    start = record.number(path, value, "start", f"{field}.", 0.0, VOLTAGE_MAX, " V")
    stop = record.number(path, value, "stop", f"{field}.", 0.0, VOLTAGE_MAX, " V")
    step = record.number(path, value, "step", f"{field}.", 0.001, VOLTAGE_MAX, " V")
    steps = (stop - start) / step
    if stop <= start:
        raise record.RecordError(path, f"{field}.stop", f"{stop} V is not above start {start} V")
    if abs(steps - round(steps)) > 1e-6:
        raise record.RecordError(path, f"{field}.step", f"{step} V does not divide {start} to {stop} V")
    if round(steps) < 3:
        raise record.RecordError(path, f"{field}.step", "gives fewer than four points")
    return Sweep(start, stop, step)


def _corners(path, data):
    table = record.section(path, data, "corners")
    if not table:
        raise record.RecordError(path, "corners", "names no corner")
    corners = {}
    for name, value in table.items():
        field = f"corners.{name}"
        if not isinstance(value, dict):
            raise record.RecordError(path, field, "must be a table {process, temp}")
        record.check_keys(path, value, {"process", "temp"}, f"{field}.")
        process = record.text(path, value, "process", f"{field}.")
        if process not in PROCESSES:
            raise record.RecordError(path, f"{field}.process",
                                     f"{process!r} is not a section of cornerMOSlv.lib ({', '.join(PROCESSES)})")
        temp = record.number(path, value, "temp", f"{field}.", *TEMP_RANGE, " degC")
        corners[name] = Corner(name, process, temp)
    return corners


def read(path):
    data = record.load(path)
    record.check_keys(path, data, {"kit", "corners", "tables", "mismatch"})
    record.kit_name(path, data)
    corners = _corners(path, data)

    tables = record.section(path, data, "tables")
    record.check_keys(path, tables, {"devices", "widths", "lengths", "vsb", "vgs", "vds"}, "tables.")
    lengths = record.array(path, tables, "lengths", "tables.", least=2)
    lengths = tuple(_um(path, value, f"tables.lengths[{index}]", *L_RANGE_UM) for index, value in enumerate(lengths))
    if any(b <= a for a, b in zip(lengths, lengths[1:])):
        raise record.RecordError(path, "tables.lengths", "must rise strictly")
    vsb = record.array(path, tables, "vsb", "tables.", least=1)
    vsb = tuple(record.number(path, {f"vsb[{index}]": value}, f"vsb[{index}]", "tables.", 0.0, VSB_MAX, " V")
                for index, value in enumerate(vsb))
    if vsb[0] != 0.0:
        raise record.RecordError(path, "tables.vsb[0]", "must be 0, so that tied source and bulk are measured")
    if any(b <= a for a, b in zip(vsb, vsb[1:])):
        raise record.RecordError(path, "tables.vsb", "must rise strictly")
    devices = _devices(path, tables, "tables.")
    widths = record.array(path, tables, "widths", "tables.")
    if len(widths) != len(devices):
        raise record.RecordError(path, "tables.widths", f"gives {len(widths)} widths for {len(devices)} devices")
    widths = tuple(_um(path, value, f"tables.widths[{index}]", W_MIN_UM, 10.0) for index, value in enumerate(widths))
    grid = Grid(devices,
                widths,
                lengths,
                vsb,
                _sweep(path, tables, "vgs", "tables."),
                _sweep(path, tables, "vds", "tables."))

    mismatch = record.section(path, data, "mismatch")
    record.check_keys(path, mismatch, {"devices", "corner", "sizes", "samples", "seed", "vgs", "vds"}, "mismatch.")
    corner = record.text(path, mismatch, "corner", "mismatch.")
    if corner not in corners:
        raise record.RecordError(path, "mismatch.corner", f"{corner!r} is not one of the corners ({', '.join(corners)})")
    sizes = record.array(path, mismatch, "sizes", "mismatch.", least=2)
    sizes = tuple(_um(path, value, f"mismatch.sizes[{index}]", W_MIN_UM, 10.0) for index, value in enumerate(sizes))
    if len(set(sizes)) != len(sizes):
        raise record.RecordError(path, "mismatch.sizes", "names a size twice")
    pairs = Pairs(_devices(path, mismatch, "mismatch."),
                  corners[corner],
                  sizes,
                  record.integer(path, mismatch, "samples", "mismatch.", 10, 10000),
                  record.integer(path, mismatch, "seed", "mismatch.", 1, 2**31 - 1),
                  record.number(path, mismatch, "vgs", "mismatch.", 0.0, VOLTAGE_MAX, " V"),
                  record.number(path, mismatch, "vds", "mismatch.", 0.0, VOLTAGE_MAX, " V"))
    return Plan(str(path), corners, grid, pairs)

# ----------------------------------------------------------------------
# tables.py  gm/ID tables of the MOS devices, one ngspice run per corner
# ----------------------------------------------------------------------

import hashlib
import json
import os
import sys
import tempfile
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from eisdrive import kit, record, spice

QUANTITIES = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "vth")
AXES = ("lengths_um", "vsb", "vgs", "vds")
FORMAT = 2


class TableError(Exception):
    """A table file that cannot be used, with the file and the field concerned."""

    def __init__(self, path, field, message):
        self.path = str(path)
        self.field = field
        where = f"{self.path}: {field}" if field else self.path
        super().__init__(f"{where}: {message}")


# ---------------------------------------------------------------- decks

def prefix(device):
    return "xn" if device == "sg13_lv_nmos" else "xp"


def probe(device, index, quantity):
    return f"@n.{prefix(device)}{index}.n{device}[{quantity}]"


def raw_names(grid):
    return [f"tables_{index}.raw" for index in range(len(grid.vsb))]


def deck(grid, corner):
    """One model load, every device and length, and a nested VGS and VDS sweep per VSB.

    The PMOS sees the sweeps through inverting controlled sources, so both
    types share one set of swept sources and the tables hold magnitudes.
    """
    lines = [
        f"* gm/ID tables, corner {corner.name} ({corner.process}, {corner.temp:g} degC)",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        "",
        "vgs gn 0 0",
        "vds dn 0 0",
        "vbs bn 0 0",
        "egp gp 0 gn 0 -1",
        "edp dp 0 dn 0 -1",
        "ebp bp 0 bn 0 -1",
        "",
    ]
    saves = []
    for device, width in zip(grid.devices, grid.widths_um):
        gate, drain, bulk = ("gn", "dn", "bn") if device == "sg13_lv_nmos" else ("gp", "dp", "bp")
        for index, length in enumerate(grid.lengths_um):
            lines.append(f"{prefix(device)}{index} {drain} {gate} 0 {bulk} {device} w={width:g}u l={length:g}u")
            saves += [probe(device, index, quantity) for quantity in QUANTITIES]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 40]) for start in range(0, len(saves), 40)]
    vgs, vds = grid.vgs, grid.vds
    for vsb, raw in zip(grid.vsb, raw_names(grid)):
        lines += [
            f"alter vbs dc = {-vsb:g}",
            f"dc vgs {vgs.start:g} {vgs.stop:g} {vgs.step:g} vds {vds.start:g} {vds.stop:g} {vds.step:g}",
            f"write {raw}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- files

def short_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()[:8]


def grid_key(grid):
    return short_hash(json.dumps([grid.devices, grid.widths_um, grid.lengths_um, grid.vsb,
                                  [grid.vgs.start, grid.vgs.stop, grid.vgs.step],
                                  [grid.vds.start, grid.vds.stop, grid.vds.step]]))


def version_folder(out):
    """Results of one set of kit model files."""
    version = kit.mos_version()
    if version is None:
        raise spice.SimulationError(kit.kit_path(), "the kit's MOS model files are incomplete")
    return Path(out) / f"{kit.KIT}-{version}"


def folder(out, grid):
    return version_folder(out) / f"grid-{grid_key(grid)}"


def table_path(out, grid, corner, device):
    return folder(out, grid) / f"{corner.name}-{device}.npz"


def measure(grid, corner, runs):
    """Run one corner and return {device: arrays} shaped [L, VSB, VGS, VDS]."""
    raws = spice.run(deck(grid, corner), Path(runs) / f"tables_{corner.name}", "tables", raw_names(grid))
    sweeps = [spice.read(raw) for raw in raws]
    vgs, vds = grid.vgs.points(), grid.vds.points()
    shape = (len(vds), len(vgs))
    tables = {}
    for device in grid.devices:
        data = {}
        for quantity in QUANTITIES:
            lengths = []
            for index in range(len(grid.lengths_um)):
                name = probe(device, index, quantity)
                planes = []
                for raw, vectors in zip(raws, sweeps):
                    vector = spice.vector(vectors, name)
                    if vector is None or vector.size != shape[0] * shape[1]:
                        raise spice.SimulationError(raw.parent, f"{name} is missing from {raw.name} or has "
                                                    "the wrong length")
                    planes.append(vector.reshape(shape).T)
                lengths.append(np.stack(planes))
            data[quantity] = np.stack(lengths).astype(np.float32)
        tables[device] = data
    return tables


def meta(grid, corner, device):
    width = grid.widths_um[grid.devices.index(device)]
    return dict(format=FORMAT, kit=kit.KIT, version=kit.mos_version(), corner=corner.name,
                process=corner.process, temp=corner.temp, device=device, w_um=width, grid=grid_key(grid))


def save(path, grid, corner, device, data):
    """Write a table by rename, so that a reader never sees part of one."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".npz")
    os.close(handle)
    try:
        np.savez_compressed(temporary, meta=json.dumps(meta(grid, corner, device)),
                            lengths_um=np.array(grid.lengths_um), vsb=np.array(grid.vsb),
                            vgs=grid.vgs.points(), vds=grid.vds.points(), **data)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def load(path):
    """Read and check one table file: (meta, axes, {quantity: array})."""
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {name: stored[name] for name in stored.files}
    except FileNotFoundError:
        raise TableError(path, None, "file not found") from None
    except (zipfile.BadZipFile, ValueError, OSError, EOFError) as error:
        raise TableError(path, None, f"not a readable table ({error})") from None
    for name in ("meta", *AXES, *QUANTITIES):
        if name not in arrays:
            raise TableError(path, name, "missing")
    try:
        info = json.loads(str(arrays["meta"]))
    except json.JSONDecodeError as error:
        raise TableError(path, "meta", f"not valid JSON ({error})") from None
    if not isinstance(info, dict) or info.get("format") != FORMAT:
        raise TableError(path, "meta.format", f"expected format {FORMAT}")
    axes = [arrays[name] for name in AXES]
    for name, axis in zip(AXES, axes):
        least = 1 if name == "vsb" else 2
        if axis.ndim != 1 or axis.size < least or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise TableError(path, name, f"must be a rising axis of at least {least} finite values")
    shape = tuple(axis.size for axis in axes)
    for quantity in QUANTITIES:
        values = arrays[quantity]
        if values.shape != shape:
            raise TableError(path, quantity, f"has shape {values.shape}, the axes give {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError(path, quantity, "holds values that are not finite")
    return info, axes, {quantity: arrays[quantity] for quantity in QUANTITIES}


def current(path, grid, corner, device):
    """True where a stored table matches this kit, grid, corner and device."""
    try:
        info, _, _ = load(path)
    except TableError:
        return False
    return info == meta(grid, corner, device)


# ---------------------------------------------------------------- stage

def build(plan, out, runs, jobs=1, corners=None, log=None):
    """Measure every corner that has no current table; write only when all succeed."""
    log = log or sys.stderr
    names = list(corners or plan.corners)
    unknown = [name for name in names if name not in plan.corners]
    if unknown:
        raise record.RecordError(plan.path, "corners", f"no corner named {', '.join(unknown)}")
    wanted = [plan.corners[name] for name in names]
    missing = [corner for corner in wanted
               if not all(current(table_path(out, plan.grid, corner, device), plan.grid, corner, device)
                          for device in plan.grid.devices)]
    for corner in wanted:
        if corner not in missing:
            print(f"tables: {corner.name} reused from {folder(out, plan.grid)}", file=log)

    def one(corner):
        start = time.monotonic()
        data = measure(plan.grid, corner, runs)
        print(f"tables: {corner.name} measured in {time.monotonic() - start:.1f} s", file=log)
        return corner, data

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, missing))
    for corner, data in results:
        for device in plan.grid.devices:
            save(table_path(out, plan.grid, corner, device), plan.grid, corner, device, data[device])
    return {corner.name: {device: table_path(out, plan.grid, corner, device) for device in plan.grid.devices}
            for corner in wanted}

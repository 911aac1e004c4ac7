# ----------------------------------------------------------------------
# mismatch.py  Pelgrom fit from the tool's own Monte Carlo pairs
# ----------------------------------------------------------------------

import json
import math
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from eisdrive import kit, spice
from eisdrive.characterisation import tables

# Largest relative difference between the fit and the kit's own coefficients
AGREEMENT = 0.15
KIT_FILE = "sg13g2_moslv_mismatch.lib"
KIT_PARAMETERS = ("delvto", "factuo", "dw", "dl")


class MismatchError(Exception):
    """A fit that cannot be made or that disagrees with the kit."""


# ---------------------------------------------------------------- kit

def kit_coefficients(device, path=None):
    """The one-sigma mismatch parameters of the kit's ngspice library, in SI units."""
    path = Path(path or kit.models() / KIT_FILE)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MismatchError(f"{path}: file not found") from None
    name = device.replace("sg13_", "sg13g2_")
    values = {}
    for parameter in KIT_PARAMETERS:
        found = re.findall(rf"^\s*\.param\s+{name}_{parameter}_mm\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise MismatchError(f"{path}: {name}_{parameter}_mm: expected one definition, found {len(found)}")
        try:
            values[parameter] = float(found[0])
        except ValueError:
            raise MismatchError(f"{path}: {name}_{parameter}_mm: {found[0]!r} is not a number") from None
    return values


def kit_expectation(coefficients):
    """A_VT in mV um and A_beta in % um that the kit gives a square device.

    The width and length sigmas do not scale with area in general, but for
    W = L they do, and add to the mobility term in quadrature.
    """
    a_vt = coefficients["delvto"] * 1e3
    edges = [coefficients[name] * 1e6 for name in ("dw", "dl")]
    a_beta = math.sqrt(coefficients["factuo"] ** 2 + sum(edge ** 2 for edge in edges)) * 100
    return a_vt, a_beta


# ---------------------------------------------------------------- deck

def instance(size_index, sample, side):
    return f"x{size_index}_{sample}{side}"


def deck(pairs, device):
    gate, drain = ("g", "d") if device == "sg13_lv_nmos" else ("gp", "dp")
    corner = pairs.corner
    lines = [
        f"* mismatch pairs of {device}, corner {corner.name}, seed {pairs.seed}",
        f".lib cornerMOSlv.lib mos_{corner.process}_mismatch",
        f".temp {corner.temp:g}",
        f".options seed={pairs.seed}",
        "",
        f"vg g 0 {pairs.vgs:g}",
        f"vd d 0 {pairs.vds:g}",
        "egp gp 0 g 0 -1",
        "edp dp 0 d 0 -1",
        "",
    ]
    saves = []
    for size_index, size in enumerate(pairs.sizes_um):
        for sample in range(pairs.samples):
            for side in "ab":
                name = instance(size_index, sample, side)
                lines.append(f"{name} {drain} {gate} 0 0 {device} w={size:g}u l={size:g}u")
                saves += [f"@n.{name}.n{device}[{quantity}]" for quantity in ("ids", "gm", "vth")]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 40]) for start in range(0, len(saves), 40)]
    lines += ["op", "write pairs.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(pairs, device, runs):
    """{size: {quantity: array [sample, side]}} for one device type."""
    raw = spice.run(deck(pairs, device), Path(runs) / f"mismatch_{device}", "pairs")
    vectors = spice.read(raw)
    result = {}
    for size_index, size in enumerate(pairs.sizes_um):
        data = {}
        for quantity in ("ids", "gm", "vth"):
            values = np.empty((pairs.samples, 2))
            for sample in range(pairs.samples):
                for column, side in enumerate("ab"):
                    name = f"@n.{instance(size_index, sample, side)}.n{device}[{quantity}]"
                    vector = spice.vector(vectors, name)
                    if vector is None or vector.size != 1:
                        raise spice.SimulationError(Path(raw).parent, f"{name} is missing from {raw.name}")
                    values[sample, column] = vector[0]
            data[quantity] = values
        result[size] = data
    return result


# ---------------------------------------------------------------- fit

def pair_sigmas(data):
    """Per-device sigma of VT (V) and of the current factor (relative) from pairs.

    A pair difference has twice the variance of one device. The current
    factor follows from dI/I = dbeta/beta - (gm/ID) dVT.
    """
    vth, ids, gm = data["vth"], data["ids"], data["gm"]
    if np.any(ids <= 0) or not np.all(np.isfinite(vth)):
        raise MismatchError("pair data holds a non-positive current or a non-finite threshold")
    d_vt = vth[:, 0] - vth[:, 1]
    mean_current = ids.mean(axis=1)
    gm_id = (gm / ids).mean(axis=1)
    d_beta = (ids[:, 0] - ids[:, 1]) / mean_current + gm_id * d_vt
    scale = math.sqrt(2)
    return float(np.std(d_vt, ddof=1) / scale), float(np.std(d_beta, ddof=1) / scale)


def fit(sizes_um, sigmas):
    """Pelgrom coefficient A of sigma = A / sqrt(W L) by least squares through the origin."""
    x = 1 / np.asarray(sizes_um, dtype=float)
    y = np.asarray(sigmas, dtype=float)
    if x.size < 2 or x.size != y.size or not np.all(np.isfinite(y)) or np.any(y <= 0):
        raise MismatchError(f"cannot fit {y.size} sigmas over {x.size} sizes")
    return float(np.sum(x * y) / np.sum(x * x))


def characterise(pairs, data_by_device):
    """Fit per device and hold each coefficient to the kit's."""
    report, faults = {}, []
    for device, data in data_by_device.items():
        sizes = list(pairs.sizes_um)
        sigma_vt, sigma_beta = zip(*(pair_sigmas(data[size]) for size in sizes))
        a_vt = fit(sizes, sigma_vt) * 1e3
        a_beta = fit(sizes, sigma_beta) * 100
        kit_vt, kit_beta = kit_expectation(kit_coefficients(device))
        entry = dict(sizes_um=sizes,
                     sigma_vt_mv=[value * 1e3 for value in sigma_vt],
                     sigma_beta_pct=[value * 100 for value in sigma_beta],
                     a_vt_mv_um=a_vt, a_beta_pct_um=a_beta,
                     kit_a_vt_mv_um=kit_vt, kit_a_beta_pct_um=kit_beta)
        for name, fitted, expected, unit in (("A_VT", a_vt, kit_vt, "mV um"), ("A_beta", a_beta, kit_beta, "% um")):
            difference = abs(fitted - expected) / expected
            entry[f"{name.lower()}_difference"] = difference
            if difference > AGREEMENT:
                faults.append(f"{device} {name} {fitted:.4g} {unit} is {difference:.0%} from the kit's "
                              f"{expected:.4g} {unit} (at most {AGREEMENT:.0%})")
        report[device] = entry
    return report, faults


def result_path(out, pairs):
    key = json.dumps([pairs.devices, pairs.corner.name, pairs.corner.process, pairs.corner.temp,
                      pairs.sizes_um, pairs.samples, pairs.seed, pairs.vgs, pairs.vds])
    return tables.version_folder(out) / f"mismatch-{tables.short_hash(key)}.json"


def write(path, report):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as stream:
        json.dump(report, stream, indent=2)
        stream.write("\n")
    os.replace(temporary, path)


def read(path):
    """A stored fit, or None where there is none that can be read."""
    try:
        report = json.loads(Path(path).read_text())
    except (FileNotFoundError, json.JSONDecodeError, UnicodeDecodeError):
        return None
    return report if isinstance(report, dict) and isinstance(report.get("devices"), dict) else None


def build(plan, out, runs, jobs=1, log=None):
    log = log or sys.stderr
    pairs = plan.pairs
    path = result_path(out, pairs)
    stored = read(path)
    if stored is not None and sorted(stored["devices"]) == sorted(pairs.devices):
        print(f"mismatch: reused {path}", file=log)
        return path
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        measured = dict(zip(pairs.devices, pool.map(lambda device: measure(pairs, device, runs), pairs.devices)))
    report, faults = characterise(pairs, measured)
    for device, entry in report.items():
        for size, vt, beta in zip(entry["sizes_um"], entry["sigma_vt_mv"], entry["sigma_beta_pct"]):
            print(f"mismatch: {device} {size:g} x {size:g} um: sigma VT {vt:.3f} mV, beta {beta:.3f} %", file=log)
        print(f"mismatch: {device} A_VT {entry['a_vt_mv_um']:.3f} mV um (kit {entry['kit_a_vt_mv_um']:.3f}), "
              f"A_beta {entry['a_beta_pct_um']:.3f} % um (kit {entry['kit_a_beta_pct_um']:.3f})", file=log)
    if faults:
        raise MismatchError("the fit disagrees with the kit, so nothing was written:\n  " + "\n  ".join(faults))
    write(path, dict(corner=pairs.corner.name, samples=pairs.samples, seed=pairs.seed, devices=report))
    return path

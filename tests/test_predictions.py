# ----------------------------------------------------------------------
# test_predictions.py  Sizing record against independent ngspice runs
# ----------------------------------------------------------------------

import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import DESIGNS
from eisdrive import spice
from eisdrive.characterisation import lookup, mismatch, tables
from eisdrive.schematic import netlist, sheets
from eisdrive.sizing import predict, record as sizing_record, spec
from eisdrive.sizing.circuit import PMOS

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "build" / "sizing" / "stepsine.toml"
TABLES = ROOT / "build" / "tables"
FAULTS = Path(__file__).parent / "faults"
CORNERS = ("tt", "ss", "ff")
TOLERANCE = 0.25
VOLTAGE_MV = 10.0
PAIRS = 200
SEED = 11


# ---------------------------------------------------------------- decks

def header(corner, mismatch=False):
    section = f"mos_{corner.process}_mismatch" if mismatch else f"mos_{corner.process}"
    return [f".lib cornerMOSlv.lib {section}", f".lib cornerCAP.lib cap_{corner.cap}", f".temp {corner.temp:g}"]


def mirror_pairs(sizes, widths, corner, drop, folder):
    """Per-unit current sigma in % from pairs of mirror devices at the unit's current.

    A diode of eight fingers without mismatch sets the common gate, and each
    pair's drains sit 0.15 V below the source, as the cascode holds them.
    """
    width, length = widths[PMOS], sizes.mirror_l
    vdd = corner.vdd
    lines = [f"* mirror pairs, corner {corner.name}", *header(corner, mismatch=True), f".options seed={SEED}",
             f"VB B 0 {vdd:g}", f"VS S 0 {vdd - drop:g}", f"VD D 0 {vdd - drop - 0.15:g}",
             f"XR G G S B sg13_lv_pmos w={8 * width:g}u l={length:g}u ng=8 mm_ok=0",
             f"IR G 0 {8 * sizes.unit_current:g}"]
    saves = []
    for pair in range(PAIRS):
        for side in "ab":
            lines.append(f"X{side}{pair} D G S B sg13_lv_pmos w={width:g}u l={length:g}u")
            saves.append(f"@n.x{side}{pair}.nsg13_lv_pmos[ids]")
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 40]) for start in range(0, len(saves), 40)]
    lines += ["op", "write pairs.raw", ".endc", ".end", ""]
    vectors = spice.read(spice.run("\n".join(lines), folder, "pairs"))
    currents = np.array([[spice.vector(vectors, f"@n.x{side}{pair}.nsg13_lv_pmos[ids]")[0] for side in "ab"]
                         for pair in range(PAIRS)])
    relative = (currents[:, 0] - currents[:, 1]) / currents.mean(axis=1)
    return float(np.std(relative, ddof=1) / np.sqrt(2) * 100)


def core_sweep(sizes, widths, decoupling, dummies, generator, corner, folder):
    """Bias voltages and output conductance of the whole analog part with every branch on."""
    branches = len(sizes.counts)
    vdd = corner.vdd
    mid = vdd * generator.mid_supply
    names = " ".join(f"C{m} NC{m}" for m in range(1, branches + 1))
    lines = [f"* analog part, every branch on, corner {corner.name}", *header(corner), "",
             netlist.spice(sheets.core(sizes, widths, decoupling, dummies)), "",
             f"XCORE VDD 0 IREF OUT {names} stepsine_core",
             f"VDD VDD 0 {vdd:g}", f"IREF VDD IREF {generator.iref_ua:g}u", f"VOUT OUT 0 {mid:g}"]
    lines += [f"VC{m} C{m} 0 0" for m in range(1, branches + 1)]
    lines += [f"VNC{m} NC{m} 0 {vdd:g}" for m in range(1, branches + 1)]
    probes = ["v(xcore.g)", "v(xcore.gc)", "v(xcore.xbias.gcn)", "v(iref)", "v(xcore.xbias.rs)", "i(vout)"]
    lines += [".control", "set num_threads=1", "set filetype=binary", "save " + " ".join(probes),
              f"dc vout {mid - 0.01:g} {mid + 0.01:g} 0.01", "write sweep.raw", ".endc", ".end", ""]
    vectors = spice.read(spice.run("\n".join(lines), folder, "sweep"))
    current = vectors["i(vout)"]
    middle = {name: vectors[name][1] for name in probes[:-1]}
    return {
        "conductance_ns": abs(current[2] - current[0]) / 0.02 * 1e9,
        "g_below_vdd_v": vdd - middle["v(xcore.g)"],
        "gc_below_vdd_v": vdd - middle["v(xcore.gc)"],
        "gcn_v": middle["v(xcore.xbias.gcn)"],
        "vgn_v": middle["v(iref)"],
        "vsg_reference_v": middle["v(xcore.xbias.rs)"] - middle["v(xcore.g)"],
    }


# ---------------------------------------------------------------- comparison

def simulate(record_path, folder):
    """The independent figures of a record's sizes at every corner."""
    sizes, widths, decoupling, data = sizing_record.read(record_path)
    generator = spec.read(DESIGNS / "stepsine.toml")
    largest = int(np.argmax(sizes.counts))
    results = {}
    for name in CORNERS:
        corner = generator.corners[name]
        drop = data["predictions"][name]["switch_drop_mv"][largest] * 1e-3
        dummies = data["floorplan"]["dummy_units"]
        results[name] = dict(unit_sigma_pct=mirror_pairs(sizes, widths, corner, drop, folder / f"pairs_{name}"),
                             **core_sweep(sizes, widths, decoupling, dummies, generator, corner,
                                          folder / f"core_{name}"))
    return results


def predicted(record_path):
    _, _, _, data = sizing_record.read(record_path)
    figures = {}
    for name in CORNERS:
        values = data["predictions"][name]
        figures[name] = dict(values, conductance_ns=values["array_conductance_ns"] + values["sink_conductance_ns"])
    return figures


def failures(predictions, simulations):
    """Every figure outside its tolerance, and every corner pair that a swap could pass."""
    found = [f"{name}: the tool gives no prediction, so it disagrees with ngspice ({predictions[name]['error']})"
             for name in CORNERS if "error" in predictions[name]]
    predictions = {name: values for name, values in predictions.items() if "error" not in values}
    if len(predictions) < len(CORNERS):
        return found
    for figure in ("unit_sigma_pct", "conductance_ns"):
        for name in CORNERS:
            want, got = predictions[name][figure], simulations[name][figure]
            if abs(want - got) > TOLERANCE * abs(got):
                found.append(f"{name} {figure}: predicted {want:.4g} disagrees with ngspice's {got:.4g}")
        ss, ff = simulations["ss"][figure], simulations["ff"][figure]
        if abs(ss - ff) > 2 * TOLERANCE * min(abs(ss), abs(ff)):
            for own, other in (("ss", "ff"), ("ff", "ss")):
                want = predictions[own][figure]
                if abs(want - simulations[own][figure]) >= abs(want - simulations[other][figure]):
                    found.append(f"{own} {figure}: {want:.4g} lies nearer the {other} simulation")
    for figure in ("g_below_vdd_v", "gc_below_vdd_v", "gcn_v", "vgn_v", "vsg_reference_v"):
        for name in CORNERS:
            want, got = predictions[name][figure], simulations[name][figure]
            if abs(want - got) * 1e3 > VOLTAGE_MV:
                found.append(f"{name} {figure}: predicted {want:.4f} V disagrees with ngspice's {got:.4f} V")
    return found


def recomputed(record_path, folder):
    """The tool's own figures for the record's sizes, from the device tables as they are read now."""
    sizes, _, _, _ = sizing_record.read(record_path)
    generator = spec.read(DESIGNS / "stepsine.toml")
    plan = generator.characterisation
    paths = tables.build(plan, TABLES, folder / "runs", jobs=2)
    fits = json.loads(mismatch.build(plan, TABLES, folder / "runs", jobs=2).read_text())["devices"]
    devices = lookup.open_tables(paths)
    figures = {}
    for name in CORNERS:
        try:
            values = predict.operating_figures(generator, devices, fits, sizes, name)
        except (ValueError, ArithmeticError) as error:
            figures[name] = {"error": f"{type(error).__name__}: {error}"}
            continue
        figures[name] = dict(values, conductance_ns=values["array_conductance_ns"] + values["sink_conductance_ns"])
    return figures


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    assert RECORD.is_file(), f"no sizing record at {RECORD}; the build writes it (make sizing)"
    return simulate(RECORD, tmp_path_factory.mktemp("predictions"))


# ---------------------------------------------------------------- tests

@pytest.mark.parametrize("corner", CORNERS)
def test_record_agrees_with_ngspice(simulated, corner):
    found = [line for line in failures(predicted(RECORD), simulated) if line.startswith(corner)]
    assert not found, "\n".join(found)


def test_tool_agrees_with_ngspice(simulated, tmp_path):
    found = failures(recomputed(RECORD, tmp_path), simulated)
    assert not found, "\n".join(found)


def test_swapped_corners_are_refused(simulated, tmp_path):
    copy = tmp_path / "stepsine.toml"
    shutil.copy(RECORD, copy)
    patch = FAULTS / "swap_ss_ff.patch"
    result = subprocess.run(["patch", "--no-backup-if-mismatch", str(copy), str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"the swap does not apply to {RECORD}:\n{result.stdout}{result.stderr}"
    found = failures(predicted(copy), simulated)
    assert any(line.startswith(("ss", "ff")) for line in found), "a record with ss and ff swapped passes"

# ----------------------------------------------------------------------
# test_drawn.py  Drawn cells against their record
# ----------------------------------------------------------------------

import subprocess
import xml.etree.ElementTree as ElementTree
from collections import Counter

import klayout.db as db
import pytest

from conftest import CASES, draw
from eisdrive import kit

ACTIV = (1, 0)
GATPOLY = (5, 0)


def gate_area_um2(gds, cell_name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    assert cell is not None, f"no cell {cell_name} in {gds}"
    regions = []
    for layer, datatype in (ACTIV, GATPOLY):
        index = layout.find_layer(layer, datatype)
        assert index is not None, f"no layer {layer}/{datatype} in {gds}"
        regions.append(db.Region(cell.begin_shapes_rec(index)))
    return (regions[0] & regions[1]).area() * layout.dbu ** 2


def test_gate_area_of_the_starting_sizes(drawn):
    folder, built = drawn
    # 0.5 x 1 + 0.5 x 0.5 and three 0.5 x 0.13 devices
    assert gate_area_um2(folder / "stepsine_unit.gds", "stepsine_unit") == pytest.approx(0.75, abs=1e-6)
    assert gate_area_um2(folder / "stepsine_switch.gds", "stepsine_switch") == pytest.approx(0.195, abs=1e-6)
    for name, cell in built.items():
        assert gate_area_um2(folder / f"{name}.gds", name) == pytest.approx(cell.gate_area_um2(), abs=1e-6)


@pytest.mark.parametrize("case", ["cells_least.toml", "cells_other.toml"])
def test_gate_area_follows_the_record(case, tools, tmp_path):
    built = draw(CASES / case, tmp_path)
    for name, cell in built.items():
        assert gate_area_um2(tmp_path / f"{name}.gds", name) == pytest.approx(cell.gate_area_um2(), abs=1e-6)


# ---------------------------------------------------------------- array pitch

def array(gds, out, pitch_x, pitch_y, drain_y=0.15):
    """Three columns of five units, mirrored about each shared row."""
    layout = db.Layout()
    layout.read(str(gds))
    unit = layout.cell("stepsine_unit")
    top = layout.create_cell("array")
    source_y = drain_y + pitch_y
    for column in range(3):
        for row in range(-1, 4):
            if row % 2 == 0:
                place = db.DCplxTrans(1, 0, False, column * pitch_x, row * pitch_y)
            else:
                place = db.DCplxTrans(1, 0, True, column * pitch_x, 2 * source_y + (row - 1) * pitch_y)
            top.insert(db.DCellInstArray(unit.cell_index(), place))
    layout.write(str(out))


def kit_drc(gds, folder):
    deck = kit.kit_path() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    result = subprocess.run(
        ["python3", str(deck), f"--path={gds}", "--topcell=array", f"--run_dir={folder}", "--no_density"],
        capture_output=True, text=True, timeout=600)
    reports = list(folder.glob("*_full.lyrdb"))
    assert len(reports) == 1, f"kit DRC left no report (exit {result.returncode}):\n{result.stdout[-2000:]}"
    items = ElementTree.parse(reports[0]).getroot().find("items")
    assert items is not None, f"kit DRC report {reports[0]} has no items section"
    rules = Counter(item.find("category").text.strip("'") for item in items)
    assert (result.returncode == 0) == (not rules), f"exit {result.returncode} with {dict(rules)}"
    return rules


@pytest.mark.parametrize("shrink_x, shrink_y, rule", [(0, 0, None), (5, 0, "pSD.d1"), (0, 5, "CntB.f")])
def test_units_array_at_the_pitch(drawn, tmp_path, shrink_x, shrink_y, rule):
    folder, built = drawn
    pitch_x, pitch_y = built["stepsine_unit"].pitch
    gds = tmp_path / "array.gds"
    array(folder / "stepsine_unit.gds", gds, (pitch_x - shrink_x) / 1000, (pitch_y - shrink_y) / 1000)
    rules = kit_drc(gds, tmp_path / "drc")
    if rule is None:
        assert not rules
    else:
        assert rule in rules

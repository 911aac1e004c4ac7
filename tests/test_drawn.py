# ----------------------------------------------------------------------
# test_drawn.py  Drawn cells against their record
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from conftest import CASES, draw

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
    # 0.5 x 1 + 0.5 x 0.5, three 0.5 x 0.13 devices, and eight units
    assert gate_area_um2(folder / "stepsine_unit.gds", "stepsine_unit") == pytest.approx(0.75, abs=1e-6)
    assert gate_area_um2(folder / "stepsine_switch.gds", "stepsine_switch") == pytest.approx(0.195, abs=1e-6)
    assert gate_area_um2(folder / "stepsine_tile.gds", "stepsine_tile") == pytest.approx(6.0, abs=1e-6)
    for name, cell in built.items():
        assert gate_area_um2(folder / f"{name}.gds", name) == pytest.approx(cell.gate_area_um2(), abs=1e-6)


@pytest.mark.parametrize("case", ["cells_least.toml", "cells_other.toml"])
def test_gate_area_follows_the_record(case, tools, tmp_path):
    built = draw(CASES / case, tmp_path)
    for name, cell in built.items():
        assert gate_area_um2(tmp_path / f"{name}.gds", name) == pytest.approx(cell.gate_area_um2(), abs=1e-6)


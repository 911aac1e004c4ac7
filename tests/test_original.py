# ----------------------------------------------------------------------
# test_original.py  Drawn cells against the kit's own cells
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from eisdrive import kit
from eisdrive.layout import original

ROOT = Path(__file__).parent.parent
KIT_CELL = "sg13g2_inv_1"


def copied(folder, name="stepsine_inverter", turn=db.Trans(), moved=0):
    """The kit's inverter written under an own name, turned, with one Metal1 shape moved by `moved` nm."""
    source = db.Layout()
    source.read(str(kit.kit_path() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"))
    target = db.Layout()
    target.dbu = source.dbu
    cell = target.create_cell(name)
    cell.copy_tree(source.cell(KIT_CELL))
    cell.flatten(True)
    cell.transform(turn)
    if moved:
        metal = target.find_layer(8, 0)
        shape = next(iter(cell.shapes(metal).each()))
        shape.transform(db.Trans(moved, 0))
    path = folder / f"{name}.gds"
    target.write(str(path))
    return path


def test_copy_of_a_kit_cell_fails(tmp_path, capsys):
    assert original.main([str(copied(tmp_path))]) == 1
    assert f"sg13g2_stdcell/{KIT_CELL}" in capsys.readouterr().out


@pytest.mark.parametrize("rotation, mirror", [(1, False), (2, True)])
def test_turned_copy_fails(rotation, mirror, tmp_path):
    assert original.main([str(copied(tmp_path, turn=db.Trans(rotation, mirror, 0, 0)))]) == 1


def test_copy_with_one_shape_moved_5_nm_passes(tmp_path):
    assert original.main([str(copied(tmp_path, moved=5))]) == 0


def test_drawn_cells_pass():
    paths = sorted((ROOT / "build" / "gds").glob("stepsine_*.gds"))
    assert paths, "no drawn cells in build/gds; the build writes them (make gds)"
    assert original.main([str(path) for path in paths]) == 0


@pytest.mark.parametrize("content, words", [(None, "file not found"), (b"not a layout\n", "not a readable layout")])
def test_unreadable_layout_fails(content, words, tmp_path, capsys):
    path = tmp_path / "cell.gds"
    if content is not None:
        path.write_bytes(content)
    assert original.main([str(path)]) == 2
    assert words in capsys.readouterr().err


def test_empty_cell_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("stepsine_empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert original.main([str(path)]) == 2
    assert "no diffusion, poly, first metal or MIM" in capsys.readouterr().err


def copied_capacitor(folder, name="stepsine_capacitor"):
    """The kit's MIM capacitor cell written under an own name."""
    source = db.Layout()
    source.read(str(kit.kit_path() / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
    target = db.Layout()
    target.dbu = source.dbu
    cell = target.create_cell(name)
    cell.copy_tree(source.cell("cmim"))
    cell.flatten(True)
    path = folder / f"{name}.gds"
    target.write(str(path))
    return path


def test_copy_of_the_kit_capacitor_fails(tmp_path, capsys):
    assert original.main([str(copied_capacitor(tmp_path))]) == 1
    assert "sg13g2_pr/cmim" in capsys.readouterr().out

# ----------------------------------------------------------------------
# test_drawing.py  Wires, labels, titles and notes of the drawn sheets
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from conftest import CASES, DESIGNS
from eisdrive.layout import cells
from eisdrive.schematic import connectivity, drawing, sheets
from eisdrive.sizing import record as sizing_record, spec

ROOT = Path(__file__).parent.parent
VIEWS = ROOT / "build" / "views"
RECORD = ROOT / "build" / "sizing" / "stepsine.toml"
CELLS_RECORD = ROOT / "build" / "sizing" / "cells.toml"
SHEETS = ["stepsine", "stepsine_core", "stepsine_bias", "stepsine_driver", "stepsine_sequencer", "stepsine_dff",
          "stepsine_correction", "stepsine_unit", "stepsine_switch", "stepsine_tile", "stepsine_decap"]


def built_cells():
    """The cells behind the sheets of the build, by name."""
    assert RECORD.is_file() and CELLS_RECORD.is_file(), "no sizing records; the build writes them (make sizing)"
    sizes, widths, decoupling, data = sizing_record.read(RECORD)
    top = sheets.top(sizes, widths, decoupling, data["floorplan"]["dummy_units"],
                        spec.read(DESIGNS / "stepsine.toml").gates)
    found = {cell.name: cell for cell in top.cells()}
    found.update({cell.name: cell for cell in cells.build(CELLS_RECORD)[0]})
    return found


# ---------------------------------------------------------------- check cases

def test_hand_drawn_inverter_is_connected():
    assert connectivity.problems(CASES / "sheet_inverter.sch") == []


def test_input_shorted_to_output_is_found():
    found = connectivity.problems(CASES / "sheet_short.sch")
    assert len(found) == 1 and found[0].startswith("short between nets A, Y")


def test_open_gates_are_found():
    assert connectivity.problems(CASES / "sheet_open.sch") == [
        "pin G of M1 at (-20, -80) is not connected",
        "pin G of M2 at (-20, 80) is not connected",
    ]


@pytest.mark.parametrize("name, words", [
    ("sheet_absent.sch", "no such file"),
    ("sheet_garbled.sch", "a number was expected"),
])
def test_unreadable_sheet_is_refused(name, words):
    with pytest.raises(connectivity.SheetError) as caught:
        connectivity.problems(CASES / name)
    assert words in str(caught.value)


def test_command_fails_on_a_short(capsys):
    assert connectivity.main([str(CASES / "sheet_inverter.sch")]) == 0
    assert connectivity.main([str(CASES / "sheet_short.sch")]) == 1
    assert "short between nets A, Y" in capsys.readouterr().out


# ---------------------------------------------------------------- generated sheets

@pytest.mark.parametrize("name", SHEETS)
def test_sheet_has_no_short_and_no_open_pin(name):
    path = VIEWS / f"{name}.sch"
    assert path.is_file(), f"no sheet at {path}; the build writes it (make views)"
    assert connectivity.problems(path) == []


@pytest.mark.parametrize("name", SHEETS)
def test_sheet_has_its_title_and_note(name):
    cell = built_cells()[name]
    texts = connectivity.read(VIEWS / f"{name}.sch").texts
    assert texts[0] == f"{cell.name}  {cell.title}"
    assert cell.note and " ".join(texts[1:]) == cell.note
    assert 1 <= cell.note.count(". ") + 1 <= 2, cell.note


def test_every_part_is_drawn_once():
    for cell in built_cells().values():
        sheet = drawing.draw(cell)
        assert sorted(sheet.places) == sorted(sheet.parts), cell.name

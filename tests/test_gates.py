# ----------------------------------------------------------------------
# test_gates.py  Row layout of the logic cells
# ----------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from eisdrive import kit
from eisdrive.layout import gates, writer
from eisdrive.layout.cells import Cell, Device
from eisdrive.layout.gates import NMOS, PMOS, GateLayoutError, Slot
from eisdrive.schematic import logic
from eisdrive.sizing import record as sizing_record

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "build" / "sizing" / "stepsine.toml"


def logic_cells():
    _, _, _, data = sizing_record.read(RECORD)
    return logic.cells(sizing_record.gates(RECORD, data))


def slot(upper, lower, width_p=1000, width_n=500):
    """A slot of one PMOS and one NMOS, each given as (drain, source)."""
    return Slot(Device("MP", PMOS, upper[0], "A", upper[1], "VDD", width_p, 130),
                Device("MN", NMOS, lower[0], "A", lower[1], "VSS", width_n, 130))


def magic(cell, folder):
    """Run Magic on the cell's layout script, which stops on any rule error."""
    writer.write(writer.render(cell, RECORD.as_posix(), "layout"), folder)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), f"{cell.name}.tcl"],
        cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"magic failed on {cell.name}:\n{result.stderr[-2000:]}"
    assert "DRC errors" not in result.stderr
    assert (folder / f"{cell.name}.gds").is_file(), f"magic wrote no GDS for {cell.name}"


# ---------------------------------------------------------------- drawn cells

@pytest.mark.parametrize("name", ["dff", "correction", "driver"])
def test_drawn_cell_has_no_magic_errors(name, tools, tmp_path):
    magic(gates.draw(logic_cells()[name]), tmp_path)


def test_driver_at_a_gate_length_of_135_nm_has_no_magic_errors(tools, tmp_path):
    cells = logic.cells(logic.Gates(nmos_w=500, pmos_w=1000, length=135, delay_length=1000))
    magic(gates.draw(cells["driver"]), tmp_path)


def test_driver_height_by_hand():
    cell = gates.draw(logic_cells()["driver"])
    height = cell.bounds[3] - cell.bounds[1]
    # TAP, PFET_TAP, NMOS, ROW_CLEAR, tracks at TRACK, ROW_CLEAR, PMOS, PFET_TAP, TAP, NWELL_NTAP
    assert height == 300 + 330 + 500 + 350 + (cell.tracks - 1) * 500 + 350 + 1000 + 330 + 300 + 240
    assert cell.tracks == 3 and height == 4700


# ---------------------------------------------------------------- tracks

@pytest.mark.parametrize("upper, lower", [("a", "b"), ("b", "a")])
def test_constrained_nets_stack_in_the_given_order(upper, lower):
    tracks = gates.assign_tracks({"a": (0, 1000), "b": (500, 1500)}, {upper: {lower}})
    assert tracks == {upper: 1, lower: 0}


def test_a_cycle_of_constraints_is_refused():
    with pytest.raises(GateLayoutError, match="n01, n10"):
        gates.assign_tracks({"n10": (0, 1000), "n01": (3000, 4000)}, {"n10": {"n01"}, "n01": {"n10"}})


@pytest.mark.parametrize("gap, shared", [(210, True), (205, False)])
def test_spans_share_a_track_at_the_metal2_space(gap, shared):
    tracks = gates.assign_tracks({"a": (0, 1000), "b": (1000 + gap, 2000)}, {})
    assert (tracks["a"] == tracks["b"]) == shared


# ---------------------------------------------------------------- slots

def test_second_slot_flips_to_share_its_contact():
    first = slot(("Y", "VDD"), ("Y", "VSS"))
    second = slot(("Y", "P"), ("Y", "N"))
    states, joined = gates.orient([first, second])
    assert joined == [True]
    assert states == [(False, False), (True, True)]


def test_slots_of_unequal_widths_do_not_share():
    first = slot(("Y", "VDD"), ("Y", "VSS"))
    second = slot(("Y", "P"), ("Y", "N"), width_p=800)
    assert gates.orient([first, second])[1] == [False]


def test_span_grows_past_two_columns():
    # 420 nm of gate and 190 nm to each contact fill two columns of 400 nm
    assert gates.span_of(420) == 2
    assert gates.span_of(425) == 4


# ---------------------------------------------------------------- refusals

def inverter(name, ports, gate="A", groups=True):
    upper = Device("M1", PMOS, "Y", gate, "VDD", "VDD", 1000, 130)
    lower = Device("M2", NMOS, "Y", gate, "VSS", "VSS", 500, 130)
    kept = [("inverter", [upper, lower] if groups else [upper])]
    return Cell(name, "Test inverter", ports, [upper, lower], groups=kept)


@pytest.mark.parametrize("cell, words", [
    (inverter("tie_high", ["Y", "VDD", "VSS"], gate="VDD"), "puts VDD on its gate"),
    (inverter("loose_port", ["A", "Y", "EN", "VDD", "VSS"]), "ports EN reach no device"),
    (inverter("garbled", ["A", "Y", "VDD", "VSS"], groups=False), "do not hold every device"),
])
def test_undrawable_cell_is_refused(cell, words):
    with pytest.raises(GateLayoutError) as caught:
        gates.draw(cell)
    assert str(caught.value).startswith(f"{cell.name}: ") and words in str(caught.value)

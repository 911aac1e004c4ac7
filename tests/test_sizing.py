# ----------------------------------------------------------------------
# test_sizing.py  Sizing steps, floorplan and record, one by one
# ----------------------------------------------------------------------

import numpy as np
import pytest

from conftest import DESIGNS
from eisdrive.schematic import netlist, sheets
from eisdrive.sizing import chooser, circuit, floorplan, glitch, record as sizing_record, sizes, spec, stage
from eisdrive.sizing.circuit import Conditions, Switch
from eisdrive.record import RecordError

RECORD = DESIGNS.parent / "views" / "sizing" / "stepsine.toml"


# ---------------------------------------------------------------- lengths

@pytest.mark.parametrize("edge", [0.5, 0.505, 0.13, 10.0])
def test_shortest_length_at_the_edge(edge):
    assert sizes.shortest_length(lambda length: length >= edge - 1e-9) == edge


@pytest.mark.parametrize("edge", [0.5, 0.505, 0.13, 10.0])
def test_longest_length_at_the_edge(edge):
    assert sizes.longest_length(lambda length: length <= edge + 1e-9) == edge


def test_lengths_that_never_fit():
    assert sizes.shortest_length(lambda length: False) is None
    assert sizes.longest_length(lambda length: False) is None


def test_grid_rounding():
    assert sizes.up(0.3001) == 0.305 and sizes.up(0.3) == 0.3
    assert sizes.nearest(0.3024) == 0.3 and sizes.nearest(0.3026) == 0.305


# ---------------------------------------------------------------- switches

def test_switches_drop_the_target_at_ss(built):
    corner = Conditions("ss", 1.08, built[1]["ss"]["sg13_lv_nmos"], built[1]["ss"]["sg13_lv_pmos"], 2e-6, 1e4, 0.5)
    for current in (0.5e-6, 1.5e-6, 4.0e-6):
        switch = sizes.switch_for(current, 2, corner, 0.020)
        drop = circuit.switch_drop(switch, 2, corner, current)
        # the longest length on the 5 nm grid that still holds the drop
        assert drop <= 0.020 + 1e-6
        assert drop > 0.0185
        longer = Switch(switch.width_um, switch.length_um + 0.005)
        if switch.width_um == corner.pmos.w_um:
            assert circuit.switch_drop(longer, 2, corner, current) > 0.020


# ---------------------------------------------------------------- mismatch share

def test_mismatch_share_rises_with_sigma():
    counts = chooser.choose(188).counts
    assert sizes.mismatch_hd(counts, 0.04, draws=400) < sizes.mismatch_hd(counts, 0.06, draws=400)


def test_mismatch_distortion_power_by_a_second_route():
    # mean distortion power from each branch's own harmonics, against the draws
    counts = np.array(chooser.choose(188).counts)
    weights = chooser.weights()
    sigma = 0.05
    fundamental = chooser.level_harmonics(chooser.levels(weights))[0]
    expected = 0.0
    for branch, count in enumerate(counts):
        alone = np.zeros(len(counts))
        alone[branch] = weights[branch]
        amplitudes = chooser.level_harmonics(chooser.levels(alone))
        expected += np.sum(amplitudes[1:] ** 2) * sigma ** 2 / count
    draws = np.random.default_rng(3)
    powers = []
    for _ in range(3000):
        errors = np.array([draws.standard_normal(count).mean() for count in counts]) * sigma
        amplitudes = chooser.level_harmonics(chooser.levels(weights * (1 + errors)))
        powers.append(np.sum(amplitudes[1:] ** 2))
    assert np.mean(powers) == pytest.approx(expected, rel=0.1)
    assert fundamental > 0


# ---------------------------------------------------------------- floorplan

def test_array_shape_has_odd_pair_rows():
    for pairs in (16, 94, 156, 184):
        rows, columns = floorplan.array_shape(pairs, (1.57, 2.09))
        assert rows % 2 == 1 and rows * columns >= pairs > rows * (columns - 1)


def test_sequencer_column_sets_the_height_of_a_short_array():
    # 32 units give three pair rows, far shorter than nine flip-flop rows with rings
    plan = floorplan.estimate(32, (1.57, 2.09), floorplan.SWITCH_UM, 16, 10.0, 0.0)
    column = 9 * floorplan.FLIPFLOP_UM[1] + 2 * floorplan.RING_UM
    assert plan.array_um[1] < column and plan.sequencer_um[1] == pytest.approx(column)
    assert plan.height_um == pytest.approx(column + plan.switch_row_um[1] + plan.bias_um[1] + 2 * floorplan.RING_UM)


class Plan:
    width_um, height_um = 100.0, 160.0
    area_um2 = 16000.0


@pytest.mark.parametrize("area, devices, field, words", [
    (16000.0, 1500, None, None),
    (15999.0, 1500, "budget.area_um2", "above the area budget of 15999 um2; the least that serves is 16000"),
    (16000.0, 1499, "budget.devices", "above the budget of 1499; the least that serves is 1500"),
])
def test_budgets_refuse_just_past_their_limit(area, devices, field, words):
    count = {"total": 1500}
    if words is None:
        stage.check_budgets(Plan, area, count, devices, "spec.toml")
    else:
        with pytest.raises(sizes.SizingError) as caught:
            stage.check_budgets(Plan, area, count, devices, "spec.toml")
        assert (caught.value.path, caught.value.field) == ("spec.toml", field)
        assert words in caught.value.message and str(caught.value).startswith(f"spec.toml: {field}: ")


def test_array_of_no_pairs_is_refused():
    for pairs in (0, -3):
        with pytest.raises(ValueError, match="at least one pair"):
            floorplan.array_shape(pairs, (1.57, 2.09))


# ---------------------------------------------------------------- unit count

def test_least_units_by_a_linear_search():
    # the bisection against every even total from the least up
    for share in (-45.0, -53.0):
        linear = next(units for units in range(32, 400, 2) if chooser.choose(units).hd29_dbc <= share)
        assert sizes.least_units(share) == linear
    assert sizes.least_units(-53.0) == 188
    assert sizes.least_units(-300.0, most=400) is None


def test_least_device_budget_is_exact():
    generator_spec = spec.read(DESIGNS / "stepsine.toml")
    pitch = sizes.unit_pitch(0.3)
    least = sizes.least_devices(generator_spec, 188, pitch, floorplan.SWITCH_UM)
    assert sizes.units_within(generator_spec, least, pitch, floorplan.SWITCH_UM) >= 188
    assert sizes.units_within(generator_spec, least - 1, pitch, floorplan.SWITCH_UM) < 188


def test_unit_sigma_limit_at_its_ends():
    counts = chooser.choose(188).counts
    assert sizes.unit_sigma_limit(counts, -120.0) is None
    assert sizes.unit_sigma_limit(counts, -1.0) == 0.5
    limit = sizes.unit_sigma_limit(counts, -48.0)
    assert sizes.mismatch_hd(counts, limit) == pytest.approx(-48.0, abs=0.01)


# ---------------------------------------------------------------- netlist and record

def test_cells_count_every_device():
    sizes, widths, decoupling, data = sizing_record.read(RECORD)
    gates = spec.read(DESIGNS / "stepsine.toml").gates
    dummies = data["floorplan"]["dummy_units"]
    top = sheets.top(sizes, widths, decoupling, dummies, gates)
    branches, units = len(sizes.counts), sum(sizes.counts)
    core = top.instances[0].cell
    assert core.name == "stepsine_core"
    assert len(core.instances[0].cell.devices) == 2
    bias = next(instance.cell for instance in core.instances if instance.name == "xbias")
    assert len(bias.devices) == sheets.BIAS_DEVICES
    assert core.device_count() == 2 * (units + dummies) + 3 * branches + sheets.BIAS_DEVICES + 2
    assert top.device_count() == data["devices"]["total"]
    assert sheets.device_estimate(units, dummies, branches, gates) == top.device_count()
    text = netlist.spice(top)
    own = {cell.name for cell in top.cells()}
    for line in text.splitlines():
        words = line.split()
        if words and words[-1] in own:
            assert not any(word.startswith("m=") for word in words), line


def test_staircase_deck_drives_each_branch_through_its_driver():
    sizes_, widths, _, data = sizing_record.read(RECORD)
    generator = spec.read(DESIGNS / "stepsine.toml")
    text, clock = glitch.deck(generator, sizes_, widths, generator.corners["ss"], data["floorplan"]["dummy_units"])
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("XDRIVE")] == [
        f"XDRIVE{m} Q{m} C{m} NC{m} VDD 0 stepsine_driver" for m in range(1, 17)]
    assert ".subckt stepsine_driver IN C NC VDD VSS" in lines
    assert not any(line.startswith(("VC", "VNC")) for line in lines)
    # stage 8 falls at the edge into Johnson step 24
    edge = (glitch.LEAD_STEPS + 24) * clock
    assert f" {edge:.6g} 1.08 {edge + glitch.EDGE_S:.6g} 0" in next(line for line in lines if line.startswith("VQ8 "))


def test_committed_record_reads_back():
    sizes, widths, decoupling, data = sizing_record.read(RECORD)
    assert sum(sizes.counts) == data["counts"]["units"] and all(count % 2 == 0 for count in sizes.counts)
    assert widths == {"sg13_lv_pmos": 0.3, "sg13_lv_nmos": 0.5} and decoupling == 2.0
    assert data["devices"]["total"] <= spec.read(DESIGNS / "stepsine.toml").budget["devices"]


def test_record_figures_by_a_second_route():
    # table-model amplitude against the transient, and supply current by hand
    _, _, _, data = sizing_record.read(RECORD)
    units = data["counts"]["units"]
    for name in ("tt", "ss", "ff"):
        figures = data["predictions"][name]
        assert figures["amplitude_ua"] == pytest.approx(figures["tran_amplitude_ua"], rel=0.02)
        # array mean is half the units at the unit current; bias adds reference, 3 branches of 1 uA, logic 2 uA
        hand = units / 2 * figures["unit_current_na"] * 1e-3 + figures["reference_ua"] + 3 * 1.0 + 2.0
        assert figures["supply_current_ua"] == pytest.approx(hand, rel=0.03)


def test_record_holds_its_conditions():
    _, _, _, data = sizing_record.read(RECORD)
    conditions = data["conditions"]
    assert (conditions["frequency_khz"], conditions["steps"], conditions["load_kohm"]) == (100.0, 32, 10.0)
    assert (conditions["mid_supply"], conditions["iref_ua"], conditions["amplitude_ua"]) == (0.5, 2.0, 20.0)
    assert conditions["corners"] == ["tt", "ss", "ff"] and conditions["vdd_v"] == [1.2, 1.08, 1.32]


def test_recorded_harmonics_sum_to_the_distortion():
    # each harmonic list against its own HD2..HD9, for the tables and the transient
    _, _, _, data = sizing_record.read(RECORD)
    for name in ("tt", "ss", "ff"):
        figures = data["predictions"][name]
        for prefix in ("", "tran_"):
            harmonics = np.array(figures[f"{prefix}harmonics_dbc"])
            assert len(harmonics) == 8
            total = 10 * np.log10(np.sum(10 ** (harmonics / 10)))
            assert total == pytest.approx(figures[f"{prefix}hd29_dbc"], abs=0.01)


@pytest.mark.parametrize("change, field, words", [
    (lambda text: text.replace("[unit]", "[units]"), "units", "unknown key"),
    (lambda text: text.replace("branches          = [4,", "branches          = [5,"), "counts.branches[0]", "is odd"),
    (lambda text: text.replace("mirror_l_um       =", "mirror_length    ="), "unit.mirror_length", "unknown key"),
    (lambda text: text.replace("fingers          = ", "fingers          = -"), "reference.fingers",
     "below the least"),
    (lambda text: text[: text.index("[nmos]") + 20], None, None),
])
def test_damaged_record_is_refused(tmp_path, change, field, words):
    path = tmp_path / "stepsine.toml"
    path.write_text(change(RECORD.read_text()))
    with pytest.raises(RecordError) as caught:
        sizing_record.read(path)
    assert caught.value.path == str(path)
    if field is not None:
        assert caught.value.field == field and words in caught.value.message


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(RecordError, match="file not found"):
        sizing_record.read(tmp_path / "absent.toml")

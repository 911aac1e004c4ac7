# ----------------------------------------------------------------------
# test_array.py  Output array layout and its source-net capacitance
# ----------------------------------------------------------------------

import pytest

from conftest import CASES, DESIGNS
from eisdrive import cli
from eisdrive.layout import array, placement, source_nets
from eisdrive.schematic import sheets
from eisdrive.sizing import record as sizing_record

RECORD = DESIGNS.parent / "views" / "sizing" / "stepsine.toml"
NETS = DESIGNS.parent / "records" / "source_nets.toml"
# Area and fringe capacitance of the kit's extraction rules (aF/um2, aF/um)
WIRE_AF = {"m2": (18.180, 34.798), "m3": (11.994, 31.352)}


def drawn():
    sizes, widths, _, data = sizing_record.read(RECORD)
    unit = sheets.unit(sizes, widths)
    counts = list(sizes.counts)
    plan = data["floorplan"]
    sites = placement.place(counts, plan["pair_rows"], plan["columns"], unit.pitch)
    return array.array_cell(unit, sites, counts), sites, counts


# ---------------------------------------------------------------- drawing

def test_every_unit_is_its_own_instance_with_its_ties():
    cell, sites, counts = drawn()
    units = [instance for instance in cell.instances if instance.name.startswith("xu")]
    dummies = [instance for instance in cell.instances if instance.name.startswith("xdummy")]
    assert len(units) == sum(counts)
    for branch, count in enumerate(counts, start=1):
        assert sum(instance.nets["S"] == f"S{branch}" for instance in units) == count
    assert len(dummies) == 2 * (sites.columns + 2) + 2 * 2 * sites.pair_rows + 2 * sum(
        row.count(placement.DUMMY) for row in sites.pairs())
    assert all(instance.nets == dict(S="OUT", G="G", GC="GC", D="OUT", VDD="VDD") for instance in dummies)


def test_source_net_against_a_hand_estimate():
    # drawn area and perimeter of branch 7's track, stubs, pads and trunk at the kit's substrate rates;
    # its extraction adds coupling to G, OUT and other source nets of about the same size, so this
    # checks the scale only, to catch a factor of 2 (check-source-nets holds the record to the layout)
    cell, _, _ = drawn()
    estimate = 0.0
    for layer, x1, y1, x2, y2 in cell.source_shapes[7]:
        if layer in WIRE_AF:
            width, height = (x2 - x1) / 1000, (y2 - y1) / 1000
            area, fringe = WIRE_AF[layer]
            estimate += (width * height * area + 2 * (width + height) * fringe) / 1000
    extracted = source_nets.read_record(NETS)[7]
    assert 0.67 <= extracted / estimate <= 1.5, f"S7: {extracted:.2f} fF extracted, {estimate:.2f} fF by hand"


# ---------------------------------------------------------------- source-net record

def test_capacitance_sums_every_capacitor_on_the_net():
    values = source_nets.capacitance(CASES / "source_nets" / "extracted.spice", branches=2)
    assert values == {1: pytest.approx(3.5), 2: pytest.approx(1.75)}


@pytest.mark.parametrize("name, words", [
    ("no_port.spice", "has no port S2"),
    ("garbled.spice", "not a capacitor line"),
    ("absent.spice", "file not found"),
])
def test_unreadable_extraction_is_refused(name, words):
    with pytest.raises(source_nets.SourceNetError, match=words):
        source_nets.capacitance(CASES / "source_nets" / name, branches=2)


@pytest.mark.parametrize("recorded, extracted, moved", [
    (10.0, 10.1, False), (10.1, 10.0, False), (10.0, 10.2, True), (10.2, 10.0, True),
])
def test_record_compares_within_one_percent_both_ways(recorded, extracted, moved):
    changed = source_nets.compare({1: recorded, 2: 5.0}, {1: extracted, 2: 5.0})
    assert bool(changed) == moved
    if moved:
        assert changed[0].startswith("S1 is")


def test_check_fails_on_a_stale_or_broken_record(tmp_path, capsys):
    extraction = CASES / "source_nets" / "extracted.spice"
    record = tmp_path / "source_nets.toml"
    record.write_text(source_nets.record_text({1: 3.5, 2: 1.75}, "extracted.spice"))
    assert source_nets.compare(source_nets.read_record(record), source_nets.capacitance(extraction, 2)) == []
    record.write_text(source_nets.record_text({1: 3.5, 2: 1.9}, "extracted.spice"))
    assert source_nets.compare(source_nets.read_record(record), source_nets.capacitance(extraction, 2))
    record.write_text("[capacitance_ff]\nS1 = 'three'\n")
    with pytest.raises(source_nets.SourceNetError, match="must be a capacitance"):
        source_nets.read_record(record)
    record.write_text("capacitance_ff = [\n")
    with pytest.raises(source_nets.SourceNetError, match="not valid TOML"):
        source_nets.read_record(record)
    assert source_nets.main(["check", str(extraction), "--record", str(tmp_path / "absent.toml")]) == 2


def test_committed_record_has_every_branch():
    values = source_nets.read_record(NETS)
    assert sorted(values) == list(range(1, 17)) and all(value > 0 for value in values.values())


# ---------------------------------------------------------------- stage

def test_layout_stage_writes_the_committed_views(tmp_path):
    out = tmp_path / "views"
    assert cli.main(["layout", str(RECORD), "--out", str(out)]) == 0
    drawn = ["stepsine_array", "stepsine_bias", "stepsine_correction", "stepsine_decap", "stepsine_dff",
             "stepsine_driver", "stepsine_drivers", "stepsine_sequencer", "stepsine_switches"]
    assert sorted(path.name for path in out.iterdir()) == sorted(
        [f"{cell}.{kind}" for cell in drawn for kind in ("sch", "sym", "tcl")] + ["stepsine_array.map"])
    for path in out.iterdir():
        assert path.read_text().splitlines()[1:] == (DESIGNS.parent / "views" / path.name).read_text().splitlines()[1:]
    committed = (DESIGNS.parent / "views" / "stepsine_array.map").read_text().splitlines()[1:]
    assert (out / "stepsine_array.map").read_text().splitlines()[1:] == committed


def test_record_that_cannot_be_placed_is_refused(tmp_path, capsys):
    # sixteen single-pair branches all need the centre row, which takes six
    text = RECORD.read_text()
    start = text.index("branches          = [")
    end = text.index("]", start) + 1
    record = tmp_path / "stepsine.toml"
    record.write_text(text[:start] + "branches          = [" + ", ".join(["2"] * 16) + "]" + text[end:])
    out = tmp_path / "views"
    assert cli.main(["layout", str(record), "--out", str(out)]) == 2
    message = capsys.readouterr().err
    assert f"{record}: counts.branches: cannot be placed" in message
    assert not out.exists()

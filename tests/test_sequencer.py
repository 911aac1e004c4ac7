# ----------------------------------------------------------------------
# test_sequencer.py  Sequencer layout, its outputs, clock tree and router
# ----------------------------------------------------------------------

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from eisdrive import cli, kit
from eisdrive.layout import array, placement, sequencer, switches
from eisdrive.layout.sequencer import Access, SequencerError, Wiring
from eisdrive.schematic import sheets
from eisdrive.sizing import record as sizing_record

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "build" / "sizing" / "stepsine.toml"
PORTS = "CLK RST_N Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 VDDD VSS".split()
# branches 1 and 4 have 4 and 20 units and switches of 0.3/1.165 and 0.3/0.195 um
SWAPPED = (1, 4)


def drawn(path=RECORD):
    """The driver row and the sequencer of a record, drawn as the layout stage draws them."""
    sizes, widths, _, data = sizing_record.read(path)
    unit = sheets.unit(sizes, widths)
    counts = list(sizes.counts)
    plan = data["floorplan"]
    sites = placement.place(counts, plan["pair_rows"], plan["columns"], unit.pitch)
    row, drivers, logic_cells = switches.build(sizes.switches, counts, path, array.array_cell(unit, sites, counts),
                                               sizing_record.gates(path, data))
    return drivers, sequencer.build(logic_cells, row.heights, logic_cells["driver"])


def swapped_record(folder, first, second):
    """A copy of the record with two branches' unit counts and switch sizes exchanged."""
    text = RECORD.read_text()
    data = tomllib.loads(text)
    for table, key in (("counts", "branches"), ("switch", "width_um"), ("switch", "length_um")):
        values = list(data[table][key])
        values[first - 1], values[second - 1] = values[second - 1], values[first - 1]
        text = re.sub(rf"^({key}\s*)= \[.*\]$", lambda match: f"{match[1]}= {values}", text, flags=re.M)
    path = Path(folder) / "stepsine.toml"
    path.write_text(text)
    return path


def middles(labels, prefix):
    """{branch: label centre height} of the labels named prefix and a branch number."""
    return {int(name[len(prefix):]): (y1 + y2) // 2 for name, _, _, y1, _, y2 in labels
            if name.startswith(prefix) and name[len(prefix):].isdigit()}


def order(heights):
    return sorted(heights, key=lambda branch: heights[branch])


def magic(folder, name):
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), f"{name}.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"magic failed on {name}:\n{result.stderr[-2000:]}"
    assert (Path(folder) / f"{name}.gds").is_file()


# ---------------------------------------------------------------- outputs

@pytest.mark.parametrize("swap", [False, True], ids=["as_recorded", "swapped"])
def test_outputs_follow_the_drivers_in_their_order(swap, tools, tmp_path):
    record = swapped_record(tmp_path, *SWAPPED) if swap else RECORD
    out = tmp_path / "views"
    assert cli.main(["layout", str(record), "--out", str(out)]) == 0
    text = {name: (out / f"{name}.tcl").read_text() for name in ("stepsine_sequencer", "stepsine_drivers")}
    pins = {name: [(words[1], words[2], *map(float, words[3:7])) for words in
                   (line.split() for line in body.splitlines()) if words and words[0] == "pin"]
            for name, body in text.items()}
    outputs = middles([(name, layer, x1, round(y1 * 1000), x2, round(y2 * 1000))
                       for name, layer, x1, y1, x2, y2 in pins["stepsine_sequencer"]], "Q")
    inputs = middles([(name, layer, x1, round(y1 * 1000), x2, round(y2 * 1000))
                      for name, layer, x1, y1, x2, y2 in pins["stepsine_drivers"]], "IN")
    assert outputs == inputs
    # the swap moves the two branches' units in the array and with them the order of the whole switch row
    recorded = order(middles(drawn()[0].labels, "IN"))
    assert (order(outputs) != recorded) == swap
    magic(out, "stepsine_sequencer")


def test_swapped_branches_are_unequal():
    data = tomllib.loads(RECORD.read_text())
    first, second = SWAPPED
    for table, key in (("counts", "branches"), ("switch", "length_um")):
        values = data[table][key]
        assert values[first - 1] != values[second - 1], key


def test_every_port_once_on_the_array_side():
    _, cell = drawn()
    names = [label[0] for label in cell.labels]
    assert sorted(names) == sorted(PORTS) and cell.ports == PORTS
    stages = max(shape[3] for shape in cell.shapes if shape[0] in ("pdiff", "ndiff"))
    for name, layer, x1, y1, x2, y2 in cell.labels:
        assert x1 > stages, f"{name} at {x1} nm is not right of the stages"
        if name != "VDDD":
            assert x2 == cell.bounds[2], f"{name} does not reach the side at {cell.bounds[2]} nm"
        assert cell.bounds[1] <= y1 < y2 <= cell.bounds[3]


def test_outputs_lie_at_the_drivers_in_tracks():
    drivers, cell = drawn()
    assert middles(cell.labels, "Q") == middles(drivers.labels, "IN") == cell.outputs


@pytest.mark.parametrize("width, refused", [(0.75, False), (0.8, True)])
def test_switch_row_wider_than_the_stage_rows_is_refused(width, refused, tmp_path, capsys):
    # at 0.8 um the switch of branch 8 sets a pitch of 2.8 um, and the sixteen
    # IN tracks then span 42 um against the 41.28 um of the eight stage rows
    text = RECORD.read_text()
    widths = tomllib.loads(text)["switch"]["width_um"]
    widths[7] = width
    record = tmp_path / "stepsine.toml"
    record.write_text(re.sub(r"^(width_um\s*)= \[.*\]$", lambda match: f"{match[1]}= {widths}", text, flags=re.M))
    out = tmp_path / "views"
    status = cli.main(["layout", str(record), "--out", str(out)])
    message = capsys.readouterr().err
    if refused:
        assert status == 2 and f"{record}: switch.width_um: " in message and "eight stage rows" in message
        assert not out.exists()
    else:
        assert status == 0 and (out / "stepsine_sequencer.tcl").is_file()


def test_drawn_sequencer_has_no_magic_errors(tools, tmp_path):
    assert cli.main(["layout", str(RECORD), "--out", str(tmp_path)]) == 0
    magic(tmp_path, "stepsine_sequencer")


# ---------------------------------------------------------------- clock tree

def test_clock_reaches_every_stage_over_equal_wire():
    _, cell = drawn()
    for net in ("CK", "CKN"):
        lengths = cell.clock_lengths[net]
        assert sorted(lengths) == list(range(1, 17))
        assert max(lengths.values()) - min(lengths.values()) <= sequencer.CLOCK_TOLERANCE, net


def tree(wiring, left, right):
    """A clock of one root and two leaves, reached over left and right nm of Metal3."""
    sequencer.straight(wiring, "CK", [("m3", 0, -left, 0, right)],
                       [("via2", 0, -left), ("via2", 0, right), ("via2", 0, 0)])
    return ("m2", 0, 0), [("m2", 0, -left), ("m2", 0, right)]


@pytest.mark.parametrize("left, right", [(2000, 3000), (3000, 2000)])
def test_wire_lengths_follow_the_drawn_lines(left, right):
    wiring = Wiring()
    start, ends = tree(wiring, left, right)
    assert sequencer.path_lengths(wiring, "CK", start, ends) == [left, right]


def test_leaf_off_the_drawn_lines_is_refused():
    wiring = Wiring()
    start, ends = tree(wiring, 2000, 2000)
    with pytest.raises(SequencerError, match="does not reach 1 of its stages"):
        sequencer.path_lengths(wiring, "CK", start, ends + [("m2", 5000, 0)])


# ---------------------------------------------------------------- spacing

@pytest.mark.parametrize("gap, clash", [(210, False), (205, True)])
def test_other_nets_keep_the_metal_space(gap, clash):
    wiring = Wiring()
    wiring.obstacle("m3", (0, 0, 200, 1000), "A")
    assert wiring.clashes("m3", (200 + gap, 0, 400 + gap, 1000), "B") == clash


@pytest.mark.parametrize("gap, clash", [(0, False), (100, True), (210, False)])
def test_one_net_touches_or_keeps_the_space(gap, clash):
    wiring = Wiring()
    wiring.obstacle("m3", (0, 0, 200, 1000), "A")
    assert wiring.clashes("m3", (200 + gap, 0, 400 + gap, 1000), "A") == clash


def test_vias_keep_their_space_whatever_the_net():
    wiring = Wiring()
    wiring.obstacle("via2", (0, 0, 200, 200), "A")
    assert wiring.clashes("via2", (405, 0, 605, 200), "A")
    assert not wiring.clashes("via2", (410, 0, 610, 200), "B")
    assert not wiring.clashes("via2", (0, 0, 200, 200), "A")


def test_short_wire_grows_to_the_least_area():
    shape = sequencer.box_of(0, 0, 0, 100)
    assert shape[3] - shape[1] >= sequencer.LEAST and shape[2] - shape[0] == sequencer.WIRE
    assert sequencer.box_of(0, 0, 1000, 0) == (-sequencer.END, -100, 1000 + sequencer.END, 100)


# ---------------------------------------------------------------- router

GRID = list(range(-2050, 6150, 410))
HEIGHTS = list(range(-2050, 6150, 410))


def test_route_goes_around_a_wall_and_joins_only_its_pins():
    wiring = Wiring()
    # a Metal3 and Metal4 wall of another net between the two pins
    wiring.obstacle("m3", (1540, -2500, 1740, 3400), "WALL")
    wiring.obstacle("m4", (1540, -2500, 1740, 3400), "WALL")
    lines = sequencer.connect(wiring, "A", [Access(410, 0, 0, True)], [Access(3280, 0, 0, True)], HEIGHTS, GRID)
    assert max(max(line[2], line[4]) for line in lines) > 3400
    assert not wiring.clashes("m3", (1540, -2500, 1740, 3400), "WALL")
    assert [via[1:] for via in wiring.vias if via[1] == "via2"] == [("via2", 410, 0), ("via2", 3280, 0)]


def test_route_that_is_walled_in_is_refused():
    wiring = Wiring()
    for layer in ("m3", "m4"):
        wiring.obstacle(layer, (-3000, -3000, 7000, -2600), "WALL")
        wiring.obstacle(layer, (-3000, 6600, 7000, 7000), "WALL")
        wiring.obstacle(layer, (1540, -3000, 1740, 7000), "WALL")
    with pytest.raises(SequencerError, match="no clear route for A"):
        sequencer.connect(wiring, "A", [Access(410, 0, 0, True)], [Access(3280, 0, 0, True)], HEIGHTS, GRID)


def test_route_ends_on_its_edge_height():
    wiring = Wiring()
    lines = sequencer.connect(wiring, "A", [Access(410, 100, 100, True)], [], HEIGHTS, GRID, ("right", 8000, 1230))
    assert lines[-1] == ("m4", lines[-1][1], 1230, 8000, 1230)


# ---------------------------------------------------------------- track plan

class Pins:
    """A flip-flop's pins and bounds, as plan_tracks reads them."""

    def __init__(self, **spans):
        self.spans = dict(VSS=(-360, 13960), **spans)
        self.bounds = (-600, 0, 14200, 5700)

    def port_shape(self, name):
        x1, x2 = self.spans[name]
        return x1, 0, x2, 200


FLIPFLOP = dict(D=(650, 1750), RN=(3240, 3960), RST=(9640, 10360), Q=(8650, 11750), QB=(11850, 13750),
                CK=(250, 12550), CKN=(1050, 13350))


def test_plan_puts_each_role_on_its_pin_a_track_apart():
    grid = list(range(-820, 30000, 410))
    plan = sequencer.plan_tracks(Pins(**FLIPFLOP), grid, 14760)
    own = {role: x for role, x in plan.items() if role not in ("root", "rootn")}
    xs = sorted(own.values())
    assert all(high - low >= 410 for low, high in zip(xs, xs[1:]))
    for role, pin in (("data", "D"), ("reset_n", "RN"), ("reset", "RST"), ("chain", "Q"), ("wrap", "QB"),
                      ("clock3", "CK"), ("clockn3", "CKN")):
        low, high = FLIPFLOP[pin]
        assert low + sequencer.END <= plan[role] <= high - sequencer.END, role
    assert plan["root"] - plan["clock1"] == plan["rootn"] - plan["clockn1"] == 14760 // 2


def test_plan_refuses_pins_that_share_their_only_track():
    grid = list(range(-820, 30000, 410))
    pins = dict(FLIPFLOP, RN=(9640, 10360))
    with pytest.raises(SequencerError, match="no Metal3 columns"):
        sequencer.plan_tracks(Pins(**pins), grid, 14760)

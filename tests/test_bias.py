# ----------------------------------------------------------------------
# test_bias.py  Drawn bias chain against its record
# ----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from eisdrive import cli, kit
from eisdrive.layout import bias, writer
from eisdrive.layout.cells import placed
from eisdrive.schematic import sheets
from eisdrive.sizing import record as sizing_record
from test_drawn import gate_area_um2

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "views" / "sizing" / "stepsine.toml"


def record_with(folder, table, key, value):
    """A copy of the record with one field of one table replaced."""
    text = RECORD.read_text()
    start = text.index(f"[{table}]\n")
    end = text.find("\n[", start + 1)
    section = re.sub(rf"^{key}(\s*)= .*$", lambda match: f"{key}{match[1]}= {value}", text[start:end], flags=re.M)
    path = folder / "stepsine.toml"
    path.write_text(text[:start] + section + text[end:])
    return path


def drawn(path):
    sizes, widths, _, _ = sizing_record.read(path)
    cell = cli.bias_cell(path, sizes, widths)
    return cell, cell.unit


def netlisted(cell, folder):
    """The cell's subcircuit as xschem netlists it, each element line split into words."""
    files = bias.render(cell, cell.unit, "stepsine.toml")
    writer.write(files, folder)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc()),
         "--tcl", f"set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{folder}",
         "-o", str(folder), "-N", f"{cell.name}.spice", f"{cell.name}.sch"],
        cwd=folder, env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=300)
    spice = folder / f"{cell.name}.spice"
    assert result.returncode == 0 and spice.is_file(), f"xschem failed on {cell.name}:\n{result.stderr[-2000:]}"
    lines, inside = [], False
    for line in spice.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell.name]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not words[0].startswith("*"):
            lines.append(words)
    return lines


# ---------------------------------------------------------------- reference units from the record

@pytest.mark.parametrize("count", [185, 61])
def test_reference_holds_the_recorded_units(count, tmp_path):
    path = record_with(tmp_path, "reference", "fingers", count)
    cell, unit = drawn(path)
    lines = netlisted(cell, tmp_path)
    reference = {words[0]: words[1:] for words in lines if words[0] in ("XMRM", "XMRC")}
    width = f"w={unit.devices[0].w * count / 1000:g}u"
    assert reference["XMRM"][:5] == ["RM", "G", "RS", "VDD", "sg13_lv_pmos"]
    assert reference["XMRC"][:5] == ["G", "GC", "RM", "VDD", "sg13_lv_pmos"]
    for words in reference.values():
        assert width in words and f"ng={count}" in words
    assert not any(words[-1].startswith("stepsine_") for words in lines)
    assert len(cell.units) == count
    assert len(cell.dummies) == bias.dummy_count(cell.plan.sites)
    assert cell.device_count() == 14


@pytest.mark.parametrize("count, words", [
    (0, "0 is below the least allowed 1"),
    (100001, "100001 is above the largest allowed 100000"),
])
def test_reference_count_past_its_limits_is_refused(count, words, tmp_path, capsys):
    path = record_with(tmp_path, "reference", "fingers", count)
    out = tmp_path / "views"
    assert cli.main(["layout", str(path), "--out", str(out)]) == 2
    assert f"{path}: reference.fingers: {words}" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("table, key, value, field", [
    ("reference", "switch_width_um", 0.295, "reference.switch_width_um"),
    ("nmos", "finger_width_um", 0.295, "nmos.finger_width_um"),
    ("bias", "gcn_diode_width_um", 0.295, "bias.gcn_diode_width_um"),
])
def test_strip_narrower_than_a_contact_row_is_refused(table, key, value, field, tmp_path, capsys):
    path = record_with(tmp_path, table, key, value)
    out = tmp_path / "views"
    assert cli.main(["layout", str(path), "--out", str(out)]) == 2
    assert f"{path}: {field}: {value} um is narrower than the 0.3 um strip" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_record_is_refused(tmp_path, capsys):
    path = tmp_path / "stepsine.toml"
    path.write_text(RECORD.read_text().replace("[reference]\n", "[reference\n"))
    out = tmp_path / "views"
    assert cli.main(["layout", str(path), "--out", str(out)]) == 2
    assert f"{path}: not valid TOML" in capsys.readouterr().err
    assert not out.exists()


# ---------------------------------------------------------------- reference sites

@pytest.mark.parametrize("count, rows", [(185, 5), (61, 2), (9, 4), (10, 4), (7, 1)])
def test_every_row_has_a_dummy_at_both_ends(count, rows):
    sites = bias.reference_sites(count, rows)
    assert sum(kinds.count(bias.REFERENCE) for kinds in sites) == count
    for row in range(rows):
        kinds = [column[row] for column in sites]
        assert kinds[0] == kinds[-1] == bias.DUMMY
        reference = [index for index, kind in enumerate(kinds) if kind == bias.REFERENCE]
        assert reference == list(range(reference[0], reference[-1] + 1)), f"row {row} has a gap"


@pytest.mark.parametrize("count, rows", [(9, 4), (10, 4), (11, 4), (61, 2), (13, 5), (14, 5)])
def test_short_column_meets_its_dummies_on_drain_rows(count, rows):
    # rows u and u + 1 share a drain row for even u, a source row for odd u
    for kinds in bias.reference_sites(count, rows):
        for row in range(rows - 1):
            if kinds[row] != kinds[row + 1]:
                assert row % 2 == 0, f"{kinds}: unit rows {row} and {row + 1} share a source row"


@pytest.mark.parametrize("count, rows", [(0, 3), (5, 0)])
def test_empty_reference_is_refused(count, rows):
    with pytest.raises(bias.BiasLayoutError):
        bias.reference_sites(count, rows)


def test_drawn_dummies_stand_at_both_ends_of_each_row(tmp_path):
    cell, _ = drawn(record_with(tmp_path, "reference", "fingers", 185))
    rows = {}
    for kind, places in ((bias.REFERENCE, cell.units), (bias.DUMMY, cell.dummies)):
        for x, y, flip in places:
            rows.setdefault((y, flip), []).append((x, kind))
    assert len(rows) == cell.plan.reference_rows == 5
    for sites in rows.values():
        sites.sort()
        assert sites[0][1] == sites[-1][1] == bias.DUMMY
        assert all(kind == bias.REFERENCE for _, kind in sites[1:-1])


@pytest.mark.parametrize("count", [185, 61])
def test_every_middle_node_is_on_rm(count, tmp_path):
    cell, unit = drawn(record_with(tmp_path, "reference", "fingers", count))
    bars = [shape for layer, net, *shape in cell.netted
            if layer == "m1" and net == "RM" and shape[2] - shape[0] > unit.pitch[0]]
    middles = [placed(unit.port_shape("M"), x, y, cell.mirror_about if flip else None) for x, y, flip in cell.units]
    for pad in middles:
        assert any(bar[0] <= pad[0] and pad[2] <= bar[2] and bar[1] == pad[1] and bar[3] == pad[3] for bar in bars), pad
    # one Metal2 strap crosses every bar, and no dummy's middle pad lies under a bar
    assert {(bar[1], bar[3]) for bar in bars} == {(pad[1], pad[3]) for pad in middles}
    straps = [shape for layer, net, *shape in cell.netted if layer == "m2" and net == "RM"]
    assert len(straps) == 1
    strap = straps[0]
    for bar in bars:
        assert bar[0] <= strap[0] and strap[2] <= bar[2] and strap[1] <= bar[1] and bar[3] <= strap[3]
    dummies = [placed(unit.port_shape("M"), x, y, cell.mirror_about if flip else None) for x, y, flip in cell.dummies]
    for pad in dummies:
        assert not any(bar[0] < pad[2] and pad[0] < bar[2] and bar[1] < pad[3] and pad[1] < bar[3] for bar in bars)


# ---------------------------------------------------------------- geometry

@pytest.mark.parametrize("count", [185, 61])
def test_g_and_gc_leave_on_the_side_that_faces_the_array(count, tmp_path):
    cell, unit = drawn(record_with(tmp_path, "reference", "fingers", count))
    pins = {name: shape for name, _, *shape in cell.labels}
    top = cell.bounds[3]
    for name in ("G", "GC", "OUT"):
        assert pins[name][3] == top, name
    assert pins["IREF"][1] == cell.bounds[1]
    # the array brings GC out on its left and G on its right
    reference_left = min(x for x, _, _ in cell.units)
    reference_right = max(x for x, _, _ in cell.units) + unit.pitch[0]
    assert pins["GC"][2] < reference_left and pins["G"][0] > reference_right


@pytest.mark.parametrize("count", [185, 61, 1])
def test_no_two_nets_touch_on_one_layer(count, tmp_path):
    cell, _ = drawn(record_with(tmp_path, "reference", "fingers", count))
    assert bias.touching(cell.netted) == []


@pytest.mark.parametrize("gap, found", [(179, True), (180, False)])
def test_short_check_at_the_metal1_spacing(gap, found):
    first = ("m1", "G", 0, 0, 1000, 200)
    second = ("m1", "GC", 1000 + gap, 0, 2000, 200)
    assert bool(bias.touching([first, second])) == found
    assert bool(bias.touching([second, first])) == found
    assert bias.touching([first, ("m1", "G", 1000 + gap, 0, 2000, 200)]) == []


def test_short_check_finds_a_crossing_on_the_same_layer_only():
    track = ("m2", "FM", 0, 0, 5000, 210)
    strap = ("m2", "G", 2000, -1000, 2210, 1000)
    assert len(bias.touching([track, strap])) == 1
    assert bias.touching([track, ("m3", "G", 2000, -1000, 2210, 1000)]) == []


def test_feed_and_sink_share_the_rows():
    sizes, widths, _, _ = sizing_record.read(RECORD)
    plan = bias.choose(bias.bias_sizes(sizes, widths), sheets.reference_unit(sizes, widths))
    fingers = {"MFM": 0, "MKM": 0, "MIN": 0, "MGS": 0, "MNS": 0, "MND": 0}
    mixed = 0
    for row in plan.nmos:
        devices = [gate.device for strip in row.strips() for gate in strip.gates]
        for name in fingers:
            fingers[name] += devices.count(name)
        mixed += "MFM" in devices and "MKM" in devices
    assert fingers == {"MFM": sizes.feed_fingers, "MKM": sizes.sink_fingers, "MIN": sizes.input_fingers,
                       "MGS": sizes.gc_source_fingers, "MNS": sizes.gcn_source_fingers, "MND": 1}
    assert mixed == len(plan.nmos)


def test_drawn_gate_area_equals_the_schematic(tools, tmp_path):
    path = record_with(tmp_path, "reference", "fingers", 61)
    cell, unit = drawn(path)
    writer.write(bias.render(cell, unit, path.as_posix()), tmp_path)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), f"{cell.name}.tcl"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, f"magic failed on {cell.name}:\n{result.stderr[-2000:]}"
    # the dummies are drawn but left out of the schematic
    expected = cell.gate_area_um2() + len(cell.dummies) * unit.gate_area_um2()
    assert gate_area_um2(tmp_path / f"{cell.name}.gds", cell.name) == pytest.approx(expected, abs=1e-6)


def test_feed_sink_and_input_diode_share_a_centre():
    # centroids within half a micrometre of each other on each axis, over a block some 50 um wide
    cell, _ = drawn(RECORD)
    fingers = bias.finger_centres(cell)
    centroids = {name: (sum(x for x, _ in fingers[name]) / len(fingers[name]),
                        sum(y for _, y in fingers[name]) / len(fingers[name])) for name in ("MFM", "MKM", "MIN")}
    for first, second in (("MFM", "MKM"), ("MFM", "MIN"), ("MKM", "MIN")):
        for axis in (0, 1):
            assert abs(centroids[first][axis] - centroids[second][axis]) < 500, (first, second, centroids)

# ----------------------------------------------------------------------
# test_switches.py  Branch switch row, its spacing and the driver row
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from eisdrive import cli, kit
from eisdrive.layout import array, placement, switches, writer
from eisdrive.schematic import sheets
from eisdrive.sizing import record as sizing_record
from eisdrive.sizing.circuit import Switch

ROOT = Path(__file__).parent.parent
RECORD = ROOT / "build" / "sizing" / "stepsine.toml"
BRANCHES = 16


def record_with(folder, widths, lengths):
    """A copy of the record with the switch lists replaced."""
    text = RECORD.read_text()
    for key, values in (("width_um", widths), ("length_um", lengths)):
        text = re.sub(rf"^{key}(\s*)= \[.*\]$", lambda match: f"{key}{match[1]}= {values}", text, flags=re.M)
    path = folder / "stepsine.toml"
    path.write_text(text)
    return path


def built_row(path):
    sizes, widths, _, data = sizing_record.read(path)
    unit = sheets.unit(sizes, widths)
    counts = list(sizes.counts)
    plan = data["floorplan"]
    sites = placement.place(counts, plan["pair_rows"], plan["columns"], unit.pitch)
    driver = switches.gates_cells(sizing_record.gates(path, data))["driver"]
    chosen = switches.switch_sizes(path, sizes.switches)
    return switches.switch_row(chosen, array.array_cell(unit, sites, counts), driver, counts), driver


def netlist(cell, folder):
    """{device: (nets, w, l)} of the switch devices, netlisted as the build does it."""
    writer.write(writer.render(cell, "stepsine.toml", "layout"), folder)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc()),
         "--tcl", f"set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{folder}",
         "-o", str(folder), "-N", f"{cell.name}.spice", f"{cell.name}.sch"],
        cwd=folder, env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=300)
    spice = folder / f"{cell.name}.spice"
    assert result.returncode == 0 and spice.is_file(), f"xschem failed on {cell.name}:\n{result.stderr[-2000:]}"
    found = {}
    for line in spice.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(("XMS", "XMD")):
            values = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (words[1:5], round(float(values["w"].rstrip("u")) * 1000),
                               round(float(values["l"].rstrip("u")) * 1000))
    return found


# ---------------------------------------------------------------- switch sizes

@pytest.mark.parametrize("chosen", [
    [(0.3, 0.13)] * 8 + [(0.32, 0.555)] * 8,
    [(0.32, 0.555)] * 8 + [(0.3, 0.13)] * 8,
    [(0.3, 0.13), (0.32, 0.555), (0.5, 0.2)] * 5 + [(0.3, 0.13)],
], ids=["two", "two_reversed", "three"])
def test_netlist_has_each_branch_at_its_size(chosen, tmp_path):
    assert shutil.which("xschem"), "xschem is not on PATH"
    widths, lengths = [width for width, _ in chosen], [length for _, length in chosen]
    row, _ = built_row(record_with(tmp_path, widths, lengths))
    expected = {}
    for m, (width, length) in enumerate(chosen, start=1):
        size = (round(width * 1000), round(length * 1000))
        expected[f"XMS{m}A"] = ([f"S{m}", f"C{m}", "VDD", "VDD"], *size)
        expected[f"XMS{m}B"] = ([f"S{m}", f"C{m}", "VDD", "VDD"], *size)
        expected[f"XMD{m}"] = ([f"S{m}", f"NC{m}", f"S{m}", "VDD"], *size)
    assert netlist(row, tmp_path / "views") == expected


@pytest.mark.parametrize("key, index, value, words", [
    ("width_um", 3, 0.14, "below the least drawable 0.15 um"),
    ("width_um", 3, 0.2, "narrower than the 0.3 um strip"),
    ("length_um", 5, 0.132, "off the 0.005 um grid"),
])
def test_undrawable_switch_is_refused(key, index, value, words, tmp_path, capsys):
    switch = tomllib.loads(RECORD.read_text())["switch"]
    switch[key][index] = value
    record = record_with(tmp_path, switch["width_um"], switch["length_um"])
    out = tmp_path / "views"
    assert cli.main(["layout", str(record), "--out", str(out)]) == 2
    message = capsys.readouterr().err
    assert f"{record}: switch.{key}[{index}]: " in message and words in message
    assert not out.exists()


def test_strip_width_is_accepted():
    assert switches.switch_sizes(RECORD, [Switch(0.3, 0.13)]) == [(300, 130)]


# ---------------------------------------------------------------- spacing

def test_assignment_by_hand():
    # the upper trunk is reached one pitch above the lower one
    spans = {1: (0, 1000), 2: (1500, 2600)}
    heights = switches.assign(spans, {1: 1, 2: 1}, 2000)
    assert all(switches.outside(heights[m], spans[m]) == 0 for m in spans)
    assert heights[2] - heights[1] == 2000


@pytest.mark.parametrize("heavy, light", [(1, 2), (2, 1)])
def test_heavier_branch_keeps_its_trunk(heavy, light):
    # both trunks span 0 to 100 nm and the pitch is 2000 nm, so only one switch fits inside
    spans = {1: (0, 100), 2: (0, 100)}
    heights = switches.assign(spans, {heavy: 30, light: 4}, 2000)
    assert switches.outside(heights[heavy], spans[heavy]) == 0
    assert switches.outside(heights[light], spans[light]) == 2000 - 100


def test_outside_by_hand():
    assert [switches.outside(height, (100, 200)) for height in (50, 100, 150, 200, 260)] == [50, 0, 0, 0, 60]


def test_largest_branches_stand_at_their_trunks():
    row, _ = built_row(RECORD)
    counts = sizing_record.read(RECORD)[0].counts
    assert sorted(row.heights) == sorted(row.spans) == list(range(1, BRANCHES + 1))
    largest = max(counts)
    for m, count in enumerate(counts, start=1):
        if count >= largest - 6:
            assert switches.outside(row.heights[m], row.spans[m]) == 0, f"S{m} of {count} units off its trunk"
    ordered = sorted(row.heights.values())
    assert all(high - low == row.pitch for low, high in zip(ordered, ordered[1:]))
    drawn = {name: (y1 + y2) // 2 for name, _, _, y1, _, y2 in row.labels}
    assert all(drawn[f"S{m}"] == row.heights[m] for m in row.heights)


@pytest.mark.parametrize("closer, refused", [(0, False), (5, True)])
def test_drivers_of_one_column_stand_a_driver_apart(closer, refused):
    driver = switches.gates_cells(sizing_record.gates(RECORD, sizing_record.read(RECORD)[3]))["driver"]
    least = driver.bounds[3] - driver.bounds[1] + switches.DRIVER_GAP
    heights = {1: 0, 2: least // 2, 3: least - closer, 4: least + least // 2}
    if refused:
        with pytest.raises(ValueError, match="branches 1 and 3"):
            switches.driver_row(driver, heights)
    else:
        assert len(switches.driver_row(driver, heights).instances) == 4

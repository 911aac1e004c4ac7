# ----------------------------------------------------------------------
# test_decap.py  MIM decoupling of the bias lines
# ----------------------------------------------------------------------

import re
import subprocess

import klayout.db as db
import pytest

from conftest import DESIGNS
from eisdrive import cli, kit
from eisdrive.layout import array, decap
from eisdrive.layout.cells import Cell
from eisdrive.layout.rules import M5_MIM, MIM_FF_PER_UM2
from eisdrive.schematic import netlist, sheets
from eisdrive.sizing import record as sizing_record

ROOT = DESIGNS.parent
RECORD = ROOT / "views" / "sizing" / "stepsine.toml"
GDS = ROOT / "build" / "gds"
FIELD_LINE = "decoupling_pf        = 2.0\n"
# Area and fringe capacitance to a Metal5 plate above, from the kit's extraction rules (aF/um2, aF/um)
TO_METAL5_AF = {"m2": (13.962, 16.534), "m3": (23.122, 24.785), "m4": (67.225, 41.956)}


def record_with(folder, value):
    """The committed record with another decoupling, as written in TOML."""
    text = RECORD.read_text()
    assert FIELD_LINE in text
    path = folder / "stepsine.toml"
    path.write_text(text.replace(FIELD_LINE, f"decoupling_pf        = {value}\n"))
    return path


def target_ff(decoupling_pf):
    return decoupling_pf * 1000


def rounding_ff(length_nm):
    """Half a 5 nm grid step along the plate's length, as capacitance."""
    return 2.5 * length_nm / 1e6 * MIM_FF_PER_UM2


def netlist_plates(record_path):
    """(w, l) in nm of each line's capacitor in the core netlist that eisdrive schematic builds."""
    sizes, widths, decoupling, data = sizing_record.read(record_path)
    unit, _, _, drawn = cli.placed_array(record_path, sizes, widths, data)
    core = sheets.core(sizes, widths, decoupling, data["floorplan"]["dummy_units"], decap.footprint(drawn, unit))
    assert not core.capacitors
    assert [instance.name for instance in core.instances if instance.cell.name == decap.NAME] == ["xdecap"]
    found = {}
    for line in netlist.spice(core).splitlines():
        words = line.split()
        if "cap_cmim" in words:
            values = dict(word.split("=") for word in words if "=" in word)
            found[words[1]] = (round(float(values["w"].rstrip("u")) * 1000),
                               round(float(values["l"].rstrip("u")) * 1000))
            assert words[2] == "VDD", line
    return found


def script_plates(script):
    """MIM boxes in nm of each line's top plate, read from a layout script."""
    boxes, pins = [], {}
    for line in script.read_text().splitlines():
        words = line.split()
        if words[:2] == ["shape", "mimcap"]:
            boxes.append(tuple(round(float(value) * 1000) for value in words[2:]))
        if words[:1] == ["pin"] and words[2] == "m6":
            pins[words[1]] = tuple(round(float(value) * 1000) for value in words[3:])
    return {line: [box for box in boxes if box == pin] for line, pin in pins.items()}, boxes


def box_ff(box):
    return (box[2] - box[0]) * (box[3] - box[1]) / 1e6 * MIM_FF_PER_UM2


def gds_region(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    return layout, db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged(), cell.bbox()


# ---------------------------------------------------------------- capacitance

@pytest.mark.parametrize("decoupling_pf", [2.0, 1.0])
def test_drawn_capacitance_matches_the_record(decoupling_pf, tmp_path):
    record_path = record_with(tmp_path, decoupling_pf)
    out = tmp_path / "views"
    assert cli.main(["layout", str(record_path), "--out", str(out)]) == 0

    # the netlist of the core and the layout stage's own sheet
    plates = netlist_plates(record_path)
    assert sorted(plates) == ["G", "GC"]
    sheet = (out / f"{decap.NAME}.sch").read_text()
    for line, (width, length) in plates.items():
        drawn_ff = width * length / 1e6 * MIM_FF_PER_UM2
        assert abs(drawn_ff - target_ff(decoupling_pf)) <= rounding_ff(length), line
        assert f"name=C{line}\nmodel=cap_cmim\nw={width / 1000:g}u\nl={length / 1000:g}u\n" in sheet

    # the shapes of the layout script
    by_line, boxes = script_plates(out / f"{decap.NAME}.tcl")
    assert len(boxes) == 2
    assert sorted(by_line) == ["G", "GC"]
    for line, found in by_line.items():
        assert len(found) == 1, line
        (box,) = found
        assert abs(box_ff(box) - target_ff(decoupling_pf)) <= rounding_ff(box[3] - box[1]), line
        assert (box[2] - box[0], box[3] - box[1]) == plates[line]


def test_magic_draws_the_record_capacitance():
    path = GDS / f"{decap.NAME}.gds"
    assert path.is_file(), f"no {path}; the build writes it (make gds)"
    _, mim, _ = gds_region(path, (36, 0))
    polygons = list(mim.each())
    assert len(polygons) == 2
    for polygon in polygons:
        box = polygon.bbox()
        assert polygon.is_box()
        drawn_ff = box_ff((box.left, box.bottom, box.right, box.top))
        assert abs(drawn_ff - target_ff(2.0)) <= rounding_ff(box.height())


def test_half_the_decoupling_draws_in_magic(tools, tmp_path):
    record_path = record_with(tmp_path, 1.0)
    out = tmp_path / "views"
    assert cli.main(["layout", str(record_path), "--out", str(out)]) == 0
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), f"{decap.NAME}.tcl"],
                            cwd=out, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    _, mim, _ = gds_region(out / f"{decap.NAME}.gds", (36, 0))
    assert len(list(mim.each())) == 2
    assert mim.area() / 1e6 * MIM_FF_PER_UM2 == pytest.approx(2 * target_ff(1.0), abs=2 * rounding_ff(36005))


# ---------------------------------------------------------------- footprint

def test_footprint_is_the_array_gds_box():
    path = GDS / "stepsine_array.gds"
    assert path.is_file(), f"no {path}; the build writes it (make gds)"
    _, _, box = gds_region(path, (1, 0))
    sizes, widths, _, data = sizing_record.read(RECORD)
    unit, _, _, drawn = cli.placed_array(RECORD, sizes, widths, data)
    assert decap.footprint(drawn, unit) == (box.left, box.bottom, box.right, box.top)


def test_mim_lies_over_the_array_as_far_as_it_reaches():
    for name in ("stepsine_array", decap.NAME):
        assert (GDS / f"{name}.gds").is_file(), f"no {name}.gds; the build writes it (make gds)"
    _, _, array_box = gds_region(GDS / "stepsine_array.gds", (1, 0))
    _, mim, _ = gds_region(GDS / f"{decap.NAME}.gds", (36, 0))
    _, metal5, _ = gds_region(GDS / f"{decap.NAME}.gds", (67, 0))
    footprint = db.Region(array_box)
    # GC's plate runs on past the left edge, so there the MIM reaches the edge itself
    reach = db.Region(db.Box(array_box.left, array_box.bottom + M5_MIM, array_box.right - M5_MIM,
                             array_box.top - M5_MIM))

    # the bottom plate covers the whole footprint, and the MIM all of it but its enclosure and one gap
    assert (footprint - metal5).is_empty()
    uncovered = reach - mim
    assert uncovered.count() == 1
    gap = uncovered.bbox()
    assert (gap.width(), gap.height()) == (decap.GAP, reach.bbox().height())

    # what does not fit lies beyond the left edge only, within the footprint's height
    beyond = mim - footprint
    assert not beyond.is_empty()
    assert beyond.bbox().right <= array_box.left
    assert mim.bbox().top <= array_box.top - M5_MIM and mim.bbox().bottom >= array_box.bottom + M5_MIM
    assert (mim & footprint).area() == reach.area() - gap.area()


def test_half_the_decoupling_lies_wholly_over_the_array(tmp_path):
    record_path = record_with(tmp_path, 1.0)
    out = tmp_path / "views"
    assert cli.main(["layout", str(record_path), "--out", str(out)]) == 0
    _, boxes = script_plates(out / f"{decap.NAME}.tcl")
    sizes, widths, _, data = sizing_record.read(record_path)
    unit, _, _, drawn = cli.placed_array(record_path, sizes, widths, data)
    x1, y1, x2, y2 = decap.footprint(drawn, unit)
    for box in boxes:
        assert x1 + M5_MIM <= box[0] and box[2] <= x2 - M5_MIM
        assert y1 + M5_MIM <= box[1] and box[3] <= y2 - M5_MIM


def under_plate_ff(shapes):
    total = 0.0
    for layer, x1, y1, x2, y2 in shapes:
        if layer in TO_METAL5_AF:
            width, height = (x2 - x1) / 1000, (y2 - y1) / 1000
            area, fringe = TO_METAL5_AF[layer]
            total += (width * height * area + 2 * (width + height) * fringe) / 1000
    return total


def test_bottom_plate_coupling_by_hand():
    # the drawn source nets and OUT under the VDD plate, without the screening of the layers
    # between; doc/layout.rst section 6.2 quotes these figures
    sizes, widths, decoupling, data = sizing_record.read(RECORD)
    unit, _, _, drawn = cli.placed_array(RECORD, sizes, widths, data)
    footprint = decap.footprint(drawn, unit)
    plate = next(shape[1:] for shape in decap.decap_cell(decoupling, footprint).shapes if shape[0] == "m5")
    shapes = array.flat_shapes(drawn, unit)
    assert all(decap.within(shape[1:], plate) == (shape[3] - shape[1]) * (shape[4] - shape[2]) for shape in shapes)
    source = [under_plate_ff(drawn.source_shapes[branch]) for branch in sorted(drawn.source_shapes)]
    assert min(source) == pytest.approx(2.1, abs=0.05) and max(source) == pytest.approx(6.0, abs=0.05)
    out = under_plate_ff(shape for shape in shapes if shape[0] == "m4")
    assert out == pytest.approx(107, abs=0.5)


def footprint_of(shapes):
    cell = Cell("stepsine_array", "", [], [], shapes=list(shapes))
    cell.units, cell.stacks, cell.mirror_about = [], [], None
    return decap.footprint(cell, Cell("stepsine_unit", "", [], []))


@pytest.mark.parametrize("metal_left, left", [(-1010, -1030), (-1040, -1040)])
def test_footprint_takes_the_outermost_of_grown_psd_and_metal(metal_left, left):
    # pSD grows by 30 nm, so it wins over metal 10 nm further out and loses to metal 40 nm further out
    shapes = [("psd", -1000, -1000, 1000, 1000), ("m2", metal_left, 0, 0, 100)]
    assert footprint_of(shapes) == (left, -1030, 1030, 1030)
    assert footprint_of(reversed(shapes)) == (left, -1030, 1030, 1030)


# ---------------------------------------------------------------- small plates

# At the record's footprint a plate narrower than 1637.5 nm rounds below the least width; that is 0.088437 pF.
@pytest.mark.parametrize("decoupling_pf, least_width", [(0.05, True), (0.0884, True), (0.0885, False), (0.1, False)])
def test_small_plate_keeps_the_least_width(decoupling_pf, least_width):
    footprint = (0, 0, 50000, 37205)
    plates = decap.plates(decoupling_pf, footprint)
    height = footprint[3] - 2 * M5_MIM
    for line, box in plates.items():
        width, length = box[2] - box[0], box[3] - box[1]
        assert width >= decap.LEAST_SIDE and length >= decap.LEAST_SIDE, line
        assert (width == decap.LEAST_SIDE and length < height) == least_width, line
        assert (length == height) != least_width, line
        assert abs(box_ff(box) - target_ff(decoupling_pf)) <= rounding_ff(max(width, length)), line


@pytest.mark.parametrize("decoupling_pf, refused", [(0.00403, True), (0.00404, False)])
def test_least_decoupling_at_its_limit(decoupling_pf, refused, tmp_path, capsys):
    record_path = record_with(tmp_path, decoupling_pf)
    out = tmp_path / "views"
    assert cli.main(["layout", str(record_path), "--out", str(out)]) == (2 if refused else 0)
    if refused:
        assert f"{record_path}: bias.decoupling_pf: {decoupling_pf:g} pF is below" in capsys.readouterr().err
        assert not out.exists()
    else:
        by_line, _ = script_plates(out / f"{decap.NAME}.tcl")
        assert sorted(by_line) == ["G", "GC"] and all(len(found) == 1 for found in by_line.values())


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("value, words", [
    ("2.0001", "2.0001 pF is above the largest allowed 2.0 pF"),
    ('"two"', "must be a number, got 'two'"),
    ("0.0", "0 pF leaves stepsine_decap without a capacitor"),
])
@pytest.mark.parametrize("stage", ["layout", "schematic"])
def test_bad_decoupling_is_refused_with_file_and_field(value, words, stage, tmp_path, capsys):
    record_path = record_with(tmp_path, value)
    out = tmp_path / "views"
    if stage == "layout":
        arguments = ["layout", str(record_path), "--out", str(out)]
    else:
        arguments = ["schematic", str(DESIGNS / "stepsine.toml"), "--record", str(record_path), "--out", str(out)]
    assert cli.main(arguments) == 2
    message = capsys.readouterr().err
    assert f"{record_path}: bias.decoupling_pf: " in message and words in message
    assert not out.exists()


def test_missing_decoupling_is_refused(tmp_path, capsys):
    path = tmp_path / "stepsine.toml"
    path.write_text(RECORD.read_text().replace(FIELD_LINE, ""))
    out = tmp_path / "views"
    assert cli.main(["layout", str(path), "--out", str(out)]) == 2
    assert f"{path}: bias.decoupling_pf: missing" in capsys.readouterr().err
    assert not out.exists()


def test_decoupling_cell_has_two_devices_and_no_multiplier():
    sizes, widths, decoupling, data = sizing_record.read(RECORD)
    unit, _, _, drawn = cli.placed_array(RECORD, sizes, widths, data)
    cell = decap.decap_cell(decoupling, decap.footprint(drawn, unit))
    assert [(capacitor.name, capacitor.plus, capacitor.minus) for capacitor in cell.capacitors] == [
        ("CG", "G", "VDD"), ("CGC", "GC", "VDD")]
    assert cell.device_count() == 2
    assert re.findall(r"^XC\w+ .*$", netlist.subckt(cell), re.M) == [
        f"X{capacitor.name} {capacitor.plus} VDD cap_cmim w={capacitor.w / 1000:g}u l={capacitor.l / 1000:g}u m=1"
        for capacitor in cell.capacitors]

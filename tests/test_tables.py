# ----------------------------------------------------------------------
# test_tables.py  gm/ID tables against direct operating points
# ----------------------------------------------------------------------

import json

import numpy as np
import pytest

from conftest import CASES, DESIGNS
from eisdrive import cli, spice
from eisdrive.characterisation import lookup, plan, tables
from eisdrive.record import RecordError

QUANTITIES = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "vth")


WIDTHS = {"sg13_lv_nmos": 0.5, "sg13_lv_pmos": 0.3}


def operating_point(device, corner, l_um, vgs, vds, folder, vsb=0.0):
    """A direct operating point of a two-finger device, with the source at the supply for a PMOS.

    Quantities are returned per finger, so that they compare with the table's.
    """
    supply = 1.0
    size = f"w={2 * WIDTHS[device]:g}u l={l_um}u ng=2"
    if device == "sg13_lv_nmos":
        body = [f"vs s 0 {vsb}", f"vg g 0 {vsb + vgs}", f"vd d 0 {vsb + vds}", f"x1 d g s 0 {device} {size}"]
    else:
        body = [f"vb b 0 {supply + vsb}", f"vs s 0 {supply}", f"vg g 0 {supply - vgs}", f"vd d 0 {supply - vds}",
                f"x1 d g s b {device} {size}"]
    saves = " ".join(f"@n.x1.n{device}[{quantity}]" for quantity in QUANTITIES)
    deck = "\n".join([f"* operating point of {device}", f".lib cornerMOSlv.lib mos_{corner.process}",
                      f".temp {corner.temp}", *body, ".control", "set filetype=binary", f"save {saves}",
                      "op", "write point.raw", ".endc", ".end", ""])
    vectors = spice.read(spice.run(deck, folder, "point"))
    values = {}
    for quantity in QUANTITIES:
        name = f"@n.x1.n{device}[{quantity}]"
        values[quantity] = spice.vector(vectors, name)[0] / (1 if quantity == "vth" else 2)
    return values


# ---------------------------------------------------------------- against ngspice

POINTS = [(0.5, 0.6, 0.61, 0.0), (1.4, 0.47, 0.455, 0.0), (1.0, 0.5, 0.31, 0.2), (0.7, 0.45, 0.2, 0.15)]


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_table_point_matches_a_direct_operating_point(built, characterisation, device, corner, tmp_path):
    # grid points first, then points between grid lines in VGS and VDS, and in VSB last
    table = built[1][corner][device]
    for index, (l_um, vgs, vds, vsb) in enumerate(POINTS):
        direct = operating_point(device, characterisation.corners[corner], l_um, vgs, vds, tmp_path / f"p{index}",
                                 vsb)
        for quantity in ("ids", "gm"):
            assert table.at(quantity, l_um, vgs, vds, vsb) == pytest.approx(direct[quantity], rel=0.01), quantity
        if index in (0, 2):
            for quantity in QUANTITIES:
                assert table.at(quantity, l_um, vgs, vds, vsb) == pytest.approx(direct[quantity], rel=0.01), \
                    quantity


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_swapped_corner_is_seen(built, characterisation, device, tmp_path):
    l_um, vgs, vds, _ = POINTS[0]
    direct = operating_point(device, characterisation.corners["tt"], l_um, vgs, vds, tmp_path)
    other = built[1]["ss"][device]
    assert other.at("ids", l_um, vgs, vds) != pytest.approx(direct["ids"], rel=0.01)


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_gm_id_lookup_against_ngspice(built, characterisation, device, tmp_path):
    table = built[1]["tt"][device]
    l_um, vds = 1.0, 0.3
    vgs = table.vgs_for(15.0, l_um, vds)
    direct = operating_point(device, characterisation.corners["tt"], l_um, round(vgs, 6), vds, tmp_path)
    assert direct["gm"] / direct["ids"] == pytest.approx(15.0, rel=0.01)


def test_tables_hold_every_length_and_bias(built, characterisation):
    table = built[1]["tt"]["sg13_lv_pmos"]
    grid = characterisation.grid
    assert len(grid.lengths_um) >= 14 and grid.lengths_um[0] == 0.13 and grid.lengths_um[-1] == 10.0
    assert table.data["ids"].shape == (len(grid.lengths_um), len(grid.vsb), grid.vgs.points().size,
                                       grid.vds.points().size)
    assert table.meta["corner"] == "tt" and table.meta["process"] == "tt" and table.meta["temp"] == 27
    assert table.w_um == WIDTHS["sg13_lv_pmos"]


# ---------------------------------------------------------------- reuse and failure

def test_current_tables_are_reused(built, characterisation, monkeypatch):
    folder, _ = built

    def refuse(*arguments):
        raise AssertionError("ngspice ran although the tables were current")

    monkeypatch.setattr(spice, "run", refuse)
    tables.build(characterisation, folder / "tables", folder / "runs", corners=["ss", "tt"])


def test_failed_run_names_its_folder_and_keeps_earlier_tables(built, characterisation, monkeypatch, tmp_path):
    folder, _ = built
    out = tmp_path / "tables"
    kept = tables.table_path(out, characterisation.grid, characterisation.corners["ff"], "sg13_lv_nmos")
    kept.parent.mkdir(parents=True)
    kept.write_bytes(b"earlier table")
    monkeypatch.setattr(tables, "deck", lambda grid, corner: "* broken deck\nx1 a b nothing_here\n.end\n")
    with pytest.raises(spice.SimulationError) as caught:
        tables.build(characterisation, out, tmp_path / "runs", corners=["ff"])
    assert str(tmp_path / "runs" / "tables_ff") in str(caught.value)
    assert "nothing_here" in str(caught.value) or "exit status" in str(caught.value)
    assert kept.read_bytes() == b"earlier table"
    assert sorted(path.name for path in kept.parent.iterdir()) == [kept.name]


def test_failed_run_exits_with_the_folder(characterisation, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(tables, "deck", lambda grid, corner: "* broken deck\nx1 a b nothing_here\n.end\n")
    status = cli.main(["tables", str(DESIGNS / "characterisation.toml"), "--out", str(tmp_path / "t"),
                       "--runs", str(tmp_path / "runs")])
    assert status == 1
    assert "tables_" in capsys.readouterr().err


# ---------------------------------------------------------------- table files

def test_garbled_table_is_refused(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 not a table at all")
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.load(path)


def test_truncated_table_is_refused(built, tmp_path):
    source = built[1]["tt"]["sg13_lv_nmos"].path
    data = open(source, "rb").read()
    path = tmp_path / "truncated.npz"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(tables.TableError) as caught:
        tables.load(path)
    assert caught.value.path == str(path)


def stored(source):
    with np.load(source) as data:
        return {name: data[name] for name in data.files}


@pytest.mark.parametrize("change, field", [
    (lambda arrays: arrays.pop("gm"), "gm"),
    (lambda arrays: arrays.update(cgd=arrays["cgd"][:, :, :-1]), "cgd"),
    (lambda arrays: arrays.update(vsb=arrays["vsb"][::-1]), "vsb"),
    (lambda arrays: arrays.update(vds=arrays["vds"][::-1]), "vds"),
    (lambda arrays: arrays.update(lengths_um=arrays["lengths_um"][::-1]), "lengths_um"),
    (lambda arrays: arrays.update(ids=np.where(arrays["ids"] > 0, np.nan, 0)), "ids"),
    (lambda arrays: arrays.update(meta=np.array("{ not json")), "meta"),
    (lambda arrays: arrays.update(meta=np.array(json.dumps({"format": 1}))), "meta.format"),
])
def test_damaged_table_names_the_field(built, tmp_path, change, field):
    arrays = stored(built[1]["tt"]["sg13_lv_nmos"].path)
    change(arrays)
    path = tmp_path / "damaged.npz"
    np.savez(path, **arrays)
    with pytest.raises(tables.TableError) as caught:
        tables.load(path)
    assert caught.value.field == field


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="file not found"):
        lookup.Table(tmp_path / "absent.npz")


# ---------------------------------------------------------------- plan records

BAD_PLANS = [
    ("characterisation_nokit.toml", "kit", "'nokit' is not supported"),
    ("characterisation_unknown_process.toml", "corners.hot.process", "not a section"),
    ("characterisation_short_length.toml", "tables.lengths[0]", "below the least"),
    ("characterisation_falling_lengths.toml", "tables.lengths", "must rise"),
    ("characterisation_uneven_step.toml", "tables.vds.step", "does not divide"),
    ("characterisation_high_vds.toml", "tables.vds.stop", "above the largest"),
    ("characterisation_hv_device.toml", "tables.devices[1]", "not a 1.2 V device"),
    ("characterisation_unknown_corner.toml", "mismatch.corner", "is not one of the corners"),
    ("characterisation_few_samples.toml", "mismatch.samples", "below the least"),
    ("characterisation_missing_seed.toml", "mismatch.seed", "missing"),
    ("characterisation_garbled.toml", None, "not valid TOML"),
]


@pytest.mark.parametrize("name, field, words", BAD_PLANS)
def test_bad_plan_is_refused(name, field, words, tmp_path, capsys):
    with pytest.raises(RecordError) as caught:
        plan.read(CASES / name)
    assert caught.value.path.endswith(name)
    assert caught.value.field == field
    assert words in caught.value.message
    out = tmp_path / "tables"
    assert cli.main(["tables", str(CASES / name), "--out", str(out), "--runs", str(tmp_path / "runs")]) == 2
    assert name in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "runs").exists()


def test_unknown_corner_is_refused(characterisation, tmp_path):
    with pytest.raises(RecordError) as caught:
        tables.build(characterisation, tmp_path / "tables", tmp_path / "runs", corners=["tt", "hot"])
    assert caught.value.field == "corners" and "hot" in caught.value.message
    assert not (tmp_path / "tables").exists()

# ----------------------------------------------------------------------
# test_spec.py  Specification of the generator: reading and refusals
# ----------------------------------------------------------------------

import re
import tomllib

import pytest

from conftest import CASES, DESIGNS
from eisdrive import cli
from eisdrive.sizing import sizes, spec, swing
from eisdrive.record import RecordError


def test_design_specification_reads():
    generator = spec.read(DESIGNS / "stepsine.toml")
    assert generator.amplitude_ua == pytest.approx(20.0)
    assert generator.frequency_hz == pytest.approx(100e3) and generator.load_ohm == pytest.approx(10e3)
    assert [generator.corners[name].vdd for name in ("tt", "ss", "ff")] == [1.2, 1.08, 1.32]
    assert [generator.corners[name].cap for name in ("tt", "ss", "ff")] == ["typ", "wcs", "bcs"]
    assert generator.table_corner("ss") == "ss" and generator.budget["glitch_row"].high == 20


def test_rows_come_from_the_limits_file_by_name():
    # the amplitude window and the budgets' rows are read, not copied
    generator = spec.read(DESIGNS / "stepsine.toml")
    assert (generator.amplitude_row.low, generator.amplitude_row.high) == (18, 22)
    assert generator.budget["hd29_row"].figure == "tran.hd29_dbc"


BAD = [
    ("stepsine_nokit.toml", "stepsine_nokit.toml", "kit", "'nokit' is not supported"),
    ("stepsine_garbled.toml", "stepsine_garbled.toml", None, "not valid TOML"),
    ("stepsine_unknown_key.toml", "stepsine_unknown_key.toml", "signal.wobble", "unknown key"),
    ("stepsine_missing_steps.toml", "stepsine_missing_steps.toml", "signal.steps", "missing"),
    ("stepsine_unknown_row.toml", "stepsine_unknown_row.toml", "signal.amplitude_row", "is not a row"),
    ("stepsine_share_over_limit.toml", "stepsine_share_over_limit.toml", "budget.glitch_schematic_fc",
     "exceeds the limit 20"),
    ("stepsine_missing_limits.toml", "stepsine_missing_limits.toml", "limits", "is not a file"),
    ("stepsine_text_frequency.toml", "stepsine_text_frequency.toml", "signal.frequency_khz", "must be a number"),
    ("stepsine_sixteen_steps.toml", "stepsine_sixteen_steps.toml", "signal.steps", "32 is the only value allowed"),
    ("stepsine_sixty_four_steps.toml", "stepsine_sixty_four_steps.toml", "signal.steps",
     "32 is the only value allowed"),
    ("stepsine_large_decoupling.toml", "stepsine_large_decoupling.toml", "bias.decoupling_pf",
     "above the largest allowed 2"),
    ("stepsine_no_slow_corner.toml", "characterisation_no_slow_corner.toml", "corners",
     "no corner of process ss at 85 degC"),
    ("stepsine_absent.toml", "stepsine_absent.toml", None, "file not found"),
]


@pytest.mark.parametrize("name, file, field, words", BAD)
def test_bad_specification_is_refused(name, file, field, words):
    with pytest.raises(RecordError) as caught:
        spec.read(CASES / name)
    assert caught.value.path.endswith(file)
    assert caught.value.field == field
    assert words in caught.value.message


@pytest.mark.parametrize("name, file, field, words", BAD)
def test_bad_specification_writes_no_record(name, file, field, words, tmp_path, capsys):
    out = tmp_path / "sizing"
    status = cli.main(["size", str(CASES / name), "--out", str(out), "--runs", str(tmp_path / "runs"),
                       "--tables", str(tmp_path / "tables")])
    assert status == 2
    message = capsys.readouterr().err
    assert file in message and (field is None or field in message)
    assert not out.exists() and not (tmp_path / "runs").exists()


# ---------------------------------------------------------------- device budget

@pytest.mark.parametrize("name, words", [
    ("stepsine_752_devices.toml", "752 devices leave 18 units for the output array"),
    ("stepsine_1000_devices.toml", "1000 devices leave 168 units, whose rounding gives -49.3 dBc"),
    ("stepsine_1043_devices.toml", "1043 devices leave 184 units"),
])
def test_device_budget_is_refused_with_the_least_that_serves(name, words, tmp_path, capsys):
    out, runs, tables = tmp_path / "sizing", tmp_path / "runs", tmp_path / "tables"
    status = cli.main(["size", str(CASES / name), "--out", str(out), "--runs", str(runs), "--tables", str(tables)])
    assert status == 2
    message = capsys.readouterr().err
    assert f"{name}: budget.devices: {words}" in message
    assert "the least device budget that meets the budget.hd29_rounding_dbc share of -53 dBc is 1044" in message
    assert not out.exists() and not runs.exists() and not tables.exists()


def test_least_device_budget_passes_the_unit_count():
    units, choice = sizes.unit_count(spec.read(CASES / "stepsine_1044_devices.toml"))
    assert (units, choice.units) == (190, 188) and choice.hd29_dbc <= -53.0


# ---------------------------------------------------------------- command line

@pytest.mark.parametrize("stage, options", [
    ("cells", ["--out"]),
    ("tables", ["--out", "--jobs", "--runs"]),
    ("mismatch", ["--out", "--jobs", "--runs"]),
    ("size", ["--out", "--jobs", "--runs", "--tables"]),
    ("schematic", ["--out", "--record"]),
])
def test_each_stage_has_its_own_help(stage, options, capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main([stage, "--help"])
    assert caught.value.code == 0
    text = capsys.readouterr().out
    assert text.startswith(f"usage: eisdrive {stage} ")
    for option in ["--out", "--jobs", "--runs", "--tables", "--record"]:
        assert (option in text) == (option in options), option
    assert "(default: build/" in text


@pytest.mark.parametrize("stage", ["cells", "tables", "mismatch", "size", "schematic"])
def test_stage_refuses_to_run_without_its_file(stage, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as caught:
        cli.main([stage])
    assert caught.value.code == 2
    assert "the following arguments are required: file" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# ---------------------------------------------------------------- amplitude target and swing

def copied(folder, amplitude=None, load=None, row=None):
    """The design's specification with its signoff folder in another place, with changes."""
    (folder / "designs").mkdir(parents=True)
    (folder / "signoff").mkdir()
    for name in ("stepsine.toml", "characterisation.toml"):
        (folder / "designs" / name).write_text((DESIGNS / name).read_text())
    limits = (DESIGNS.parent / "signoff" / "stepsine.limits.toml").read_text()
    if row is not None:
        limits = re.sub(r'(name    = "amplitude(_mc)?"\nfigure  = "tran.amp_ua"\n)min     = 18\nmax     = 22',
                        rf"\g<1>min     = {row[0]}\nmax     = {row[1]}", limits)
    (folder / "signoff" / "stepsine.limits.toml").write_text(limits)
    path = folder / "designs" / "stepsine.toml"
    text = path.read_text()
    if amplitude is not None:
        text = text.replace("amplitude_ua  = 20.0", f"amplitude_ua  = {amplitude}")
    if load is not None:
        text = text.replace("resistance_kohm = 10.0", f"resistance_kohm = {load}")
    path.write_text(text)
    return path


@pytest.mark.parametrize("amplitude, refused", [(17.9, True), (18.0, False), (22.0, False), (22.1, True)])
def test_amplitude_target_lies_inside_its_row(amplitude, refused, tmp_path):
    path = copied(tmp_path, amplitude=amplitude)
    if refused:
        with pytest.raises(RecordError) as caught:
            spec.read(path)
        assert caught.value.field == "signal.amplitude_ua" and "18 to 22 uA" in caught.value.message
    else:
        assert spec.read(path).amplitude_ua == pytest.approx(amplitude)


def test_swing_by_hand():
    # ss at 1.08 V, mid-supply 0.54 V, the row's 22 uA into 10 kOhm
    found = swing.swing(spec.read(DESIGNS / "stepsine.toml"))
    assert (found.top, found.bottom) == pytest.approx((0.76, 0.32))
    assert found.needed == pytest.approx(8 * 0.02585 + 0.040)
    assert found.pmos_left == pytest.approx(1.08 - 0.020 - 0.76)
    assert found.load_kohm == pytest.approx((1.08 - 0.020 - found.needed - 0.54) / 22e-6 / 1e3)


@pytest.mark.parametrize("past, refused", [(-0.01, False), (0.01, True)])
def test_load_just_past_the_swing_limit(past, refused, tmp_path):
    limit = swing.swing(spec.read(DESIGNS / "stepsine.toml")).load_kohm
    generator = spec.read(copied(tmp_path, load=round(limit + past, 2)))
    if refused:
        with pytest.raises(sizes.SizingError) as caught:
            swing.check(generator)
        assert caught.value.field == "load.resistance_kohm"
    else:
        swing.check(generator)


def test_impossible_load_is_refused_before_any_table(tmp_path, capsys):
    path = copied(tmp_path, load=20.0)
    out, tables = tmp_path / "sizing", tmp_path / "tables"
    assert cli.main(["size", str(path), "--out", str(out), "--tables", str(tables), "--runs",
                     str(tmp_path / "runs")]) == 2
    message = capsys.readouterr().err
    assert "load.resistance_kohm" in message and "12.42 kOhm" in message
    assert "PMOS stack" in message and "brentq" not in message and "cascode_l" not in message
    assert not out.exists() and not tables.exists() and not (tmp_path / "runs").exists()


def test_fifteen_microamp_specification_sizes(tmp_path):
    # the limits travel with the specification, here with their own amplitude row
    path = copied(tmp_path, amplitude=15.0, row=(13.5, 16.5))
    out = tmp_path / "sizing"
    assert cli.main(["size", str(path), "--out", str(out), "--tables", str(DESIGNS.parent / "build" / "tables"),
                     "--runs", str(tmp_path / "runs"), "--jobs", "3"]) == 0
    data = tomllib.loads((out / "stepsine.toml").read_text())
    assert data["conditions"]["amplitude_ua"] == 15.0
    assert data["predictions"]["tt"]["amplitude_ua"] == pytest.approx(15.0, rel=0.01)
    assert data["choices"]["centred_amplitude_ua"] == pytest.approx(15.0, rel=0.01)

# ----------------------------------------------------------------------
# test_bench_predictions.py  Sizing record against the benches' report
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from eisdrive.sizing import bench_predictions as check

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "predictions"
FAULTS = Path(__file__).parent / "faults"
# The report is the spec folder of 'signoff sim signoff/stepsine.toml tran psrr --schematic
# --samples 0' of 2026-12-23 22:17 (values.csv and the post logs of the corner points).
REPORT = CASES / "report"
RECORD = CASES / "record.toml"
COMMITTED = ROOT / "views" / "sizing" / "stepsine.toml"


def run(record, report, capsys):
    status = check.main(["--record", str(record), "--report", str(report)])
    return status, capsys.readouterr().out


def copy_report(tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(REPORT, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def verdicts(lines, name):
    return [line.passed for line in lines if line.text.startswith(name)]


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("value, passed", [(10.0, True), (10.0001, False), (6.0, True), (5.9999, False)])
def test_figure_at_and_past_a_quarter(value, passed):
    lines = check.relative("glitch", {"tt": value, "ss": 9.0, "ff": 7.0}, {"tt": 8.0, "ss": 9.0, "ff": 7.0}, "fC")
    assert verdicts(lines, "glitch, tt") == [passed]


@pytest.mark.parametrize("value, passed", [(0.41, True), (0.41001, False), (0.39, True), (0.38999, False)])
def test_voltage_at_and_past_ten_millivolts(value, passed):
    lines = check.absolute("sink VGS", {"tt": value, "ss": 0.31, "ff": 0.28}, {"tt": 0.40, "ss": 0.31, "ff": 0.28},
                           1.0, "V")
    assert verdicts(lines, "sink VGS, tt") == [passed]


@pytest.mark.parametrize("value, passed", [(20.2, True), (20.2001, False), (19.8, True), (19.7999, False)])
def test_amplitude_at_and_past_one_percent(value, passed):
    assert check.centred(value, 20.0).passed is passed


# ---------------------------------------------------------------- corners

@pytest.mark.parametrize("ss, ff", [(1.46, 0.76), (0.76, 1.46)])
def test_swapped_corners_fail_where_the_benches_differ(ss, ff):
    bench = {"tt": 0.97, "ss": ss, "ff": ff}
    own = check.relative("psrr", {"tt": 1.03, "ss": ss * 1.1, "ff": ff * 1.05}, bench, "uA/V")
    swapped = check.relative("psrr", {"tt": 1.03, "ss": ff * 1.05, "ff": ss * 1.1}, bench, "uA/V")
    assert all(line.passed for line in own)
    assert verdicts(swapped, "psrr, ss: predicted") == [False, False]
    assert verdicts(swapped, "psrr, ff: predicted") == [False, False]


@pytest.mark.parametrize("ss, ff", [(0.452, 0.390), (0.390, 0.452)])
def test_swapped_voltages_fail_where_the_benches_differ(ss, ff):
    bench = {"tt": 0.426, "ss": ss, "ff": ff}
    swapped = check.absolute("reference VSG", {"tt": 0.426, "ss": ff, "ff": ss}, bench, 1.0, "V")
    assert [line.passed for line in swapped if line.passed is not None] == [True, False, False, False, False]


@pytest.mark.parametrize("ss, ff", [(9.12, 6.89), (6.89, 9.12)])
def test_close_corners_are_not_paired(ss, ff):
    lines = check.relative("glitch", {"tt": 7.9, "ss": ss, "ff": ff}, {"tt": 7.7, "ss": ss, "ff": ff}, "fC")
    assert [line.passed for line in lines] == [True, True, True, None]
    assert "not paired" in lines[-1].text


def test_pairing_just_past_twice_the_tolerance():
    # ff 1.0 and ss 1.5 differ by exactly 50 %, so they are not paired; 1.5001 is
    at = check.relative("psrr", {"tt": 1.0, "ss": 1.5, "ff": 1.0}, {"tt": 1.0, "ss": 1.5, "ff": 1.0}, "uA/V")
    past = check.relative("psrr", {"tt": 1.0, "ss": 1.5001, "ff": 1.0}, {"tt": 1.0, "ss": 1.5001, "ff": 1.0}, "uA/V")
    assert "not paired" in at[-1].text
    assert [line.passed for line in past[-2:]] == [True, True]


# ---------------------------------------------------------------- files

def test_case_record_passes_against_its_report(capsys):
    status, out = run(RECORD, REPORT, capsys)
    assert status == 0, out
    assert out.splitlines()[-1] == f"{check.PREFIX} PASS"
    assert all(line.startswith(check.PREFIX) for line in out.splitlines())


@pytest.mark.parametrize("where, old, new, words", [
    ("spec/tran/ss/post.log", "source_fall_mv = 296.738\n", "", "spec/tran/ss/post.log: source_fall_mv: missing"),
    ("spec/psrr/tt/post.log", "gy_on_uav = 0.968637\n", "", "spec/psrr/tt/post.log: gy_on_uav: missing"),
    ("spec/values.csv", "glitch,ss,9.11498,fC,schematic\n", "", "values.csv: glitch, ss: missing"),
    ("spec/values.csv", "supply_current,ff vdd=1.2,47.763,uA,schematic\n", "",
     "values.csv: supply_current, ff vdd=1.2: missing"),
])
def test_missing_figure_fails(where, old, new, words, tmp_path, capsys):
    report = copy_report(tmp_path)
    edit(report / where, old, new)
    status, out = run(RECORD, report, capsys)
    assert status == 2 and words in out and out.splitlines()[-1].endswith("FAIL")


def test_missing_record_figure_fails(tmp_path, capsys):
    record = tmp_path / "record.toml"
    shutil.copy(RECORD, record)
    edit(record, "glitch_fc                = 9.04534\n", "")
    status, out = run(record, REPORT, capsys)
    assert status == 2 and "predictions.ss.glitch_fc: missing" in out


@pytest.mark.parametrize("where, old, new, words", [
    ("spec/values.csv", "glitch,tt,7.73892", "glitch,tt,7.7x892", "'7.7x892' is not a number"),
    ("spec/values.csv", "glitch,tt,7.73892,fC,schematic", "glitch,tt,7.73892,fC", "4 fields where 5 are due"),
    ("spec/values.csv", "row,where,value", "row,point,value", "the header must read"),
    ("spec/tran/tt/post.log", "switch_drop_mv = 10.645", "switch_drop_mv 10.645", "is not name = value"),
    ("spec/tran/ff/post.log", "vgs_sink_v = 0.280023", "vgs_sink_v = nan", "nan is not finite"),
    ("spec/values.csv", "glitch,ss,9.11498", "glitch,ss,9.2", "disagrees with tran.glitch_fc = 9.11498"),
    ("spec/values.csv", "glitch,ff,6.88972,fC,schematic", "glitch,ff,6.88972,fC,extracted",
     "measured on the extracted netlist"),
])
def test_garbled_report_fails(where, old, new, words, tmp_path, capsys):
    report = copy_report(tmp_path)
    edit(report / where, old, new)
    status, out = run(RECORD, report, capsys)
    assert status == 2 and words in out and out.splitlines()[-1].endswith("FAIL")


def test_garbled_record_fails(tmp_path, capsys):
    record = tmp_path / "record.toml"
    record.write_text(RECORD.read_text()[:300])
    status, out = run(record, REPORT, capsys)
    assert status == 2 and "not valid TOML" in out


@pytest.mark.parametrize("remove", [None, "spec/values.csv", "spec/tran/ss_vdd_1.2/post.log"])
def test_missing_report_fails(remove, tmp_path, capsys):
    if remove is None:
        report = tmp_path / "absent"
    else:
        report = copy_report(tmp_path)
        (report / remove).unlink()
    status, out = run(RECORD, report, capsys)
    assert status == 2 and "not found" in out and out.splitlines()[-1].endswith("FAIL")


def test_prediction_past_its_limit_fails_the_run(tmp_path, capsys):
    record = tmp_path / "record.toml"
    shutil.copy(RECORD, record)
    # 1.25 * 0.759779 uA/V is 0.949724
    edit(record, "supply_to_output_uav     = 0.788029", "supply_to_output_uav     = 0.9498")
    status, out = run(record, REPORT, capsys)
    assert status == 1
    assert [line for line in out.splitlines() if line.endswith("FAIL")][0].split(": ", 1)[1].startswith(
        "supply to output, ff")


# ---------------------------------------------------------------- fault

def test_committed_record_passes_against_the_report(capsys):
    status, out = run(COMMITTED, REPORT, capsys)
    assert status == 0, out


def test_swapped_record_is_refused(tmp_path, capsys):
    copy = tmp_path / "stepsine.toml"
    shutil.copy(COMMITTED, copy)
    result = subprocess.run(["patch", "--no-backup-if-mismatch", str(copy), str(FAULTS / "swap_ss_ff.patch")],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"the swap does not apply to {COMMITTED}:\n{result.stdout}{result.stderr}"
    status, out = run(copy, REPORT, capsys)
    failed = [line.split(": ", 1)[1] for line in out.splitlines() if line.endswith(": FAIL")]
    assert status == 1
    assert any(line.startswith(("supply to output, ss", "supply to output, ff")) for line in failed)
    assert any(line.startswith("reference VSG at 1.2 V, ss") for line in failed)

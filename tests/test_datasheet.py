# ----------------------------------------------------------------------
# test_datasheet.py  Datasheet tables written from their records
# ----------------------------------------------------------------------

import statistics
import tomllib
from pathlib import Path

import pytest

from eisdrive import datasheet

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "stepsine.limits.toml"


def test_committed_tables_are_the_generated_ones():
    for name, text in datasheet.tables(ROOT).items():
        assert (ROOT / "doc" / "tables" / name).read_text() == text, f"doc/tables/{name} is stale"


def test_sample_median_by_a_second_route():
    data = tomllib.loads((ROOT / "records" / "schematic_mc.toml").read_text())
    glitches = [sample["rows"]["glitch_mc"] for sample in data["sample"]]
    line = next(row for row in datasheet.samples(ROOT / "records" / "schematic_mc.toml", LIMITS).splitlines()
                if row.startswith("glitch"))
    assert line.split()[3] == f"{statistics.median(glitches):.2f}"


def samples_record(folder, amplitudes):
    lines = ["date = 2026-12-23T00:00:00Z", f"samples = {len(amplitudes)}"]
    for number, amplitude in amplitudes:
        lines += ["[[sample]]", f"number = {number}", "[sample.rows]", f"amplitude_mc = {amplitude}",
                  "hd29_100k_mc = -50.0", "glitch_mc = 8.0", "supply_current_mc = 48.0",
                  "supply_to_output_mc = 1.0"]
    path = folder / "samples.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("amplitudes, worst", [([(1, 21.9), (2, 20.0)], "1"), ([(1, 20.0), (2, 21.9)], "2"),
                                               ([(1, 18.05), (2, 21.9)], "1")])
def test_worst_sample_is_the_least_margin_either_way(amplitudes, worst, tmp_path):
    text = datasheet.samples(samples_record(tmp_path, amplitudes), LIMITS)
    line = next(row for row in text.splitlines() if row.startswith("amplitude"))
    assert line.split()[-1] == worst


@pytest.mark.parametrize("value, note", [(5.0, "met"), (5.001, "over")])
def test_source_net_just_past_the_r12_limit(value, note, tmp_path):
    path = tmp_path / "nets.toml"
    path.write_text("[capacitance_ff]\n" + "\n".join(f"S{branch} = {value if branch == 7 else 1.0}"
                                                     for branch in range(1, 17)) + "\n")
    line = next(row for row in datasheet.source_nets(path).splitlines() if row.startswith("7 "))
    assert line.split()[-1] == note


def test_record_without_a_figure_fails(tmp_path, capsys):
    (tmp_path / "records").mkdir()
    (tmp_path / "records" / "source_nets.toml").write_text("[capacitance_ff]\nS1 = 1.0\nS3 = 2.0\n")
    for name in ("views/sizing/stepsine.toml", "records/schematic_mc.toml", "signoff/stepsine.limits.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((ROOT / name).read_text())
    assert datasheet.main(["--root", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert "no capacitance_ff.S2" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_record_fails(tmp_path, capsys):
    path = tmp_path / "nets.toml"
    path.write_text("[capacitance_ff\n")
    with pytest.raises(Exception, match="not valid TOML"):
        datasheet.source_nets(path)

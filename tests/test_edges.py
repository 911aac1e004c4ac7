# ----------------------------------------------------------------------
# test_edges.py  Slow CLK edges on the drawn sequencer
# ----------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from conftest import DESIGNS
from eisdrive import spice
from eisdrive.schematic import counter, edges
from eisdrive.sizing import spec
from eisdrive.sizing.spec import Corner

ROOT = Path(__file__).parent.parent
STEP = edges.STEP
CYCLE = edges.johnson(edges.CLOCKS)
NAMES = ["tt", "ss_cold", "ff_hot"]


def run(point, edge, words=None, rule=edges.FIRST, stopped=""):
    return edges.EdgeRun(point, edge, rule, list(CYCLE if words is None else words), stopped)


def skipping():
    """The cycle that follows 0x8000 with 0x0001, as the wrap race leaves it."""
    wrap = CYCLE.index(0x8000)
    return CYCLE[:wrap + 1] + [0x0001] + CYCLE[wrap + 2:]


# ---------------------------------------------------------------- clock

@pytest.mark.parametrize("edge", [2e-9, 40e-9])
def test_clock_edges_are_timed_from_10_to_90_percent(edge, tmp_path):
    vdd, clocks = 1.2, 2
    deck = "\n".join(["* slow clock", edges.clock_source(vdd, edge, clocks), "RCLK CLK 0 1k", ".control",
                      "set num_threads=1", "set filetype=binary", f"tran 1n {(clocks + 1) * STEP:.6g}",
                      "write clock.raw", ".endc", ".end", ""])
    vectors = spice.read(spice.run(deck, tmp_path, "clock"))
    time, clock = vectors["time"], vectors["v(clk)"]
    for rising in (True, False):
        low = counter.crossings(time, clock, 0.1 * vdd, rising)
        high = counter.crossings(time, clock, 0.9 * vdd, rising)
        middle = counter.crossings(time, clock, 0.5 * vdd, rising)
        assert len(low) == len(high) == len(middle) == clocks
        assert list(high - low if rising else low - high) == pytest.approx([edge] * clocks, rel=1e-6)
        expected = [edges.rising_middle(index) + (0 if rising else STEP / 2) for index in range(1, clocks + 1)]
        assert list(middle) == pytest.approx(expected, abs=1e-13)


def test_clock_slower_than_its_flat_part_is_refused():
    limit = 0.8 * STEP / 2
    edges.clock_source(1.2, limit * 0.99, 2)
    with pytest.raises(edges.EdgeError, match="leaves no flat part"):
        edges.clock_source(1.2, limit * 1.01, 2)


def test_words_are_sampled_on_the_flat_clock():
    full = edges.ramp(max(edges.EDGES_NS) * 1e-9)
    times = edges.sample_times(edges.CLOCKS)
    assert times[0] + full / 2 < edges.rising_middle(1) and times[0] > edges.RELEASE + edges.RESET_EDGE
    for index, moment in enumerate(times[1:], 1):
        assert moment > edges.rising_middle(index) + STEP / 2 + full / 2
        assert moment < edges.rising_middle(index + 1) - full / 2


# ---------------------------------------------------------------- points

def test_points_are_typical_and_every_crossing_of_the_range():
    found = edges.points(spec.read(DESIGNS / "stepsine.toml").corners)
    assert found[0] == edges.Point("tt", "tt", 1.2, 27)
    crossings = {(point.process, point.vdd, point.temp) for point in found[1:]}
    assert crossings == {(process, vdd, temp) for process in ("tt", "ss", "ff") for vdd in (1.08, 1.32)
                         for temp in (-40, 85)}
    assert len({point.name for point in found}) == 13


def test_points_need_a_typical_corner_and_a_range():
    with pytest.raises(edges.EdgeError, match="no corner tt"):
        edges.points({"ss": Corner("ss", "ss", 1.08, 85)})
    with pytest.raises(edges.EdgeError, match="no range"):
        edges.points({"tt": Corner("tt", "tt", 1.2, 27), "hot": Corner("hot", "tt", 1.2, 85)})


# ---------------------------------------------------------------- words

def test_johnson_cycle_from_reset():
    assert CYCLE[:4] == [0x0000, 0x0001, 0x0003, 0x0007]
    assert CYCLE[16:18] == [0xFFFF, 0xFFFE] and CYCLE[32] == 0x0000


def test_a_run_counts_only_with_every_word_of_the_cycle():
    assert run("tt", 2).counts and run("tt", 2).wrong == 0
    skipped = run("tt", 60, skipping())
    assert (skipped.counts, skipped.wrong) == (False, 1)
    assert "0001 for 0000 after clock 32" in skipped.describe()
    short = run("tt", 2, CYCLE[:-1])
    assert (short.counts, short.wrong) == (False, 0)
    assert "33 clocks only" in short.describe()
    stopped = run("tt", 10, [], stopped="Timestep too small")
    assert (stopped.counts, stopped.wrong) == (False, None)
    assert "stopped" in stopped.describe()


# ---------------------------------------------------------------- attempts

POINT = edges.Point("tt", "tt", 1.2, 27)
NETLISTS = {"sequencer": "sequencer.spice", "drivers": "drivers.spice"}


def vectors_of(words, vdd=1.2):
    """Stage outputs that hold each word at its sample time."""
    vectors = {"time": np.array(edges.sample_times(len(words) - 1))}
    for stage in range(1, 17):
        vectors[f"v(q{stage})"] = np.array([vdd * ((word >> (stage - 1)) & 1) for word in words])
    return vectors


def stopping(stops):
    """An ngspice stand-in that stops the first stops runs with a time step too small."""
    tran = []

    def run(text, folder, name):
        tran.append(next(line for line in text.splitlines() if line.startswith("tran ")))
        if len(tran) <= stops:
            raise spice.SimulationError(folder, "exit status 1\ndoAnalyses: TRAN:  Timestep too small; time = 1e-06")
        return Path(folder) / "edges.raw"
    return run, tran


def test_a_stopped_run_is_tried_again_with_the_small_step(monkeypatch, tmp_path):
    run_stand_in, tran = stopping(1)
    monkeypatch.setattr(spice, "run", run_stand_in)
    monkeypatch.setattr(spice, "read", lambda raw: vectors_of(CYCLE))
    result, _ = edges.edge_run((POINT, 40e-9, edges.FIRST, NETLISTS, tmp_path))
    assert (result.counts, result.max_step_ns, result.edge_ns) == (True, 0.5, 40)
    assert not tran[0].endswith("n") and tran[1].endswith(" 0 0.5n")


def test_a_run_stopped_at_every_step_is_no_pass(monkeypatch, tmp_path):
    run_stand_in, tran = stopping(2)
    monkeypatch.setattr(spice, "run", run_stand_in)
    result, _ = edges.edge_run((POINT, 40e-9, edges.FIRST, NETLISTS, tmp_path))
    assert len(tran) == 2 and (result.counts, result.wrong) == (False, None)
    assert "default: doAnalyses" in result.stopped and "step_0.5ns: doAnalyses" in result.stopped


def test_earlier_runs_are_read_again_only_for_the_same_deck(tmp_path):
    text = edges.deck(POINT, 40e-9, NETLISTS, edges.FIRST)
    (tmp_path / "edges.sp").write_text(text)
    (tmp_path / "edges.raw").write_text("raw")
    (tmp_path / "edges.log").write_text("Total elapsed time: 100 s\n")
    assert edges.earlier(text, tmp_path) == tmp_path / "edges.raw"
    assert edges.earlier(edges.deck(POINT, 30e-9, NETLISTS, edges.FIRST), tmp_path) is None
    assert edges.earlier(edges.deck(POINT, 40e-9, NETLISTS, edges.SECOND), tmp_path) is None
    (tmp_path / "edges.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n")
    assert "Timestep too small" in edges.earlier(text, tmp_path)
    (tmp_path / "edges.log").write_text("Error: unknown model\n")
    assert edges.earlier(text, tmp_path) is None
    (tmp_path / "edges.log").unlink()
    assert edges.earlier(text, tmp_path) is None


# ---------------------------------------------------------------- figure

def scan(failing=None, second=(), names=NAMES, scanned=(2, 10, 40, 60)):
    """First-rule runs at every point and edge, failing {(edge, point): run}; second-rule runs as given."""
    failing = failing or {}
    runs = [failing.get((edge, name), run(name, edge)) for edge in scanned for name in names]
    return runs + list(second)


def confirmed(edge, names=NAMES, words=None):
    return [run(name, edge, words if name == names[-1] and words is not None else None, edges.SECOND)
            for name in names]


def test_largest_edge_is_the_last_before_the_first_failure():
    runs = scan({(60, "ff_hot"): run("ff_hot", 60, skipping())}, confirmed(40))
    assert edges.counting_edges(runs, NAMES) == [2, 10, 40]
    assert edges.largest_counting_edge(runs, NAMES) == 40
    assert edges.largest_counting_edge(list(reversed(runs)), NAMES) == 40


def test_a_failure_below_a_counting_edge_ends_the_scan():
    runs = scan({(10, "ss_cold"): run("ss_cold", 10, skipping())}, confirmed(40) + confirmed(2))
    assert edges.largest_counting_edge(runs, NAMES) == 2
    assert edges.largest_counting_edge(list(reversed(runs)), NAMES) == 2


def test_a_stopped_or_missing_run_is_no_pass():
    stopped = scan({(40, "tt"): run("tt", 40, [], stopped="Timestep too small")}, confirmed(40) + confirmed(10))
    assert edges.largest_counting_edge(stopped, NAMES) == 10
    missing = [entry for entry in scan(second=confirmed(60)) if (entry.edge_ns, entry.point) != (60, "ff_hot")]
    assert edges.largest_counting_edge(missing, NAMES) is None
    assert edges.counting_edges(missing, NAMES) == [2, 10, 40]


def test_the_second_rule_must_count_at_every_point():
    runs = scan(second=confirmed(60, words=skipping()) + confirmed(40))
    assert edges.largest_counting_edge(runs, NAMES) == 40
    assert edges.largest_counting_edge(scan(second=confirmed(60, words=skipping())), NAMES) is None
    partial = scan(second=confirmed(60)[:-1])
    assert edges.largest_counting_edge(partial, NAMES) is None


def test_no_figure_when_the_least_edge_fails():
    runs = scan({(2, "tt"): run("tt", 2, skipping())}, confirmed(2))
    assert edges.counting_edges(runs, NAMES) == []
    assert edges.largest_counting_edge(runs, NAMES) is None


# ---------------------------------------------------------------- record

def test_record_written_is_read_back(tmp_path):
    netlist = tmp_path / "sequencer.spice"
    netlist.write_text("* netlist\n")
    stopped = 'default: Timestep too small; trouble with node "xseq.qb11"'
    runs = scan({(60, "ff_hot"): run("ff_hot", 60, skipping()), (2, "tt"): run("tt", 2, [], stopped=stopped)})
    path = tmp_path / "clock_edges.toml"
    path.write_text(edges.record_text(runs, NAMES, {"sequencer": netlist}, 40, "2026-12-24 12:00"))
    assert path.read_text().startswith("# Generated by make clock-edges")
    back, largest = edges.read_record(path)
    assert largest == 40
    assert sorted((entry.edge_ns, entry.point, entry.words, entry.stopped) for entry in back) == \
        sorted((entry.edge_ns, entry.point, entry.words, entry.stopped) for entry in runs)


RUN = '[[run]]\npoint = "tt"\nedge_ns = 2\nrule = "trapezoidal"\nwords = ["0000"]\n'


@pytest.mark.parametrize("text, words", [
    ("largest_counting_edge_ns = [\n", "not valid TOML"),
    (RUN, "largest_counting_edge_ns is missing"),
    ('largest_counting_edge_ns = "40"\n' + RUN, "largest_counting_edge_ns is missing or not a number"),
    ("largest_counting_edge_ns = 40\n", "no \\[\\[run\\]\\] entries"),
    ("largest_counting_edge_ns = 40\n" + RUN.replace('point = "tt"\n', ""), "run 1: no point"),
    ("largest_counting_edge_ns = 40\n" + RUN.replace("trapezoidal", "euler"), "rule 'euler'"),
    ("largest_counting_edge_ns = 40\n" + RUN + 'stopped = "x"\n', "both of words and stopped"),
    ("largest_counting_edge_ns = 40\n" + RUN.replace('words = ["0000"]\n', ""), "neither of words and stopped"),
    ("largest_counting_edge_ns = 40\n" + RUN.replace('"0000"', '"00g0"'), "not hexadecimal"),
])
def test_garbled_record_is_refused(text, words, tmp_path):
    path = tmp_path / "clock_edges.toml"
    path.write_text(text)
    with pytest.raises(edges.EdgeError, match=f"clock_edges.toml: .*{words}|clock_edges.toml: {words}"):
        edges.read_record(path)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(edges.EdgeError, match="absent.toml: file not found; make clock-edges writes it"):
        edges.read_record(tmp_path / "absent.toml")


# ---------------------------------------------------------------- committed record

@pytest.fixture(scope="module")
def committed():
    return edges.read_record(ROOT / edges.RECORD)


def test_committed_figure_follows_from_its_runs(committed):
    runs, largest = committed
    names = [point.name for point in edges.points(spec.read(DESIGNS / "stepsine.toml").corners)]
    assert edges.largest_counting_edge(runs, names) == largest


def test_committed_record_keeps_the_40_ns_edges(committed):
    runs, _ = committed
    names = [point.name for point in edges.points(spec.read(DESIGNS / "stepsine.toml").corners)]
    assert {entry.point for entry in runs if entry.edge_ns == 40 and entry.rule == edges.FIRST} == set(names)


def test_port_table_states_the_recorded_clock_edge(committed):
    _, largest = committed
    lines = (ROOT / "doc" / "schematic.rst").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("CLK "))
    row = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith(" "):
            break
        row.append(line)
    line = " ".join(" ".join(row).split())
    stated = re.search(r"transitions of at most (\d+(?:\.\d+)?) ns \(10 to 90 %\)", line)
    assert stated, f"the CLK line of doc/schematic.rst states no transition time: {line}"
    assert float(stated[1]) == largest


def test_committed_record_is_of_the_drawn_sequencer_as_built(committed):
    data = (ROOT / edges.RECORD).read_text()
    for name, path in edges.NETLISTS.items():
        built = ROOT / path
        assert built.is_file(), f"no {path}; make extracted writes it"
        assert f'{name}_sha256 = "{edges.digest(built)}"' in data, \
            f"{edges.RECORD} was made on another {name}: run make clock-edges again"

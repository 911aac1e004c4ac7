# ----------------------------------------------------------------------
# edges.py  Drawn sequencer counting under slow CLK edges
# ----------------------------------------------------------------------

import argparse
import datetime
import hashlib
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from eisdrive import record, spice
from eisdrive.schematic import counter, logic
from eisdrive.sizing import spec

STEP = counter.STEP
# 10 to 90 % transition times of CLK in ns, both edges alike
EDGES_NS = (2, 5, 10, 20, 30, 40, 50, 60)
CLOCKS = 34
RELEASE = 20e-9
RESET_EDGE = 200e-12
PROCESSES = ("tt", "ss", "ff")
RECORD = "records/clock_edges.toml"
NETLISTS = {"sequencer": "build/extracted/stepsine_sequencer.spice",
            "drivers": "build/extracted/stepsine_drivers.spice"}

# At the default reltol of 1e-3 the runs stopped with a time step too small,
# or left the cycle at different clocks under the two rules, on a slow ramp.
# At 1e-4 both rules agree, and 1e-5 gave the same words.
RULES = {"trapezoidal": ".options trtol=1 reltol=1e-4",
         "gear": ".options method=gear trtol=1 reltol=1e-4"}
FIRST, SECOND = "trapezoidal", "gear"
# A third of the runs still stopped with a time step too small during a CLK
# ramp, naming xseq.qb11, most often at -40 degC. Such a run is tried once
# more with a largest time step of 0.5 ns, under which every one finished.
MAX_STEPS_NS = (None, 0.5)


class EdgeError(ValueError):
    """An edge run or record that cannot be used."""


# ---------------------------------------------------------------- points

@dataclass(frozen=True)
class Point:
    name: str
    process: str
    vdd: float
    temp: float


def points(corners):
    """The typical corner, then each process at every crossing of the corners' supply and temperature ends."""
    if "tt" not in corners:
        raise EdgeError("the specification has no corner tt")
    supplies = sorted({corner.vdd for corner in corners.values()})
    temperatures = sorted({corner.temp for corner in corners.values()})
    if len(supplies) < 2 or len(temperatures) < 2:
        raise EdgeError("the specification's corners span no range of supply and temperature")
    typical = corners["tt"]
    found = [Point("tt", typical.process, typical.vdd, typical.temp)]
    for process in PROCESSES:
        for vdd in (supplies[0], supplies[-1]):
            for temp in (temperatures[0], temperatures[-1]):
                found.append(Point(f"{process}_{vdd:g}V_{temp:g}C", process, vdd, temp))
    return found


# ---------------------------------------------------------------- deck

def ramp(edge):
    """Full time of a linear edge whose 10 to 90 % time is edge."""
    return edge / 0.8


def rising_middle(index):
    """Middle of rising edge number index, the first being 1; CLK is low for the first step."""
    return index * STEP


def clock_source(vdd, edge, clocks):
    """CLK with linear edges of the given 10 to 90 % time, each centred where the benches' edge is."""
    full = ramp(edge)
    if full >= STEP / 2:
        raise EdgeError(f"a CLK edge of {edge * 1e9:g} ns leaves no flat part of the {STEP * 1e9:g} ns clock")
    corners = [(0.0, 0.0)]
    for index in range(1, clocks + 1):
        for middle, low, high in ((rising_middle(index), 0.0, vdd), (rising_middle(index) + STEP / 2, vdd, 0.0)):
            corners += [(middle - full / 2, low), (middle + full / 2, high)]
            corners += [(middle + full / 2 + after, high) for after in counter.VERTICES]
    pairs = " ".join(f"{moment * 1e12:.1f}p {level:g}" for moment, level in corners)
    return f"VCLK CLK 0 PWL({pairs})"


def reset_source(vdd):
    return f"VRST RST_N 0 PWL(0 0 {RELEASE * 1e12:.0f}p 0 {(RELEASE + RESET_EDGE) * 1e12:.0f}p {vdd:g})"


def deck(point, edge, netlists, rule, max_step_ns=None, clocks=CLOCKS):
    stages = range(1, logic.STAGES + 1)
    outputs = " ".join(f"Q{stage}" for stage in stages)
    controls = " ".join(f"C{stage}" for stage in stages) + " " + " ".join(f"NC{stage}" for stage in stages)
    saved = " ".join(f"v(q{stage})" for stage in stages)
    return "\n".join([
        f"* drawn sequencer and drivers, CLK edges of {edge * 1e9:g} ns at {point.name}",
        f".lib cornerMOSlv.lib mos_{point.process}", f".temp {point.temp:g}",
        f".include {netlists['sequencer']}", f".include {netlists['drivers']}",
        f"XSEQ CLK RST_N {outputs} VDDD 0 stepsine_sequencer",
        f"XDRV {outputs} {controls} VDD 0 stepsine_drivers",
        f"VDD VDD 0 {point.vdd:g}", f"VDDD VDDD 0 {point.vdd:g}",
        reset_source(point.vdd), clock_source(point.vdd, edge, clocks), RULES[rule],
        ".control", "set num_threads=1", "set filetype=binary", f"save v(clk) {saved}",
        f"tran 15n {(clocks + 1) * STEP:.6g}" + (f" 0 {max_step_ns:g}n" if max_step_ns else ""),
        "write edges.raw", ".endc", ".end", ""])


# ---------------------------------------------------------------- words

def johnson(clocks):
    """The all-off word, then the counter's word after each of clocks rising edges."""
    words = [0]
    for _ in range(clocks):
        words.append(logic.step(words[-1]))
    return words


def sample_times(clocks):
    """Before the first edge, then after each rising edge once its falling edge has settled."""
    return [rising_middle(1) - STEP / 4] + [rising_middle(index) + 0.75 * STEP for index in range(1, clocks + 1)]


@dataclass
class EdgeRun:
    point: str
    edge_ns: float
    rule: str
    words: list = field(default_factory=list)
    stopped: str = ""
    max_step_ns: float = 0

    @property
    def wrong(self):
        """Words that differ from the Johnson cycle from reset, None for a run that did not finish."""
        if self.stopped or not self.words:
            return None
        return sum(word != model for word, model in zip(self.words, johnson(len(self.words) - 1)))

    @property
    def counts(self):
        return self.wrong == 0 and len(self.words) == CLOCKS + 1

    def describe(self):
        if self.wrong is None:
            return f"stopped: {self.stopped or 'no words'}"
        if self.counts:
            return f"counts as the Johnson cycle for {len(self.words) - 1} clocks"
        expected = johnson(len(self.words) - 1)
        first = next((index for index, (word, model) in enumerate(zip(self.words, expected)) if word != model),
                     None)
        if first is None:
            return f"{len(self.words) - 1} clocks only, {CLOCKS} asked"
        return (f"{self.wrong} of {len(self.words)} words wrong, the first {self.words[first]:04x} for "
                f"{expected[first]:04x} after clock {first}")


def earlier(text, folder):
    """The raw file of an earlier run of the same deck in folder, or the reason it stopped; None for neither.

    make clock-edges run again reads what its earlier runs found, since a
    whole pass takes most of an hour.
    """
    folder = Path(folder)
    deck_file, log_file, raw = (folder / name for name in ("edges.sp", "edges.log", "edges.raw"))
    if not deck_file.is_file() or not log_file.is_file() or deck_file.read_text() != text:
        return None
    log = log_file.read_text(errors="replace")
    stop = [line.strip() for line in log.splitlines() if "Timestep too small" in line]
    if stop:
        return stop[0]
    if raw.is_file() and not any(marker in log for marker in spice.LOG_MARKERS):
        return raw
    return None


def edge_run(job):
    """One point and edge under one rule, each largest time step in turn until a run finishes."""
    point, edge, rule, netlists, folder = job
    began = time.monotonic()
    reasons = []
    for max_step in MAX_STEPS_NS:
        text = deck(point, edge, netlists, rule, max_step)
        where = Path(folder) / (f"step_{max_step:g}ns" if max_step else "default")
        try:
            raw = earlier(text, where) or spice.run(text, where, "edges")
            if isinstance(raw, str):
                reasons.append(f"{where.name}: {raw}")
                continue
            vectors = spice.read(raw)
        except spice.SimulationError as error:
            lines = str(error).splitlines()
            reason = [line.strip() for line in lines if "too small" in line.lower()]
            reasons.append(f"{where.name}: {(reason or lines)[0]}")
            continue
        words = [counter.counter_word(vectors, point.vdd, moment) for moment in sample_times(CLOCKS)]
        return EdgeRun(point.name, round(edge * 1e9, 6), rule, words, "", max_step or 0), time.monotonic() - began
    return EdgeRun(point.name, round(edge * 1e9, 6), rule, [], "; ".join(reasons)), time.monotonic() - began


def by_point(runs, rule):
    return {(run.edge_ns, run.point): run for run in runs if run.rule == rule}


def counting_edges(runs, names):
    """Edges, from the least, at which every point counts under the first rule, up to the first that fails."""
    first = by_point(runs, FIRST)
    found = []
    for edge in sorted({edge for edge, _ in first}):
        if not all((edge, name) in first and first[edge, name].counts for name in names):
            break
        found.append(edge)
    return found


def largest_counting_edge(runs, names):
    """The largest of the counting edges at which every point counts under the second rule too, or None."""
    second = by_point(runs, SECOND)
    for edge in reversed(counting_edges(runs, names)):
        if all((edge, name) in second and second[edge, name].counts for name in names):
            return edge
    return None


# ---------------------------------------------------------------- record

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def record_text(runs, names, netlists, largest, began):
    order = {name: index for index, name in enumerate(names)}
    lines = ["# Generated by make clock-edges (python3 -m eisdrive.schematic.edges)", "",
             f'date     = "{began}"', f"clocks   = {CLOCKS}",
             'measured = "CLK transition from 10 to 90 % of the supply, linear, both edges alike"',
             f"largest_counting_edge_ns = {largest:g}" if largest is not None else "largest_counting_edge_ns = 0"]
    lines += [f'{name}_sha256 = "{digest(path)}"' for name, path in netlists.items()]
    lines += [f'{rule} = "{options}"' for rule, options in RULES.items()]
    lines.append("max_steps_ns = [" + ", ".join(f"{step or 0:g}" for step in MAX_STEPS_NS) + "]  # 0: ngspice's own")
    for run in sorted(runs, key=lambda run: (run.rule != FIRST, run.edge_ns, order[run.point])):
        lines += ["", "[[run]]", f'point   = "{run.point}"', f"edge_ns = {run.edge_ns:g}", f'rule    = "{run.rule}"']
        if run.wrong is None:
            lines.append(f"stopped = {json.dumps(run.stopped)}")
        else:
            lines.append(f"max_step_ns = {run.max_step_ns:g}")
            lines.append("words   = [" + ", ".join(f'"{word:04x}"' for word in run.words) + "]")
    return "\n".join(lines) + "\n"


def read_record(path):
    """The runs and the figure of a record, refusing a record that does not hold both."""
    path = Path(path)
    try:
        data = record.load(path)
    except record.RecordError as error:
        raise EdgeError(f"{error}; make clock-edges writes it") from None
    largest = data.get("largest_counting_edge_ns")
    if not isinstance(largest, (int, float)) or isinstance(largest, bool):
        raise EdgeError(f"{path}: largest_counting_edge_ns is missing or not a number")
    runs = []
    for index, entry in enumerate(data.get("run", []), 1):
        where = f"{path}: run {index}"
        for key in ("point", "edge_ns", "rule"):
            if key not in entry:
                raise EdgeError(f"{where}: no {key}")
        if entry["rule"] not in RULES:
            raise EdgeError(f"{where}: rule '{entry['rule']}' is not one of {', '.join(RULES)}")
        if ("words" in entry) == ("stopped" in entry):
            raise EdgeError(f"{where}: holds {'both' if 'words' in entry else 'neither'} of words and stopped")
        try:
            words = [int(word, 16) for word in entry.get("words", [])]
        except (TypeError, ValueError):
            raise EdgeError(f"{where}: words are not hexadecimal words") from None
        runs.append(EdgeRun(entry["point"], float(entry["edge_ns"]), entry["rule"], words, entry.get("stopped", ""),
                            entry.get("max_step_ns", 0)))
    if not runs:
        raise EdgeError(f"{path}: no [[run]] entries")
    return runs, (largest or None)


# ---------------------------------------------------------------- runs

def run_jobs(pool, jobs):
    found = []
    for result, seconds in pool.map(edge_run, jobs):
        found.append(result)
        print(f"{result.rule} {result.edge_ns:g} ns at {result.point}: {result.describe()} ({seconds:.0f} s)",
              flush=True)
    return found


def run_edges(arguments):
    chosen = points(spec.read(arguments.spec).corners)
    names = [point.name for point in chosen]
    netlists = {name: Path(path).resolve() for name, path in NETLISTS.items()}
    for name, path in netlists.items():
        if not path.is_file():
            raise EdgeError(f"no extracted {name} at {path}; make clock-edges extracts it first")
    folder = Path(arguments.runs).resolve()

    def jobs(edges, rule):
        return [(point, edge * 1e-9, rule, netlists, folder / f"{rule}_{point.name}_{edge:g}ns")
                for edge in edges for point in chosen]

    began = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    with ProcessPoolExecutor(arguments.jobs) as pool:
        runs = run_jobs(pool, jobs(arguments.edges, FIRST))

        # the second rule from the largest edge down, until every point counts
        for edge in reversed(counting_edges(runs, names)):
            confirmed = run_jobs(pool, jobs([edge], SECOND))
            runs += confirmed
            if all(run.counts for run in confirmed):
                break
    largest = largest_counting_edge(runs, names)
    print(f"largest CLK edge at which every point counts: {largest:g} ns" if largest is not None
          else "no CLK edge at which every point counts")
    if arguments.record:
        Path(arguments.record).write_text(record_text(runs, names, netlists, largest, began))
        print(f"wrote {arguments.record}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisdrive.schematic.edges",
                                     description="Runs the drawn sequencer and drivers with slow CLK edges.")
    parser.add_argument("--spec", default="designs/stepsine.toml", help="generator specification with its corners")
    parser.add_argument("--runs", default="build/runs/edges", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs, one thread each")
    parser.add_argument("--edges", type=float, nargs="+", default=list(EDGES_NS), help="10 to 90 %% times in ns")
    parser.add_argument("--record", default=RECORD, help="record to write, or '' for none")
    arguments = parser.parse_args(argv)
    try:
        return run_edges(arguments)
    except (EdgeError, spice.SimulationError) as error:
        print(f"edges: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

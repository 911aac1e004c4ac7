# ----------------------------------------------------------------------
# counter.py  Transistor runs of the sequencer against its word model
# ----------------------------------------------------------------------

import argparse
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eisdrive import spice
from eisdrive.schematic import logic
from eisdrive.sizing import spec
from eisdrive.spice import statements

STEP = 312.5e-9
EDGE = 100e-12
# Clock vertices after each edge, which ngspice takes as breakpoints. The
# benches stop at 1.6 ns (doc/benches.rst, section 4); the extracted
# sequencer's stages switch up to 3.8 ns after CLK at ss.
VERTICES = [200e-12 * index for index in range(1, 21)]
# the least start word of the longest return, and two more words of the issue
STARTS = {"slowest": 0x24D4, "all_ones": 0xFFFF, "alternating": 0x5555}
CLOCK_NETS = ("ck", "ckn")


class CounterError(ValueError):
    """A sequencer netlist that the runs cannot use."""


# ---------------------------------------------------------------- netlists

def header(corner, netlist):
    return [f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}", f".include {netlist}"]


def with_extracted(netlist, extracted, cell, folder):
    """The top netlist with a cell's extracted netlist in place of its schematic."""
    netlist, extracted = Path(netlist), Path(extracted)
    if not extracted.is_file():
        raise CounterError(f"no extracted netlist at {extracted}; make extracted writes it")
    if not netlist.is_file():
        raise CounterError(f"no netlist at {netlist}; the build writes it (make spice)")
    kept, inside, found = [], False, False
    for line in statements(netlist.read_text()):
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            inside = found = True
        if not inside:
            kept.append(line)
        if inside and words[0] == ".ends":
            inside = False
    if not found:
        raise CounterError(f"{netlist} defines no {cell}")
    drawn = statements(extracted.read_text())
    if not drawn or not drawn[0].lower().startswith(f".subckt {cell} "):
        raise CounterError(f"{extracted} does not define {cell} first")
    path = Path(folder) / f"with_{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(kept + drawn) + "\n")
    return path


def net_of(node):
    """The net of an extracted node: Magic names the pieces of net n as n__...."""
    return node.split("__")[0]


def clock_only(extracted, folder, nets=CLOCK_NETS):
    """An RC-extracted netlist with the resistors of every net but the clock nets shorted.

    The pieces of each other net become one node under the net's name, so
    that only the clock wiring keeps its resistance.
    """
    extracted = Path(extracted)
    if not extracted.is_file():
        raise CounterError(f"no extracted netlist at {extracted}; make build/extracted/rc/stepsine_sequencer.spice "
                           "writes it")
    kept, resistors = [], 0
    for line in statements(extracted.read_text()):
        words = line.split()
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise CounterError(f"{extracted}: '{line}' is not a resistor line")
            first, second = net_of(words[1]), net_of(words[2])
            if first != second:
                raise CounterError(f"{extracted}: {words[0]} joins the nets {first} and {second}")
            if first.lower() in nets:
                kept.append(line)
                resistors += 1
        elif kind in "XC":
            plain = [index for index, word in enumerate(words) if "=" not in word]
            last = plain[-1] if kind == "X" else len(words) - 1
            words = [keep_node(word, nets) if 0 < index < last else word for index, word in enumerate(words)]
            if kind == "X" or words[1] != words[2]:
                kept.append(" ".join(words))
        else:
            kept.append(line)
    if not resistors:
        raise CounterError(f"{extracted} has no resistors on {' or '.join(nets)}; extract it with parasitics = 'rc'")
    path = Path(folder) / f"clock_{extracted.name}"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(kept) + "\n")
    return path


def keep_node(node, nets):
    return node if net_of(node).lower() in nets else net_of(node)


def clock_gates(netlist, nets=CLOCK_NETS):
    """The clock nodes at each stage's gates: {net: {stage: [node, ...]}}."""
    found = {net: {} for net in nets}
    for line in statements(Path(netlist).read_text()):
        words = line.split()
        if words[0][0].upper() != "X" or len(words) < 6:
            continue
        drain, gate, source = words[1], words[2], words[3]
        net = net_of(gate).lower()
        if net not in nets:
            continue
        stages = {int(match[1]) for node in (drain, source) if (match := re.match(r"xff(\d+)_", node.lower()))}
        if len(stages) != 1:
            continue
        found[net].setdefault(stages.pop(), []).append(gate)
    for net, stages in found.items():
        if sorted(stages) != list(range(1, logic.STAGES + 1)):
            raise CounterError(f"{netlist}: the {net} gates of stages {sorted(stages)} are found, "
                               f"not of 1 to {logic.STAGES}")
    return found


# ---------------------------------------------------------------- words

def counter_word(vectors, vdd, moment):
    """The sixteen stage outputs at a time, read as a word (bit k - 1 is stage k)."""
    bits = [np.interp(moment, vectors["time"], vectors[f"v(q{stage})"]) > vdd / 2 for stage in range(1, 17)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def returning(start):
    """The words after each clock from start until two clocks past the legal cycle."""
    words, word = [], start
    while len(words) < 2 or words[-2] not in logic.legal_words():
        word = logic.step(word)
        words.append(word)
    return words


def held(start, vdd, flat):
    """Initial conditions that hold a word in the slaves, each master following its input, the clock low.

    flat names the flip-flops' nodes as the extracted sequencer has them
    (xff1_master for xff1.master); only nodes inside the flip-flops are
    set, since their ports carry the sequencer's net names.
    """
    following = logic.step(start)
    conditions = []
    for stage in range(1, logic.STAGES + 1):
        now, after = (start >> (stage - 1)) & 1, (following >> (stage - 1)) & 1
        for node, level in (("master", after), ("master_b", 1 - after), ("master_fb", after), ("slave", 1 - now)):
            conditions.append(f"v(xseq.xff{stage}{'_' if flat else '.'}{node})={level * vdd:g}")
    return conditions


def clock_source(vdd, clocks):
    """The benches' clock for a number of rising edges, written out period by period.

    It has 100 ps edges, the first rising through half supply at STEP / 2,
    and vertices after each edge. The benches' repeating form stopped every
    long run of the extracted sequencer with a time step too small at the
    start of a period, which this form does not.
    """
    period = [(0.0, 0.0), (EDGE, vdd)]
    period += [(EDGE / 2 + after, vdd) for after in VERTICES]
    period += [(STEP / 2, vdd), (STEP / 2 + EDGE, 0.0)]
    period += [(STEP / 2 + EDGE / 2 + after, 0.0) for after in VERTICES]
    delay = STEP / 2 - EDGE / 2
    points = [(0.0, 0.0)] + [(delay + index * STEP + moment, level)
                             for index in range(clocks + 1) for moment, level in period]
    pairs = " ".join(f"{moment * 1e12:.0f}p {level:g}" for moment, level in points)
    return f"VCLK CLK 0 PWL({pairs})"


def sequencer_deck(title, corner, netlist, start, clocks, saved, flat):
    # The run steps as the benches do, with their tighter truncation tolerance,
    # without which the trapezoidal rule rings on the flip-flops' nodes at such steps.
    vdd = corner.vdd
    outputs = " ".join(f"Q{stage}" for stage in range(1, logic.STAGES + 1))
    return "\n".join([
        f"* {title}", *header(corner, netlist),
        f"XSEQ CLK RST_N {outputs} VDDD 0 stepsine_sequencer",
        f"VDDD VDDD 0 {vdd:g}", f"VRST RST_N 0 {vdd:g}", clock_source(vdd, clocks),
        ".ic " + " ".join(held(start, vdd, flat)), ".options trtol=1",
        ".control", "set num_threads=1", "set filetype=binary", "save " + " ".join(saved),
        f"tran 15n {(clocks + 0.5) * STEP:.6g}", "write sequencer.raw", ".endc", ".end", ""])


@dataclass
class Recovery:
    start: int
    first: int
    sampled: list
    expected: list

    @property
    def departure(self):
        """The first clock after which the run's word differs from the model's, 0 for the start, None if none."""
        if self.first != self.start:
            return 0
        return next((index + 1 for index, (word, model) in enumerate(zip(self.sampled, self.expected))
                     if word != model), None)

    @property
    def clocks(self):
        """Clocks until the legal cycle as run, 0 for a legal start, or None where the run leaves the model."""
        if self.departure is not None:
            return None
        words = [self.start] + self.sampled
        return next(index for index, word in enumerate(words) if word in logic.legal_words())


def recovery(corner, netlist, start, folder, flat=False):
    """The counter from start, sampled a quarter step before each rising edge, and the model's words."""
    expected = returning(start)
    saved = [f"v(q{stage})" for stage in range(1, logic.STAGES + 1)]
    deck = sequencer_deck(f"sequencer from the word {start:#06x}", corner, netlist, start, len(expected), saved, flat)
    vectors = spice.read(spice.run(deck, folder, "sequencer"))
    sampled = [counter_word(vectors, corner.vdd, (index + 1.25) * STEP) for index in range(len(expected))]
    return Recovery(start, counter_word(vectors, corner.vdd, STEP / 4), sampled, expected)


# ---------------------------------------------------------------- edges

def crossings(time, values, level, rising):
    """Every time at which values cross level in the given sense, by linear interpolation."""
    above = values > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising))
    return time[edges] + (level - values[edges]) * (time[edges + 1] - time[edges]) / (
        values[edges + 1] - values[edges])


def clock_edge(index):
    """Middle of the rising clock edge number index, the first being 1."""
    return STEP / 2 + (index - 1) * STEP


def clock_to_output(corner, netlist, folder, flat=False):
    """Delay from each rising CLK to the stage that it turns, over one period from the all-off word.

    Returns {stage: (rising, falling)} in seconds: edge m turns stage m
    on and edge 16 + m turns it off.
    """
    stages = logic.STAGES
    saved = ["v(clk)"] + [f"v(q{stage})" for stage in range(1, stages + 1)]
    deck = sequencer_deck("clock to output over one period", corner, netlist, 0, 2 * stages, saved, flat)
    vectors = spice.read(spice.run(deck, folder, "sequencer"))
    time, level = vectors["time"], corner.vdd / 2
    clock = crossings(time, vectors["v(clk)"], level, True)
    delays = {}
    for stage in range(1, stages + 1):
        q = vectors[f"v(q{stage})"]
        found = []
        for edge, rising in ((stage, True), (stages + stage, False)):
            start = clock[np.argmin(abs(clock - clock_edge(edge)))]
            after = crossings(time, q, level, rising)
            after = after[(after > start) & (after < start + STEP)]
            if after.size != 1:
                raise CounterError(f"Q{stage} crosses {after.size} times after clock edge {edge}, not once")
            found.append(after[0] - start)
        delays[stage] = tuple(found)
    return delays


def clock_skew(corner, netlist, extracted, folder, edges=(2, 3)):
    """Crossing time of CK and CKN at each stage's gates after rising clock edges, from the RC clock wiring.

    Returns {net: {stage: seconds after the CLK crossing}}, each the mean
    over the stage's gate nodes and over the edges.
    """
    clock_netlist = clock_only(extracted, folder)
    gates = clock_gates(clock_netlist)
    merged = with_extracted(netlist, clock_netlist, "stepsine_sequencer", folder)
    saved = ["v(clk)"] + sorted({f"v(xseq.{node})" for net in gates.values() for nodes in net.values()
                                 for node in nodes})
    deck = sequencer_deck("clock at each stage", corner, merged, 0, max(edges) + 1, saved, True)
    vectors = spice.read(spice.run(deck, Path(folder) / "run", "sequencer"))
    time, level = vectors["time"], corner.vdd / 2
    clock = crossings(time, vectors["v(clk)"], level, True)
    starts = [clock[np.argmin(abs(clock - clock_edge(edge)))] for edge in edges]
    found = {}
    for net, stages in gates.items():
        rising = net == "ck"
        found[net] = {}
        for stage, nodes in stages.items():
            delays = []
            for node in nodes:
                moments = crossings(time, vectors[f"v(xseq.{node.lower()})"], level, rising)
                for start in starts:
                    after = moments[(moments > start) & (moments < start + STEP / 2)]
                    if not after.size:
                        raise CounterError(f"{node} of stage {stage} does not cross after the clock at {start:g} s")
                    delays.append(after[0] - start)
            found[net][stage] = float(np.mean(delays))
    return found


# ---------------------------------------------------------------- long runs

def results(pool, function, jobs):
    """Results of pool jobs, which hand a failure back as text since a SimulationError does not pickle."""
    for result, error in pool.map(function, jobs):
        if error:
            raise CounterError(error)
        yield result


def start_run(job):
    name, word, corner, netlist, folder = job
    began = time.monotonic()
    try:
        result = recovery(corner, netlist, word, folder, flat=True)
    except (CounterError, spice.SimulationError) as error:
        result = str(error).splitlines()[0] + " " + " ".join(
            line.strip() for line in str(error).splitlines() if "Timestep too small" in line)
    return name, word, corner.name, result, time.monotonic() - began


def run_starts(arguments):
    corners = spec.read(arguments.spec).corners
    folder = Path(arguments.runs)
    netlist = with_extracted(arguments.netlist, arguments.extracted, "stepsine_sequencer", folder)
    jobs = [(name, word, corners[corner], netlist, folder / f"{name}_{corner}")
            for name, word in STARTS.items() for corner in ("tt", "ss", "ff")]
    failed = 0
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for name, word, corner, result, seconds in pool.map(start_run, jobs):
            if isinstance(result, str):
                failed += 1
                print(f"{name} {word:#06x} at {corner}: aborted, {result} ({seconds:.0f} s)", flush=True)
            elif result.clocks is None:
                failed += 1
                clock = result.departure
                found = result.first if clock == 0 else result.sampled[clock - 1]
                model = result.start if clock == 0 else result.expected[clock - 1]
                print(f"{name} {word:#06x} at {corner}: leaves the model after clock {clock} with {found:04x} for "
                      f"{model:04x}; words {' '.join(f'{value:04x}' for value in result.sampled)} ({seconds:.0f} s)",
                      flush=True)
            else:
                print(f"{name} {word:#06x} at {corner}: legal after {result.clocks} clocks as the model, "
                      f"{len(result.sampled)} clocks run ({seconds:.0f} s)", flush=True)
    return 1 if failed else 0


def clock_job(job):
    kind, corner, paths, folder = job
    began = time.monotonic()
    try:
        if kind == "skew":
            found = clock_skew(corner, paths[0], paths[1], folder)
        else:
            found = clock_to_output(corner, paths[0], folder, paths[1])
    except (CounterError, spice.SimulationError) as error:
        return None, str(error)
    return (kind, found, time.monotonic() - began), None


def run_clock(arguments):
    corner = spec.read(arguments.spec).corners[arguments.corner]
    folder = Path(arguments.runs)
    extracted = with_extracted(arguments.netlist, arguments.extracted, "stepsine_sequencer", folder / "extracted")
    jobs = [("skew", corner, (arguments.netlist, arguments.rc), folder / "skew"),
            ("schematic", corner, (arguments.netlist, False), folder / "schematic"),
            ("extracted", corner, (extracted, True), folder / "extracted" / "run")]
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for kind, found, seconds in results(pool, clock_job, jobs):
            if kind == "skew":
                for net, stages in found.items():
                    values = np.array(list(stages.values())) * 1e12
                    print(f"{net.upper()} at the stages' gates, {corner.name}: {values.min():.2f} to "
                          f"{values.max():.2f} ps after CLK, skew {values.max() - values.min():.2f} ps "
                          f"({seconds:.0f} s)")
                continue
            rising = np.array([delay[0] for delay in found.values()]) * 1e12
            falling = np.array([delay[1] for delay in found.values()]) * 1e12
            print(f"CLK to Q on the {kind} sequencer, {corner.name}: rising {rising.min():.1f} to "
                  f"{rising.max():.1f} ps, falling {falling.min():.1f} to {falling.max():.1f} ps, rising less "
                  f"falling {np.mean(rising) - np.mean(falling):.1f} ps on average ({seconds:.0f} s)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisdrive.schematic.counter",
                                     description="Runs the sequencer's transistors against its word model.")
    parser.add_argument("--spec", default="designs/stepsine.toml", help="generator specification with its corners")
    parser.add_argument("--netlist", default="build/spice/stepsine.spice", help="netlist of the generator")
    parser.add_argument("--extracted", default="build/extracted/stepsine_sequencer.spice",
                        help="extracted sequencer, with wiring capacitance")
    parser.add_argument("--runs", default="build/runs/sequencer", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs, one thread each")
    stages = parser.add_subparsers(dest="stage", required=True)
    stages.add_parser("starts", help="the long starts at tt, ss and ff on the extracted sequencer")
    clock = stages.add_parser("clock", help="clock skew and clock to output at one corner")
    clock.add_argument("--rc", default="build/extracted/rc/stepsine_sequencer.spice",
                       help="sequencer extracted with wire resistance")
    clock.add_argument("--corner", default="ss")
    arguments = parser.parse_args(argv)
    # ngspice runs in each run's own folder, so every path it reads is made absolute
    for name in ("netlist", "extracted", "runs", "rc"):
        if hasattr(arguments, name):
            setattr(arguments, name, Path(getattr(arguments, name)).resolve())
    try:
        return run_starts(arguments) if arguments.stage == "starts" else run_clock(arguments)
    except (CounterError, spice.SimulationError) as error:
        print(f"counter: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

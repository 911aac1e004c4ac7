# ----------------------------------------------------------------------
# test_schematic.py  Generator schematic: counts, sequencer logic, drivers
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, DESIGNS
from eisdrive import cli, spice
from eisdrive.schematic import counter, logic
from eisdrive.sizing import record as sizing_record, spec
from eisdrive.record import RecordError
from eisdrive.spice import statements

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "spice" / "stepsine.spice"
RECORD = ROOT / "build" / "sizing" / "stepsine.toml"
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}
STEP = counter.STEP
SLOWEST = counter.STARTS["slowest"]


# ---------------------------------------------------------------- netlist

def subcircuits(path):
    """{name: (ports, element lines)} of a SPICE file, continuation lines joined."""
    assert Path(path).is_file(), f"no netlist at {path}; the build writes it (make spice)"
    lines = statements(Path(path).read_text())
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def model_of(words):
    plain = [word for word in words if "=" not in word]
    return plain[-1]


def flat_count(found, name):
    count = 0
    for words in found[name][1]:
        model = model_of(words)
        if model in KIT_MODELS:
            count += 1
        else:
            assert model in found, f"{words[0]} in {name} uses {model}, which the netlist does not define"
            count += flat_count(found, model)
    return count


def test_netlist_has_the_recorded_device_count():
    found = subcircuits(NETLIST)
    _, _, _, data = sizing_record.read(RECORD)
    assert flat_count(found, "stepsine") == data["devices"]["total"]
    assert found["stepsine"][0] == ["VDD", "VDDD", "VSS", "IREF", "CLK", "RST_N", "OUT"]


def test_every_unit_is_its_own_instance():
    found = subcircuits(NETLIST)
    _, _, _, data = sizing_record.read(RECORD)
    units = [words for words in found["stepsine_core"][1] if model_of(words) == "stepsine_unit"]
    assert len(units) == data["counts"]["units"] + data["floorplan"]["dummy_units"]
    for name, (_, elements) in found.items():
        if name not in KIT_MODELS:
            for words in elements:
                if model_of(words) in found:
                    assert not any(word.startswith("m=") for word in words), f"m= on {words[0]} in {name}"


@pytest.mark.parametrize("name, field, words", [
    ("absent.toml", None, "file not found"),
    ("record_unknown_field.toml", "unit.finger", "unknown key"),
])
def test_bad_record_is_refused(name, field, words, tmp_path, capsys):
    if name == "record_unknown_field.toml":
        text = (ROOT / "views" / "sizing" / "stepsine.toml").read_text()
        (tmp_path / name).write_text(text.replace("[unit]\n", "[unit]\nfinger = 1\n"))
    record = tmp_path / name
    with pytest.raises(RecordError) as caught:
        sizing_record.read(record)
    assert caught.value.field == field and words in caught.value.message
    out = tmp_path / "views"
    assert cli.main(["schematic", str(DESIGNS / "stepsine.toml"), "--record", str(record), "--out", str(out)]) == 2
    assert name in capsys.readouterr().err
    assert not out.exists()


# ---------------------------------------------------------------- counter logic

def legal_cycle():
    word, words = 0, []
    for _ in range(32):
        words.append(word)
        word = logic.step(word)
    return words, word


def test_legal_cycle_is_the_johnson_sequence():
    words, back = legal_cycle()
    assert back == 0 and len(set(words)) == 32 and words == logic.legal_words()
    # step j turns on branches 1..j, then turns them off in the same order
    for j, word in enumerate(words):
        on = {stage for stage in range(1, 17) if word >> (stage - 1) & 1}
        expected = set(range(1, j + 1)) if j <= 16 else set(range(j - 15, 17))
        assert on == expected, j


def test_every_start_returns_to_the_cycle():
    assert logic.check_correction() == logic.WORST
    assert logic.slowest() == SLOWEST


def test_exhaustive_check_follows_the_word_model():
    following = logic.step(np.arange(1 << 16, dtype=np.int64))
    assert all(int(following[word]) == logic.step(word) for word in range(1 << 16))


def test_slow_start_returns_by_hand():
    # 0x0F0F, as after a supply ramp with RST_N high, shifts plainly until its
    # fourteenth word holds Q6 high with Q8 and Q2 low, and the gate clears
    # stage 7 on four clocks
    word, clocks, corrections = 0x0F0F, 0, []
    while word not in logic.legal_words():
        if logic.step(word) != logic.shift(word):
            corrections.append(clocks)
        word, clocks = logic.step(word), clocks + 1
    assert (word, clocks, corrections) == (0xC000, 18, [14, 15, 16, 17])


def test_plain_johnson_counter_is_refused():
    with pytest.raises(logic.CorrectionError) as caught:
        logic.check_correction(lambda word: logic.bit(word, 6))
    assert "leaves start word 0x0002 outside the legal cycle" in str(caught.value)


def test_gate_that_breaks_the_legal_cycle_is_refused():
    # without the Q2 and Q5 term the filling word 0x003f loses its stage 7
    with pytest.raises(logic.CorrectionError) as caught:
        logic.check_correction(lambda word: logic.bit(word, 6) & logic.bit(word, 8))
    assert "legal word 0x003f to 0x003e" in str(caught.value) or "legal word 0x003f" in str(caught.value)


@pytest.mark.parametrize("gated", [1, 17])
def test_gated_stage_outside_the_counter_is_refused(gated):
    with pytest.raises(logic.CorrectionError) as caught:
        logic.check_correction(gated=gated)
    assert "within stages 2 to 16" in str(caught.value)


@pytest.mark.parametrize("word, expected", [
    (0x0000, 0), (0xFFFF, 1), (0x003F, 1), (0x0020, 0), (0x00A0, 1), (0x0032, 1), (0x0022, 0), (0x0030, 0),
    (0xFF20, 0), (0x0012, 0),
])
def test_correction_model_by_hand(word, expected):
    # stage k is bit k - 1: Q6 is 0x0020, Q8 0x0080, Q2 0x0002 and Q5 0x0010
    assert logic.corrected(word) == expected


# ---------------------------------------------------------------- transistor level

def header(corner, netlist=NETLIST):
    return counter.header(corner, netlist)


def with_extracted(folder, cell="stepsine_dff"):
    """The top netlist with a cell's extracted netlist in place of its schematic."""
    return counter.with_extracted(NETLIST, ROOT / "build" / "extracted" / f"{cell}.spice", cell, folder)


counter_word = counter.counter_word
returning = counter.returning


# every pattern of the four inputs, each followed by its complement, so that
# every pull-up and pull-down path of the gate switches
PATTERNS = [word for pattern in range(16) for word in (pattern, pattern ^ 15)]


def input_word(pattern):
    """The counter word whose stages Q2, Q5, Q6 and Q8 hold the bits of pattern."""
    return sum(((pattern >> index) & 1) << (stage - 1) for index, stage in enumerate(logic.INPUTS))


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_correction_transistors_match_the_model(name, tmp_path):
    corner = spec.read(DESIGNS / "stepsine.toml").corners[name]
    vdd, slot = corner.vdd, 10e-9
    sources = []
    for index, stage in enumerate(logic.INPUTS):
        points = []
        for position, pattern in enumerate(PATTERNS):
            level = (pattern >> index) & 1
            points += [f"{position * slot + 0.1e-9:.4g} {level * vdd:g}", f"{(position + 1) * slot:.4g} {level * vdd:g}"]
        sources.append(f"VQ{stage} Q{stage} 0 PWL({' '.join(points)})")
    ports = " ".join(f"Q{stage}" for stage in logic.INPUTS)
    deck = "\n".join([f"* correction gate against its model, corner {name}", *header(corner),
                      f"XCOR {ports} D VDDD 0 stepsine_correction", f"VDDD VDDD 0 {vdd:g}", *sources,
                      ".control", "set num_threads=1", "set filetype=binary", "save v(d)",
                      f"tran 0.5n {len(PATTERNS) * slot:.4g}", "write correction.raw", ".endc", ".end", ""])
    vectors = spice.read(spice.run(deck, tmp_path, "correction"))
    for position, pattern in enumerate(PATTERNS):
        level = np.interp((position + 0.9) * slot, vectors["time"], vectors["v(d)"])
        expected = logic.corrected(input_word(pattern))
        assert (level > vdd / 2) == bool(expected), f"inputs {pattern:04b}: D at {level:.3f} V"
        assert min(level, vdd - level) < 0.1 * vdd, f"inputs {pattern:04b}: D at {level:.3f} V is no logic level"


def test_input_word_by_hand():
    assert input_word(0b0001) == 0x0002 and input_word(0b1000) == 0x0080 and input_word(0b0110) == 0x0030


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_sequencer_recovers_from_an_illegal_word(name, tmp_path):
    recovers(name, tmp_path, NETLIST, 0x1FE1)


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_sequencer_with_the_extracted_flipflop_recovers(name, tmp_path):
    recovers(name, tmp_path, with_extracted(tmp_path / "netlist"), 0x1FE1)


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_extracted_sequencer_recovers(name, tmp_path):
    recovers(name, tmp_path, with_extracted(tmp_path / "netlist", "stepsine_sequencer"), 0x1FE1, flat=True)


# From 0xC000 stage 16 falls on the second clock, and stage 1 must take the
# QB16 it held before that edge, giving 0x0000.
@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_sequencer_wraps_through_the_last_stage(name, tmp_path):
    recovers(name, tmp_path, NETLIST, 0xC000)


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_extracted_sequencer_wraps_through_the_last_stage(name, tmp_path):
    recovers(name, tmp_path, with_extracted(tmp_path / "netlist", "stepsine_sequencer"), 0xC000, flat=True)


# ---------------------------------------------------------------- sequencer runs

def test_clock_only_keeps_the_clock_resistors_and_joins_the_rest(tmp_path):
    kept = statements(counter.clock_only(CASES / "sequencer" / "rc.spice", tmp_path).read_text())
    assert [line.split()[0] for line in kept if line[0] == "R"] == ["Rw0", "Rw1"]
    devices = {line.split()[0]: line.split()[1:6] for line in kept if line[0] == "X"}
    assert devices == {"X0": ["xff1_master", "ck__a_2t0", "d1", "VDDD", "sg13_lv_pmos"],
                       "X1": ["xff1_master", "ck__a_2t1", "VSS", "VSS", "sg13_lv_nmos"]}
    # the capacitor between two pieces of VSS is gone with the resistor between them
    assert [line for line in kept if line[0] == "C"] == ["Cw0 ck__a_2n0 VSS 1e-15", "Cw2 xff1_master ck__a_2t1 3e-17"]


@pytest.mark.parametrize("change, words", [
    (("Rw4 xff1_master__a_1t0 xff1_master__a_1t1 5.0", "Rw4 xff1_master__a_1t0 VSS 5.0"),
     "Rw4 joins the nets xff1_master and VSS"),
    (("Rw4 xff1_master__a_1t0 xff1_master__a_1t1 5.0", "Rw4 xff1_master__a_1t0"), "is not a resistor line"),
    (("Rw0 ck__a_2t0 ck__a_2n0 12.5\nRw1 ck__a_2n0 ck__a_2t1 30.0\n", ""), "no resistors on ck or ckn"),
])
def test_clock_only_refuses_a_netlist_it_cannot_read(change, words, tmp_path):
    text = (CASES / "sequencer" / "rc.spice").read_text()
    assert change[0] in text
    path = tmp_path / "rc.spice"
    path.write_text(text.replace(*change))
    with pytest.raises(counter.CounterError, match=words):
        counter.clock_only(path, tmp_path / "out")


def test_clock_only_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(counter.CounterError, match="no extracted netlist"):
        counter.clock_only(tmp_path / "absent.spice", tmp_path)


def gate_lines(skip=None):
    lines = [".subckt stepsine_sequencer CLK Q1 VDDD VSS"]
    for stage in range(1, 17):
        for net in ("ck", "ckn"):
            if (stage, net) != skip:
                lines.append(f"X{stage}{net} xff{stage}_master {net}__a_{stage}t0 q{stage - 1} VDDD sg13_lv_pmos w=1u")
    return "\n".join(lines + [".ends", ""])


def test_clock_gates_are_found_for_every_stage(tmp_path):
    path = tmp_path / "gates.spice"
    path.write_text(gate_lines())
    found = counter.clock_gates(path)
    assert found["ck"][5] == ["ck__a_5t0"] and found["ckn"][16] == ["ckn__a_16t0"]


def test_stage_without_its_clock_gate_is_refused(tmp_path):
    path = tmp_path / "gates.spice"
    path.write_text(gate_lines(skip=(5, "ckn")))
    with pytest.raises(counter.CounterError, match="the ckn gates of stages"):
        counter.clock_gates(path)


@pytest.mark.parametrize("clocks", [3, 12])
def test_sequencer_clock_is_the_pulse_with_breakpoints_after_each_edge(clocks, tmp_path):
    deck = "\n".join(["* sequencer clock", counter.clock_source(1.2, clocks), "RCLK CLK 0 1k", ".control",
                      "set num_threads=1", "set filetype=binary", f"tran 15n {(clocks + 0.25) * STEP:.6g}",
                      "write clock.raw", ".endc", ".end", ""])
    vectors = spice.read(spice.run(deck, tmp_path, "clock"))
    time, clock = vectors["time"], vectors["v(clk)"]
    rising = counter.crossings(time, clock, 0.6, True)
    assert list(rising) == pytest.approx([counter.clock_edge(index) for index in range(1, clocks + 1)], abs=1e-13)
    falling = counter.crossings(time, clock, 0.6, False)
    assert list(falling) == pytest.approx([counter.clock_edge(index) + STEP / 2 for index in range(1, clocks + 1)],
                                          abs=1e-13)
    for middle in np.concatenate([rising, falling]):
        for offset in counter.VERTICES:
            assert np.min(np.abs(time - (middle + offset))) < 1e-15, (middle, offset)


def test_crossings_and_clock_edges_by_hand():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    ramp = np.array([0.0, 1.2, 1.2, 0.0, 1.2, 1.2])
    assert list(counter.crossings(time, ramp, 0.6, True)) == pytest.approx([0.5, 3.5])
    assert list(counter.crossings(time, ramp, 0.3, False)) == pytest.approx([2.75])
    assert counter.clock_edge(1) == pytest.approx(STEP / 2)
    assert counter.clock_edge(3) - counter.clock_edge(2) == pytest.approx(STEP)


def test_recovery_counts_the_clocks_only_as_the_model_does():
    words = returning(0x1FE1)
    assert counter.Recovery(0x1FE1, 0x1FE1, words, words).clocks == len(words) - 1
    assert counter.Recovery(0xFFFF, 0xFFFF, returning(0xFFFF), returning(0xFFFF)).clocks == 0
    wrong_start = counter.Recovery(0x1FE1, 0x1FE0, words, words)
    assert (wrong_start.clocks, wrong_start.departure) == (None, 0)
    wrong_last = counter.Recovery(0x1FE1, 0x1FE1, words[:-1] + [0], words)
    assert (wrong_last.clocks, wrong_last.departure) == (None, len(words))


def test_missing_extraction_is_refused(tmp_path):
    with pytest.raises(counter.CounterError, match="make extracted writes it"):
        counter.with_extracted(NETLIST, tmp_path / "absent.spice", "stepsine_sequencer", tmp_path)


def test_returning_by_hand():
    assert returning(0x0000) == [0x0001, 0x0003]
    assert len(returning(SLOWEST)) == logic.WORST + 1
    words = [0x1FE1] + returning(0x1FE1)
    corrections = [clock for clock, word in enumerate(words) if logic.step(word) != logic.shift(word)]
    assert len(words) == 11 and corrections == [5, 6, 7, 8]


def recovers(name, tmp_path, netlist, start, flat=False):
    corner = spec.read(DESIGNS / "stepsine.toml").corners[name]
    run = counter.recovery(corner, netlist, start, tmp_path / "run", flat)
    assert run.first == start
    assert run.sampled == run.expected, [f"{value:04x}" for value in run.sampled]
    assert run.sampled[-2] in logic.legal_words() and run.sampled[-1] == logic.shift(run.sampled[-2])


@pytest.mark.parametrize("name", ["ss", "ff"])
@pytest.mark.parametrize("offset", [-0.5e-9, 0.0, 0.5e-9])
def test_reset_release_near_a_clock_edge_leaves_a_legal_word(name, offset, tmp_path):
    # while RST_N is low only stage 1 sees a one (QB16), so a release that races the
    # first edge leaves 0x0000 or 0x0001, and the counter then follows the model
    corner = spec.read(DESIGNS / "stepsine.toml").corners[name]
    vdd, edge, clocks = corner.vdd, 1.5 * STEP, 4
    release = edge + offset
    outputs = " ".join(f"Q{stage}" for stage in range(1, 17))
    deck = "\n".join([
        "* reset release near a clock edge", *header(corner),
        f"XSEQ CLK RST_N {outputs} VDDD 0 stepsine_sequencer", f"VDDD VDDD 0 {vdd:g}",
        f"VRST RST_N 0 PWL(0 0 {release - 50e-12:.6g} 0 {release + 50e-12:.6g} {vdd:g})",
        f"VCLK CLK 0 PULSE(0 {vdd:g} {STEP / 2 - 50e-12:.6g} 100p 100p {STEP / 2 - 100e-12:.6g} {STEP:.6g})",
        ".options trtol=1", ".control", "set num_threads=1", "set filetype=binary",
        "save " + " ".join(f"v(q{stage})" for stage in range(1, 17)),
        f"tran 15n {edge + (clocks + 0.5) * STEP:.6g}", "write release.raw", ".endc", ".end", ""])
    vectors = spice.read(spice.run(deck, tmp_path, "release"))

    first = counter_word(vectors, vdd, edge + STEP / 4)
    assert first in (0x0000, 0x0001), f"{first:04x} after the release at {offset * 1e9:+.1f} ns"
    expected, word = [], first
    for _ in range(clocks):
        word = logic.step(word)
        expected.append(word)
    assert [counter_word(vectors, vdd, edge + (index + 1.25) * STEP) for index in range(clocks)] == expected


def crossing(time, values, level, rising, after=0.0):
    """First time after `after` at which values cross level in the given sense, by linear interpolation."""
    above = values > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    assert edges.size, f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s"
    index = edges[0]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def test_crossing_by_hand():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    ramp = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    assert crossing(time, ramp, 0.6, True) == pytest.approx(1.5)
    assert crossing(time, ramp, 0.3, False) == pytest.approx(3.75)
    with pytest.raises(AssertionError):
        crossing(time, ramp, 0.6, True, after=2.0)


def clock_to_output(corner, netlist, folder):
    """Delays from CK to Q of one flip-flop, rising and falling, loaded as a stage of the sequencer.

    The flip-flop toggles, D on its own QB. The clock reaches CK through two
    inverters like the sequencer's buffers, and Q drives the next stage's D
    and a branch driver.
    """
    gates = sizing_record.gates(RECORD, sizing_record.read(RECORD)[3])
    vdd = corner.vdd

    def inverter(name, source, out):
        return [f"XP{name} {out} {source} VDDD VDDD sg13_lv_pmos w={gates.pmos_w}n l={gates.length}n",
                f"XN{name} {out} {source} 0 0 sg13_lv_nmos w={gates.nmos_w}n l={gates.length}n"]

    deck = "\n".join([
        "* clock to output of one flip-flop", *header(corner, netlist),
        *inverter("1", "CLK", "CKN"), *inverter("2", "CKN", "CK"), *inverter("3", "RN", "RST"),
        "XFF QB CK CKN RN RST Q QB VDDD 0 stepsine_dff",
        "XNEXT Q CK CKN RN RST QN QBN VDDD 0 stepsine_dff",
        "XDRV Q C NC VDDD 0 stepsine_driver",
        f"VDDD VDDD 0 {vdd:g}", f"VRN RN 0 PWL(0 0 5n 0 5.1n {vdd:g})",
        f"VCLK CLK 0 PULSE(0 {vdd:g} 20n 100p 100p 20n 40n)",
        ".options trtol=1", ".control", "set num_threads=1", "set filetype=binary", "save v(ck) v(q)",
        "tran 10p 80n", "write delay.raw", ".endc", ".end", ""])
    vectors = spice.read(spice.run(deck, folder, "delay"))
    time, ck, q = vectors["time"], vectors["v(ck)"], vectors["v(q)"]
    rise = crossing(time, q, vdd / 2, True, 15e-9) - crossing(time, ck, vdd / 2, True, 15e-9)
    fall_edge = crossing(time, ck, vdd / 2, True, 50e-9)
    return rise, crossing(time, q, vdd / 2, False, 50e-9) - fall_edge


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_extracted_flipflop_keeps_its_clock_to_output(name, tmp_path):
    corner = spec.read(DESIGNS / "stepsine.toml").corners[name]
    drawn = clock_to_output(corner, NETLIST, tmp_path / "schematic")
    extracted = clock_to_output(corner, with_extracted(tmp_path / "netlist"), tmp_path / "extracted")
    print(f"{name}: CK to Q rising {drawn[0] * 1e12:.1f} ps on the schematic, {extracted[0] * 1e12:.1f} ps "
          f"extracted; falling {drawn[1] * 1e12:.1f} and {extracted[1] * 1e12:.1f} ps")
    # The wiring loads every node, so each delay grows. A common delay leaves
    # the glitch row alone, but the difference between rising and falling Q
    # adds to the up-to-down step skew, where 0.25 ns moves the row by 1 fC.
    for schematic, layout in zip(drawn, extracted):
        assert 0 < schematic < layout
    assert abs((extracted[0] - extracted[1]) - (drawn[0] - drawn[1])) < 0.25e-9


def test_datasheet_gives_the_drawn_return_bound():
    text = (ROOT / "doc" / "schematic.rst").read_text()
    assert f"within {logic.WORST} clocks" in text


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_switch_gate_leads_the_dummy_at_turn_off(name, tmp_path):
    corner = spec.read(DESIGNS / "stepsine.toml").corners[name]
    vdd = corner.vdd
    deck = "\n".join([
        "* driver edges into a branch's switches", *header(corner),
        "XDRV IN C NC VDD 0 stepsine_driver", f"VDD VDD 0 {vdd:g}", f"VS S 0 {vdd - 0.02:g}",
        f"VIN IN 0 PULSE({vdd:g} 0 1n 100p 100p 20n 40n)",
        "XSA S C VDD VDD sg13_lv_pmos w=0.32u l=0.13u", "XSB S C VDD VDD sg13_lv_pmos w=0.32u l=0.13u",
        "XD S NC S VDD sg13_lv_pmos w=0.32u l=0.13u",
        ".control", "set num_threads=1", "set filetype=binary", "save v(c) v(nc)", "tran 1p 15n",
        "write driver.raw", ".endc", ".end", ""])
    vectors = spice.read(spice.run(deck, tmp_path, "driver"))
    time, c, nc = vectors["time"], vectors["v(c)"], vectors["v(nc)"]
    rise = time[np.argmax(c > vdd / 2)]
    fall = time[np.argmax(nc < vdd / 2)]
    assert 10e-12 < fall - rise < 300e-12, f"NC falls {(fall - rise) * 1e12:.0f} ps after C rises"

# ----------------------------------------------------------------------
# test_schematic.py  Generator schematic: counts, sequencer logic, drivers
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from conftest import DESIGNS, spice_lines
from eisdrive import cli, logic, sizing_record, spec, spice
from eisdrive.record import RecordError

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "spice" / "stepsine.spice"
RECORD = ROOT / "build" / "sizing" / "stepsine.toml"
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}
STEP = 312.5e-9


# ---------------------------------------------------------------- netlist

def subcircuits(path):
    """{name: (ports, element lines)} of a SPICE file, continuation lines joined."""
    assert Path(path).is_file(), f"no netlist at {path}; the build writes it (make spice)"
    lines = spice_lines(Path(path).read_text())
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
    word, clear, words = 0, False, []
    for _ in range(32):
        words.append(word)
        word, clear = logic.step(word, clear)
    return words, (word, clear)


def test_legal_cycle_is_the_johnson_sequence():
    words, back = legal_cycle()
    assert back == (0, False) and len(set(words)) == 32
    # step j turns on branches 1..j, then turns them off in the same order
    for j, word in enumerate(words):
        on = {stage for stage in range(1, 17) if word >> (stage - 1) & 1}
        expected = set(range(1, j + 1)) if j <= 16 else set(range(j - 15, 17))
        assert on == expected, j


def test_every_start_returns_to_the_cycle():
    legal = set(legal_cycle()[0])
    worst = 0
    for start in range(1 << 16):
        for clear in (False, True):
            word, held, clocks = start, clear, 0
            while held or word not in legal:
                word, held = logic.step(word, held)
                clocks += 1
                assert clocks <= 4, f"start {start:04x} does not return within 4 clocks"
            worst = max(worst, clocks)
    assert worst == 2


@pytest.mark.parametrize("word, expected", [
    (0x0000, False), (0xFFFF, False), (0x00FF, False), (0xFF00, False), (0x0001, False), (0x7FFF, False),
    (0x0F0F, True), (0x0002, True), (0xFFFD, True), (0x8001, True), (0x0110, True), (0x5555, True),
])
def test_detector_model_by_hand(word, expected):
    assert logic.illegal(word) == expected


# ---------------------------------------------------------------- transistor level

def header(corner):
    return [f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}", f".include {NETLIST}"]


WORDS = legal_cycle()[0] + [0x0F0F, 0x0002, 0xFFFD, 0x8001, 0x0110, 0x5555, 0x4000, 0x3FFE, 0x1248, 0xF00F]


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_detector_transistors_match_the_model(name, tmp_path):
    corner = spec.read(DESIGNS / "stepsine.toml").corners[name]
    vdd, slot = corner.vdd, 20e-9
    sources = []
    for stage in range(1, 17):
        for port, invert in ((f"Q{stage}", False), (f"QB{stage}", True)):
            points = []
            for index, word in enumerate(WORDS):
                level = ((word >> (stage - 1)) & 1) ^ invert
                points += [f"{index * slot + 0.1e-9:.4g} {level * vdd:g}", f"{(index + 1) * slot:.4g} {level * vdd:g}"]
            sources.append(f"V{port} {port} 0 PWL({' '.join(points)})")
    ports = " ".join(f"Q{stage}" for stage in range(1, 17)) + " " + " ".join(f"QB{stage}" for stage in range(1, 17))
    deck = "\n".join([f"* detector against its model, corner {name}", *header(corner),
                      f"XDET {ports} ILLEGAL VDDD 0 stepsine_detector", f"VDDD VDDD 0 {vdd:g}", *sources,
                      ".control", "set num_threads=1", "set filetype=binary", "save v(illegal)",
                      f"tran 0.1n {len(WORDS) * slot:.4g}", "write detector.raw", ".endc", ".end", ""])
    vectors = spice.read(spice.run(deck, tmp_path, "detector"))
    for index, word in enumerate(WORDS):
        level = np.interp((index + 0.9) * slot, vectors["time"], vectors["v(illegal)"])
        assert (level > vdd / 2) == logic.illegal(word), f"word {word:04x}: ILLEGAL at {level:.3f} V"
        assert min(level, vdd - level) < 0.1 * vdd, f"word {word:04x}: ILLEGAL at {level:.3f} V is no logic level"


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_sequencer_recovers_from_an_illegal_word(name, tmp_path):
    # the counter comes up in 0x0F0F, as after a supply ramp with RST_N high; the run
    # steps as the benches do, with their tighter truncation tolerance, without which
    # the trapezoidal rule rings on the flip-flops' nodes at such steps
    corner = spec.read(DESIGNS / "stepsine.toml").corners[name]
    vdd, start = corner.vdd, 0x0F0F
    # with the clock low each slave holds its stage and each master follows its input
    conditions = []

    def stage_nodes(instance, held, following):
        # only nodes inside the flip-flop; its ports carry the sequencer's net names
        for node, level in (("m1", following), ("m2", 1 - following), ("m3", following), ("s1", 1 - held)):
            conditions.append(f"v(xseq.{instance}.{node})={level * vdd:g}")

    for stage in range(1, 17):
        bit = (start >> (stage - 1)) & 1
        source = 1 - (start >> 15) & 1 if stage == 1 else (start >> (stage - 2)) & 1
        stage_nodes(f"xff{stage}", bit, source)
    stage_nodes("xclear", 0, int(logic.illegal(start)))
    clocks = 6
    outputs = " ".join(f"Q{stage}" for stage in range(1, 17))
    deck = "\n".join([
        "* sequencer from an illegal word", *header(corner),
        f"XSEQ CLK RST_N {outputs} VDDD 0 stepsine_sequencer",
        f"VDDD VDDD 0 {vdd:g}", f"VRST RST_N 0 {vdd:g}",
        f"VCLK CLK 0 PULSE(0 {vdd:g} {STEP / 2:.6g} 100p 100p {STEP / 2 - 100e-12:.6g} {STEP:.6g})",
        ".ic " + " ".join(conditions), ".options trtol=1",
        ".control", "set num_threads=1", "set filetype=binary",
        "save " + " ".join(f"v(q{stage})" for stage in range(1, 17)),
        f"tran 15n {(clocks + 0.5) * STEP:.6g}", "write sequencer.raw", ".endc", ".end", ""])
    vectors = spice.read(spice.run(deck, tmp_path, "sequencer"))

    def word_at(time):
        bits = [np.interp(time, vectors["time"], vectors[f"v(q{stage})"]) > vdd / 2 for stage in range(1, 17)]
        return sum(int(bit) << index for index, bit in enumerate(bits))

    expected, word, clear = [], start, False
    for _ in range(clocks):
        word, clear = logic.step(word, clear)
        expected.append(word)
    # sample each step a quarter step before the next rising edge
    sampled = [word_at((index + 1.25) * STEP) for index in range(clocks)]
    assert word_at(STEP / 4) == start
    assert sampled == expected, [f"{value:04x}" for value in sampled]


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

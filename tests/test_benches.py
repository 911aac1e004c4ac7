# ----------------------------------------------------------------------
# test_benches.py  The tran benches' clock: waveform and breakpoints
# ----------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from eisdrive import spice
from eisdrive.spice import statements

ROOT = Path(__file__).parent.parent
VDD = 1.2
STEP = 312.5e-9
EDGE = 100e-12
VERTICES = np.arange(1, 9) * 0.2e-9
PERIODS = 100

# bench: time at which the first rising edge starts
BENCHES = {"tran.sp": STEP / 2 - 50e-12, "tran3.sp": STEP / 2 - 50e-12, "period.sp": STEP / 2 - 50e-12}


def clock_deck(bench):
    """The bench's .param lines and clock source into a resistor, for PERIODS clock periods."""
    lines = statements((ROOT / "benches" / bench).read_text())
    params = [line for line in lines if line.lower().startswith(".param")]
    clocks = [line for line in lines if line.startswith("VCLK")]
    assert len(clocks) == 1, f"benches/{bench}: expected one VCLK source, found {len(clocks)}"
    return "\n".join([f"* clock of {bench}", f".param vdd={VDD}", *params, clocks[0], "RCLK CLK 0 1k",
                      ".control", "set num_threads=1", "set filetype=binary",
                      f"tran 15n {PERIODS * STEP:.6g}", "write clock.raw", ".endc", ".end", ""])


def ideal(time, start):
    """The pulse clock: 100 ps edges, high for half a step, from start."""
    phase = np.mod(time - start, STEP)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - STEP / 2) / EDGE, 0, 1)
    value = VDD * (rising - falling)
    return np.where(time < start, 0.0, value)


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_clock_is_the_pulse_with_breakpoints_after_each_edge(bench, tmp_path):
    vectors = spice.read(spice.run(clock_deck(bench), tmp_path / bench, "clock"))
    time, clock = vectors["time"], vectors["v(clk)"]
    start = BENCHES[bench]
    assert np.max(np.abs(clock - ideal(time, start))) < 1e-9
    for number in range(2 * PERIODS - 1):
        middle = start + EDGE / 2 + number * STEP / 2
        for offset in VERTICES:
            assert np.min(np.abs(time - (middle + offset))) < 1e-15, (bench, number, offset)


def test_a_plain_pulse_fails_the_breakpoint_check(tmp_path):
    deck = clock_deck("tran.sp")
    deck = re.sub(r"VCLK .*", "VCLK CLK 0 PULSE(0 {vdd} {first - 50p} 100p 100p {step / 2 - 100p} {step})", deck)
    vectors = spice.read(spice.run(deck, tmp_path / "pulse", "clock"))
    time = vectors["time"]
    middle = BENCHES["tran.sp"] + EDGE / 2 + STEP
    assert np.max(np.abs(vectors["v(clk)"] - ideal(time, BENCHES["tran.sp"]))) < 1e-9
    assert min(np.min(np.abs(time - (middle + offset))) for offset in VERTICES[3:]) > 1e-15

# ----------------------------------------------------------------------
# test_benches.py  The tran benches' clock: waveform and breakpoints
# ----------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from conftest import DESIGNS
from eisdrive import spice
from eisdrive.measurement import bench as row_bench, measure
from eisdrive.sizing import spec
from eisdrive.spice import statements

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "spice" / "stepsine.spice"
CASES = Path(__file__).parent / "cases"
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


# ---------------------------------------------------------------- psrr

def psrr_run(deck, folder, name, raws):
    """A bench deck at tt on the built netlist, with the corner libraries as signoff gives them."""
    corner = spec.read(DESIGNS / "stepsine.toml").corners["tt"]
    assert NETLIST.is_file(), f"no netlist at {NETLIST}; the build writes it (make spice)"
    lines = deck.read_text().splitlines()
    header = [lines[0], f".lib cornerMOSlv.lib mos_{corner.process}", f".lib cornerCAP.lib cap_{corner.cap}",
              f".lib cornerRES.lib res_{corner.cap}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              f".include {NETLIST}"]
    spice.run("\n".join(header + lines[1:]) + "\n", folder, name, raws)
    return corner


def test_psrr_ac_point_agrees_with_a_ripple_transient(tmp_path):
    # the AC point of the bench against the 10 mV ripple transient that it
    # replaced, in the all-on state at tt (the larger state)
    psrr_run(ROOT / "benches" / "psrr.sp", tmp_path / "ac", "psrr", ["psrr_off.data", "psrr_on.data"])
    ac = row_bench.psrr(tmp_path / "ac")["gy_on_uav"]

    psrr_run(CASES / "psrr_ripple.sp", tmp_path / "ripple", "psrr_ripple", ["ripple.data"])
    columns = row_bench.read_columns(tmp_path / "ripple" / "ripple.data",
                                     ("time", "load", "v(vdd)") + tuple(f"v(xdut.q{k})" for k in range(1, 17)))
    time = columns["time"]
    assert all(np.min(columns[f"v(xdut.q{k})"]) > 0.6 for k in range(1, 17))
    ripple = measure.harmonics(time, columns["load"], 1e5, time[-1] - 1e-5, highest=1)[0] / 10e-3 * 1e6
    print(f"all-on at tt: {ac:.5g} uA/V by the AC point, {ripple:.5g} uA/V by the ripple transient")
    assert ac == pytest.approx(ripple, rel=0.01)

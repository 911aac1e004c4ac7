# ----------------------------------------------------------------------
# test_measure.py  Load-current figures against hand-built waveforms
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from eisdrive.measurement import measure

STEP = 312.5e-9
FREQUENCY = 1 / (32 * STEP)


def staircase(delay=5e-9, glitches=(), points=200001, levels=None):
    """A 32-step ramp of 1 uA steps, each step delayed, with exponential glitches added.

    glitches holds (transition, charge, time constant); the charge lands after
    the transition's clock edge.
    """
    time = np.linspace(-STEP, 32 * STEP, points)
    steps = np.floor((time - delay) / STEP) + 1
    values = np.where(time < delay, 0.0, steps) * 1e-6 if levels is None else levels(time)
    for transition, charge, constant in glitches:
        edge = transition * STEP + 10e-9
        inside = (time >= edge) & (time < edge + STEP - 10e-9)
        decay = np.exp(-np.clip(time - edge, 0.0, None) / constant)
        values = values + np.where(inside, charge / constant * decay, 0.0)
    return time, values


# ---------------------------------------------------------------- glitch

def test_glitch_by_hand():
    # a 10 fC exponential after edge 3; the 5 ns step delay is removed as latency
    time, values = staircase(glitches=[(3, 10e-15, 7e-9)])
    glitch, edge, latency = measure.glitch_fc(time, values, STEP, 0.0)
    assert glitch == pytest.approx(10.0, abs=0.1)
    assert latency == pytest.approx(5e-9, abs=0.05e-9)
    # against the bare edge every 1 uA step arrives 5 ns late, -5 fC, and edge 3 adds its +10 fC
    bare = measure.glitches(time, values, STEP, 0.0).bare
    assert bare[3] == pytest.approx(5e-15, abs=0.1e-15)
    assert bare[10] == pytest.approx(-5e-15, abs=0.1e-15)
    assert edge == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(3, 20), (20, 3)])
def test_largest_glitch_in_either_order(first, second):
    time, values = staircase(glitches=[(first, 12e-15, 7e-9), (second, 4e-15, 7e-9)])
    charges = measure.glitches(time, values, STEP, 0.0).charges
    assert np.argmax(np.abs(charges)) == first
    assert measure.glitch_fc(time, values, STEP, 0.0)[0] == pytest.approx(12.0, abs=0.15)


def test_negative_glitch_counts_by_magnitude():
    time, values = staircase(glitches=[(7, -9e-15, 5e-9), (12, 6e-15, 5e-9)])
    charges = measure.glitches(time, values, STEP, 0.0).charges
    assert charges[7] == pytest.approx(-9e-15, abs=0.15e-15)
    assert measure.glitch_fc(time, values, STEP, 0.0)[0] == pytest.approx(9.0, abs=0.15)


def test_latency_is_the_weighted_mean_delay():
    # three of 32 equal steps late by 20 ns, the rest by 2 ns: equal weights
    # give (3 * 20 + 29 * 2) / 32 = 3.6875 ns, where a median would say 2 ns
    def levels(time):
        edges = np.arange(32) * STEP
        delays = np.where(np.isin(np.arange(32), [4, 9, 15]), 20e-9, 2e-9)
        return np.array([np.sum(t >= edges + delays) for t in time]) * 1e-6

    time, values = staircase(points=40001, levels=levels)
    found = measure.glitches(time, values, STEP, 0.0)
    assert found.latency == pytest.approx(3.6875e-9, abs=0.02e-9)
    # a step 16.3 ns later than the ideal one is a 16.3 fC shortfall
    assert found.charges[9] == pytest.approx(-16.3125e-15, abs=0.3e-15)
    assert found.skew is None


# ---------------------------------------------------------------- spectrum

def test_amplitude_and_hd29_by_hand():
    # a sine of 20 uA with a third harmonic of 0.2 uA: -40 dBc
    time = np.linspace(0, 2 / FREQUENCY, 20001)
    values = 20e-6 * np.sin(2 * math.pi * FREQUENCY * time) + 0.2e-6 * np.sin(6 * math.pi * FREQUENCY * time)
    amplitude, hd = measure.amplitude_and_hd29(time, values, FREQUENCY, 0.5 / FREQUENCY)
    assert amplitude == pytest.approx(20e-6, rel=1e-3)
    assert hd == pytest.approx(-40.0, abs=0.05)


def test_images_do_not_count():
    # harmonic 31 is a staircase image and stays out of HD2..HD9
    time = np.linspace(0, 1 / FREQUENCY, 40001)
    values = np.sin(2 * math.pi * FREQUENCY * time) + 0.1 * np.sin(62 * math.pi * FREQUENCY * time)
    _, hd = measure.amplitude_and_hd29(time, values, FREQUENCY, 0.0)
    assert hd < -100


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("change, words", [
    (lambda t, v: (t[: len(t) // 2], v[: len(v) // 2]), "covers"),
    (lambda t, v: (t, np.where(np.arange(len(v)) == 50, np.nan, v)), "not finite"),
    (lambda t, v: (t[::-1], v), "backwards"),
    (lambda t, v: (t, v[:-1]), "equal one-dimensional"),
])
def test_bad_waveform_is_refused(change, words):
    time, values = staircase(points=4001)
    time, values = change(time, values)
    with pytest.raises(measure.MeasureError, match=words):
        measure.glitch_fc(time, values, STEP, 0.0)


def test_flat_waveform_has_no_transition():
    time = np.linspace(-STEP, 32 * STEP, 1001)
    with pytest.raises(measure.MeasureError, match="no transition"):
        measure.glitch_fc(time, np.full_like(time, 1e-6), STEP, 0.0)
    with pytest.raises(measure.MeasureError, match="no fundamental"):
        measure.amplitude_and_hd29(time, np.zeros_like(time), FREQUENCY, 0.0)


def test_harmonics_in_dbc_by_hand():
    # a square wave's third is a third of its fundamental; a zero harmonic sits at the floor
    square = [4 / np.pi, 0.0, 4 / (3 * np.pi)]
    values = measure.harmonics_dbc(square)
    assert values[0] == measure.FLOOR_DBC
    assert values[1] == pytest.approx(-9.542, abs=0.001)
    with pytest.raises(measure.MeasureError):
        measure.harmonics_dbc([0.0, 1.0])


# ---------------------------------------------------------------- source net

def source_net(off_step, on_step, drop=0.015, fall=0.25, constant=40e-9, vdd=1.08, start=-STEP):
    """A source net on until off_step, falling towards fall below its on level until on_step."""
    time = np.linspace(start, 32 * STEP, 66001)
    off, on = off_step * STEP, on_step * STEP
    falling = (time >= off) & (time < on)
    return time, vdd - drop - np.where(falling, fall * (1 - np.exp(-np.clip(time - off, 0, None) / constant)), 0.0)


@pytest.mark.parametrize("off_step", [0, 5])
def test_source_net_by_hand(off_step):
    time, values = source_net(off_step, off_step + 16)
    net = measure.source_net(time, values, 1.08, STEP, 0.0)
    assert net.drop == pytest.approx(0.015, abs=1e-6)
    assert net.fall == pytest.approx(0.25 * (1 - math.exp(-STEP / 40e-9)), abs=1e-5)


@pytest.mark.parametrize("off_step, on_step, start, words", [(40, 48, -STEP, "always within"),
                                                             (-1, 40, -STEP, "never within"),
                                                             (-1, 10, -STEP, "never off"),
                                                             (5, 21, 0.0, "covers")])
def test_source_net_without_a_turn_off_is_refused(off_step, on_step, start, words):
    time, values = source_net(off_step, on_step, start=start)
    with pytest.raises(measure.MeasureError, match=words):
        measure.source_net(time, values, 1.08, STEP, 0.0)

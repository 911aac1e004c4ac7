# ----------------------------------------------------------------------
# measure.py  Figures of the load current waveform
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

HIGHEST = 9
# Harmonics below this are recorded at it, so that a zero harmonic stays a number
FLOOR_DBC = -200.0


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _check(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError(f"time and values must be equal one-dimensional arrays, got {time.shape} and "
                           f"{values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"the waveform covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    return time, values


def window(time, values, start, stop):
    """The samples inside [start, stop], with the ends interpolated."""
    time, values = _check(time, values, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, values)


def harmonics(time, values, frequency, start, highest=HIGHEST):
    """Peak amplitudes of harmonics 1..highest over exactly one period from start.

    Each coefficient is the exact integral of the piecewise-linear waveform,
    so a step placed between two simulator points is not moved onto a
    resampling grid.
    """
    period = 1 / frequency
    points, samples = window(time, values, start, start + period)
    spans = np.diff(points)
    keep = spans > 0
    slopes = np.diff(samples)[keep] / spans[keep]
    result = np.empty(highest)
    for number in range(1, highest + 1):
        omega = 2 * np.pi * number * frequency
        turns = np.exp(-1j * omega * (points - start))
        ends = (samples[-1] * turns[-1] - samples[0] * turns[0]) / (-1j * omega)
        ramps = np.sum(slopes * np.diff(turns)[keep]) / omega ** 2
        result[number - 1] = 2 / period * abs(ends + ramps)
    return result


def hd29_dbc(amplitudes):
    """HD2..HD9 in dBc from the peak amplitudes of harmonics 1..9.

    Harmonics 31 and 33 and above are the staircase's images and lie above
    the ninth, so they never enter the sum.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes[0] <= 0:
        raise MeasureError("the waveform has no fundamental")
    distortion = float(np.sum(amplitudes[1:] ** 2))
    return 10 * np.log10(max(distortion, 1e-300) / amplitudes[0] ** 2)


def harmonics_dbc(amplitudes, floor_dbc=FLOOR_DBC):
    """Each harmonic from the second on in dBc, held at the floor where it is zero."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes[0] <= 0:
        raise MeasureError("the waveform has no fundamental")
    ratios = np.maximum(amplitudes[1:] / amplitudes[0], 10 ** (floor_dbc / 20))
    return [float(value) for value in 20 * np.log10(ratios)]


def amplitude_and_hd29(time, values, frequency, start):
    """Fundamental peak amplitude and HD2..HD9 in dBc."""
    amplitudes = harmonics(time, values, frequency, start)
    return float(amplitudes[0]), hd29_dbc(amplitudes)


def integral(time, values, start, stop):
    """The integral of a piecewise-linear waveform from start to stop."""
    points, samples = window(time, values, start, stop)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def mean(time, values, start, stop):
    """The mean of a piecewise-linear waveform from start to stop, its net charge over the span for a current."""
    return integral(time, values, start, stop) / (stop - start)


def crossing(time, values, start, stop, level, rising):
    """The first time in [start, stop) at which the waveform reaches level, or None."""
    inside = (time >= start) & (time < stop)
    points = np.concatenate(([start], time[inside]))
    samples = np.interp(points, time, values)
    above = samples >= level if rising else samples <= level
    index = np.argmax(above)
    if not above[index]:
        return None
    if index == 0:
        return start
    t0, t1, v0, v1 = points[index - 1], points[index], samples[index - 1], samples[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


@dataclass(frozen=True)
class Transitions:
    """Glitch charges of the transitions of one period, in C and s."""

    charges: np.ndarray
    bare: np.ndarray
    latency: float
    skew: float | None
    delays: tuple


def glitches(time, values, clock_period, first_edge, transitions=32):
    """Glitch charge of each transition against the ideal staircase.

    The ideal staircase holds each step's settled level (mean of its last
    quarter) and steps at the clock edge plus the common latency. The
    latency is the mean of the 50 % crossing delays weighted by the square
    of each step's change, so it does not jump between the up-step and
    down-step families as a median would. The skew is the mean up-step
    delay less the mean down-step delay, or None where one family is empty.
    """
    stop = first_edge + transitions * clock_period
    time, values = _check(time, values, first_edge - clock_period, stop)
    edges = first_edge + clock_period * np.arange(-1, transitions + 1)
    levels = np.array([integral(time, values, edge - clock_period / 4, edge) / (clock_period / 4)
                       for edge in edges[1:]])

    delays = []
    for index in range(transitions):
        before, after = levels[index], levels[index + 1]
        if np.isclose(before, after, rtol=1e-9, atol=1e-15):
            continue
        edge = edges[index + 1]
        crossed = crossing(time, values, edge, edge + clock_period, (before + after) / 2, after > before)
        if crossed is not None:
            delays.append((index, crossed - edge, after - before))
    if not delays:
        raise MeasureError("no transition changes the level")
    weights = np.array([change ** 2 for _, _, change in delays])
    latency = float(np.sum(weights * np.array([delay for _, delay, _ in delays])) / np.sum(weights))
    rising = [delay for _, delay, change in delays if change > 0]
    falling = [delay for _, delay, change in delays if change < 0]
    skew = float(np.mean(rising) - np.mean(falling)) if rising and falling else None

    def charges(delay):
        result = np.empty(transitions)
        for index in range(transitions):
            edge = edges[index + 1]
            ideal = levels[index] * delay + levels[index + 1] * (clock_period - delay)
            result[index] = integral(time, values, edge, edge + clock_period) - ideal
        return result

    return Transitions(charges(latency), charges(0.0), latency, skew, tuple(delays))


def glitch_fc(time, values, clock_period, first_edge, transitions=32):
    """The largest glitch charge magnitude in fC, against the bare edge too."""
    found = glitches(time, values, clock_period, first_edge, transitions)
    return float(np.max(np.abs(found.charges)) * 1e15), float(np.max(np.abs(found.bare)) * 1e15), found.latency


# ---------------------------------------------------------------- branch source net

# A step whose settled source net lies within this of VDD has its switch on.
SWITCH_ON_V = 0.1


@dataclass(frozen=True)
class SourceNet:
    """A branch source net over one period, in V."""

    drop: float
    fall: float


def source_net(time, values, vdd, clock_period, first_edge, steps=32):
    """The net's drop below VDD while its switch is on, and its fall over the step that turns the switch off.

    Each step's level is the mean of its last quarter, and the step before
    the period counts too, so that a switch may turn off at its first edge.
    The drop is the mean of the on steps' levels below VDD within the
    period. The fall runs from the level of the last on step to the net's
    voltage at the end of the first off step.
    """
    time, values = _check(time, values, first_edge - clock_period, first_edge + steps * clock_period)
    ends = first_edge + clock_period * np.arange(0, steps + 1)
    levels = np.array([integral(time, values, end - clock_period / 4, end) / (clock_period / 4) for end in ends])
    on = levels > vdd - SWITCH_ON_V
    if not on[1:].any() or on.all():
        raise MeasureError(f"the source net is {'never' if not on[1:].any() else 'always'} within "
                           f"{SWITCH_ON_V:g} V of VDD, so its switch does not turn off in the period")
    step = next((step for step in range(1, steps + 1) if on[step - 1] and not on[step]), None)
    if step is None:
        raise MeasureError("the switch turns on in the period but never off")
    end = float(np.interp(ends[step], time, values))
    return SourceNet(drop=float(vdd - np.mean(levels[1:][on[1:]])), fall=float(levels[step - 1] - end))

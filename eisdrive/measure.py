# ----------------------------------------------------------------------
# measure.py  Figures of the load current waveform
# ----------------------------------------------------------------------

import numpy as np

POINTS_PER_STEP = 256
HIGHEST = 9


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


def resample(time, values, start, stop, points):
    """Values on a uniform grid of `points` from start, the last point one spacing before stop."""
    time, values = _check(time, values, start, stop)
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def harmonics(time, values, frequency, start, steps=32, highest=HIGHEST):
    """Peak amplitudes of harmonics 1..highest over exactly one period from start."""
    period = 1 / frequency
    points = steps * POINTS_PER_STEP
    _, samples = resample(time, values, start, start + period, points)
    spectrum = np.fft.rfft(samples) / points * 2
    return np.abs(spectrum[1:highest + 1])


def amplitude_and_hd29(time, values, frequency, start, steps=32):
    """Fundamental peak amplitude and HD2..HD9 in dBc.

    Harmonics 31 and 33 and above are the staircase's images and lie above
    the ninth, so they never enter the sum.
    """
    amplitudes = harmonics(time, values, frequency, start, steps)
    if amplitudes[0] <= 0:
        raise MeasureError("the waveform has no fundamental")
    distortion = float(np.sum(amplitudes[1:] ** 2))
    return float(amplitudes[0]), 10 * np.log10(max(distortion, 1e-300) / amplitudes[0] ** 2)


def integral(time, values, start, stop):
    """The integral of a piecewise-linear waveform from start to stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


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


def glitches(time, values, clock_period, first_edge, transitions=32):
    """Glitch charge of each transition against the ideal staircase, in C.

    The ideal staircase holds each step's settled level (mean of its last
    quarter) and steps at the clock edge plus the common latency, which is
    the median over the transitions of the 50 % crossing delay. Returns the
    charges against that staircase, the latency, and the charges against
    steps at the bare clock edges.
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
            delays.append(crossed - edge)
    if not delays:
        raise MeasureError("no transition changes the level")
    latency = float(np.median(delays))

    def charges(delay):
        result = np.empty(transitions)
        for index in range(transitions):
            edge = edges[index + 1]
            ideal = levels[index] * delay + levels[index + 1] * (clock_period - delay)
            result[index] = integral(time, values, edge, edge + clock_period) - ideal
        return result

    return charges(latency), latency, charges(0.0)


def glitch_fc(time, values, clock_period, first_edge, transitions=32):
    """The largest glitch charge magnitude in fC, against the bare edge too."""
    delayed, latency, bare = glitches(time, values, clock_period, first_edge, transitions)
    return float(np.max(np.abs(delayed)) * 1e15), float(np.max(np.abs(bare)) * 1e15), latency

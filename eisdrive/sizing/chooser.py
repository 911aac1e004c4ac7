# ----------------------------------------------------------------------
# chooser.py  Even unit counts of the stepsine branches
# ----------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

import numpy as np

BRANCHES  = 16
HIGHEST   = 9
TIE_DB    = 1e-9
ROUND_OFF = 1e-24


@dataclass(frozen=True)
class Choice:
    counts:      tuple
    units:       int
    hd29_dbc:    float
    fundamental: float


# ---------------------------------------------------------------- staircase

def weights(branches=BRANCHES):
    """Ideal branch weights, sin((2m - 1) pi / 2B) for m = 1..B."""
    m = np.arange(1, branches + 1)
    return np.sin((2 * m - 1) * np.pi / (2 * branches))


def levels(counts):
    """Summed count at each of the 2B steps of the Johnson sequence.

    Branch m is on from step m to step m + B - 1, so the first branch on is the
    first one off again.
    """
    cumulative = np.concatenate(([0], np.cumsum(np.asarray(counts))))
    return np.concatenate((cumulative[:-1], cumulative[-1] - cumulative[:-1]))


def level_harmonics(samples, highest=HIGHEST):
    """Peak amplitudes of harmonics 1..highest of a waveform held at each sample for one step."""
    samples = np.asarray(samples, dtype=float)
    steps = len(samples)
    spectrum = np.fft.fft(samples)
    h = np.arange(1, highest + 1)
    hold = np.abs(np.sinc(h / steps))
    return 2 * np.abs(spectrum[h % steps]) / steps * hold


def harmonics(counts, highest=HIGHEST):
    """Peak amplitudes of harmonics 1..highest of the held staircase, per unit current."""
    return level_harmonics(levels(counts), highest)


def hd29_dbc(counts):
    """Power of harmonics 2..9 against the fundamental, in dBc.

    Even harmonics are zero for any counts, since steps j and j + B always
    sum to the total. Distortion power below ROUND_OFF of the fundamental
    power is FFT round-off and returns -inf, the exact value for the ideal
    weights, whose held staircase carries only harmonics 1, 2B - 1, 2B + 1 and
    so on. Integer counts of 16 branches never get there: a rational count
    vector without a third harmonic has no fundamental either.
    """
    amplitudes = harmonics(counts, HIGHEST)
    fundamental = amplitudes[0] ** 2
    if fundamental == 0:
        raise ValueError("counts: the staircase has no fundamental")
    distortion = float(np.sum(amplitudes[1:] ** 2))
    if distortion <= ROUND_OFF * fundamental:
        return -math.inf
    return 10 * math.log10(distortion / fundamental)


# ---------------------------------------------------------------- choice

def rounded(scale, ratios):
    """Nearest even count to scale times each ratio, at least two."""
    return np.maximum(2, 2 * np.floor((scale * ratios + 1) / 2)).astype(int)


def candidates(unit_budget, branches=BRANCHES):
    """Every distinct even-rounded count vector within the budget, smallest first."""
    ratios = weights(branches) / weights(branches)[0]
    # Mirrored branches have equal weights whose sines differ in the last bits;
    # average them so both round alike at the same scale.
    ratios = (ratios + ratios[::-1]) / 2

    # Exhaustive by breakpoints: counts change only where scale * ratio is odd.
    # Above the bound every total exceeds the budget, since each count is at
    # least its scaled ratio less one.
    bound = (unit_budget + branches) / ratios.sum()
    points = [(2 * k + 1) / ratio for ratio in ratios
              for k in range(1, int((bound * ratio - 1) / 2) + 1)]
    points = np.unique(np.concatenate(([0.0], points, [bound])))

    found = {}
    for low, high in zip(points[:-1], points[1:]):
        counts = tuple(int(n) for n in rounded((low + high) / 2, ratios))
        if sum(counts) <= unit_budget:
            found[counts] = None
    return list(found)


def best(choices):
    """Lowest HD2..HD9, then the smaller total; independent of the order given."""
    choices = list(choices)
    lowest = min(choice.hd29_dbc for choice in choices)
    close = [choice for choice in choices
             if choice.hd29_dbc == lowest or choice.hd29_dbc - lowest <= TIE_DB]
    return min(close, key=lambda choice: (choice.units, choice.counts))


def evaluate(counts):
    return Choice(counts=tuple(int(n) for n in counts), units=int(sum(counts)),
                  hd29_dbc=hd29_dbc(counts), fundamental=float(harmonics(counts, 1)[0]))


def choose(unit_budget, branches=BRANCHES):
    """The even count vector of least HD2..HD9 whose total is within unit_budget."""
    if isinstance(branches, bool) or not isinstance(branches, numbers.Integral) or branches < 2:
        raise ValueError(f"branches must be a whole number of at least 2, not {branches!r}")
    whole = isinstance(unit_budget, numbers.Real) and not isinstance(unit_budget, bool) \
        and math.isfinite(unit_budget) and unit_budget == int(unit_budget)
    if not whole:
        raise ValueError(f"unit_budget must be a whole number of units, not {unit_budget!r}")
    if unit_budget < 2 * branches:
        raise ValueError(f"unit_budget {unit_budget} is below the least total of "
                         f"{2 * branches} ({branches} branches of 2 units)")
    return best(evaluate(counts) for counts in candidates(int(unit_budget), branches))

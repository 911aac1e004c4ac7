# ----------------------------------------------------------------------
# test_chooser.py  Branch counts, staircase spectrum and an ngspice check
# ----------------------------------------------------------------------

import math
import os
import shutil
import subprocess

import numpy as np
import pytest
from spicelib import RawRead

from eisdrive.sizing import chooser
from eisdrive.sizing.chooser import Choice

PERIOD      = 10e-6
UNIT        = 0.2e-6
LOAD        = 10e3
EDGE        = 100e-12
POINTS      = 3200
STEPS       = 32
LOG_TAIL    = 20


# ---------------------------------------------------------------- staircase

def test_ideal_weights_give_a_sampled_cosine():
    # the first j weights sum to sin^2(j pi / 32) / sin(pi / 32)
    amplitude = 1 / (2 * math.sin(math.pi / STEPS))
    k = np.arange(STEPS)
    expected = amplitude * (1 - np.cos(np.pi * k / 16))
    assert chooser.levels(chooser.weights()) == pytest.approx(expected, abs=1e-12)


def test_ideal_weights_carry_no_distortion():
    amplitude = 1 / (2 * math.sin(math.pi / STEPS))
    amplitudes = chooser.harmonics(chooser.weights())
    assert amplitudes[0] == pytest.approx(amplitude * np.sinc(1 / STEPS), rel=1e-12)
    assert np.all(amplitudes[1:] < 1e-12)
    assert chooser.hd29_dbc(chooser.weights()) == -math.inf


def test_equal_counts_give_a_triangle():
    expected = list(range(0, 33, 2)) + list(range(30, 0, -2))
    assert chooser.levels([2] * 16).tolist() == expected


def test_square_wave_matches_its_fourier_series():
    # Branch 1 alone is high for steps 1..16, a 50 % square wave of height
    # a = 2. Its series is (4 / pi)(a / 2) / h for odd h and 0 for even h, so
    # the fundamental is 4 / pi = 1.2732 peak and harmonic 3 is 4 / (3 pi).
    counts = [2] + [0] * 15
    h = np.arange(1, 10)
    expected = np.where(h % 2 == 1, 4 / (math.pi * h), 0.0)
    assert chooser.harmonics(counts) == pytest.approx(expected, abs=1e-6)
    distortion = sum(1 / h ** 2 for h in (3, 5, 7, 9))
    assert chooser.hd29_dbc(counts) == pytest.approx(10 * math.log10(distortion), abs=1e-6)


def test_staircase_without_fundamental_is_refused():
    with pytest.raises(ValueError, match="counts"):
        chooser.hd29_dbc([0] * 16)


# ---------------------------------------------------------------- choice

def test_rounding_distortion_of_the_even_sets():
    for budget, units, hd29 in ((188, 188, -53.65), (368, 368, -61.03)):
        choice = chooser.choose(budget)
        assert choice.units == units == sum(choice.counts)
        assert choice.hd29_dbc == pytest.approx(hd29, abs=0.01)
        assert all(n % 2 == 0 and n >= 2 for n in choice.counts)
        assert choice.counts == choice.counts[::-1]


def test_breakpoint_scan_matches_a_fine_scale_grid():
    # the narrowest breakpoint interval within 368 units is 2.6e-5 wide
    budget = 368
    ratios = chooser.weights() / chooser.weights()[0]
    ratios = (ratios + ratios[::-1]) / 2
    scales = np.linspace(0, (budget + 16) / ratios.sum(), 400001)
    grid = chooser.rounded(scales[:, None], ratios)
    grid = {tuple(row) for row in np.unique(grid[grid.sum(axis=1) <= budget], axis=0).tolist()}
    found = chooser.candidates(budget)
    assert len(found) == len(set(found))
    assert set(found) == grid


def test_budget_edge():
    chosen = chooser.choose(188)
    assert chooser.choose(chosen.units).units <= chosen.units
    below = chooser.choose(chosen.units - 1)
    assert below.counts != chosen.counts
    assert below.units < chosen.units
    assert chooser.choose(32).counts == (2,) * 16


@pytest.mark.parametrize("budget", [31, 0, -40, 188.5, "188", None, True, math.nan])
def test_bad_budget_is_refused(budget):
    with pytest.raises(ValueError, match="unit_budget"):
        chooser.choose(budget)


@pytest.mark.parametrize("branches", [1, 0, 2.5])
def test_bad_branch_count_is_refused(branches):
    with pytest.raises(ValueError, match="branches"):
        chooser.choose(188, branches=branches)


def test_whole_float_budget_is_taken():
    assert chooser.choose(188.0) == chooser.choose(188)


# ---------------------------------------------------------------- selection

LOWER  = Choice(counts=(4,) * 16, units=64, hd29_dbc=-50.0, fundamental=1.0)
HIGHER = Choice(counts=(2,) * 16, units=32, hd29_dbc=-40.0, fundamental=1.0)
TWIN   = Choice(counts=(6,) * 16, units=96, hd29_dbc=-50.0 - 1e-12, fundamental=1.0)


@pytest.mark.parametrize("order", [(LOWER, HIGHER), (HIGHER, LOWER)])
def test_lower_distortion_wins_in_either_order(order):
    assert chooser.best(order) == LOWER


@pytest.mark.parametrize("order", [(LOWER, TWIN), (TWIN, LOWER)])
def test_tie_goes_to_the_smaller_total(order):
    assert chooser.best(order) == LOWER


@pytest.mark.parametrize("order", [((2,) * 16, (2, 4) * 8), ((2, 4) * 8, (2,) * 16)])
def test_choose_takes_the_least_of_its_candidates(order, monkeypatch):
    monkeypatch.setattr(chooser, "candidates", lambda budget, branches: list(order))
    expected = min(order, key=chooser.hd29_dbc)
    assert chooser.choose(188).counts == expected


# ---------------------------------------------------------------- against ngspice

def switched_sources(counts, folder):
    """Branch currents as ideal pulse sources into the load, one ngspice run."""
    lines = ["* stepsine branches as ideal switched current sources"]
    for m, n in enumerate(counts, 1):
        lines.append(f"i{m} 0 out pulse(0 {n * UNIT:.9g} {m * PERIOD / STEPS:.9g} "
                     f"{EDGE:.9g} {EDGE:.9g} {PERIOD / 2 - EDGE:.9g} {PERIOD:.9g})")
    lines += [f"rl out 0 {LOAD:.9g}",
              f".tran {PERIOD / POINTS:.9g} {2 * PERIOD:.9g} 0 {PERIOD / POINTS:.9g}",
              ".control", "set num_threads=1", "set filetype=binary", "save @rl[i]", "run",
              "write run.raw", ".endc", ".end", ""]
    folder.mkdir()
    (folder / "deck.sp").write_text("\n".join(lines))

    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", "-o", "run.log", "deck.sp"], cwd=folder,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
    log = folder / "run.log"
    tail = "\n".join(log.read_text(errors="replace").splitlines()[-LOG_TAIL:]) if log.is_file() else result.stderr
    assert result.returncode == 0, f"ngspice exit status {result.returncode}:\n{tail}"
    assert (folder / "run.raw").is_file(), f"ngspice wrote no run.raw:\n{tail}"

    raw = RawRead(str(folder / "run.raw"), traces_to_read="*", dialect="ngspice", verbose=False)
    time = np.real(raw.get_trace("time").get_wave())
    current = np.real(raw.get_trace("i(@rl[i])").get_wave())
    return time, current


def test_chosen_counts_against_switched_sources(tmp_path):
    choice = chooser.choose(188)
    time, current = switched_sources(choice.counts, tmp_path / "sources")

    # staircase at mid-step of the second period
    middles = PERIOD + (np.arange(STEPS) + 0.5) * PERIOD / STEPS
    steps = np.interp(middles, time, current) / UNIT
    assert steps[0] == pytest.approx(0, abs=1e-6)
    assert steps[16] == pytest.approx(188, rel=1e-6)
    assert steps == pytest.approx(chooser.levels(choice.counts), abs=1e-6)

    # coherent DFT over the second period
    uniform = PERIOD + np.arange(POINTS) * PERIOD / POINTS
    spectrum = np.fft.fft(np.interp(uniform, time, current)) / UNIT
    amplitudes = 2 * np.abs(spectrum[1:10]) / POINTS
    hd29 = 10 * math.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)
    assert amplitudes[0] == pytest.approx(choice.fundamental, rel=0.002)
    assert hd29 == pytest.approx(choice.hd29_dbc, abs=0.3)


def test_first_on_is_first_off_in_the_deck(tmp_path):
    # Mirrored counts look the same in either order, so a ramp of 2, 4 .. 32
    # is used. It totals 272 at step 16; step 17 is 270 with branch 1 off
    # first and would be 240 with branch 16 off first.
    counts = [2 * m for m in range(1, 17)]
    time, current = switched_sources(counts, tmp_path / "ramp")
    middles = PERIOD + (np.arange(STEPS) + 0.5) * PERIOD / STEPS
    steps = np.interp(middles, time, current) / UNIT
    assert steps[16] == pytest.approx(272, rel=1e-6)
    assert steps[17] == pytest.approx(270, rel=1e-6)
    assert steps[31] == pytest.approx(32, rel=1e-6)
    assert steps == pytest.approx(chooser.levels(counts), abs=1e-6)

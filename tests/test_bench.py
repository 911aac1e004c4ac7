# ----------------------------------------------------------------------
# test_bench.py  Row-bench figures against hand-built data files
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from eisdrive.measurement import bench

STEP = 312.5e-9
PERIOD = 32 * STEP
FIRST = STEP / 2
STOP = FIRST + 34.1 * STEP
AMPLITUDE = 20e-6
RAMP = 0.4e-9


# ---------------------------------------------------------------- waveforms

def grid(points=120001):
    return np.linspace(0.0, STOP, points)


def clock(time, vdd=1.2, edge=1e-9):
    """Rising edges of 1 ns cross half supply at FIRST + k STEP, high for half a step."""
    phase = np.mod(time - FIRST + STEP / 4, STEP) - STEP / 4
    rise = np.clip(phase / edge + 0.5, 0.0, 1.0)
    fall = np.clip((phase - STEP / 2) / edge + 0.5, 0.0, 1.0)
    return vdd * (rise - fall)


def levels():
    """Settled load current after each edge from edge 3: 16 steps down from A, then 16 up."""
    return AMPLITUDE * np.cos(np.pi * np.arange(1, 33) / 16)


def staircase(time, up_delay=4e-9, down_delay=4e-9, delays=None, glitches=()):
    """The all-on start: A until edge 3, then the steps of one period and the first of the next.

    glitches holds (transition, charge, time constant), the charge landing
    10 ns after the transition's clock edge, clear of its 50 % crossing.
    """
    steps = np.r_[levels(), levels()[0]]
    before = np.r_[AMPLITUDE, steps[:-1]]
    values = np.full_like(time, AMPLITUDE)
    # each step is a linear ramp centred on its delay
    for index, (old, new) in enumerate(zip(before, steps)):
        edge = FIRST + (2 + index) * STEP
        delay = delays[index % 32] if delays is not None else (up_delay if new > old else down_delay)
        values = values + (new - old) * np.clip((time - edge - delay) / RAMP + 0.5, 0.0, 1.0)
    for transition, charge, constant in glitches:
        start = FIRST + (2 + transition) * STEP + 10e-9
        inside = (time >= start) & (time < start + STEP - 10e-9)
        values = values + np.where(inside, charge / constant * np.exp(-np.clip(time - start, 0, None) / constant),
                                   0.0)
    return values


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<20}" for name in names)]
    lines += [" " + " ".join(f"{value: .12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def fourier_table(magnitudes):
    """A table in the layout of ngspice's fourier command, harmonic 0 first."""
    lines = ["Fourier analysis for load:", "  No. Harmonics: 10, THD: 0 %, Gridsize: 8192, Interpolation Degree: 1",
             "", "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase",
             "-------- ---------   ---------   -----       ---------   -----------"]
    for number, magnitude in enumerate(magnitudes):
        lines.append(f" {number:<7} {number * 1e5:<11g} {magnitude:<11.6g} 0           "
                     f"{magnitude / magnitudes[1]:<11.6g} 0")
    return "\n".join(lines) + "\n"


def source(time, vdd=1.2, drop=0.010, fall=0.3, constant=50e-9):
    """Branch 8's source net: off from edge 8 to edge 24, falling towards fall below its on level."""
    off, on = FIRST + 7 * STEP, FIRST + 23 * STEP
    falling = (time >= off) & (time < on)
    return vdd - drop - np.where(falling, fall * (1 - np.exp(-np.clip(time - off, 0, None) / constant)), 0.0)


def nodes_file(folder, time, vdd=1.2, net=None):
    net = source(time, vdd) if net is None else net
    columns = dict(zip(bench.NODE_COLUMNS, [time, np.full_like(time, vdd), net, np.full_like(time, vdd - 0.011),
                                            np.full_like(time, vdd - 0.437), np.full_like(time, 0.2956)]))
    return write(folder / "nodes.data", columns)


def tran_file(folder, time, load, digital=None):
    """The bench's data files, and a fourier table of the last period by direct integration."""
    nodes_file(folder, time)
    analog = np.full_like(time, 48e-6)
    digital = np.zeros_like(time) if digital is None else digital
    inside = time >= time[-1] - PERIOD
    span, values = time[inside], load[inside]
    magnitudes = [abs(np.trapezoid(values, span)) / PERIOD]
    for number in range(1, 10):
        phase = 2 * math.pi * number * span / PERIOD
        magnitudes.append(2 / PERIOD * abs(np.trapezoid(values * np.exp(-1j * phase), span)))
    (folder / "fourier.txt").write_text(fourier_table(magnitudes))
    return write(folder / "tran.data", {"time": time, "load": load, "supply_vdd": analog, "supply_vddd": digital,
                                          "v(clk)": clock(time)})


# ---------------------------------------------------------------- tran

def test_amplitude_and_harmonic_by_hand(tmp_path):
    # 20 uA with a second harmonic of 0.2 uA: -40 dBc
    time = grid()
    phase = 2 * math.pi * (time - FIRST - 2 * STEP) / PERIOD
    tran_file(tmp_path, time, AMPLITUDE * np.sin(phase) + 0.2e-6 * np.sin(2 * phase))
    columns = bench.read_columns(tmp_path / "tran.data", bench.TRAN_COLUMNS)
    amplitude, hd = bench.measure.amplitude_and_hd29(columns["time"], columns["load"], 1 / PERIOD,
                                                     FIRST + 2 * STEP)
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-3)
    assert hd == pytest.approx(-40.0, abs=0.05)


def test_staircase_figures_by_hand(tmp_path):
    # up-steps 5 ns and down-steps 3 ns after the edge: the up and down
    # changes are the same sixteen values, so the weighted latency is 4 ns
    # and the skew +2 ns; each step is then 1 ns off the ideal one
    time = grid()
    tran_file(tmp_path, time, staircase(time, up_delay=5e-9, down_delay=3e-9))
    figures = bench.tran(tmp_path)
    changes = np.abs(np.diff(np.concatenate(([AMPLITUDE], levels()))))
    assert figures["latency_ns"] == pytest.approx(4.0, abs=0.02)
    assert figures["glitch_skew_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["glitch_fc"] == pytest.approx(np.max(changes) * 1e-9 * 1e15, abs=0.05)
    assert figures["glitch_edge_fc"] == pytest.approx(np.max(changes) * 5e-9 * 1e15, abs=0.05)
    assert figures["frequency_khz"] == pytest.approx(100.0, rel=1e-4)
    # a 32-step zero-order hold of a sine has a fundamental of A sinc(1/32)
    assert figures["amp_ua"] == pytest.approx(20.0 * np.sinc(1 / 32), rel=2e-3)
    # the 2 ns skew alone leaves the even harmonics near -70 dBc
    assert -80 < figures["hd29_dbc"] < -60


def test_latency_is_weighted_by_the_square_of_the_change(tmp_path):
    # the four smallest steps 20 ns late, the rest 4 ns: a median would stay
    # at 4 ns, the weighted mean moves by the small steps' share only
    changes = np.abs(np.diff(np.concatenate(([AMPLITUDE], levels()))))
    late = np.argsort(changes)[:4]
    delays = np.where(np.isin(np.arange(32), late), 20e-9, 4e-9)
    time = grid()
    tran_file(tmp_path, time, staircase(time, delays=delays))
    weights = changes ** 2
    expected = np.sum(weights * delays) / np.sum(weights)
    assert bench.tran(tmp_path)["latency_ns"] == pytest.approx(expected * 1e9, abs=0.02)
    assert expected - 4e-9 > 0.03e-9


@pytest.mark.parametrize("charge", [19.5e-15, 20.5e-15])
def test_glitch_either_side_of_the_limit(tmp_path, charge):
    time = grid(240001)
    tran_file(tmp_path, time, staircase(time, glitches=[(9, charge, 5e-9), (25, -6e-15, 5e-9)]))
    assert bench.tran(tmp_path)["glitch_fc"] == pytest.approx(charge * 1e15, abs=0.1)


@pytest.mark.parametrize("first, second", [(4, 21), (21, 4)])
def test_largest_glitch_in_either_order(tmp_path, first, second):
    time = grid(240001)
    tran_file(tmp_path, time, staircase(time, glitches=[(first, 12e-15, 5e-9), (second, 7e-15, 5e-9)]))
    assert bench.tran(tmp_path)["glitch_fc"] == pytest.approx(12.0, abs=0.1)


def test_supply_current_is_the_net_charge(tmp_path):
    # 48 uA from VDD, and from VDDD +100 uA then -100 uA for 1 ns each at
    # every clock edge: the net charge gives 48 uA, while the mean magnitude
    # would read 48 + 32 * 2 * 100 uA ns / 10 us = 48.64 uA
    time = grid(400001)
    phase = np.mod(time - FIRST, STEP)
    digital = np.where(phase < 1e-9, 100e-6, 0.0) - np.where((phase >= 1e-9) & (phase < 2e-9), 100e-6, 0.0)
    tran_file(tmp_path, time, staircase(time), digital=digital)
    figures = bench.tran(tmp_path)
    assert figures["isup_ua"] == pytest.approx(48.0, abs=0.02)
    assert np.min(digital) < 0


# ---------------------------------------------------------------- bad data

def test_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no such data file"):
        bench.tran(tmp_path)


def truncated(text):
    return text[: len(text) // 2 + 7]


def garbled(text):
    lines = text.splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("damage, message", [(truncated, "truncated"), (garbled, "not a row of numbers")])
def test_damaged_file_fails(damage, message, tmp_path):
    time = grid(20001)
    tran_file(tmp_path, time, staircase(time))
    path = tmp_path / "tran.data"
    path.write_text(damage(path.read_text()))
    with pytest.raises(bench.BenchError, match=message):
        bench.tran(tmp_path)


def test_short_run_fails(tmp_path):
    time = np.linspace(0.0, 8.28e-6, 20001)
    tran_file(tmp_path, time, np.full_like(time, 1e-6))
    with pytest.raises(bench.BenchError, match="rising edges"):
        bench.tran(tmp_path)


def test_not_finite_fails(tmp_path):
    time = grid(20001)
    load = staircase(time)
    load[700] = np.nan
    tran_file(tmp_path, time, load)
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.tran(tmp_path)


def test_wrong_columns_fail(tmp_path):
    time = grid(2001)
    write(tmp_path / "tran.data", {"time": time, "load": time, "v(clk)": clock(time)})
    with pytest.raises(bench.BenchError, match="header"):
        bench.tran(tmp_path)


def test_command_prints_no_figure_on_failure(tmp_path, capsys):
    assert bench.main(["tran", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "no such data file" in captured.err


def test_command_prints_figures(tmp_path, capsys):
    time = grid(40001)
    tran_file(tmp_path, time, staircase(time))
    assert bench.main(["tran", str(tmp_path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["amp_ua", "hd29_dbc", "glitch_fc", "glitch_edge_fc", "glitch_skew_ns", "latency_ns",
                     "isup_ua", "frequency_khz", "switch_drop_mv", "source_fall_mv", "vsg_reference_v",
                     "vgs_sink_v", "fourier_amp_ua", "fourier_hd29_dbc"]


# ---------------------------------------------------------------- source net and bias

def test_source_net_and_bias_by_hand(tmp_path):
    # the net falls 0.3 V (1 - exp(-312.5 / 50)) within the step after edge 8
    time = grid(40001)
    tran_file(tmp_path, time, staircase(time))
    figures = bench.tran(tmp_path)
    assert figures["switch_drop_mv"] == pytest.approx(10.0, abs=1e-3)
    assert figures["source_fall_mv"] == pytest.approx(300 * (1 - math.exp(-STEP / 50e-9)), abs=0.05)
    assert figures["vsg_reference_v"] == pytest.approx(0.426, abs=1e-9)
    assert figures["vgs_sink_v"] == pytest.approx(0.2956, abs=1e-9)


def test_source_net_that_never_turns_off_fails(tmp_path):
    time = grid(20001)
    tran_file(tmp_path, time, staircase(time))
    nodes_file(tmp_path, time, net=np.full_like(time, 1.19))
    with pytest.raises(bench.BenchError, match="branch 8 or the bias nodes: .*always within"):
        bench.tran(tmp_path)


def test_missing_node_file_fails(tmp_path):
    time = grid(20001)
    tran_file(tmp_path, time, staircase(time))
    (tmp_path / "nodes.data").unlink()
    with pytest.raises(bench.BenchError, match="nodes.data: no such data file"):
        bench.tran(tmp_path)


# ---------------------------------------------------------------- second route

HARMONICS = np.array([20e-6, 0.1e-6, 0.05e-6, 1e-10, 0.02e-6, 1e-10, 0.01e-6, 1e-10, 0.005e-6])


def test_routes_that_agree_pass():
    other = HARMONICS * (1 + 0.002 * np.arange(9))
    bench.compare_routes(HARMONICS, other)


@pytest.mark.parametrize("change, words", [
    (lambda values: values * np.r_[2.0, np.ones(8)], "fundamental"),
    (lambda values: values * np.r_[1.0, 2.0, np.ones(7)], "HD2..HD9"),
    (lambda values: values[[0, 2, 1, 3, 4, 5, 6, 7, 8]], "harmonic 2"),
    (lambda values: values[[0, 1, 2, 3, 4, 5, 8, 7, 6]], "harmonic 7"),
])
def test_routes_that_disagree_fail(change, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.compare_routes(HARMONICS, change(HARMONICS))


def test_differences_below_the_floor_are_not_judged():
    # harmonic 4 at -106 and -86 dBc, both under the -80 dBc floor
    other = HARMONICS.copy()
    other[3] = 1e-9
    bench.compare_routes(HARMONICS, other)


def test_fourier_table_is_read(tmp_path):
    path = tmp_path / "fourier.txt"
    path.write_text(fourier_table(np.r_[1e-7, HARMONICS]))
    assert bench.read_fourier(path) == pytest.approx(HARMONICS, rel=1e-5)


@pytest.mark.parametrize("text, words", [
    (None, "no such fourier table"),
    (lambda table: "\n".join(line for line in table.splitlines() if not line.startswith(" 7 ")), "harmonics 7"),
    (lambda table: table.replace(" 3       300000      5e-08", " 3       300000      5e-O8"), "not a row"),
])
def test_bad_fourier_table_fails(tmp_path, text, words):
    path = tmp_path / "fourier.txt"
    if text is not None:
        path.write_text(text(fourier_table(np.r_[1e-7, HARMONICS])))
    with pytest.raises(bench.BenchError, match=words):
        bench.read_fourier(path)


# ---------------------------------------------------------------- psrr

def psrr_file(folder, state, gy, word=None, vdd=1.2, frequencies=(1e5,), names=None):
    """One stopped state's AC point and the print of its operating point, as the psrr deck writes them."""
    write(folder / f"psrr_{state}.data", {"frequency": np.array(frequencies),
                                          "gy": np.full(len(frequencies), gy)})
    level = (vdd if state == "on" else 0.0) if word is None else word
    names = names or ["v(vdd)"] + [f"v(xdut.q{stage})" for stage in range(1, bench.BRANCHES + 1)]
    values = {name: (vdd if name == "v(vdd)" else level) for name in names}
    (folder / f"psrr_{state}_op.data").write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))


@pytest.mark.parametrize("off, on", [(0.4e-6, 1.0e-6), (1.0e-6, 0.4e-6)])
def test_psrr_takes_the_larger_state(tmp_path, off, on):
    psrr_file(tmp_path, "off", off)
    psrr_file(tmp_path, "on", on)
    figures = bench.psrr(tmp_path)
    assert figures["gy_off_uav"] == pytest.approx(off * 1e6, rel=1e-9)
    assert figures["gy_on_uav"] == pytest.approx(on * 1e6, rel=1e-9)
    assert figures["gy_uav"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("values, state", [({"off": 2.0, "on": 3.0}, "on"), ({"off": 3.0, "on": 2.0}, "off")])
def test_larger_state_in_both_orders(values, state):
    assert bench.larger_state(values) == (state, 3.0)


def test_psrr_refuses_a_wrong_word(tmp_path):
    psrr_file(tmp_path, "off", 0.4e-6)
    psrr_file(tmp_path, "on", 1.0e-6, word=0.1)
    with pytest.raises(bench.BenchError, match="all-on word"):
        bench.psrr(tmp_path)


def test_psrr_missing_state_fails(tmp_path):
    psrr_file(tmp_path, "off", 0.4e-6)
    with pytest.raises(bench.BenchError, match="no such data file"):
        bench.psrr(tmp_path)


@pytest.mark.parametrize("frequencies, words", [((1.001e5,), "one AC point at 100 kHz"),
                                                ((1e5, 2e5), "one AC point at 100 kHz")])
def test_psrr_refuses_another_frequency(tmp_path, frequencies, words):
    psrr_file(tmp_path, "off", 0.4e-6, frequencies=frequencies)
    psrr_file(tmp_path, "on", 1.0e-6)
    with pytest.raises(bench.BenchError, match=words):
        bench.psrr(tmp_path)


def test_psrr_refuses_a_missing_operating_point(tmp_path):
    psrr_file(tmp_path, "off", 0.4e-6)
    psrr_file(tmp_path, "on", 1.0e-6)
    (tmp_path / "psrr_on_op.data").unlink()
    with pytest.raises(bench.BenchError, match="psrr_on_op.data: no such data file"):
        bench.psrr(tmp_path)


@pytest.mark.parametrize("text, words", [
    ("v(vdd) = 1.2\nv(xdut.q1) = garbled\n", "is not a printed value"),
    ("v(vdd) 1.2\n", "is not a printed value"),
    ("v(vdd) = 1.2\n", "the print names v\\(vdd\\), not"),
])
def test_psrr_refuses_a_garbled_print(tmp_path, text, words):
    psrr_file(tmp_path, "off", 0.4e-6)
    psrr_file(tmp_path, "on", 1.0e-6)
    (tmp_path / "psrr_off_op.data").write_text(text)
    with pytest.raises(bench.BenchError, match=words):
        bench.psrr(tmp_path)


def test_psrr_refuses_controls_out_of_order(tmp_path):
    names = ["v(vdd)"] + [f"v(xdut.q{stage})" for stage in range(bench.BRANCHES, 0, -1)]
    psrr_file(tmp_path, "off", 0.4e-6, names=names)
    psrr_file(tmp_path, "on", 1.0e-6)
    with pytest.raises(bench.BenchError, match="the print names"):
        bench.psrr(tmp_path)

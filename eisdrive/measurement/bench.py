# ----------------------------------------------------------------------
# bench.py  Figures of the row benches from their data files
# ----------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from eisdrive.measurement import measure

STEPS = 32
BRANCHES = 16
FIRST_EDGE = 3
TRAN_COLUMNS = ("time", "load", "supply_vdd", "supply_vddd", "v(clk)")
# The tran decks also write the supply, one branch's source net and the
# bias nodes that mark the corner of the glitch and supply-current rows.
SOURCE_BRANCH = 8
NODE_COLUMNS = ("time", "v(vdd)", f"v(xdut.xcore.s{SOURCE_BRANCH})", "v(xdut.xcore.xbias.rs)", "v(xdut.xcore.g)",
                "v(iref)")
PSRR_STATES = ("off", "on")
RIPPLE_HZ = 100e3
FOURIER_FLOOR_DBC = -80.0


class BenchError(ValueError):
    """A bench data file that cannot give its figures."""


# ---------------------------------------------------------------- data files

def read_columns(path, names):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such data file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise BenchError(f"{path}: the file is empty")
    header = tuple(lines[0].split())
    if header != tuple(names):
        raise BenchError(f"{path}: the header names {' '.join(header) or 'nothing'}, not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}, line {number}: {len(fields)} values where {len(names)} are due "
                             f"(truncated or garbled)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}, line {number}: '{line.strip()}' is not a row of numbers") from None
    if not rows:
        raise BenchError(f"{path}: the file holds a header and no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: the data hold values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


# ---------------------------------------------------------------- tran

def rising_edges(time, clock):
    """Times at which the clock rises through half its swing."""
    level = (np.max(clock) + np.min(clock)) / 2
    above = clock >= level
    found = np.flatnonzero(~above[:-1] & above[1:])
    return np.array([time[i] + (level - clock[i]) * (time[i + 1] - time[i]) / (clock[i + 1] - clock[i])
                     for i in found])


def measured_period(time, clock, first_edge=FIRST_EDGE, steps=STEPS):
    """Start and clock step of the period from the given rising edge (counted from 1)."""
    edges = rising_edges(time, clock)
    needed = first_edge + steps - 1
    if len(edges) < needed:
        raise BenchError(f"the clock has {len(edges)} rising edges, {needed} are needed for one period from "
                         f"edge {first_edge}")
    spacing = np.diff(edges)
    step = float(np.median(spacing))
    if np.max(np.abs(spacing - step)) > 1e-3 * step:
        raise BenchError("the clock edges are not evenly spaced")
    return float(edges[first_edge - 1]), step


def tran_figures(time, load, supply, clock, steps=STEPS, first_edge=FIRST_EDGE):
    """Row figures of one period from the given clock edge (counted from 1)."""
    start, step = measured_period(time, clock, first_edge, steps)
    period = steps * step
    try:
        harmonics = measure.harmonics(time, load, 1 / period, start)
        hd = measure.hd29_dbc(harmonics)
        found = measure.glitches(time, load, step, start, steps)
        supply_mean = measure.mean(time, supply, start, start + period)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if found.skew is None:
        raise BenchError("the period has no up-step or no down-step, so the skew is undecided")
    return {
        "amp_ua": harmonics[0] * 1e6,
        "hd29_dbc": hd,
        "glitch_fc": float(np.max(np.abs(found.charges))) * 1e15,
        "glitch_edge_fc": float(np.max(np.abs(found.bare))) * 1e15,
        "glitch_skew_ns": found.skew * 1e9,
        "latency_ns": found.latency * 1e9,
        "isup_ua": supply_mean * 1e6,
        "frequency_khz": 1e-3 / period,
        "harmonics": harmonics,
    }


def node_figures(columns, start, step, steps=STEPS):
    """Branch source net and bias voltages over the period from start, in mV and V."""
    time = columns["time"]
    stop = start + steps * step
    try:
        vdd = measure.mean(time, columns["v(vdd)"], start, stop)
        net = measure.source_net(time, columns[f"v(xdut.xcore.s{SOURCE_BRANCH})"], vdd, step, start, steps)
        vsg = measure.mean(time, columns["v(xdut.xcore.xbias.rs)"] - columns["v(xdut.xcore.g)"], start, stop)
        vgs = measure.mean(time, columns["v(iref)"], start, stop)
    except measure.MeasureError as error:
        raise BenchError(f"branch {SOURCE_BRANCH} or the bias nodes: {error}") from None
    return {"switch_drop_mv": net.drop * 1e3, "source_fall_mv": net.fall * 1e3, "vsg_reference_v": vsg,
            "vgs_sink_v": vgs}


def read_fourier(path, highest=measure.HIGHEST):
    """Magnitudes of harmonics 1..highest from the table of ngspice's fourier command."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such fourier table")
    magnitudes = {}
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0].isdigit():
            try:
                magnitudes[int(fields[0])] = float(fields[2])
            except ValueError:
                raise BenchError(f"{path}: '{line.strip()}' is not a row of the table") from None
    missing = [number for number in range(1, highest + 1) if number not in magnitudes]
    if missing:
        raise BenchError(f"{path}: harmonics {', '.join(map(str, missing))} are missing from the table")
    return np.array([magnitudes[number] for number in range(1, highest + 1)])


def compare_routes(own, other, floor_dbc=FOURIER_FLOOR_DBC):
    """Hold the DFT's harmonics 1..9 to a second route's.

    The fundamental must agree within 1 %, and HD2..HD9 together within
    1 dB and each harmonic within 2 dB where either route puts them above
    the floor, which catches a factor of 2 or a harmonic read in the wrong
    bin.
    """
    own, other = np.asarray(own, dtype=float), np.asarray(other, dtype=float)
    if abs(own[0] / other[0] - 1) > 0.01:
        raise BenchError(f"the fundamental is {own[0] * 1e6:.4g} uA by the DFT and {other[0] * 1e6:.4g} uA by "
                         f"ngspice's fourier")
    def dbc(values):
        return 20 * np.log10(np.maximum(values[1:], 1e-300) / values[0])
    total = [measure.hd29_dbc(values) for values in (own, other)]
    if max(total) > floor_dbc and abs(total[0] - total[1]) > 1.0:
        raise BenchError(f"HD2..HD9 is {total[0]:.2f} dBc by the DFT and {total[1]:.2f} dBc by ngspice's fourier")
    for number, (first, second) in enumerate(zip(dbc(own), dbc(other)), start=2):
        if max(first, second) > floor_dbc and abs(first - second) > 2.0:
            raise BenchError(f"harmonic {number} is {first:.1f} dBc by the DFT and {second:.1f} dBc by "
                             f"ngspice's fourier")


def tran(folder, first_edge=FIRST_EDGE):
    columns = read_columns(Path(folder) / "tran.data", TRAN_COLUMNS)
    supply = columns["supply_vdd"] + columns["supply_vddd"]
    figures = tran_figures(columns["time"], columns["load"], supply, columns["v(clk)"], first_edge=first_edge)
    start, step = measured_period(columns["time"], columns["v(clk)"], first_edge)
    figures.update(node_figures(read_columns(Path(folder) / "nodes.data", NODE_COLUMNS), start, step))
    other = read_fourier(Path(folder) / "fourier.txt")
    compare_routes(figures.pop("harmonics"), other)
    figures["fourier_amp_ua"] = other[0] * 1e6
    figures["fourier_hd29_dbc"] = measure.hd29_dbc(other)
    return figures


# ---------------------------------------------------------------- psrr

def larger_state(values):
    """The state with the larger transadmittance, and its value."""
    if not values:
        raise BenchError("no state was measured")
    state = max(values, key=lambda name: values[name])
    return state, values[state]


def read_printed(path, names):
    """The values of an ngspice print written as one "name = value" line each, in the given order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such data file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition(" = ")
        try:
            value = float(text)
        except ValueError:
            value = None
        if not equals or value is None or not np.isfinite(value):
            raise BenchError(f"{path}, line {number}: '{line.strip()}' is not a printed value")
        values[name.strip()] = value
    if tuple(values) != tuple(names):
        raise BenchError(f"{path}: the print names {' '.join(values) or 'nothing'}, not {' '.join(names)}")
    return values


def psrr_state(folder, state, frequency=RIPPLE_HZ):
    """Load current per volt of supply at the ripple frequency in one stopped state, from its AC point."""
    folder = Path(folder)
    path = folder / f"psrr_{state}.data"
    columns = read_columns(path, ("frequency", "gy"))
    if len(columns["gy"]) != 1 or abs(columns["frequency"][0] / frequency - 1) > 1e-6:
        raise BenchError(f"{path}: one AC point at {frequency / 1e3:g} kHz is due, not "
                         f"{', '.join(f'{value / 1e3:g}' for value in columns['frequency'])} kHz")
    names = ("v(vdd)",) + tuple(f"v(xdut.q{stage})" for stage in range(1, BRANCHES + 1))
    point = read_printed(folder / f"psrr_{state}_op.data", names)
    controls = np.array([point[f"v(xdut.q{stage})"] for stage in range(1, BRANCHES + 1)])
    half = point["v(vdd)"] / 2
    held = np.all(controls > half) if state == "on" else np.all(controls < half)
    if not held:
        raise BenchError(f"{folder / f'psrr_{state}_op.data'}: the stage outputs at the operating point are "
                         f"not the all-{state} word")
    return columns["gy"][0]


def psrr(folder):
    """Load current per volt of supply at 100 kHz in both stopped states, in uA/V."""
    values = {state: psrr_state(folder, state) * 1e6 for state in PSRR_STATES}
    figures = {f"gy_{state}_uav": value for state, value in values.items()}
    figures["gy_uav"] = larger_state(values)[1]
    return figures


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisdrive.measurement.bench",
                                     description="Prints the figures of a row bench's run as name = value.")
    parser.add_argument("bench", choices=["psrr", "tran"])
    parser.add_argument("folder", nargs="?", help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--first-edge", type=int, default=FIRST_EDGE,
                        help=f"tran: the clock edge, counted from 1, that opens the measured period "
                             f"(default {FIRST_EDGE})")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give the run's folder or set SIGNOFF_DIR")
    try:
        if arguments.bench == "tran":
            figures = tran(folder, arguments.first_edge)
        else:
            figures = psrr(folder)
    except BenchError as error:
        print(f"eisdrive.measurement.bench {arguments.bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

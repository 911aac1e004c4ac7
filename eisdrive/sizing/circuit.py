# ----------------------------------------------------------------------
# circuit.py  Sizes and table model of the stepped-sine generator
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from eisdrive.sizing import chooser
from eisdrive.sizing.stack import Device, Stack

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
OUTPUT_POINTS = 25
MAX_DROP = 0.5
SWING = 0.3


class BiasError(ValueError):
    """A bias that the devices cannot reach inside their tables."""


@dataclass(frozen=True)
class Switch:
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Sizes:
    """Every device of the generator's analog part; widths are finger counts unless named."""

    counts: tuple
    unit_current: float
    mirror_l: float
    cascode_l: float
    switches: tuple
    reference_fingers: int
    reference_switch: Switch
    reference_switch_fingers: int
    nmos_l: float
    nmos_cascode_l: float
    input_fingers: int
    feed_fingers: int
    sink_fingers: int
    gc_source_fingers: int
    gc_diode: Switch
    gcn_source_fingers: int
    mirror_pmos: Switch
    gcn_diode: Switch


@dataclass
class Conditions:
    """One corner: supply, load and the tables of both device types."""

    name: str
    vdd: float
    nmos: object
    pmos: object
    iref: float
    load_ohm: float
    mid: float


# ---------------------------------------------------------------- devices

def unit_stack(sizes, corner, fingers=1):
    return Stack(Device(corner.pmos, fingers, sizes.mirror_l), Device(corner.pmos, fingers, sizes.cascode_l))


def nmos_stack(sizes, corner, fingers):
    return Stack(Device(corner.nmos, fingers, sizes.nmos_l), Device(corner.nmos, fingers, sizes.nmos_cascode_l))


def switch_drop(switch, fingers, corner, current):
    """VSD of a source switch (gate at VSS) that carries this current, in V."""
    device = Device(corner.pmos, fingers * switch.width_um / corner.pmos.w_um, switch.length_um)
    vdd = corner.vdd
    if current <= 0:
        return 0.0

    def excess(drop):
        return device.current(0.0, vdd - drop, vdd, vdd) - current

    if excess(MAX_DROP) < 0:
        raise BiasError(f"a switch of {device.width_um:g} um at L = {device.length_um:g} um cannot carry "
                        f"{current * 1e6:.3g} uA at {corner.name} with less than {MAX_DROP:g} V across it")
    return brentq(excess, 0.0, MAX_DROP, xtol=1e-9)


# ---------------------------------------------------------------- bias

def diode(device, current, source, bulk):
    """Gate voltage of a diode-connected device at this current."""
    sign = -1 if device.pmos else 1
    low, high = source + sign * 0.02, source + sign * (float(device.table.vgs[-1]) - 0.01)

    def excess(gate):
        return device.current(gate, gate, source, bulk) - current

    if excess(high) < 0:
        raise BiasError(f"a {device.table.device} diode of {device.fingers:g} fingers at L = "
                        f"{device.length_um:g} um cannot carry {current * 1e6:.3g} uA at |VGS| up to "
                        f"{abs(high - source):.2f} V")
    return brentq(excess, low, high, xtol=1e-8)


def bias(sizes, corner):
    """Bias voltages and currents: VGN, GCN, GC, G, the reference current and source."""
    vdd = corner.vdd
    n_in = Device(corner.nmos, sizes.input_fingers, sizes.nmos_l)
    vgn = diode(n_in, corner.iref, 0.0, 0.0)

    # cascode gate of the NMOS mirrors, from a PMOS mirror fed at VGN
    p_diode = Device(corner.pmos, 1, sizes.mirror_pmos.length_um)
    n_source = Device(corner.nmos, sizes.gcn_source_fingers, sizes.nmos_l)
    n_gcn = Device(corner.nmos, sizes.gcn_diode.width_um / corner.nmos.w_um, sizes.gcn_diode.length_um)
    p_gate = vdd - 0.4
    for _ in range(3):
        i_gcn_in = n_source.current(vgn, p_gate, 0.0, 0.0)
        p_gate = diode(p_diode, i_gcn_in, vdd, vdd)
    gcn = 0.5
    for _ in range(3):
        i_gcn = p_diode.current(p_gate, gcn, vdd, vdd)
        gcn = diode(n_gcn, i_gcn, 0.0, 0.0)

    # cascode gate of the PMOS units, a diode from VDD fed at VGN
    n_gc = Device(corner.nmos, sizes.gc_source_fingers, sizes.nmos_l)
    p_gc = Device(corner.pmos, sizes.gc_diode.width_um / corner.pmos.w_um, sizes.gc_diode.length_um)
    gc = vdd - 0.6
    for _ in range(3):
        i_gc = n_gc.current(vgn, gc, 0.0, 0.0)
        gc = diode(p_gc, i_gc, vdd, vdd)

    # reference: feed stack into the PMOS diode stack behind its always-on switch
    feed = nmos_stack(sizes, corner, sizes.feed_fingers)
    reference = unit_stack(sizes, corner, sizes.reference_fingers)
    source = vdd - 0.02
    for _ in range(4):
        def excess(gate):
            return reference.current(source, gate, gc, gate, vdd) - feed.current(0.0, vgn, gcn, gate, 0.0)

        low, high = source - float(corner.pmos.vgs[-1]) + 0.01, source - 0.05
        if excess(low) * excess(high) > 0:
            raise BiasError(f"at {corner.name} the feed and the reference diode meet at no gate voltage "
                            f"from {low:.3f} to {high:.3f} V")
        gate = brentq(excess, low, high, xtol=1e-8)
        i_ref = feed.current(0.0, vgn, gcn, gate, 0.0)
        source = vdd - switch_drop(sizes.reference_switch, sizes.reference_switch_fingers, corner, i_ref)
    return dict(vgn=vgn, gcn=gcn, gc=gc, g=gate, reference_source=source, reference_current=i_ref,
                gc_current=i_gc, gcn_current=i_gcn, gcn_input_current=i_gcn_in, gcn_mirror_gate=p_gate)


# ---------------------------------------------------------------- output

def branch_sources(sizes, corner, point):
    """Source voltage of each branch behind its switch pair, at mid output."""
    unit = unit_stack(sizes, corner)
    vdd = corner.vdd
    out = corner.mid * vdd
    sources = []
    for count, switch in zip(sizes.counts, sizes.switches):
        source = vdd - 0.02
        for _ in range(4):
            current = count * unit.current(source, point["g"], point["gc"], out, vdd)
            source = vdd - switch_drop(switch, 2, corner, current)
        sources.append(source)
    return sources


def branch_curves(sizes, corner, point, outputs):
    """Current of each branch against the output voltage.

    The switch drop changes by far less than a millivolt over the swing, so
    each branch keeps the source voltage it has at mid output.
    """
    unit = unit_stack(sizes, corner)
    curves = []
    for count, source in zip(sizes.counts, branch_sources(sizes, corner, point)):
        curves.append(count * np.array([unit.current(source, point["g"], point["gc"], out, corner.vdd)
                                        for out in outputs]))
    return curves


def sink_curve(sizes, corner, point, outputs):
    sink = nmos_stack(sizes, corner, sizes.sink_fingers)
    return np.array([sink.current(0.0, point["vgn"], point["gcn"], out, 0.0) for out in outputs])


def staircase(sizes, corner, point):
    """Load current at each of the 32 steps, solved with the output voltage it causes."""
    vdd = corner.vdd
    mid = corner.mid * vdd
    outputs = np.linspace(mid - SWING, mid + SWING, OUTPUT_POINTS)
    curves = branch_curves(sizes, corner, point, outputs)
    sink = sink_curve(sizes, corner, point, outputs)
    branches = len(sizes.counts)
    load = []
    for step in range(2 * branches):
        on = [m for m in range(branches) if m < step <= m + branches]
        total = sum((curves[m] for m in on), np.zeros_like(outputs)) - sink

        def balance(out):
            return np.interp(out, outputs, total) - (out - mid) / corner.load_ohm

        out = brentq(balance, outputs[0], outputs[-1], xtol=1e-9)
        load.append((out - mid) / corner.load_ohm)
    return np.array(load)


def spectrum(load):
    """Fundamental amplitude and HD2..HD9 in dBc of the held staircase."""
    amplitudes = chooser.level_harmonics(load)
    distortion = float(np.sum(amplitudes[1:] ** 2))
    return float(amplitudes[0]), 10 * np.log10(max(distortion, 1e-30) / amplitudes[0] ** 2)

# ----------------------------------------------------------------------
# sizes.py  Device sizes of the stepped-sine generator
# ----------------------------------------------------------------------

import math
import sys
from dataclasses import replace

import numpy as np
from scipy.optimize import brentq

from eisdrive.layout import cells, rules
from eisdrive.schematic import sheets
from eisdrive.sizing import chooser, circuit, floorplan
from eisdrive.sizing.circuit import NMOS, PMOS, Conditions, Sizes, Switch
from eisdrive.sizing.stack import Device

GRID_UM = 0.005
L_MIN_UM = 0.13
L_MAX_UM = 10.0
MISMATCH_DRAWS = 4000
MISMATCH_SEED = 1
CASCODE_LENGTHS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8)
NMOS_CASCODE_LENGTHS = (0.25, 0.35, 0.5, 0.7, 1.0)
THERMAL_VOLTAGE = 0.02585
# Sixteen branches take two units each at least. A refused specification searches up to
# MOST_UNITS for its least budget.
LEAST_UNITS = 32
MOST_UNITS = 20000


class SizingError(Exception):
    """A specification that the sizing cannot meet, with the figure that stops it and the field to change."""

    def __init__(self, message, path=None, field=None):
        self.path = None if path is None else str(path)
        self.field = field
        self.message = message
        where = ": ".join(part for part in (self.path, field) if part)
        super().__init__(f"{where}: {message}" if where else message)


def up(value, grid=GRID_UM):
    return round(math.ceil(round(value / grid, 6)) * grid, 3)


def nearest(value, grid=GRID_UM):
    return round(round(value / grid) * grid, 3)


def note(log, text):
    print(f"size: {text}", file=log or sys.stderr)


# ---------------------------------------------------------------- corners

def conditions(spec, tables, name):
    corner = spec.corners[name]
    devices = tables[spec.table_corner(name)]
    return Conditions(name, corner.vdd, devices[NMOS], devices[PMOS], spec.iref_ua * 1e-6, spec.load_ohm,
                      spec.mid_supply)


# ---------------------------------------------------------------- unit count

def other_devices(spec, units, pitch_um, switch_um):
    """Devices of every part but the units: switches, bias, dummies, drivers and sequencer."""
    branches = len(chooser.weights())
    plan = floorplan.estimate(max(units, LEAST_UNITS), pitch_um, switch_um, branches, 0.0, 0.0)
    return sheets.device_estimate(0, plan.dummy_units, branches, spec.gates, spec.decoupling_pf > 0)


def units_within(spec, devices, pitch_um, switch_um):
    """The most units that a device budget leaves with every other part counted; below LEAST_UNITS it stops."""
    units = devices // 2
    for _ in range(20):
        allowed = (devices - other_devices(spec, units, pitch_um, switch_um)) // 2
        allowed -= allowed % 2
        if allowed == units or allowed < LEAST_UNITS:
            return allowed
        units = allowed
    return units


def least_units(share_dbc, most=MOST_UNITS):
    """The fewest units whose rounding meets the share, or None up to `most`.

    The best rounding within a total can only improve as the total grows,
    since every smaller total's candidates stay allowed, so a bisection finds
    the least.
    """
    if chooser.choose(most).hd29_dbc > share_dbc:
        return None
    low, high = LEAST_UNITS - 2, most
    while high - low > 2:
        middle = (low + high) // 4 * 2
        if chooser.choose(middle).hd29_dbc <= share_dbc:
            high = middle
        else:
            low = middle
    return high


def least_devices(spec, units, pitch_um, switch_um):
    """The least device budget that leaves `units` units."""
    devices = 2 * units + other_devices(spec, units, pitch_um, switch_um)
    while units_within(spec, devices, pitch_um, switch_um) < units:
        devices += 1
    while devices > 1 and units_within(spec, devices - 1, pitch_um, switch_um) >= units:
        devices -= 1
    return devices


def unit_pitch(finger_um):
    """Pitch in um of the unit at the table width, which the unit's length does not change."""
    width = round(finger_um * 1000)
    first = cells.unit_cell(cells.Sizes("", width, 1000, width, 500, width, 130))
    return first.pitch[0] / 1000, first.pitch[1] / 1000


def unit_count(spec):
    """The units within the device budget and their counts, from the specification alone.

    Runs before any table is measured, so that a budget that cannot serve
    is refused at once, with the least device budget that would.
    """
    grid = spec.characterisation.grid
    index = grid.devices.index(PMOS)
    finger = grid.widths_um[index]
    if finger < rules.STRIP_MIN_UM:
        raise SizingError(f"the PMOS table width {finger:g} um is below the least unit strip of "
                          f"{rules.STRIP_MIN_UM:g} um", spec.characterisation.path, f"tables.widths[{index}]")
    pitch = unit_pitch(finger)
    devices = spec.budget["devices"]
    share = spec.budget["hd29_rounding_dbc"]
    units = units_within(spec, devices, pitch, floorplan.SWITCH_UM)
    choice = chooser.choose(units) if units >= LEAST_UNITS else None
    if choice is not None and choice.hd29_dbc <= share:
        return units, choice

    if choice is None:
        reason = (f"{devices} devices leave {max(units, 0)} units for the output array once the switches, "
                  f"dummies, drivers and sequencer are counted, fewer than the {LEAST_UNITS} of sixteen "
                  f"branches of two")
    else:
        reason = (f"{devices} devices leave {units} units, whose rounding gives {choice.hd29_dbc:.1f} dBc "
                  f"against the budget.hd29_rounding_dbc share of {share:g} dBc")
    needed = least_units(share)
    if needed is None:
        raise SizingError(f"{reason}; no unit count up to {MOST_UNITS} meets the budget.hd29_rounding_dbc "
                          f"share of {share:g} dBc, so that share must be raised", spec.path,
                          "budget.hd29_rounding_dbc")
    least = least_devices(spec, needed, pitch, floorplan.SWITCH_UM)
    raise SizingError(f"{reason}; the least device budget that meets the budget.hd29_rounding_dbc share of "
                      f"{share:g} dBc is {least} ({needed} units)", spec.path, "budget.devices")


# ---------------------------------------------------------------- mismatch

def mismatch_hd(counts, sigma, draws=MISMATCH_DRAWS, seed=MISMATCH_SEED, point=99.7):
    """A point of the HD2..HD9 distribution over draws of unit mismatch.

    The weights are exact, so that only the mismatch share is seen, and each
    branch carries the mean of its own units' errors.
    """
    generator = np.random.default_rng(seed)
    counts = np.asarray(counts)
    weights = chooser.weights(len(counts))
    values = np.empty(draws)
    for draw in range(draws):
        errors = np.array([generator.standard_normal(count).mean() for count in counts]) * sigma
        values[draw] = chooser.hd29_dbc(weights * (1 + errors))
    return float(np.percentile(values, point))


def unit_sigma_limit(counts, share_dbc, low=0.001, high=0.5):
    """The largest per-unit current sigma whose mismatch share meets the budget, at most `high`."""
    if mismatch_hd(counts, high) <= share_dbc:
        return high
    if mismatch_hd(counts, low) > share_dbc:
        return None
    return brentq(lambda sigma: mismatch_hd(counts, sigma) - share_dbc, low, high, xtol=1e-5)


def unit_sigma(table, fit, length, current, drop, vsd=0.15):
    """Per-unit current sigma from the Pelgrom fit, and the unit's gm/ID."""
    device = Device(table, 1, length)
    bulk = 1.0
    source = bulk - drop
    drain = source - vsd
    gate = device.gate_for(current, drain, source, bulk)
    gm_id = device.quantity("gm_id", gate, drain, source, bulk)
    area = table.w_um * length
    sigma_vt = fit["a_vt_mv_um"] * 1e-3 / math.sqrt(area)
    sigma_beta = fit["a_beta_pct_um"] / 100 / math.sqrt(area)
    return math.hypot(gm_id * sigma_vt, sigma_beta), gm_id


def shortest_length(fits, low=L_MIN_UM, high=L_MAX_UM):
    """The shortest length on the grid for which fits(length) holds, or None."""
    if fits(low):
        return low
    if not fits(high):
        return None
    while high - low > GRID_UM * 1.5:
        middle = nearest((low + high) / 2)
        if fits(middle):
            high = middle
        else:
            low = middle
    return high


def longest_length(fits, low=L_MIN_UM, high=L_MAX_UM):
    """The longest length on the grid for which fits(length) still holds, or None."""
    if fits(high):
        return high
    if not fits(low):
        return None
    while high - low > GRID_UM * 1.5:
        middle = nearest((low + high) / 2)
        if fits(middle):
            low = middle
        else:
            high = middle
    return low


# ---------------------------------------------------------------- switches

def finger_current(table, length, vgs, drop):
    """Current of one finger of the table width with its gate at VSS and this drop."""
    return table.at("ids", length, vgs, drop, 0.0)


def switch_for(current, devices, corner, drop):
    """`devices` parallel devices that drop exactly this much at this current, and no wider.

    Each device is one finger of the table width, lengthened for the drop;
    where even the shortest finger drops too much, the width grows instead.
    """
    table = corner.pmos
    per_device = current / devices
    at_shortest = finger_current(table, L_MIN_UM, corner.vdd, drop)
    if at_shortest < per_device:
        return Switch(up(table.w_um * per_device / at_shortest), L_MIN_UM)
    return Switch(table.w_um, longest_length(
        lambda length: finger_current(table, length, corner.vdd, drop) >= per_device))


def reference_switch_for(current, corner, drop):
    fingers = math.ceil(current / finger_current(corner.pmos, L_MIN_UM, corner.vdd, drop))
    return switch_for(current, fingers, corner, drop), fingers


# ---------------------------------------------------------------- bias diodes

def diode_length(table, fingers, current, target, source, bulk):
    """The length of a diode-connected device whose |VGS| reaches target at this current."""
    def vgs(length):
        try:
            return abs(source - circuit.diode(Device(table, fingers, length), current, source, bulk))
        except circuit.BiasError:
            return math.inf

    if vgs(L_MAX_UM) < target:
        raise SizingError(f"a {table.device} diode of {fingers} fingers reaches only {vgs(L_MAX_UM):.3f} V at "
                          f"{current * 1e6:.3g} uA, below the {target:.3f} V that its cascode gate needs")
    return shortest_length(lambda length: vgs(length) >= target)


def saturation(gm_id):
    """A saturation voltage from gm/ID, never below four thermal voltages."""
    return max(2 / gm_id, 4 * THERMAL_VOLTAGE)


def cascode_offset(sizes, corner, out):
    """VDD - GC that leaves mirror and cascode equal margins above saturation at this output."""
    vdd = corner.vdd
    source = vdd - 0.02
    unit = circuit.unit_stack(sizes, corner)
    reference = circuit.unit_stack(sizes, corner, sizes.reference_fingers)
    current = sizes.unit_current * sizes.reference_fingers

    def balance(offset):
        gc = vdd - offset
        gate = reference.diode_gate(current, source, gc, vdd)
        node = unit.middle(source, gate, gc, out, vdd)
        mirror = unit.mirror.quantity("gm_id", gate, node, source, vdd)
        cascode = unit.cascode.quantity("gm_id", gc, out, node, vdd)
        return (source - node - saturation(mirror)) - (node - out - saturation(cascode))

    return crossing(balance, np.arange(0.30, 1.0, 0.01), "VDD - GC")


def crossing(function, points, name):
    """The root of a falling or rising function, bracketed by a scan where it can be evaluated."""
    previous = None
    for point in points:
        try:
            value = function(point)
        except (ValueError, ArithmeticError):
            previous = None
            continue
        if previous is not None and (previous[1] < 0) != (value < 0):
            return brentq(function, previous[0], point, xtol=1e-5)
        previous = (point, value)
    raise SizingError(f"no {name} from {points[0]:.2f} to {points[-1]:.2f} V balances the margins")


def nmos_cascode_target(sizes, corner, vgn, out):
    """GCN that leaves the sink's mirror and cascode equal margins at this output."""
    sink = circuit.nmos_stack(sizes, corner, sizes.sink_fingers)

    def balance(gcn):
        node = sink.middle(0.0, vgn, gcn, out, 0.0)
        mirror = sink.mirror.quantity("gm_id", vgn, node, 0.0, 0.0)
        cascode = sink.cascode.quantity("gm_id", gcn, out, node, 0.0)
        return (node - saturation(mirror)) - (out - node - saturation(cascode))

    return crossing(balance, np.arange(vgn + 0.02, out + 0.6, 0.01), "GCN")


# ---------------------------------------------------------------- nmos chain

def nmos_length(spec, corner, fit, input_fingers, feed_fingers, finger_current_a):
    """The shortest NMOS mirror length whose feed ratio meets the amplitude's mismatch share.

    The share is three sigma of the amplitude; the reference against the
    array adds in quadrature, and is small beside the feed's own ratio.
    """
    table = corner.nmos
    limit = spec.budget["amplitude_mismatch_pct"] / 100 / 3

    def sigma(length):
        device = Device(table, 1, length)
        gate = circuit.diode(device, finger_current_a, 0.0, 0.0)
        gm_id = device.quantity("gm_id", gate, gate, 0.0, 0.0)
        area = table.w_um * length
        finger = math.hypot(gm_id * fit["a_vt_mv_um"] * 1e-3, fit["a_beta_pct_um"] / 100) / math.sqrt(area)
        return finger * math.sqrt(1 / input_fingers + 1 / feed_fingers)

    length = shortest_length(lambda value: sigma(value) <= limit)
    if length is None:
        least = math.ceil(3 * sigma(L_MAX_UM) * 1e4) / 100
        raise SizingError(f"no NMOS length up to {L_MAX_UM:g} um holds the feed ratio to {limit * 100:.2f} % "
                          f"sigma; the least share that the longest gives is {least:g} %", spec.path,
                          "budget.amplitude_mismatch_pct")
    return length, sigma(length)


# ---------------------------------------------------------------- design

def staircase_hd(sizes, corner):
    point = circuit.bias(sizes, corner)
    amplitude, hd = circuit.spectrum(circuit.staircase(sizes, corner, point))
    return amplitude, hd, point


def design(spec, tables, fits, log=None):
    """Sizes of every analog device, with the choices that led to them."""
    choices = {}
    tt, ss = conditions(spec, tables, "tt"), conditions(spec, tables, "ss")
    pmos_fit, nmos_fit = fits["sg13_lv_pmos"], fits["sg13_lv_nmos"]
    drop = spec.budget["switch_drop_mv"] * 1e-3
    finger = tt.pmos.w_um

    # unit count in budget
    budget, choice = unit_count(spec)
    unit_current = spec.amplitude_ua * 1e-6 / choice.fundamental
    choices.update(unit_budget=budget, units=choice.units, rounding_dbc=choice.hd29_dbc)
    note(log, f"{choice.units} units within a budget of {budget}, rounding {choice.hd29_dbc:.2f} dBc")

    # mirror length from mismatch
    share = spec.budget["hd29_mismatch_dbc"]
    sigma_limit = unit_sigma_limit(choice.counts, share)
    if sigma_limit is None:
        raise SizingError(f"{share:g} dBc would need a unit sigma below 0.1 % with {choice.units} units",
                          spec.path, "budget.hd29_mismatch_dbc")
    mirror_l = shortest_length(lambda length: unit_sigma(tt.pmos, pmos_fit, length, unit_current, drop)[0]
                               <= sigma_limit)
    if mirror_l is None:
        longest = unit_sigma(tt.pmos, pmos_fit, L_MAX_UM, unit_current, drop)[0]
        raise SizingError(f"the {share:g} dBc share needs a unit sigma of {sigma_limit * 100:.2f} %, and the "
                          f"longest mirror ({L_MAX_UM:g} um) gives {longest * 100:.2f} %; the tightest share "
                          f"that {choice.units} units can meet is {mismatch_hd(choice.counts, longest):.1f} dBc",
                          spec.path, "budget.hd29_mismatch_dbc")
    choices.update(unit_sigma_limit_pct=sigma_limit * 100)
    note(log, f"unit sigma at most {sigma_limit * 100:.2f} %, mirror {finger}/{mirror_l} um")

    # branch switches at ss
    switches = tuple(switch_for(count * unit_current, 2, ss, drop) for count in choice.counts)
    i_ref = spec.reference_ua * 1e-6
    reference_fingers = round(i_ref / unit_current)
    reference_switch, reference_switch_fingers = reference_switch_for(reference_fingers * unit_current, ss, drop)

    # nmos chain fingers
    finger_a = spec.nmos_finger_ua * 1e-6
    input_fingers = round(spec.iref_ua * 1e-6 / finger_a)
    feed_fingers = round(reference_fingers * unit_current / finger_a)
    sink_fingers = round(unit_current * choice.units / 2 / finger_a)
    nmos_l, feed_sigma = nmos_length(spec, tt, nmos_fit, input_fingers, feed_fingers, finger_a)
    choices.update(feed_sigma_pct=feed_sigma * 100)
    note(log, f"NMOS fingers 0.5/{nmos_l} um: input {input_fingers}, feed {feed_fingers}, sink {sink_fingers}")

    bias_a = spec.cascode_bias_ua * 1e-6
    bias_fingers = max(1, round(bias_a / finger_a))
    sizes = Sizes(counts=choice.counts, unit_current=unit_current, mirror_l=mirror_l, cascode_l=0.35,
                  switches=switches, reference_fingers=reference_fingers, reference_switch=reference_switch,
                  reference_switch_fingers=reference_switch_fingers, nmos_l=nmos_l, nmos_cascode_l=0.5,
                  input_fingers=input_fingers, feed_fingers=feed_fingers, sink_fingers=sink_fingers,
                  gc_source_fingers=bias_fingers, gc_diode=Switch(finger, 1.0),
                  gcn_source_fingers=bias_fingers, mirror_pmos=Switch(finger, mirror_l),
                  gcn_diode=Switch(tt.nmos.w_um, 1.0))

    # cascodes for headroom at ss
    amplitude_max = spec.amplitude_row.high * 1e-6
    top = ss.mid * ss.vdd + amplitude_max * ss.load_ohm
    bottom = ss.mid * ss.vdd - amplitude_max * ss.load_ohm
    vgn = circuit.diode(Device(ss.nmos, input_fingers, nmos_l), ss.iref, 0.0, 0.0)
    # PMOS cascode, then NMOS cascode
    best = None
    for field, lengths in (("cascode_l", CASCODE_LENGTHS), ("nmos_cascode_l", NMOS_CASCODE_LENGTHS)):
        base = best[1] if best else sizes
        for length in lengths:
            trial = replace(base, **{field: length})
            try:
                trial = bias_diodes(trial, ss, vgn, top, bottom, bias_a)
                _, hd, _ = staircase_hd(trial, ss)
            except (SizingError, ValueError) as error:
                note(log, f"{field} {length} um rejected: {error}")
                continue
            if best is None or hd < best[0] - 0.05:
                best = (hd, trial)
        if best is None:
            raise SizingError(f"no {field} gives a working bias at ss for the output swing from "
                              f"{bottom:.3f} to {top:.3f} V; a smaller load or a mid-supply nearer 0.5 leaves "
                              f"more headroom", spec.path, "load.resistance_kohm")
    sizes = best[1]
    choices.update(output_hd_ss_dbc=best[0])
    note(log, f"cascodes {finger}/{sizes.cascode_l} and {tt.nmos.w_um}/{sizes.nmos_cascode_l} um, "
              f"HD2..HD9 at ss {best[0]:.1f} dBc")

    # feed fingers for the reference
    point = circuit.bias(sizes, tt)
    feed_fingers = round(sizes.feed_fingers * i_ref / point["reference_current"])
    sizes = replace(sizes, feed_fingers=feed_fingers)
    choices.update(feed_fingers_centred=feed_fingers)

    # amplitude centred at tt
    for _ in range(6):
        amplitude, _, _ = staircase_hd(sizes, tt)
        fingers = round(sizes.reference_fingers * amplitude / (spec.amplitude_ua * 1e-6))
        point = circuit.bias(replace(sizes, reference_fingers=fingers), ss)
        unit_ss = point["reference_current"] / fingers
        switches = tuple(switch_for(count * unit_ss, 2, ss, drop) for count in sizes.counts)
        reference_switch, reference_switch_fingers = reference_switch_for(point["reference_current"], ss, drop)
        resized = replace(sizes, reference_fingers=fingers, switches=switches, reference_switch=reference_switch,
                          reference_switch_fingers=reference_switch_fingers)
        if resized == sizes:
            break
        sizes = resized
    amplitude, _, point = staircase_hd(sizes, tt)
    sizes = replace(sizes, sink_fingers=round(point["reference_current"] / sizes.reference_fingers
                                              * choice.units / 2 / finger_a))
    choices.update(centred_amplitude_ua=amplitude * 1e6)
    note(log, f"reference of {sizes.reference_fingers} fingers centres the amplitude at "
              f"{amplitude * 1e6:.3f} uA at tt")
    return sizes, choices


def bias_diodes(sizes, corner, vgn, top, bottom, bias_a):
    """Lengths of the two cascode-gate diodes for balanced margins at the ends of the swing."""
    vdd = corner.vdd
    offset = cascode_offset(sizes, corner, top)
    source = Device(corner.nmos, sizes.gc_source_fingers, sizes.nmos_l)
    current = source.current(vgn, vdd - offset, 0.0, 0.0)
    gc_l = diode_length(corner.pmos, 1, current, offset, vdd, vdd)
    gcn = nmos_cascode_target(sizes, corner, vgn, bottom)
    current = source.current(vgn, vdd - 0.5, 0.0, 0.0)
    gcn_l = diode_length(corner.nmos, 1, current, gcn, 0.0, 0.0)
    return replace(sizes, gc_diode=Switch(corner.pmos.w_um, gc_l), gcn_diode=Switch(corner.nmos.w_um, gcn_l))

# ----------------------------------------------------------------------
# predict.py  Predicted figures of a sized generator per corner
# ----------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np

from eisdrive.measurement import measure
from eisdrive.sizing import chooser, circuit
from eisdrive.sizing.sizes import conditions, mismatch_hd, unit_sigma

SUPPLY_STEP = 0.01


def supply_to_output(sizes, corner, on):
    """Load current per volt of supply for the branches that are on, the output held at its nominal mid supply.

    Each unit that is on carries the reference's current per finger, so the
    array follows the feed, and only the feed and the sink, with G and GCN
    as the bias solves them, are read from the tables. The array's own
    deviation from the reference (its drain conductance and the switches'
    unequal drops) is left out, because the tables resolve it no better than
    about 1 uA/V (doc/sizing.rst, section 6).
    """
    out = corner.mid * corner.vdd
    units = sum(sizes.counts[branch] for branch in on)
    values = []
    for step in (SUPPLY_STEP, -SUPPLY_STEP):
        shifted = replace(corner, vdd=corner.vdd + step)
        point = circuit.bias(sizes, shifted)
        sink = circuit.nmos_stack(sizes, shifted, sizes.sink_fingers)
        array = point["reference_current"] * units / sizes.reference_fingers
        values.append(array - sink.current(0.0, point["vgn"], point["gcn"], out, 0.0))
    return abs(values[0] - values[1]) / (2 * SUPPLY_STEP)


def feed_term(sizes, corner, point):
    """(2A / I_ref) g_ds,feed: the array's share of the feed stack's output conductance."""
    feed = circuit.nmos_stack(sizes, corner, sizes.feed_fingers)
    conductance = feed.output_conductance(0.0, point["vgn"], point["gcn"], point["g"], 0.0)
    full_scale = point["reference_current"] / sizes.reference_fingers * sum(sizes.counts)
    return full_scale / point["reference_current"] * conductance


def supply_current(sizes, corner, spec):
    """Mean current of both supplies over a period, and the bias voltages it rests on."""
    point = circuit.bias(sizes, corner)
    load = circuit.staircase(sizes, corner, point)
    sink = circuit.nmos_stack(sizes, corner, sizes.sink_fingers)
    mid = corner.mid * corner.vdd
    # array current is the load current plus the sink's, step by step
    sink_current = np.array([sink.current(0.0, point["vgn"], point["gcn"], mid + value * corner.load_ohm, 0.0)
                             for value in load])
    array_mean = float(np.mean(load + sink_current))
    bias = point["reference_current"] + point["gc_current"] + point["gcn_input_current"] + point["gcn_current"]
    total = array_mean + bias + spec.logic_ua * 1e-6
    return total, array_mean, point


def operating_figures(spec, tables, fits, sizes, name):
    """Bias voltages, unit sigma and output conductances at one corner, without the staircase."""
    corner = conditions(spec, tables, name)
    point = circuit.bias(sizes, corner)
    sources = circuit.branch_sources(sizes, corner, point)
    unit_current = point["reference_current"] / sizes.reference_fingers
    largest = int(np.argmax(sizes.counts))
    unit = circuit.unit_stack(sizes, corner)
    mid = corner.mid * corner.vdd
    conductance = unit.output_conductance(sources[largest], point["g"], point["gc"], mid, corner.vdd)
    sink = circuit.nmos_stack(sizes, corner, sizes.sink_fingers)
    sink_conductance = sink.output_conductance(0.0, point["vgn"], point["gcn"], mid, 0.0)
    sigma, gm_id = unit_sigma(corner.pmos, fits["sg13_lv_pmos"], sizes.mirror_l, unit_current,
                              corner.vdd - sources[largest])
    return {
        "vdd_v": corner.vdd,
        "unit_current_na": unit_current * 1e9,
        "unit_gm_id": gm_id,
        "unit_sigma_pct": sigma * 100,
        "unit_conductance_ns": conductance * 1e9,
        "array_conductance_ns": conductance * sum(sizes.counts) * 1e9,
        "sink_conductance_ns": sink_conductance * 1e9,
        "reference_ua": point["reference_current"] * 1e6,
        "vgn_v": point["vgn"],
        "gcn_v": point["gcn"],
        "g_below_vdd_v": corner.vdd - point["g"],
        "gc_below_vdd_v": corner.vdd - point["gc"],
        "vsg_reference_v": point["reference_source"] - point["g"],
        "reference_drop_mv": (corner.vdd - point["reference_source"]) * 1e3,
        "switch_drop_mv": [(corner.vdd - source) * 1e3 for source in sources],
    }


def corner_figures(spec, tables, fits, sizes, name):
    corner = conditions(spec, tables, name)
    point = circuit.bias(sizes, corner)
    load = circuit.staircase(sizes, corner, point)
    amplitude, hd = circuit.spectrum(load)
    all_on = range(len(sizes.counts))
    at_nominal = replace(corner, vdd=spec.corners["tt"].vdd)
    current, array_mean, current_point = supply_current(sizes, at_nominal, spec)
    figures = {
        "amplitude_ua": amplitude * 1e6,
        "hd29_dbc": hd,
        "harmonics_dbc": measure.harmonics_dbc(chooser.level_harmonics(load)),
        **operating_figures(spec, tables, fits, sizes, name),
        "supply_to_output_on_uav": supply_to_output(sizes, corner, all_on) * 1e6,
        "supply_to_output_off_uav": supply_to_output(sizes, corner, []) * 1e6,
        "feed_term_uav": feed_term(sizes, corner, point) * 1e6,
        "supply_current_ua": current * 1e6,
        "supply_array_ua": array_mean * 1e6,
        "supply_vsg_reference_v": current_point["reference_source"] - current_point["g"],
        "supply_vgs_sink_v": current_point["vgn"],
    }
    figures["supply_to_output_uav"] = max(figures["supply_to_output_on_uav"], figures["supply_to_output_off_uav"])
    return figures


def mismatch_figures(sizes, typical):
    """Mismatch share of HD2..HD9 at the 99.7 % point and the median, from the tt unit sigma."""
    sigma = typical["unit_sigma_pct"] / 100
    return {"mismatch_hd29_dbc": mismatch_hd(sizes.counts, sigma),
            "mismatch_hd29_median_dbc": mismatch_hd(sizes.counts, sigma, point=50.0),
            "branch_sigma_pct": [typical["unit_sigma_pct"] / math.sqrt(count) for count in sizes.counts]}

# ----------------------------------------------------------------------
# stage.py  Sizing stage of the stepped-sine generator
# ----------------------------------------------------------------------

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from eisdrive.schematic import sheets
from eisdrive.sizing import circuit, floorplan, glitch, predict, record as sizing_record
from eisdrive.sizing.circuit import NMOS, PMOS
from eisdrive.sizing.sizes import SizingError, conditions, design, note


def devices(top):
    """Devices of the generator by part, counted from its cells."""
    parts = {instance.name: instance.cell.device_count() for instance in top.instances}
    drivers = sum(count for name, count in parts.items() if name.startswith("xdrive"))
    core = next(instance.cell for instance in top.instances if instance.name == "xcore")
    dummies = sum(instance.cell.device_count() for instance in core.instances if instance.name.startswith("xdummy"))
    return dict(analog=parts["xcore"] - dummies, dummies=dummies, drivers=drivers, sequencer=parts["xsequencer"],
                total=top.device_count())


def check_budgets(plan, area_um2, count, budget, path=None):
    """Refuse a floorplan over the area budget or a device count over the device budget."""
    if plan.area_um2 > area_um2:
        raise SizingError(f"the floorplan estimate is {plan.width_um:.1f} x {plan.height_um:.1f} um "
                          f"({plan.area_um2:.0f} um2), above the area budget of {area_um2:g} um2; the least "
                          f"that serves is {math.ceil(plan.area_um2):d}", path, "budget.area_um2")
    if count["total"] > budget:
        raise SizingError(f"{count['total']} devices, above the budget of {budget}; the least that serves is "
                          f"{count['total']}", path, "budget.devices")


def power_sum(values_dbc):
    return 10 * math.log10(sum(10 ** (value / 10) for value in values_dbc))


def budget_table(spec, figures, plan, count):
    """Each budget share beside the worst prediction over the corners and the row's limit.

    The distortion share sums the rounding, output, coupling and mismatch
    shares; its prediction sums the mismatch share at tt with the worse of
    the table and transient staircases at any corner.
    """
    budget = spec.budget
    corners = ("tt", "ss", "ff")

    def worst(key):
        return max(figures[name][key] for name in corners)

    static = max(max(figures[name]["hd29_dbc"], figures[name]["tran_hd29_dbc"]) for name in corners)
    shares = [budget[key] for key in ("hd29_rounding_dbc", "hd29_output_dbc", "hd29_coupling_dbc",
                                      "hd29_mismatch_dbc")]
    return {
        "hd29_dbc": [power_sum(shares), power_sum([static, figures["tt"]["mismatch_hd29_dbc"]]),
                     budget["hd29_row"].high],
        "glitch_schematic_fc": [budget["glitch_schematic_fc"], worst("glitch_fc"), budget["glitch_row"].high],
        "supply_to_output_uav": [budget["supply_to_output_uav"], worst("supply_to_output_uav"),
                                 budget["supply_to_output_row"].high],
        "supply_current_ua": [budget["supply_current_ua"], worst("supply_current_ua"),
                              budget["supply_current_row"].high],
        "area_um2": [budget["area_um2"], plan.area_um2, budget["area_row"].high],
        "devices": [budget["devices"], count["total"], budget["devices"]],
    }


def build(spec, tables, fits, out, runs, jobs=1, log=None, wiring=None, wiring_source=None):
    """Size the generator, predict its figures per corner, and write the record.

    wiring maps each branch to the extracted capacitance of its source net in
    fF, from the drawn array; with it each corner's glitch is also predicted
    with that wiring on the source nets.
    """
    sizes, choices = design(spec, tables, fits, log)
    typical = tables[spec.table_corner("tt")]
    widths = {NMOS: typical[NMOS].w_um, PMOS: typical[PMOS].w_um}
    point = circuit.bias(sizes, conditions(spec, tables, "tt"))
    sizes = replace(sizes, unit_current=point["reference_current"] / sizes.reference_fingers)

    unit = sheets.unit(sizes, widths)
    gate_area = (sizes.reference_fingers * widths[PMOS] * (sizes.mirror_l + sizes.cascode_l)
                 + sizes.input_fingers * widths[NMOS] * sizes.nmos_l
                 + (sizes.feed_fingers + sizes.sink_fingers) * widths[NMOS] * (sizes.nmos_l + sizes.nmos_cascode_l))
    plan = floorplan.estimate(sum(sizes.counts), (unit.pitch[0] / 1000, unit.pitch[1] / 1000),
                              floorplan.SWITCH_UM, len(sizes.counts), gate_area, spec.decoupling_pf)
    count = devices(sheets.top(sizes, widths, spec.decoupling_pf, plan.dummy_units, spec.gates))
    check_budgets(plan, spec.budget["area_um2"], count, spec.budget["devices"], spec.path)
    note(log, f"floorplan {plan.width_um:.1f} x {plan.height_um:.1f} um, {count['total']} devices")

    figures = {}
    for name in ("tt", "ss", "ff"):
        figures[name] = predict.corner_figures(spec, tables, fits, sizes, name)
        note(log, f"{name}: amplitude {figures[name]['amplitude_ua']:.3f} uA, HD2..HD9 "
                  f"{figures[name]['hd29_dbc']:.1f} dBc, supply {figures[name]['supply_current_ua']:.1f} uA")
    figures["tt"].update(predict.mismatch_figures(sizes, figures["tt"]))

    # the schematic's staircase, and with the drawn array's source-net wiring where it is recorded
    jobs_list = [(name, None) for name in ("tt", "ss", "ff")]
    if wiring:
        jobs_list += [(name, wiring) for name in ("tt", "ss", "ff")]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda job: glitch.simulate(spec, sizes, widths, spec.corners[job[0]], runs,
                                                            plan.dummy_units, job[1]), jobs_list))
    for (name, wired), result in zip(jobs_list, results):
        if wired:
            figures[name]["glitch_wired_fc"] = result["glitch_fc"]
            note(log, f"{name}: glitch {result['glitch_fc']:.2f} fC with the source-net wiring")
            continue
        figures[name].update(result)
        note(log, f"{name}: glitch {result['glitch_fc']:.2f} fC, transient amplitude "
                  f"{result['tran_amplitude_ua']:.3f} uA")

    shares = budget_table(spec, figures, plan, count)
    for name, entry in shares.items():
        if entry[1] > entry[0]:
            field = "budget.hd29_*_dbc (summed)" if name == "hd29_dbc" else f"budget.{name}"
            limit = "within" if entry[1] <= entry[2] else "over"
            note(log, f"{spec.path}: {field}: the prediction {entry[1]:.4g} is over the share of {entry[0]:g}, "
                      f"{limit} the row limit of {entry[2]:g}")
    content = sizing_record.text(spec.path, sizing_record.sections(
        spec, sizes, widths, spec.decoupling_pf, choices, figures, plan, count, shares, wiring, wiring_source))
    path = Path(out) / "stepsine.toml"
    sizing_record.write(path, content)
    sizing_record.write(Path(out) / "cells.toml", cells_record(spec, sizes, widths))
    return path


def cells_record(spec, sizes, widths):
    """The drawn cells' record: the unit at its sizes, and the switch of the largest branch."""
    largest = sizes.switches[sizes.counts.index(max(sizes.counts))]
    return "\n".join([
        f"# Generated by eisdrive size from {spec.path}; change the specification, not this file",
        "",
        'kit = "ihp-sg13g2"',
        "",
        "[unit]",
        'device    = "sg13_lv_pmos"',
        f"mirror_w  = {widths[PMOS]:g}",
        f"mirror_l  = {sizes.mirror_l:g}",
        f"cascode_w = {widths[PMOS]:g}",
        f"cascode_l = {sizes.cascode_l:g}",
        "",
        "[switch]",
        'device = "sg13_lv_pmos"',
        f"w      = {largest.width_um:g}",
        f"l      = {largest.length_um:g}",
        "",
    ])

# ----------------------------------------------------------------------
# record.py  Writing and reading the generator's sizing record
# ----------------------------------------------------------------------

import math
import os
import tempfile
from pathlib import Path

from eisdrive import record
from eisdrive.schematic import logic
from eisdrive.sizing.circuit import Sizes, Switch

CORNERS = ("tt", "ss", "ff")
DIGITS = 6

SECTIONS = {
    "counts": {"branches", "units", "unit_budget", "rounding_hd29_dbc"},
    "unit": {"width_um", "mirror_l_um", "cascode_l_um", "design_current_na"},
    "switch": {"width_um", "length_um"},
    "reference": {"fingers", "switch_fingers", "switch_width_um", "switch_length_um"},
    "nmos": {"finger_width_um", "length_um", "cascode_length_um", "input_fingers", "feed_fingers", "sink_fingers"},
    "bias": {"gc_source_fingers", "gc_diode_width_um", "gc_diode_length_um", "gcn_source_fingers",
             "gcn_mirror_width_um", "gcn_mirror_length_um", "gcn_diode_width_um", "gcn_diode_length_um",
             "decoupling_pf"},
    "logic": {"nmos_w_um", "pmos_w_um", "length_um", "delay_length_um"},
}


def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ValueError(f"cannot record {value!r}")
        return repr(float(f"{value:.{DIGITS}g}"))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    raise ValueError(f"cannot record {value!r}")


def table_text(name, values):
    width = max(len(key) for key in values)
    lines = [f"[{name}]"]
    lines += [f"{key:<{width}} = {value_text(value)}" for key, value in values.items()]
    return "\n".join(lines)


def conditions(spec):
    """What the record was sized for, so that a record read alone says it."""
    corners = [spec.corners[name] for name in CORNERS]
    return dict(frequency_khz=spec.frequency_hz / 1e3, steps=spec.steps, load_kohm=spec.load_ohm / 1e3,
                mid_supply=spec.mid_supply, iref_ua=spec.iref_ua, amplitude_ua=spec.amplitude_ua,
                corners=list(CORNERS), vdd_v=[corner.vdd for corner in corners],
                temp_c=[corner.temp for corner in corners])


def sections(spec, sizes, widths, decoupling_pf, choices, figures, plan, devices, shares, wiring=None,
             wiring_source=None):
    """The record as ordered tables; each budget entry is [share, prediction, row limit].

    Each corner's harmonics_dbc holds HD2 to HD9 of the staircase model, and
    tran_harmonics_dbc those of its transient, in dBc. glitch_wired_fc is the
    glitch with the extracted source-net wiring of the drawn array. The
    transient's tran_switch_drop_mv and source_fall_mv hold each branch's
    source net, on and in the step after its turn-off.
    """
    switches = sizes.switches
    return {
        "conditions": conditions(spec),
        "counts": dict(branches=list(sizes.counts), units=sum(sizes.counts),
                       unit_budget=choices["unit_budget"], rounding_hd29_dbc=choices["rounding_dbc"]),
        "unit": dict(width_um=widths["sg13_lv_pmos"], mirror_l_um=sizes.mirror_l, cascode_l_um=sizes.cascode_l,
                     design_current_na=sizes.unit_current * 1e9),
        "switch": dict(width_um=[switch.width_um for switch in switches],
                       length_um=[switch.length_um for switch in switches]),
        "reference": dict(fingers=sizes.reference_fingers, switch_fingers=sizes.reference_switch_fingers,
                          switch_width_um=sizes.reference_switch.width_um,
                          switch_length_um=sizes.reference_switch.length_um),
        "nmos": dict(finger_width_um=widths["sg13_lv_nmos"], length_um=sizes.nmos_l,
                     cascode_length_um=sizes.nmos_cascode_l, input_fingers=sizes.input_fingers,
                     feed_fingers=sizes.feed_fingers, sink_fingers=sizes.sink_fingers),
        "bias": dict(gc_source_fingers=sizes.gc_source_fingers, gc_diode_width_um=sizes.gc_diode.width_um,
                     gc_diode_length_um=sizes.gc_diode.length_um, gcn_source_fingers=sizes.gcn_source_fingers,
                     gcn_mirror_width_um=sizes.mirror_pmos.width_um,
                     gcn_mirror_length_um=sizes.mirror_pmos.length_um,
                     gcn_diode_width_um=sizes.gcn_diode.width_um, gcn_diode_length_um=sizes.gcn_diode.length_um,
                     decoupling_pf=decoupling_pf),
        "logic": dict(nmos_w_um=spec.gates.nmos_w / 1000, pmos_w_um=spec.gates.pmos_w / 1000,
                      length_um=spec.gates.length / 1000, delay_length_um=spec.gates.delay_length / 1000),
        "floorplan": dict(pair_rows=plan.pair_rows, columns=plan.columns, spare_pairs=plan.spare_pairs,
                          dummy_units=plan.dummy_units, width_um=plan.width_um, height_um=plan.height_um,
                          area_um2=plan.area_um2),
        "devices": devices,
        "budget": shares,
        "source_nets": (dict(record=str(wiring_source), wiring_ff=[wiring[branch] for branch in sorted(wiring)])
                        if wiring else dict(record="none, the array is not extracted")),
        "choices": {key: value for key, value in choices.items() if key not in ("unit_budget", "rounding_dbc")},
        **{f"predictions.{name}": figures[name] for name in figures},
    }


def text(spec_path, tables_):
    parts = [f"# Generated by eisdrive size from {spec_path}; change the specification, not this file",
             "", f'spec = {value_text(str(spec_path))}']
    for name, values in tables_.items():
        parts += ["", table_text(name, values)]
    return "\n".join(parts) + "\n"


def write(path, content):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
        stream.write(content)
    os.replace(temporary, path)


# ---------------------------------------------------------------- reading

def _length(path, table, key, prefix):
    return record.length_um(path, table, key, prefix, low=0.13, high=100.0) / 1000


def _fingers(path, table, key, prefix):
    return record.integer(path, table, key, prefix, 1, 100000)


def read(path):
    """The sizes of a record, checked field by field."""
    data = record.load(path)
    known = set(SECTIONS) | {"spec", "conditions", "floorplan", "devices", "budget", "source_nets", "choices",
                             "predictions"}
    for key in data:
        if key not in known:
            raise record.RecordError(path, key, f"unknown key; expected one of {', '.join(sorted(known))}")
    tables = {}
    for name, keys in SECTIONS.items():
        table = record.section(path, data, name)
        record.check_keys(path, table, keys, f"{name}.")
        tables[name] = table
    counts = record.array(path, tables["counts"], "branches", "counts.", least=2)
    for index, count in enumerate(counts):
        record.integer(path, {f"branches[{index}]": count}, f"branches[{index}]", "counts.", 2, 10000)
        if count % 2:
            raise record.RecordError(path, f"counts.branches[{index}]", f"{count} is odd; units come in pairs")
    widths = record.array(path, tables["switch"], "width_um", "switch.", least=len(counts))
    lengths = record.array(path, tables["switch"], "length_um", "switch.", least=len(counts))
    if len(widths) != len(counts) or len(lengths) != len(counts):
        raise record.RecordError(path, "switch", f"needs one width and length for each of {len(counts)} branches")
    switches = tuple(Switch(_length(path, {f"width_um[{i}]": w}, f"width_um[{i}]", "switch."),
                            _length(path, {f"length_um[{i}]": l}, f"length_um[{i}]", "switch."))
                     for i, (w, l) in enumerate(zip(widths, lengths)))
    unit, reference, nmos, bias = tables["unit"], tables["reference"], tables["nmos"], tables["bias"]
    sizes = Sizes(
        counts=tuple(counts),
        unit_current=record.number(path, unit, "design_current_na", "unit.", 0.1, 1e6) * 1e-9,
        mirror_l=_length(path, unit, "mirror_l_um", "unit."),
        cascode_l=_length(path, unit, "cascode_l_um", "unit."),
        switches=switches,
        reference_fingers=_fingers(path, reference, "fingers", "reference."),
        reference_switch=Switch(_length(path, reference, "switch_width_um", "reference."),
                                _length(path, reference, "switch_length_um", "reference.")),
        reference_switch_fingers=_fingers(path, reference, "switch_fingers", "reference."),
        nmos_l=_length(path, nmos, "length_um", "nmos."),
        nmos_cascode_l=_length(path, nmos, "cascode_length_um", "nmos."),
        input_fingers=_fingers(path, nmos, "input_fingers", "nmos."),
        feed_fingers=_fingers(path, nmos, "feed_fingers", "nmos."),
        sink_fingers=_fingers(path, nmos, "sink_fingers", "nmos."),
        gc_source_fingers=_fingers(path, bias, "gc_source_fingers", "bias."),
        gc_diode=Switch(_length(path, bias, "gc_diode_width_um", "bias."),
                        _length(path, bias, "gc_diode_length_um", "bias.")),
        gcn_source_fingers=_fingers(path, bias, "gcn_source_fingers", "bias."),
        mirror_pmos=Switch(_length(path, bias, "gcn_mirror_width_um", "bias."),
                           _length(path, bias, "gcn_mirror_length_um", "bias.")),
        gcn_diode=Switch(_length(path, bias, "gcn_diode_width_um", "bias."),
                         _length(path, bias, "gcn_diode_length_um", "bias.")),
    )
    widths = {"sg13_lv_pmos": _length(path, unit, "width_um", "unit."),
              "sg13_lv_nmos": _length(path, nmos, "finger_width_um", "nmos.")}
    decoupling = record.number(path, bias, "decoupling_pf", "bias.", 0.0, 2.0, " pF")
    return sizes, widths, decoupling, data


def gates(path, data):
    """The logic gate sizes of a record, in nm."""
    table = data["logic"]
    width = dict(low=0.15, high=10.0)
    return logic.Gates(nmos_w=record.length_um(path, table, "nmos_w_um", "logic.", **width),
                       pmos_w=record.length_um(path, table, "pmos_w_um", "logic.", **width),
                       length=record.length_um(path, table, "length_um", "logic.", low=0.13, high=10.0),
                       delay_length=record.length_um(path, table, "delay_length_um", "logic.", low=0.13, high=10.0))

# ----------------------------------------------------------------------
# bench_predictions.py  Sizing record held to the row benches
# ----------------------------------------------------------------------

import argparse
import csv
import datetime
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from eisdrive import record
from eisdrive.measurement.bench import SOURCE_BRANCH
from eisdrive.measurement.schematic_mc import finite, read_post
from eisdrive.record import RecordError

RECORD = Path("build/sizing/stepsine.toml")
REPORT = Path("build/signoff/stepsine")
CORNERS = ("tt", "ss", "ff")
PREFIX = "eisdrive check (project's own, not signoff):"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST = "schematic"
# A figure within 25 % catches a factor of 2; a bias voltage is held within 10 mV.
TOLERANCE = 0.25
VOLTAGE_V = 0.010
AMPLITUDE_TOLERANCE = 0.01
# values.csv and post.log both print six significant digits
AGREEMENT = 1e-5
# Where a prediction lands exactly on its limit, rounding must not fail it.
SLACK = 1e-9

ROWS = {"amplitude": ("tran", "amp_ua"), "glitch": ("tran", "glitch_fc"),
        "supply_to_output": ("psrr", "gy_uav"), "supply_current": ("tran", "isup_ua")}


@dataclass(frozen=True)
class Line:
    text: str
    passed: bool | None


# ---------------------------------------------------------------- comparisons

def percent(predicted, measured):
    return (predicted - measured) / abs(measured) * 100


def paired(name, predicted, measured, distinct, show):
    """Each of ss and ff nearer its own corner's bench figure, where the benches tell them apart."""
    ss, ff = measured["ss"], measured["ff"]
    if not distinct:
        return [Line(f"{name}: bench ss {show(ss)} and ff {show(ff)} lie too close to tell the corners apart, "
                     f"so ss and ff are not paired", None)]
    lines = []
    for own, other in (("ss", "ff"), ("ff", "ss")):
        value = predicted[own]
        nearer = abs(value - measured[own]) < abs(value - measured[other])
        lines.append(Line(f"{name}, {own}: predicted {show(value)} lies {'' if nearer else 'no '}nearer its own "
                          f"bench figure {show(measured[own])} than {other}'s {show(measured[other])}", nearer))
    return lines


def relative(name, predicted, measured, unit, tolerance=TOLERANCE):
    """Each corner within the tolerance of its bench figure, and ss and ff paired where they differ by twice it."""
    def show(value):
        return f"{value:.4g} {unit}"

    lines = []
    for corner in CORNERS:
        value, bench = predicted[corner], measured[corner]
        passed = abs(value - bench) <= tolerance * abs(bench) * (1 + SLACK)
        lines.append(Line(f"{name}, {corner}: predicted {show(value)}, bench {show(bench)}, "
                          f"{percent(value, bench):+.1f} %, limit {tolerance * 100:g} %", passed))
    ss, ff = measured["ss"], measured["ff"]
    distinct = abs(ss - ff) > 2 * tolerance * min(abs(ss), abs(ff))
    return lines + paired(name, predicted, measured, distinct, show)


def absolute(name, predicted, measured, scale, unit, tolerance=VOLTAGE_V):
    """Each corner within a voltage of its bench figure, and ss and ff paired where they differ by twice it."""
    def show(value):
        return f"{value * scale:.4g} {unit}"

    lines = []
    for corner in CORNERS:
        value, bench = predicted[corner], measured[corner]
        passed = abs(value - bench) <= tolerance * (1 + SLACK)
        lines.append(Line(f"{name}, {corner}: predicted {show(value)}, bench {show(bench)}, "
                          f"{(value - bench) * 1e3:+.2f} mV, limit {tolerance * 1e3:g} mV", passed))
    distinct = abs(measured["ss"] - measured["ff"]) > 2 * tolerance
    return lines + paired(name, predicted, measured, distinct, show)


def centred(measured, centre, tolerance=AMPLITUDE_TOLERANCE):
    passed = abs(measured - centre) <= tolerance * abs(centre) * (1 + SLACK)
    return Line(f"amplitude, tt: bench {measured:.4g} uA against the record's centre {centre:.4g} uA, "
                f"{percent(measured, centre):+.2f} %, limit {tolerance * 100:g} %", passed)


def hand_figure(term, bench):
    """The design review's hand figure beside the all-on bench figure at tt, printed without a verdict.

    With the cascoded feed it is one term of several, so it is shown with
    its share of the bench figure rather than held to a tolerance.
    """
    return Line(f"hand figure (2A / I_ref) g_ds,feed, tt: {term:.4g} uA/V, {term / bench * 100:.0f} % of the "
                f"psrr bench's all-on {bench:.4g} uA/V (printed, design review R1)", None)


def comparisons(predicted, measured):
    """Every comparison of the record with the benches, as lines; predicted and measured hold per-corner figures."""
    lines = [centred(measured["amplitude"], predicted["amplitude_centre"])]
    lines += relative("glitch", predicted["glitch"], measured["glitch"], "fC")
    lines += absolute(f"switch drop of branch {SOURCE_BRANCH}", predicted["switch_drop"], measured["switch_drop"],
                      1e3, "mV")
    lines += absolute(f"source-net fall of branch {SOURCE_BRANCH}", predicted["source_fall"],
                      measured["source_fall"], 1e3, "mV")
    lines += relative("supply to output", predicted["supply_to_output"], measured["supply_to_output"], "uA/V")
    lines += relative("supply to output all off", predicted["supply_to_output_off"], measured["supply_to_output_off"],
                      "uA/V")
    lines.append(hand_figure(predicted["feed_term"]["tt"], measured["supply_to_output_on"]["tt"]))
    supply = f" at {predicted['nominal_v']:g} V"
    lines += relative("supply current" + supply, predicted["supply_current"], measured["supply_current"], "uA")
    lines += absolute("reference VSG" + supply, predicted["vsg_reference"], measured["vsg_reference"], 1.0, "V")
    lines += absolute("sink VGS" + supply, predicted["vgs_sink"], measured["vgs_sink"], 1.0, "V")
    return lines


# ---------------------------------------------------------------- record

def read_record(path):
    """The predictions that the benches can confirm, from a sizing record."""
    data = record.load(path)
    conditions = record.section(path, data, "conditions")
    for key in ("amplitude_ua", "corners", "vdd_v"):
        if key not in conditions:
            raise RecordError(path, f"conditions.{key}", "missing")
    corners = record.array(path, conditions, "corners", "conditions.")
    supplies = record.array(path, conditions, "vdd_v", "conditions.")
    if corners[:len(CORNERS)] != list(CORNERS) or len(supplies) != len(corners):
        raise RecordError(path, "conditions.corners", f"must list {', '.join(CORNERS)} with a supply each")
    tables = record.section(path, data, "predictions")
    figures = {"amplitude_centre": record.number(path, conditions, "amplitude_ua", "conditions.", 0.0, 1e3),
               "nominal_v": record.number(path, {"vdd_v[0]": supplies[0]}, "vdd_v[0]", "conditions.")}
    keys = {"glitch": "glitch_fc", "supply_to_output": "supply_to_output_uav",
            "supply_to_output_off": "supply_to_output_off_uav",
            "feed_term": "feed_term_uav", "supply_current": "supply_current_ua",
            "vsg_reference": "supply_vsg_reference_v", "vgs_sink": "supply_vgs_sink_v"}
    lists = {"switch_drop": ("tran_switch_drop_mv", 1e-3), "source_fall": ("source_fall_mv", 1e-3)}
    for name in (*keys, *lists):
        figures[name] = {}
    for corner in CORNERS:
        table = record.section(path, tables, corner)
        prefix = f"predictions.{corner}."
        for name, key in keys.items():
            if key not in table:
                raise RecordError(path, f"{prefix}{key}", "missing")
            figures[name][corner] = record.number(path, table, key, prefix)
        for name, (key, scale) in lists.items():
            if key not in table:
                raise RecordError(path, f"{prefix}{key}", "missing")
            values = record.array(path, table, key, prefix, least=SOURCE_BRANCH)
            field = f"{key}[{SOURCE_BRANCH - 1}]"
            figures[name][corner] = record.number(path, {field: values[SOURCE_BRANCH - 1]}, field, prefix) * scale
    return figures


# ---------------------------------------------------------------- report

def read_values(path):
    """Row figures at the corner points of values.csv, as {(row, where): value}."""
    try:
        text = Path(path).read_bytes().decode("utf-8", errors="replace")
    except FileNotFoundError:
        raise RecordError(path, None, "file not found; signoff writes it with the row benches' figures") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(path, "line 1", f"the header must read {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise RecordError(path, f"line {number}", f"{len(fields)} fields where {len(VALUES_HEADER)} are due")
        row, where, value, _, netlist = fields
        if row not in ROWS or "sample" in where:
            continue
        field = f"line {number} ({row}, {where})"
        if netlist != NETLIST:
            raise RecordError(path, field, f"measured on the {netlist or 'unnamed'} netlist; the record's "
                                           f"predictions are held to the {NETLIST} only")
        if (row, where) in values:
            raise RecordError(path, field, "given twice")
        values[(row, where)] = finite(path, field, value)
    return values


def point_folder(where):
    """The run folder of a point, 'ss vdd=1.2' in values.csv being ss_vdd_1.2."""
    return re.sub(r"[ =]", "_", where)


def read_report(folder, nominal_v):
    """The bench figures that the record predicts, from a signoff report folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(folder, None, "folder not found; signoff run writes the report there")
    spec = folder / "spec"
    values_path = spec / "values.csv"
    values = read_values(values_path)
    posts = {}

    def post(bench, where):
        if (bench, where) not in posts:
            posts[(bench, where)] = read_post(spec / bench / point_folder(where) / "post.log")
        return posts[(bench, where)]

    def figure(bench, where, name):
        figures = post(bench, where)
        if name not in figures:
            raise RecordError(spec / bench / point_folder(where) / "post.log", name, "missing")
        return figures[name]

    def row(name, where):
        if (name, where) not in values:
            raise RecordError(values_path, f"{name}, {where}", "missing")
        value = values[(name, where)]
        bench, key = ROWS[name]
        printed = figure(bench, where, key)
        if not math.isclose(value, printed, rel_tol=AGREEMENT):
            raise RecordError(values_path, f"{name}, {where}",
                              f"{value:g} disagrees with {bench}.{key} = {printed:g} in post.log")
        return value

    supply = f" vdd={nominal_v:g}"
    measured = {"amplitude": row("amplitude", "tt")}
    for name, points in (("glitch", ""), ("supply_to_output", ""), ("supply_current", supply)):
        measured[name] = {corner: row(name, corner + points) for corner in CORNERS}
    for name, bench, key, points in (("switch_drop", "tran", "switch_drop_mv", ""),
                                     ("source_fall", "tran", "source_fall_mv", ""),
                                     ("supply_to_output_on", "psrr", "gy_on_uav", ""),
                                     ("supply_to_output_off", "psrr", "gy_off_uav", ""),
                                     ("vsg_reference", "tran", "vsg_reference_v", supply),
                                     ("vgs_sink", "tran", "vgs_sink_v", supply)):
        measured[name] = {corner: figure(bench, corner + points, key) for corner in CORNERS}
    for name in ("switch_drop", "source_fall"):
        measured[name] = {corner: value * 1e-3 for corner, value in measured[name].items()}
    date = datetime.datetime.fromtimestamp(values_path.stat().st_mtime).strftime("%Y-%m-%d %H:%M")
    return measured, date


# ---------------------------------------------------------------- command line

def check(record_path=RECORD, report=REPORT):
    """The record against the report; returns (passed, lines)."""
    predicted = read_record(record_path)
    measured, date = read_report(report, predicted["nominal_v"])
    lines = comparisons(predicted, measured)
    header = (f"record {record_path} against {Path(report) / 'spec' / 'values.csv'} (file time {date}), "
              f"on the {NETLIST}")
    passed = all(line.passed is not False for line in lines)
    text = [header] + [line.text + ("" if line.passed is None else ": pass" if line.passed else ": FAIL")
                       for line in lines]
    return passed, text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisdrive.sizing.bench_predictions",
                                     description="Holds the sizing record's predictions to the row benches' "
                                                 "figures of a signoff run.")
    parser.add_argument("--record", type=Path, default=RECORD, help=f"sizing record (default {RECORD})")
    parser.add_argument("--report", type=Path, default=REPORT,
                        help=f"folder of the signoff run (default {REPORT})")
    arguments = parser.parse_args(argv)
    try:
        passed, lines = check(arguments.record, arguments.report)
    except RecordError as error:
        print(f"{PREFIX} error: {error}")
        print(f"{PREFIX} FAIL")
        return 2
    for line in lines:
        print(f"{PREFIX} {line}")
    print(f"{PREFIX} {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

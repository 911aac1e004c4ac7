# ----------------------------------------------------------------------
# cli.py  Command line of the eisdrive tool
# ----------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from eisdrive import spice
from eisdrive.characterisation import lookup, mismatch, plan, tables
from eisdrive.layout import array, bias as bias_layout, cells, decap, gates, placement, sequencer, source_nets, switches, \
    writer
from eisdrive.schematic import sheets
from eisdrive.sizing import record as sizing_record, spec, stage as sizing_stage, swing
from eisdrive.sizing.sizes import SizingError, unit_count
from eisdrive.record import RecordError


def run_cells(arguments):
    built, files = cells.build(arguments.spec)
    writer.write(files, arguments.out)
    for cell in built:
        line = f"{cell.name}: {cell.device_count()} devices, gate area {cell.gate_area_um2():.4g} um2"
        if cell.pitch:
            line += f", array pitch {writer.um(cell.pitch[0])} x {writer.um(cell.pitch[1])} um"
        print(line, file=sys.stderr)


def run_tables(arguments):
    characterisation = plan.read(arguments.spec)
    paths = tables.build(characterisation, arguments.out, arguments.runs, arguments.jobs)
    print(tables.folder(arguments.out, characterisation.grid))
    print(f"tables: {len(paths)} corners of {', '.join(characterisation.grid.devices)}", file=sys.stderr)


def run_mismatch(arguments):
    characterisation = plan.read(arguments.spec)
    print(mismatch.build(characterisation, arguments.out, arguments.runs, arguments.jobs))


def run_size(arguments):
    generator_spec = spec.read(arguments.spec)
    swing.check(generator_spec)
    unit_count(generator_spec)
    characterisation = generator_spec.characterisation
    paths = tables.build(characterisation, arguments.tables, arguments.runs, arguments.jobs)
    fit = json.loads(mismatch.build(characterisation, arguments.tables, arguments.runs, arguments.jobs).read_text())
    wiring = None
    if arguments.source_nets:
        try:
            wiring = source_nets.read_record(arguments.source_nets)
        except source_nets.SourceNetError as error:
            raise RecordError(arguments.source_nets, None, str(error).split(": ", 1)[-1]) from None
    path = sizing_stage.build(generator_spec, lookup.open_tables(paths), fit["devices"], arguments.out,
                              arguments.runs, arguments.jobs, wiring=wiring,
                              wiring_source=arguments.source_nets and Path(arguments.source_nets).as_posix())
    print(path)


def placed_array(path, sizes, widths, data):
    """The record's unit, placement, counts and drawn array."""
    unit = sheets.unit(sizes, widths)
    counts = list(sizes.counts)
    plan = data["floorplan"]
    try:
        sites = placement.place(counts, plan["pair_rows"], plan["columns"], unit.pitch)
        placement.check(sites, counts, unit.pitch)
    except placement.PlacementError as error:
        raise RecordError(path, "counts.branches", f"cannot be placed: {error}") from None
    return unit, sites, counts, array.array_cell(unit, sites, counts)


def run_schematic(arguments):
    generator_spec = spec.read(arguments.spec)
    sizes, widths, decoupling, data = sizing_record.read(arguments.record)
    decap.check(arguments.record, decoupling)
    unit, _, _, drawn_array = placed_array(arguments.record, sizes, widths, data)
    try:
        top = sheets.top(sizes, widths, decoupling, data["floorplan"]["dummy_units"], generator_spec.gates,
                         decap.footprint(drawn_array, unit))
    except bias_layout.BiasLayoutError as error:
        raise RecordError(arguments.record, "reference", f"the bias chain cannot be drawn: {error}") from None
    drawn = {"stepsine_unit", "stepsine_switch", "stepsine_tile", "stepsine_driver", "stepsine_dff",
             "stepsine_correction", decap.NAME, "stepsine_bias", "stepsine_sequencer"}
    files = {}
    for cell in top.cells():
        if cell.name not in drawn:
            files.update(writer.render(cell, Path(arguments.record).as_posix(), "schematic", layout=False))
    writer.write(files, arguments.out)
    print(f"schematic: {top.device_count()} devices in {len(top.cells())} cells", file=sys.stderr)


def run_layout(arguments):
    sizes, widths, decoupling, data = sizing_record.read(arguments.spec)
    decap.check(arguments.spec, decoupling)
    unit, sites, counts, drawn = placed_array(arguments.spec, sizes, widths, data)
    source = Path(arguments.spec).as_posix()
    files = array.render(drawn, unit, sites, counts, source)
    try:
        row, drivers, logic_cells = switches.build(sizes.switches, counts, arguments.spec, drawn,
                                                   sizing_record.gates(arguments.spec, data))
    except gates.GateLayoutError as error:
        raise RecordError(arguments.spec, "logic", f"cannot be drawn: {error}") from None
    try:
        counter = sequencer.build(logic_cells, row.heights, logic_cells["driver"])
    except sequencer.SpanError as error:
        raise RecordError(arguments.spec, row.pitch_field,
                          f"the switch row's pitch of {writer.um(row.pitch)} um cannot be drawn: {error}") from None
    except sequencer.SequencerError as error:
        raise RecordError(arguments.spec, "logic", f"the sequencer cannot be drawn: {error}") from None
    footprint = decap.footprint(drawn, unit)
    decoupling_cell = decap.decap_cell(decoupling, footprint)
    others = (row, drivers, logic_cells["driver"], logic_cells["dff"], logic_cells["correction"], counter,
              decoupling_cell)
    for cell in others:
        files.update(writer.render(cell, source, "layout"))
    chain = bias_cell(arguments.spec, sizes, widths)
    files.update(bias_layout.render(chain, chain.unit, source))
    writer.write(files, arguments.out)
    print(f"layout: {drawn.name}, {drawn.device_count()} devices, {sites.pair_rows} pair rows of "
          f"{sites.columns} sites, {writer.um(footprint[2] - footprint[0])} x "
          f"{writer.um(footprint[3] - footprint[1])} um", file=sys.stderr)
    for cell in others:
        print(f"layout: {cell.name}, {cell.device_count()} devices, {size_text(cell)}", file=sys.stderr)
    plates = decap.plates(decoupling, footprint)
    for capacitor in decoupling_cell.capacitors:
        over = decap.within(plates[capacitor.plus], footprint) / 1e6
        print(f"layout: {decoupling_cell.name}, {capacitor.name} {capacitor.plus} to {capacitor.minus}, "
              f"{writer.um(capacitor.w)} x {writer.um(capacitor.l)} um, {decap.drawn_pf(capacitor):.5f} pF, "
              f"{over:.2f} um2 over the array", file=sys.stderr)
    beyond = footprint[0] - min(shape[1] for shape in decoupling_cell.shapes)
    print(f"layout: {decoupling_cell.name} reaches {writer.um(beyond)} um beyond the array's left edge",
          file=sys.stderr)
    plan = chain.plan
    print(f"layout: {chain.name}, {chain.device_count()} devices, "
          f"{size_text(chain, bias_layout.flat_shapes(chain, chain.unit))}, reference of "
          f"{plan.reference_rows} rows of {len(plan.sites) - 2} units and {len(plan.nmos)} NMOS rows",
          file=sys.stderr)


def bias_cell(path, sizes, widths):
    """The drawn bias chain of a record, refused with the record's field where it cannot be drawn."""
    chosen = bias_layout.bias_sizes(sizes, widths)
    bias_layout.check_sizes(path, chosen)
    unit = sheets.reference_unit(sizes, widths)
    try:
        schematic = sheets.bias(sizes, widths)
        chain = bias_layout.bias_cell(unit, schematic, chosen, schematic.plan)
    except bias_layout.BiasLayoutError as error:
        raise RecordError(path, "reference", f"the bias chain cannot be drawn: {error}") from None
    chain.plan = schematic.plan
    chain.unit = unit
    return chain


def size_text(cell, shapes=None):
    shapes = cell.shapes if shapes is None else shapes
    x1, y1 = min(shape[1] for shape in shapes), min(shape[2] for shape in shapes)
    x2, y2 = max(shape[3] for shape in shapes), max(shape[4] for shape in shapes)
    return f"{writer.um(x2 - x1)} x {writer.um(y2 - y1)} um"


# ---------------------------------------------------------------- stages

def jobs(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def simulator_options(parser):
    parser.add_argument("--jobs", type=jobs, default=1, help="parallel simulator runs")
    parser.add_argument("--runs", default="build/runs", help="folder of the simulator runs")


STAGES = {
    "cells": (run_cells, "draws the output unit, branch switch and array tile from a cells record",
              "cells record (TOML), as eisdrive size writes it", "build/views"),
    "tables": (run_tables, "measures the device tables of a characterisation plan with ngspice",
               "characterisation plan (TOML)", "build/tables"),
    "mismatch": (run_mismatch, "fits the Pelgrom coefficients of a characterisation plan",
                 "characterisation plan (TOML)", "build/tables"),
    "size": (run_size, "sizes the stepped-sine generator and writes its record and cells record",
             "generator specification (TOML)", "build/sizing"),
    "schematic": (run_schematic, "writes the xschem schematics and symbols of the whole generator",
                  "generator specification (TOML)", "build/views"),
    "layout": (run_layout, "places and draws the output array, its rows and its decoupling from the sizing record",
               "sizing record (TOML), as eisdrive size writes it", "build/views"),
}


def parser():
    top = argparse.ArgumentParser(prog="eisdrive", description="Sizes and draws the eisdrive blocks.")
    stages = top.add_subparsers(dest="stage", required=True, metavar="stage")
    for name, (action, summary, spec_help, out) in STAGES.items():
        stage = stages.add_parser(name, help=summary, description=f"{summary[0].upper()}{summary[1:]}.",
                                  formatter_class=argparse.ArgumentDefaultsHelpFormatter)
        stage.set_defaults(action=action)
        stage.add_argument("spec", metavar="file", help=spec_help)
        stage.add_argument("--out", default=out, help="output folder")
        if name in ("tables", "mismatch", "size"):
            simulator_options(stage)
        if name == "size":
            stage.add_argument("--tables", default="build/tables", help="folder of the device tables")
            stage.add_argument("--source-nets", help="record of the drawn array's source-net capacitance, for "
                                                     "the glitch with wiring (make source-nets)")
        if name == "schematic":
            stage.add_argument("--record", default="build/sizing/stepsine.toml",
                               help="sizing record that eisdrive size wrote")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.action(arguments)
    except (RecordError, SizingError) as error:
        print(f"eisdrive {arguments.stage}: error: {error}", file=sys.stderr)
        return 2
    except (spice.SimulationError, tables.TableError, mismatch.MismatchError) as error:
        print(f"eisdrive {arguments.stage}: error: {error}", file=sys.stderr)
        return 1
    return 0

# ----------------------------------------------------------------------
# cli.py  Command line of the eisdrive tool
# ----------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from eisdrive import (cells, generator, lookup, mismatch, plan, schematic, sizing, sizing_record, spec, spice,
                      tables)
from eisdrive.record import RecordError


def run_cells(arguments):
    built, files = cells.build(arguments.spec)
    cells.write(files, arguments.out)
    for cell in built:
        line = f"{cell.name}: {cell.device_count()} devices, gate area {cell.gate_area_um2():.4g} um2"
        if cell.pitch:
            line += f", array pitch {cells.um(cell.pitch[0])} x {cells.um(cell.pitch[1])} um"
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
    characterisation = generator_spec.characterisation
    paths = tables.build(characterisation, arguments.tables, arguments.runs, arguments.jobs)
    fit = json.loads(mismatch.build(characterisation, arguments.tables, arguments.runs, arguments.jobs).read_text())
    path = generator.build(generator_spec, lookup.open_tables(paths), fit["devices"], arguments.out,
                           arguments.runs, arguments.jobs)
    print(path)


def run_schematic(arguments):
    generator_spec = spec.read(arguments.spec)
    sizes, widths, decoupling, data = sizing_record.read(arguments.record)
    top = schematic.top(sizes, widths, decoupling, data["floorplan"]["dummy_units"], generator_spec.gates)
    drawn = {"stepsine_unit", "stepsine_switch", "stepsine_tile"}
    files = {}
    for cell in top.cells():
        if cell.name not in drawn:
            files.update(cells.render(cell, Path(arguments.record).as_posix(), "schematic", layout=False))
    cells.write(files, arguments.out)
    print(f"schematic: {top.device_count()} devices in {len(top.cells())} cells", file=sys.stderr)


STAGES = {
    "cells": (run_cells, "build/sizing/cells.toml", "build/views"),
    "tables": (run_tables, "designs/characterisation.toml", "build/tables"),
    "mismatch": (run_mismatch, "designs/characterisation.toml", "build/tables"),
    "size": (run_size, "designs/stepsine.toml", "build/sizing"),
    "schematic": (run_schematic, "designs/stepsine.toml", "build/views"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisdrive", description="Sizes and draws the eisdrive blocks.")
    parser.add_argument("stage", choices=sorted(STAGES))
    parser.add_argument("spec", nargs="?", help="specification or parameter record (TOML)")
    parser.add_argument("--out", help="output folder")
    parser.add_argument("--jobs", type=int, default=1, help="parallel simulator runs")
    parser.add_argument("--runs", default="build/runs", help="folder of the simulator runs")
    parser.add_argument("--tables", default="build/tables", help="folder of the device tables")
    parser.add_argument("--record", default="build/sizing/stepsine.toml", help="sizing record (schematic stage)")
    arguments = parser.parse_args(argv)

    action, spec, out = STAGES[arguments.stage]
    arguments.spec = arguments.spec or spec
    arguments.out = arguments.out or out
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        action(arguments)
    except RecordError as error:
        print(f"eisdrive {arguments.stage}: error: {error}", file=sys.stderr)
        return 2
    except (spice.SimulationError, tables.TableError, mismatch.MismatchError, sizing.SizingError) as error:
        print(f"eisdrive {arguments.stage}: error: {error}", file=sys.stderr)
        return 1
    return 0

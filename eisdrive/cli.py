# ----------------------------------------------------------------------
# cli.py  Command line of the eisdrive tool
# ----------------------------------------------------------------------

import argparse
import json
import sys

from eisdrive import cells, generator, lookup, mismatch, plan, sizing, spec, spice, tables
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


STAGES = {
    "cells": (run_cells, "designs/cells.toml", "build/views"),
    "tables": (run_tables, "designs/characterisation.toml", "build/tables"),
    "mismatch": (run_mismatch, "designs/characterisation.toml", "build/tables"),
    "size": (run_size, "designs/stepsine.toml", "build/sizing"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisdrive", description="Sizes and draws the eisdrive blocks.")
    parser.add_argument("stage", choices=sorted(STAGES))
    parser.add_argument("spec", nargs="?", help="specification or parameter record (TOML)")
    parser.add_argument("--out", help="output folder")
    parser.add_argument("--jobs", type=int, default=1, help="parallel simulator runs")
    parser.add_argument("--runs", default="build/runs", help="folder of the simulator runs")
    parser.add_argument("--tables", default="build/tables", help="folder of the device tables")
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

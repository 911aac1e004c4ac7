# ----------------------------------------------------------------------
# cli.py  Command line of the eisdrive tool
# ----------------------------------------------------------------------

import argparse
import sys

from eisdrive import cells, mismatch, plan, spice, tables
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


STAGES = {
    "cells": (run_cells, "designs/cells.toml", "build/views"),
    "tables": (run_tables, "designs/characterisation.toml", "build/tables"),
    "mismatch": (run_mismatch, "designs/characterisation.toml", "build/tables"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisdrive", description="Sizes and draws the eisdrive blocks.")
    parser.add_argument("stage", choices=sorted(STAGES))
    parser.add_argument("spec", nargs="?", help="specification or parameter record (TOML)")
    parser.add_argument("--out", help="output folder")
    parser.add_argument("--jobs", type=int, default=1, help="parallel simulator runs")
    parser.add_argument("--runs", default="build/runs", help="folder of the simulator runs")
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
    except (spice.SimulationError, tables.TableError, mismatch.MismatchError) as error:
        print(f"eisdrive {arguments.stage}: error: {error}", file=sys.stderr)
        return 1
    return 0

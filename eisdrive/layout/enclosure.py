# ----------------------------------------------------------------------
# enclosure.py  Closed tap rings around the output array
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
PREFIX = "eisdrive check (project's own, not signoff): enclosure"


class EnclosureError(Exception):
    """A layout that cannot be judged: a missing file, cell or layer."""


def regions(path, cell_name):
    """Merged Activ, GatPoly, pSD and NWell of the cell, flattened."""
    path = Path(path)
    if not path.is_file():
        raise EnclosureError(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise EnclosureError(f"{path}: not a readable GDS ({error})") from None
    if not layout.has_cell(cell_name):
        raise EnclosureError(f"{path}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    found = {}
    for name, (layer, datatype) in (("Activ", ACTIV), ("GatPoly", GATPOLY), ("pSD", PSD), ("NWell", NWELL)):
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            raise EnclosureError(f"{path}: cell {cell_name} has no {name} ({layer}/{datatype})")
        found[name] = region.merged()
    return found


def enclosed(inner, ring):
    """Whether every part of inner lies in a hole of one closed polygon of the ring."""
    for polygon in ring.each():
        holes = db.Region(polygon).holes()
        if not holes.is_empty() and (inner - holes).is_empty():
            return True
    return False


def check(path, cell_name):
    """Messages of the rings that fail to enclose the array; empty when both do."""
    layers = regions(path, cell_name)
    active, well, implant = layers["Activ"], layers["NWell"], layers["pSD"]
    channels = active & layers["GatPoly"]
    pmos = channels & well
    ntap = ((active & well) - implant).merged()
    ptap = ((active & implant) - well).merged()
    failures = []
    if pmos.is_empty():
        raise EnclosureError(f"{path}: cell {cell_name} has no PMOS channel in its n-well")
    if ntap.is_empty() or not enclosed(pmos, ntap):
        failures.append("no closed n-tap ring encloses every PMOS transistor of the array")
    if ptap.is_empty() or not enclosed(channels + ntap, ptap):
        failures.append("no closed p-tap ring encloses the array and its n-tap ring")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisdrive.layout.enclosure",
                                     description="Checks that closed n-tap and p-tap rings enclose the array.")
    parser.add_argument("gds", help="layout of the array (GDS)")
    parser.add_argument("--cell", default="stepsine_array", help="cell to check")
    arguments = parser.parse_args(argv)
    try:
        failures = check(arguments.gds, arguments.cell)
    except EnclosureError as error:
        print(f"{PREFIX}: error: {error}", file=sys.stderr)
        return 2
    for failure in failures:
        print(f"{PREFIX}: {arguments.cell}: {failure}: fail")
    if failures:
        return 1
    print(f"{PREFIX}: {arguments.cell}: closed n-tap and p-tap rings enclose the array: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

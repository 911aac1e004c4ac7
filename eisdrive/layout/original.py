# ----------------------------------------------------------------------
# original.py  Drawn cells against the kit's own cells
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from eisdrive import kit

# Activ, GatPoly and Metal1 of the kit's layer map
LAYERS = ((1, 0), (5, 0), (8, 0))
# MIM, Metal5 and TopMetal1, for a cell that holds none of the above
MIM_LAYERS = ((36, 0), (67, 0), (126, 0))
LIBRARIES = ("sg13g2_stdcell", "sg13g2_pr", "sg13g2_io", "sg13g2_sram")


class OriginalError(Exception):
    """A layout that cannot be read or compared."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise OriginalError(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise OriginalError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if not list(layout.top_cells()):
        raise OriginalError(f"{path}: holds no cell")
    return layout


def signature(layout, cell, layers=LAYERS):
    """The cell's shapes on the layers, flattened and merged, with the box's corner at the origin."""
    regions = []
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions.append(region.merged())
    box = db.Box()
    for region in regions:
        box += region.bbox()
    return [region.moved(-box.left, -box.bottom) for region in regions], box.width(), box.height()


def oriented(signature_, rotation):
    """A signature turned by one of the eight orientations, moved back to the origin."""
    regions, _, _ = signature_
    turn = db.Trans(rotation % 4, rotation >= 4, 0, 0)
    turned = [region.transformed(turn) for region in regions]
    box = db.Box()
    for region in turned:
        box += region.bbox()
    return [region.moved(-box.left, -box.bottom) for region in turned], box.width(), box.height()


def same(first, second):
    if (first[1], first[2]) != (second[1], second[2]):
        return False
    return all((a ^ b).is_empty() for a, b in zip(first[0], second[0]))


def size(layout, cell, layers=LAYERS):
    """Width and height of the box of the compared layers, without merging any shape."""
    box = db.Box()
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        if index is not None:
            box += cell.bbox_per_layer(index)
    return box.width(), box.height()


def kit_cells(sizes, libraries=LIBRARIES, layers=LAYERS):
    """Signatures of the kit's cells whose box has one of the given sizes; the others cannot be equal."""
    found = {}
    for library in libraries:
        folder = kit.kit_path() / "libs.ref" / library / "gds"
        paths = sorted(folder.glob("*.gds"))
        if not paths:
            raise OriginalError(f"no GDS of the kit library {library} under {folder}")
        for path in paths:
            layout = read(path)
            for cell in layout.each_cell():
                if size(layout, cell, layers) in sizes:
                    found[f"{library}/{cell.name}"] = signature(layout, cell, layers)
    return found


def copies(paths, libraries=LIBRARIES):
    """(drawn cell, kit cell) for every top cell of paths that equals a kit cell in some orientation.

    A cell with no diffusion, poly or first metal, such as a MIM capacitor,
    is compared on MIM, Metal5 and TopMetal1 instead.
    """
    drawn = {LAYERS: [], MIM_LAYERS: []}
    for path in paths:
        layout = read(path)
        for cell in layout.top_cells():
            for layers in (LAYERS, MIM_LAYERS):
                shapes = signature(layout, cell, layers)
                if not all(region.is_empty() for region in shapes[0]):
                    break
            else:
                raise OriginalError(f"{path}: {cell.name} has no diffusion, poly, first metal or MIM")
            turns = [oriented(shapes, rotation) for rotation in range(8)]
            drawn[layers].append((f"{Path(path).name}:{cell.name}", turns))
    found = []
    for layers, cells in drawn.items():
        if not cells:
            continue
        sizes = {(turn[1], turn[2]) for _, turns in cells for turn in turns}
        kits = kit_cells(sizes, libraries, layers)
        found += [(name, other) for name, turns in cells for other, shapes in kits.items()
                  if any(same(turn, shapes) for turn in turns)]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eisdrive.layout.original",
                                     description="Fails when a drawn cell equals a kit cell in diffusion, poly "
                                                 "and first metal, or in MIM, Metal5 and TopMetal1 where it has "
                                                 "none of those.")
    parser.add_argument("gds", nargs="+", help="GDS files of the drawn cells")
    arguments = parser.parse_args(argv)
    try:
        found = copies(arguments.gds)
    except OriginalError as error:
        print(f"eisdrive check (project's own, not signoff): error: {error}", file=sys.stderr)
        return 2
    for drawn, copied in found:
        print(f"eisdrive check (project's own, not signoff): {drawn} equals the kit cell {copied}")
    print(f"eisdrive check (project's own, not signoff): {len(arguments.gds)} layouts against the kit's cells: "
          f"{'FAIL' if found else 'PASS'}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())

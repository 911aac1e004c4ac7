# ----------------------------------------------------------------------
# decap.py  MIM decoupling of the bias lines over the array
# ----------------------------------------------------------------------

import math

from eisdrive.layout import array
from eisdrive.layout.cells import Capacitor, Cell
from eisdrive.layout.rules import (M5_MIM, MIM_FF_PER_UM2, MIM_SPACE, MIM_WIDTH, PSD_TAP, TM1_MIM, TM1_SPACE,
                                   TM1_WIDTH)
from eisdrive.record import RecordError

NAME = "stepsine_decap"
FIELD = "bias.decoupling_pf"
# The top plate covers its MIM, so TopMetal1's rules bound the plates too.
LEAST_SIDE = max(MIM_WIDTH, TM1_WIDTH)
GAP = max(MIM_SPACE, TM1_MIM, TM1_SPACE)


def snap(value):
    return 5 * round(value / 5)


def area_nm2(decoupling_pf):
    return decoupling_pf * 1e9 / MIM_FF_PER_UM2


def least_pf():
    return LEAST_SIDE ** 2 * MIM_FF_PER_UM2 / 1e9


def drawn_pf(capacitor):
    return capacitor.w * capacitor.l * MIM_FF_PER_UM2 / 1e9


def check(path, decoupling_pf):
    """Refuse a decoupling that the cell cannot draw, naming the record's field."""
    if decoupling_pf <= 0:
        raise RecordError(path, FIELD, f"{decoupling_pf:g} pF leaves {NAME} without a capacitor; the layout "
                                       f"draws from {least_pf():.6f} pF a line, the least MIM under its "
                                       "top plate")
    if area_nm2(decoupling_pf) < LEAST_SIDE ** 2:
        raise RecordError(path, FIELD, f"{decoupling_pf:g} pF is below {least_pf():.6f} pF, the least MIM "
                                       f"under its top plate ({LEAST_SIDE / 1000:g} um square)")


def footprint(cell, unit):
    """The array's box in nm as Magic writes it, with pSD grown around the p-tap ring."""
    boxes = []
    for layer, x1, y1, x2, y2 in array.flat_shapes(cell, unit):
        grow = PSD_TAP if layer == "psd" else 0
        boxes.append((x1 - grow, y1 - grow, x2 + grow, y2 + grow))
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def plates(decoupling_pf, footprint_box=None):
    """MIM outline of each line in nm, G against the right edge of the footprint and GC left of it.

    Each plate takes the footprint's height less the Metal5 enclosure and
    the width that its area needs, so GC reaches beyond the footprint's
    left edge once both do not fit. With no footprint the plates are
    squares.
    """
    area = area_nm2(decoupling_pf)
    if footprint_box is None:
        width = length = round(math.sqrt(area))
        right, bottom = 0, 0
    else:
        _, y1, x2, y2 = footprint_box
        length = y2 - y1 - 2 * M5_MIM
        width = snap(area / length)
        if width < LEAST_SIDE:
            width = LEAST_SIDE
            length = snap(area / width)
        right, bottom = x2 - M5_MIM, y1 + M5_MIM
    g = (right - width, bottom, right, bottom + length)
    gc = (g[0] - GAP - width, bottom, g[0] - GAP, bottom + length)
    return {"G": g, "GC": gc}


def within(box, footprint_box):
    """Area in nm2 of a plate that lies over the footprint."""
    width = min(box[2], footprint_box[2]) - max(box[0], footprint_box[0])
    height = min(box[3], footprint_box[3]) - max(box[1], footprint_box[1])
    return max(0, width) * max(0, height)


def decap_cell(decoupling_pf, footprint_box=None):
    """One cap_cmim per bias line to VDD, drawn over the footprint when one is given."""
    boxes = plates(decoupling_pf, footprint_box)
    capacitors = [Capacitor(f"C{line}", line, "VDD", box[2] - box[0], box[3] - box[1])
                  for line, box in boxes.items()]
    cell = Cell(NAME, "MIM decoupling of the bias lines", ["G", "GC", "VDD"], [], capacitors=capacitors,
                note="Each bias line has one cap_cmim to VDD, its top plate on TopMetal1 over a shared Metal5 "
                     "bottom plate. The plates lie over the output array and reach beyond its left edge where "
                     "their area needs.")
    if footprint_box is None:
        return cell

    x1, y1, x2, y2 = footprint_box
    bottom_plate = (min(x1, boxes["GC"][0] - M5_MIM), y1, x2, y2)
    cell.rect("m5", *bottom_plate)
    for box in boxes.values():
        for layer in ("m6", "mimcap", "mimcc"):
            cell.rect(layer, *box)
    for line, box in boxes.items():
        cell.port(line, "m6", *box)
    cell.port("VDD", "m5", *bottom_plate)
    return cell

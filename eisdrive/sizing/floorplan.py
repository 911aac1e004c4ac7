# ----------------------------------------------------------------------
# floorplan.py  Array shape and bounding box of the generator
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

# ---------------------------------------------------------------- parts
# Footprints in um of the parts that are not drawn yet, estimated from a
# kit reset flip-flop (12.96 x 3.78 um) and an inverter pair. Rings are one
# tap row with its spacing to the parts inside.

FLIPFLOP_UM = (13.0, 3.8)
# Bounding box of the drawn stepsine_switch that signoff reports
SWITCH_UM = (2.45, 2.44)
DRIVER_UM = (4.0, 3.8)
RING_UM = 1.5
MIM_FF_PER_UM2 = 1.5
# Bias devices are placed with this much area for routing and wells per um2 of gate.
BIAS_AREA_FACTOR = 8.0


@dataclass(frozen=True)
class Plan:
    pair_rows: int
    columns: int
    spare_pairs: int
    dummy_units: int
    array_um: tuple
    switch_row_um: tuple
    sequencer_um: tuple
    bias_um: tuple
    mim_um2: float
    width_um: float
    height_um: float

    @property
    def area_um2(self):
        return self.width_um * self.height_um


def array_shape(pairs, pitch_um):
    """Odd pair rows and columns for the pairs, as square as the pitch allows."""
    if pairs < 1:
        raise ValueError(f"an array needs at least one pair of units, not {pairs}")
    pitch_x, pitch_y = pitch_um
    best = None
    for rows in range(1, 2 * pairs + 2, 2):
        columns = math.ceil(pairs / rows)
        width, height = (columns + 2) * pitch_x, (2 * rows + 2) * pitch_y
        score = (max(width, height), width * height, rows)
        if best is None or score < best[0]:
            best = (score, rows, columns)
        if columns == 1:
            break
    return best[1], best[2]


def estimate(units, pitch_um, switch_um, branches, bias_gate_um2, decoupling_pf, lines=2):
    """Bounding box of array with rings, switch row, sequencer, bias and MIM.

    The array with its dummy ring and n-tap ring sits beside the sequencer's
    two columns, and the switches, each above its driver, run in two rows of
    eight along the array's lower edge, with the bias block below them. The MIM of the bias lines lies
    over everything, so it widens the box only where it needs more area.
    """
    pairs = units // 2
    rows, columns = array_shape(pairs, pitch_um)
    pitch_x, pitch_y = pitch_um
    spare = rows * columns - pairs
    dummy = 2 * (columns + 2) + 2 * (2 * rows) + 2 * spare
    array = ((columns + 2) * pitch_x + 2 * RING_UM, (2 * rows + 2) * pitch_y + 2 * RING_UM)
    switch_row = (branches / 2 * max(switch_um[0], DRIVER_UM[0]), 2 * (switch_um[1] + DRIVER_UM[1]))
    # the correction gate and the clock and reset buffers take one more row below stages 1 to 8
    sequencer = (2 * FLIPFLOP_UM[0] + 2 * RING_UM, (branches / 2 + 1) * FLIPFLOP_UM[1] + 2 * RING_UM)
    side = math.sqrt(BIAS_AREA_FACTOR * bias_gate_um2)
    bias = (side, side)
    width = max(array[0] + sequencer[0], switch_row[0], bias[0]) + 2 * RING_UM
    height = max(array[1], sequencer[1]) + switch_row[1] + bias[1] + 2 * RING_UM
    mim = lines * decoupling_pf * 1000 / MIM_FF_PER_UM2
    if mim > width * height:
        height = mim / width
    return Plan(rows, columns, spare, dummy, array, switch_row, sequencer, bias, mim, width, height)

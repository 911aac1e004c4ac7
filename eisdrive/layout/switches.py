# ----------------------------------------------------------------------
# switches.py  Branch switch row and driver row beside the array
# ----------------------------------------------------------------------

import numpy as np
from scipy.optimize import linear_sum_assignment

from eisdrive import record
from eisdrive.layout import cells, gates
from eisdrive.layout.cells import Cell, Device, Instance
from eisdrive.layout.rules import L_MAX_UM, STRIP_MIN_UM, W_MAX_UM
from eisdrive.schematic import logic

KIT_W_MIN_UM = 0.15     # least sg13_lv_pmos width of the kit's models
GAP = 300               # between the shapes of neighbouring switches in the shared n-well
DRIVER_GAP = 400        # between drivers of one column: p-tap of one, n-well of the next
CUT = 200               # via as Magic draws it
WIRE = 210              # Metal1 and Metal2 5 nm past the via on each side
END = 50                # Metal2 past the via at a wire's end (M2.c1)
SPINE = 300
SPINE_GAP = 400
BAR_GAP = 600


def switch_sizes(path, switches):
    """Widths and lengths in nm of each branch's switch, refused where the row cannot draw them."""
    sizes = []
    for index, switch in enumerate(switches):
        width = record.length_um(path, {f"width_um[{index}]": switch.width_um}, f"width_um[{index}]", "switch.",
                                 low=KIT_W_MIN_UM, high=W_MAX_UM)
        length = record.length_um(path, {f"length_um[{index}]": switch.length_um}, f"length_um[{index}]",
                                  "switch.", low=0.13, high=L_MAX_UM)
        if width < round(STRIP_MIN_UM * 1000):
            raise record.RecordError(
                path, f"switch.width_um[{index}]",
                f"{switch.width_um} um is narrower than the {STRIP_MIN_UM} um strip that holds a contact row, "
                "the least width the switch row draws")
        sizes.append((width, length))
    return sizes


def switch_name(width, length):
    return f"stepsine_switch_{width}x{length}"


def extent(shapes, skip=("nwell",)):
    kept = [shape for shape in shapes if shape[0] not in skip]
    return (min(shape[1] for shape in kept), min(shape[2] for shape in kept),
            max(shape[3] for shape in kept), max(shape[4] for shape in kept))


def trunk_spans(array):
    """Lowest and highest point of each branch's source trunk, from the array's port shapes."""
    spans = {}
    for name, _, _, y1, _, y2 in array.labels:
        if name.startswith("S") and name[1:].isdigit():
            spans[int(name[1:])] = (y1, y2)
    return spans


def assign(spans, weights, pitch):
    """Heights at a common pitch for each branch, the weighted distance outside its trunk least.

    A switch outside its trunk's span needs the trunk drawn longer, which
    adds to its source net, so each distance counts with the branch's unit
    count. The cost is piecewise linear in the stack's offset with its
    corners where some height meets some span's end, so only those offsets
    are tried, on the 5 nm grid either side, each with the best assignment
    of branches to its heights (linear_sum_assignment); the lowest offset of
    least cost is kept.
    """
    branches = sorted(spans)
    count = len(branches)
    corners = [edge - index * pitch for m in branches for edge in spans[m] for index in range(count)]
    offsets = sorted({5 * (corner // 5) for corner in corners} | {5 * -(-corner // 5) for corner in corners})
    lows = np.array([spans[m][0] for m in branches], float)[:, None]
    highs = np.array([spans[m][1] for m in branches], float)[:, None]
    scale = np.array([weights[m] for m in branches], float)[:, None]
    best = None
    for base in offsets:
        heights = base + pitch * np.arange(count)[None, :]
        cost = scale * (np.maximum(lows - heights, 0) + np.maximum(heights - highs, 0))
        rows, columns = linear_sum_assignment(cost)
        total = cost[rows, columns].sum()
        if best is None or total < best[0] - 1e-9:
            best = (total, {branches[row]: int(heights[0, column]) for row, column in zip(rows, columns)})
    return best[1]


def outside(height, span):
    return max(span[0] - height, 0, height - span[1])


# ---------------------------------------------------------------- switch row

def switch_row(sizes, array, driver, weights):
    """Sixteen switches in one column left of the array, each at its trunk's height where the pitch allows.

    The switches are drawn flat from the switch cell at each branch's size,
    and the row's schematic holds their devices as the core names them.
    A switch's S leaves right on Metal2 to the row's edge, toward its
    trunk, and its C and NC leave left toward the drivers. The drivers sit
    in two columns at the switches' heights, so neighbouring switches stand
    at least half a driver apart. The branches' unit counts weigh where a
    switch must stand beyond its trunk (assign).
    """
    branches = len(sizes)
    kinds = {}
    for width, length in sizes:
        if (width, length) not in kinds:
            kinds[(width, length)] = cells.switch_cell(
                cells.Sizes("", 0, 0, 0, 0, width, length), switch_name(width, length))
    ports = ([f"S{m}" for m in range(1, branches + 1)] + [f"C{m}" for m in range(1, branches + 1)]
             + [f"NC{m}" for m in range(1, branches + 1)] + ["VDD"])
    row = Cell("stepsine_switches", "Branch switch row beside the array", ports, [],
               note="Switch m turns branch m on through its source net Sm while Cm is low; its dummy on NCm "
                    "takes up the channel charge at turn-off.")

    spans = trunk_spans(array)
    missing = [m for m in range(1, branches + 1) if m not in spans]
    if missing:
        raise ValueError(f"the array has no source trunk for branches {missing}")
    driver_height = driver.bounds[3] - driver.bounds[1]
    middle = {}
    reach = {}
    for m in range(1, branches + 1):
        switch = kinds[sizes[m - 1]]
        box = extent(switch.shapes)
        middle[m] = sizes[m - 1][0] // 2
        reach[m] = (middle[m] - box[1], box[3] - middle[m])
    by_switches = max(below for below, _ in reach.values()) + max(above for _, above in reach.values()) + GAP
    by_drivers = -(-(driver_height + DRIVER_GAP) // 2)
    pitch = 5 * -(-max(by_switches, by_drivers) // 5)
    heights = assign(spans, dict(enumerate(weights, start=1)), pitch)

    def box(layer, x, y, width=CUT, height=CUT):
        row.rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    right = max(extent(kinds[size].shapes)[2] for size in sizes) + 2 * WIRE
    spine = (-SPINE_GAP - SPINE - 2 * WIRE, None, -SPINE_GAP - 2 * WIRE, None)
    wells, rails = [], []
    for m in range(1, branches + 1):
        switch = kinds[sizes[m - 1]]
        dy = heights[m] - middle[m]
        nets = dict(VDD="VDD", S=f"S{m}", C=f"C{m}", NC=f"NC{m}")
        for device, name in zip(switch.devices, (f"MS{m}A", f"MS{m}B", f"MD{m}")):
            row.devices.append(Device(name, device.model, nets[device.drain], nets[device.gate],
                                      nets[device.source], nets[device.bulk], device.w, device.l))
        for layer, x1, y1, x2, y2 in switch.shapes:
            if layer == "nwell":
                wells.append((x1, y1 + dy, x2, y2 + dy))
            else:
                row.rect(layer, x1, y1 + dy, x2, y2 + dy)

        def placed(name):
            x1, y1, x2, y2 = switch.port_shape(name)
            return x1, y1 + dy, x2, y2 + dy

        source, control, dummy, rail = placed("S"), placed("C"), placed("NC"), placed("VDD")
        x, y = (source[0] + source[2]) // 2, (source[1] + source[3]) // 2
        box("via1", x, y)
        row.rect("m2", x - CUT // 2 - END, y - WIRE // 2, right, y + WIRE // 2)
        row.port(f"S{m}", "m2", right - 2 * WIRE, y - WIRE // 2, right, y + WIRE // 2)
        for name, pad in ((f"C{m}", control), (f"NC{m}", dummy)):
            x, y = (pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2
            box("via1", x, y)
            row.rect("m2", spine[0] - SPINE_GAP - 2 * WIRE, y - WIRE // 2, x + CUT // 2 + END, y + WIRE // 2)
            row.port(name, "m2", spine[0] - SPINE_GAP - 2 * WIRE, y - WIRE // 2, spine[0] - SPINE_GAP,
                     y + WIRE // 2)
        row.rect("m1", spine[0], rail[1], rail[2], rail[3])
        rails.append(rail)

    # one n-well and one supply spine for the row
    row.rect("nwell", min(w[0] for w in wells), min(w[1] for w in wells), max(w[2] for w in wells),
             max(w[3] for w in wells))
    spine = (spine[0], min(r[1] for r in rails), spine[2], max(r[3] for r in rails))
    row.rect("m1", *spine)
    row.port("VDD", "m1", *spine)
    row.heights = heights
    row.spans = spans
    row.pitch = pitch
    row.pitch_field = "switch.width_um" if by_switches > by_drivers else "logic.pmos_w_um"
    return row


# ---------------------------------------------------------------- driver row

def driver_row(driver, heights):
    """One driver per branch at its switch's height, in two columns, the nearer one beside the switch row.

    Each column's VDD rails join a Metal1 spine at its far side and its
    VSS rails one at its near side; Metal2 bars below and above the drivers
    join the spines of both columns.
    """
    branches = len(heights)
    ports = ([f"IN{m}" for m in range(1, branches + 1)] + [f"C{m}" for m in range(1, branches + 1)]
             + [f"NC{m}" for m in range(1, branches + 1)] + ["VDD", "VSS"])
    row = Cell("stepsine_drivers", "Branch driver row on the analog supply", ports, [],
               note="Driver m takes stage m of the sequencer on INm and drives the switch gate Cm and, "
                    "through its delay inverter, the dummy gate NCm.")
    low_x, low_y, high_x, high_y = driver.bounds
    vdd_rail, vss_rail = driver.port_shape("VDD"), driver.port_shape("VSS")
    middle = (low_y + high_y) // 2
    order = sorted(heights, key=lambda m: (heights[m], m))
    for near, far in zip(order, order[2:]):
        if heights[far] - heights[near] < high_y - low_y + DRIVER_GAP:
            raise ValueError(f"branches {near} and {far} stand {heights[far] - heights[near]} nm apart, too "
                             f"close for two drivers of {high_y - low_y} nm in one column")

    width = high_x - low_x
    near_x = -(SPINE_GAP + SPINE) - high_x
    far_x = near_x - width - 2 * (SPINE_GAP + SPINE) - SPINE_GAP
    spines = {}
    for column, dx in enumerate((near_x, far_x)):
        spines[column] = dict(VDD=[dx + low_x - SPINE_GAP - SPINE, dx + low_x - SPINE_GAP],
                              VSS=[dx + high_x + SPINE_GAP, dx + high_x + SPINE_GAP + SPINE])
    bottom = min(heights.values()) - (middle - low_y) - BAR_GAP
    top = max(heights.values()) + (high_y - middle) + BAR_GAP
    for rank, m in enumerate(order):
        column = rank % 2
        dx, dy = (near_x, far_x)[column], heights[m] - middle
        row.instances.append(Instance(f"xd{m}", driver, dict(IN=f"IN{m}", C=f"C{m}", NC=f"NC{m}", VDD="VDD",
                                                             VSS="VSS")))
        for layer, x1, y1, x2, y2 in driver.shapes:
            row.rect(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        for name, layer, x1, y1, x2, y2 in driver.labels:
            if name in ("IN", "C", "NC"):
                row.port(f"{name}{m}", layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        spine_vdd, spine_vss = spines[column]["VDD"], spines[column]["VSS"]
        row.rect("m1", spine_vdd[0], vdd_rail[1] + dy, vdd_rail[0] + dx, vdd_rail[3] + dy)
        row.rect("m1", vss_rail[2] + dx, vss_rail[1] + dy, spine_vss[1], vss_rail[3] + dy)

    bars = dict(VDD=bottom - SPINE, VSS=top)
    for net, y in bars.items():
        xs = [spines[column][net] for column in spines]
        row.rect("m2", min(x[0] for x in xs), y, max(x[1] for x in xs), y + SPINE)
        for x1, x2 in xs:
            row.rect("m1", x1, bottom - SPINE, x2, top + SPINE)
            row.rect("via1", (x1 + x2) // 2 - CUT // 2, y + SPINE // 2 - CUT // 2, (x1 + x2) // 2 + CUT // 2,
                     y + SPINE // 2 + CUT // 2)
    for net in ("VDD", "VSS"):
        x1, x2 = spines[0][net]
        row.port(net, "m1", x1, bottom - SPINE, x2, top + SPINE)
    return row


def build(switches, counts, path, array, gate_sizes):
    """The switch row, the driver row and the drawn logic cells."""
    logic_cells = gates_cells(gate_sizes)
    driver = logic_cells["driver"]
    row = switch_row(switch_sizes(path, switches), array, driver, counts)
    return row, driver_row(driver, row.heights), logic_cells


def gates_cells(gate_sizes):
    """The sequencer's flip-flop and correction gate and the branch driver, each drawn as one logic row."""
    drawn = logic.cells(gate_sizes)
    for name in ("dff", "correction", "driver"):
        gates.draw(drawn[name])
    return drawn

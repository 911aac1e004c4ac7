# ----------------------------------------------------------------------
# drawing.py  Placement, wires and labels of the schematic sheets
# ----------------------------------------------------------------------

import sys
from dataclasses import dataclass, field
from pathlib import Path

PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"
SUPPLIES = ("VDD", "VDDD")
GROUNDS = ("VSS",)

# ---------------------------------------------------------------- grid
# Sheet units of xschem. A MOS symbol has its pins 20 left and right of
# its origin and 30 above and below; its parameter text takes the strip
# from 31 to about 105 right of the origin.

COLUMN = 200        # device columns of a gate
LEVEL = 130         # stacked devices
FIRST = 80          # first device from the middle line of a gate row
TEXT = 110          # parameter text width right of a device origin
JOG = 8             # bulk wire right of the pin, clear of the text
DROP = 45           # bulk wire length before its label
RAIL = 70           # rail above the top device of a stack
GAP = 150           # between one gate's output and the next gate
PIN = 20            # symbol pin pitch
LEAD = 20           # symbol pin lead
ROW = 160           # branch rows of the top sheet
UNIT = 130          # units stacked in a column
BRANCH = 460        # branch columns of the core
CHAR = 11           # label text width per character
TITLE = 0.8         # title and note text sizes
NOTE = 0.45
TITLE_CHAR = 27     # their widths per character
NOTE_CHAR = 15
NOTE_LINE = 30

# Pins on the right of each symbol, beyond the supplies on top and the
# ground below. The core and the sequencer spread their branch pins one
# top sheet row apart, so each branch reads along one row.
RIGHT = {
    "stepsine_unit": ("G", "GC", "VDD", "D"),
    "stepsine_bias": ("OUT", "G", "GC"),
    "stepsine_core": ("OUT",),
    "stepsine_driver": ("C", "NC"),
    "stepsine_sequencer": tuple(f"Q{stage}" for stage in range(1, 17)),
    "stepsine_dff": ("Q", "QB"),
    "stepsine_correction": ("D",),
}


# ---------------------------------------------------------------- symbols

@dataclass
class Symbol:
    pins: list          # (port, x, y, side) in port order
    box: tuple


def symbol(cell):
    """Pins of the cell's symbol: inputs left, outputs right, supply on top, ground below."""
    right = RIGHT.get(cell.name, ())
    sides = {}
    for port in cell.ports:
        if port in right:
            sides[port] = "right"
        elif port in SUPPLIES:
            sides[port] = "top"
        elif port in GROUNDS:
            sides[port] = "bottom"
        else:
            sides[port] = "left"

    rows = {"left": [], "right": []}
    for port in cell.ports:
        if sides[port] in rows:
            rows[sides[port]].append(port)
    place = {}
    for side, ports in rows.items():
        for index, port in enumerate(ports):
            place[port] = spread(cell.name, port, index)

    height = max([y for y in place.values()] + [0])
    box = (-60, -PIN, 60, height + PIN)
    edges = {side: [port for port in cell.ports if sides[port] == side] for side in ("top", "bottom")}
    pins = []
    for port in cell.ports:
        side = sides[port]
        if side == "left":
            pins.append((port, box[0] - LEAD, place[port], side))
        elif side == "right":
            pins.append((port, box[2] + LEAD, place[port], side))
        else:
            ports = edges[side]
            x = PIN * (2 * ports.index(port) - (len(ports) - 1))
            y = box[1] - LEAD if side == "top" else box[3] + LEAD
            pins.append((port, x, y, side))
    return Symbol(pins, box)


def spread(name, port, index):
    if name == "stepsine_core" and port[0] in "CN" and port.lstrip("NC").isdigit():
        branch = int(port.lstrip("NC"))
        return 2 * PIN + ROW * (branch - 1) + (PIN if port.startswith("NC") else 0)
    if name == "stepsine_sequencer" and port.startswith("Q"):
        return 2 * PIN + ROW * (int(port[1:]) - 1)
    return PIN * index


# ---------------------------------------------------------------- sheet

def transform(dx, dy, rotation, flip):
    """A symbol offset turned as xschem turns it: mirrored in x first, then rotated."""
    if flip:
        dx = -dx
    for _ in range(rotation):
        dx, dy = -dy, dx
    return dx, dy


@dataclass
class Gate:
    right: int
    output: tuple               # (net, (x, y))
    inputs: dict = field(default_factory=dict)   # net: (x, y_low, y_high)


class Drawing:
    """Places the parts of one cell and collects its wires, labels, ports and texts."""

    def __init__(self, cell):
        self.cell = cell
        self.parts = {part.name: part for part in cell.devices + cell.capacitors + cell.instances}
        self.places = {}
        self.wires = []
        self.labels = []
        self.ports = {}
        self.texts = []
        self.frame = None

    # parts and pins
    def place(self, name, x, y, mirror=False, backward=False):
        """A part at (x, y), upside down when mirrored, or facing left when backward."""
        if mirror:
            self.places[name] = (x, y, 2, 1)
        elif backward:
            self.places[name] = (x, y, 0, 1)
        else:
            self.places[name] = (x, y, 0, 0)

    def offsets(self, name):
        part = self.parts[name]
        if hasattr(part, "model") and part.model in (PMOS, NMOS):
            return {pin: (dx, dy) for pin, dx, dy, _ in part.pins()}
        if hasattr(part, "plus"):
            return {"plus": (0, -30), "minus": (0, 30)}
        return {port: (x, y) for port, x, y, _ in symbol(part.cell).pins}

    def pin(self, name, terminal):
        x, y, rotation, flip = self.places[name]
        dx, dy = transform(*self.offsets(name)[terminal], rotation, flip)
        return (x + dx, y + dy)

    # wires and labels
    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if (x1, y1) != (x2, y2):
                self.wires.append((x1, y1, x2, y2))

    def label(self, point, net, side="left"):
        """A pin label, its text left or right of the point."""
        self.labels.append((*point, 0, 1 if side == "right" else 0, net, "lab_pin"))

    def tag(self, point, net):
        """A wire label, its text above a horizontal wire and left of the point."""
        self.labels.append((*point, 0, 0, net, "lab_wire"))

    def port(self, name, point, side="left"):
        self.ports[name] = (*point, 1 if side == "left" else 0)

    # device bodies
    def body(self, device, up=None):
        """Bulk to source along the symbol, or a short wire to a supply label."""
        bulk = self.pin(device.name, "b")
        if device.bulk == device.source:
            self.wire(bulk, self.pin(device.name, "s"))
            return
        if up is None:
            up = device.model == PMOS
        corner = (bulk[0] + JOG, bulk[1])
        end = (corner[0], bulk[1] - DROP if up else bulk[1] + DROP)
        self.wire(bulk, corner, end)
        self.label(end, device.bulk, "right")

    def rail(self, device, rail_y):
        source = self.pin(device.name, "s")
        self.wire(source, (source[0], rail_y))
        self.body(device)

    def series(self, upper, lower, label=True):
        """Drain of one device to the source of the next in a vertical stack, its node labelled.

        The node sits away from the bulk label that a stacked device draws
        towards it: near the upper device in a PMOS stack, near the lower
        one in an NMOS stack.
        """
        top = self.pin(upper.name, "d" if upper.model == PMOS else "s")
        bottom = self.pin(lower.name, "s" if lower.model == PMOS else "d")
        self.wire(top, bottom)
        node = (top[0], node_y(top[1], bottom[1], upper.model))
        if label:
            self.label(node, upper.drain if upper.model == PMOS else upper.source, "right")
        return node

    def gate_label(self, device):
        self.label(self.pin(device.name, "g"), device.gate)


def node_y(top, bottom, model):
    share = 3 if model == PMOS else 7
    return top + (bottom - top) * share // 10


def level(y_mid, device, step):
    """Centre of a device `step` places from a gate row's middle line, PMOS above and NMOS below."""
    offset = FIRST + (step - 1) * LEVEL
    return y_mid - offset if device.model == PMOS else y_mid + offset


# ---------------------------------------------------------------- gates

def inverter(sheet, devices, x, y_mid, top, bottom):
    pull_up, pull_down = devices
    sheet.place(pull_up.name, x, level(y_mid, pull_up, 1))
    sheet.place(pull_down.name, x, level(y_mid, pull_down, 1))
    sheet.rail(pull_up, top)
    sheet.rail(pull_down, bottom)
    sheet.wire(sheet.pin(pull_up.name, "d"), sheet.pin(pull_down.name, "d"))
    sheet.wire(sheet.pin(pull_up.name, "g"), sheet.pin(pull_down.name, "g"))
    right = x + TEXT
    sheet.wire((x + 20, y_mid), (right, y_mid))
    return Gate(right, (pull_up.drain, (right, y_mid)),
                {pull_up.gate: (x - 20, level(y_mid, pull_up, 1), level(y_mid, pull_down, 1))})


def nand2(sheet, devices, x, y_mid, top, bottom):
    first_up, second_up, first_down, second_down = devices
    other = x + COLUMN
    sheet.place(first_up.name, x, level(y_mid, first_up, 1))
    sheet.place(second_up.name, other, level(y_mid, second_up, 1))
    sheet.place(first_down.name, x, level(y_mid, first_down, 1))
    sheet.place(second_down.name, x, level(y_mid, second_down, 2))
    sheet.rail(first_up, top)
    sheet.rail(second_up, top)
    sheet.rail(second_down, bottom)

    # output node with the second pull-up joined below the first's text
    sheet.wire(sheet.pin(first_up.name, "d"), sheet.pin(first_down.name, "d"))
    sheet.wire(sheet.pin(second_up.name, "d"), (other + 20, y_mid - 30), (x + 20, y_mid - 30))
    sheet.series(first_down, second_down)
    sheet.body(first_down)

    sheet.wire(sheet.pin(first_up.name, "g"), sheet.pin(first_down.name, "g"))
    sheet.gate_label(second_up)
    sheet.gate_label(second_down)
    right = other + TEXT
    sheet.wire((x + 20, y_mid), (right, y_mid))
    return Gate(right, (first_up.drain, (right, y_mid)),
                {first_up.gate: (x - 20, level(y_mid, first_up, 1), level(y_mid, first_down, 1))})


def nor2(sheet, devices, x, y_mid, top, bottom):
    first_up, second_up, first_down, second_down = devices
    other = x + COLUMN
    sheet.place(first_up.name, x, level(y_mid, first_up, 2))
    sheet.place(second_up.name, other, level(y_mid, second_up, 1))
    sheet.place(first_down.name, x, level(y_mid, first_down, 1))
    sheet.place(second_down.name, other, level(y_mid, second_down, 1))
    sheet.rail(first_up, top)
    sheet.rail(first_down, bottom)
    sheet.rail(second_down, bottom)

    # inner node over to the second pull-up, output node on its column
    drain = sheet.pin(first_up.name, "d")
    source = sheet.pin(second_up.name, "s")
    node = node_y(drain[1], source[1], PMOS)
    sheet.wire(drain, (drain[0], node), (source[0], node), source)
    sheet.label((source[0], node), first_up.drain, "right")
    sheet.body(second_up)
    sheet.wire(sheet.pin(second_up.name, "d"), sheet.pin(second_down.name, "d"))
    sheet.wire(sheet.pin(first_down.name, "d"), (x + 20, y_mid + 30), (other + 20, y_mid + 30))

    sheet.wire(sheet.pin(first_up.name, "g"), sheet.pin(first_down.name, "g"))
    sheet.gate_label(second_up)
    sheet.gate_label(second_down)
    right = other + TEXT
    sheet.wire((other + 20, y_mid), (right, y_mid))
    return Gate(right, (second_up.drain, (right, y_mid)),
                {first_up.gate: (x - 20, level(y_mid, first_up, 2), level(y_mid, first_down, 1))})


def transmission(sheet, devices, x, y_mid, top, bottom):
    """N and P side by side, the P drawn upside down so both drains face up."""
    passing_n, passing_p = devices
    other = x + COLUMN
    sheet.place(passing_n.name, x, y_mid)
    sheet.place(passing_p.name, other, y_mid, mirror=True)
    upper, lower = y_mid - 60, y_mid + 60
    right = other + TEXT

    sheet.wire((x - 60, upper), (other + 20, upper))
    sheet.wire(sheet.pin(passing_n.name, "d"), (x + 20, upper))
    sheet.wire(sheet.pin(passing_p.name, "d"), (other + 20, upper))
    sheet.wire(sheet.pin(passing_n.name, "s"), (x + 20, lower), (right, lower))
    sheet.wire(sheet.pin(passing_p.name, "s"), (other + 20, lower))
    sheet.body(passing_n, up=False)
    sheet.body(passing_p, up=True)
    sheet.gate_label(passing_n)
    sheet.gate_label(passing_p)
    return Gate(right, (passing_n.source, (right, lower)), {passing_n.drain: (x - 60, upper, upper)})


def and_or_invert(sheet, devices, x, y_mid, top, bottom):
    """One series pair per term to ground, a chain of parallel pairs from the supply."""
    terms = [devices[index:index + 4] for index in range(0, len(devices), 4)]
    other = x + COLUMN
    for index, (first_down, second_down, first_up, second_up) in enumerate(terms):
        column = x + index * COLUMN
        step = len(terms) - index
        sheet.place(first_down.name, column, level(y_mid, first_down, 1))
        sheet.place(second_down.name, column, level(y_mid, second_down, 2))
        sheet.place(first_up.name, x, level(y_mid, first_up, step))
        sheet.place(second_up.name, other, level(y_mid, second_up, step))

        sheet.series(first_down, second_down)
        sheet.rail(second_down, bottom)
        sheet.body(first_down)
        drain = sheet.pin(first_down.name, "d")
        if index:
            sheet.wire(drain, (drain[0], y_mid + 30))
        for device in (first_down, second_down, first_up, second_up):
            sheet.gate_label(device)

        if index == 0:
            sheet.rail(first_up, top)
            sheet.rail(second_up, top)
        else:
            above_first, above_second = terms[index - 1][2:]
            node = sheet.series(above_first, first_up, label=False)
            sheet.series(above_second, second_up, label=False)
            sheet.wire(node, (other + 20, node[1]))
            sheet.label((other + 20, node[1]), above_first.drain, "right")
            sheet.body(first_up)
            sheet.body(second_up)

    # output node: the chain's last pair joined, then down to the pull-down drains
    last_first, last_second = terms[-1][2:]
    sheet.wire(sheet.pin(last_second.name, "d"), (other + 20, y_mid - 30), (x + 20, y_mid - 30))
    sheet.wire(sheet.pin(last_first.name, "d"), sheet.pin(terms[0][0].name, "d"))
    end = x + (len(terms) - 1) * COLUMN + 20
    sheet.wire((x + 20, y_mid + 30), (end, y_mid + 30))
    right = end + TEXT
    sheet.wire((x + 20, y_mid), (right, y_mid))
    return Gate(right, (terms[0][0].drain, (right, y_mid)))


def or_and_invert(sheet, devices, x, y_mid, top, bottom):
    series_down, first_down, second_down, series_up, first_up, second_up = devices
    other = x + COLUMN
    sheet.place(series_up.name, x, level(y_mid, series_up, 1))
    sheet.place(series_down.name, x, level(y_mid, series_down, 1))
    sheet.place(first_down.name, x, level(y_mid, first_down, 2))
    sheet.place(second_down.name, other, level(y_mid, second_down, 2))
    sheet.place(first_up.name, other, level(y_mid, first_up, 1))
    sheet.place(second_up.name, other, level(y_mid, second_up, 2))
    for device in (series_up, second_up):
        sheet.rail(device, top)
    for device in (first_down, second_down):
        sheet.rail(device, bottom)

    sheet.wire(sheet.pin(series_up.name, "d"), sheet.pin(series_down.name, "d"))
    sheet.wire(sheet.pin(first_up.name, "d"), (other + 20, y_mid - 30), (x + 20, y_mid - 30))
    sheet.series(second_up, first_up)
    node = sheet.series(series_down, first_down, label=False)
    sheet.wire(node, (other + 20, node[1]), sheet.pin(second_down.name, "d"))
    sheet.label((other + 20, node[1]), series_down.source, "right")
    sheet.body(series_down)
    sheet.body(first_up)

    sheet.wire(sheet.pin(series_up.name, "g"), sheet.pin(series_down.name, "g"))
    for device in (first_down, second_down, first_up, second_up):
        sheet.gate_label(device)
    right = other + TEXT
    sheet.wire((x + 20, y_mid), (right, y_mid))
    return Gate(right, (series_up.drain, (right, y_mid)),
                {series_up.gate: (x - 20, level(y_mid, series_up, 1), level(y_mid, series_down, 1))})


def or_and_invert_nested(sheet, devices, x, y_mid, top, bottom):
    """Output low for a and (b or (c and d)): a over b parallel to the c-d stack, a parallel to b over c or d."""
    a_down, b_down, c_down, d_down, a_up, b_up, c_up, d_up = devices
    other, third = x + COLUMN, x + 2 * COLUMN
    sheet.place(a_up.name, x, level(y_mid, a_up, 1))
    sheet.place(b_up.name, other, level(y_mid, b_up, 1))
    sheet.place(c_up.name, other, level(y_mid, c_up, 2))
    sheet.place(d_up.name, third, level(y_mid, d_up, 2))
    sheet.place(a_down.name, x, level(y_mid, a_down, 1))
    sheet.place(b_down.name, x, level(y_mid, b_down, 2))
    sheet.place(c_down.name, other, level(y_mid, c_down, 2))
    sheet.place(d_down.name, other, level(y_mid, d_down, 3))
    for device in (a_up, c_up, d_up):
        sheet.rail(device, top)
    for device in (b_down, d_down):
        sheet.rail(device, bottom)

    # output node, then the pull-up's inner node with its parallel pair
    sheet.wire(sheet.pin(a_up.name, "d"), sheet.pin(a_down.name, "d"))
    sheet.wire(sheet.pin(b_up.name, "d"), (other + 20, y_mid - 30), (x + 20, y_mid - 30))
    node = sheet.series(c_up, b_up)
    drain = sheet.pin(d_up.name, "d")
    sheet.wire(drain, (drain[0], node[1]), node)
    sheet.body(b_up)

    # pull-down: a over the node that b and the c-d stack share
    node = sheet.series(a_down, b_down, label=False)
    sheet.wire(node, (other + 20, node[1]), sheet.pin(c_down.name, "d"))
    sheet.label((other + 20, node[1]), a_down.source, "right")
    sheet.series(c_down, d_down)
    sheet.body(a_down)
    sheet.body(c_down)

    sheet.wire(sheet.pin(a_up.name, "g"), sheet.pin(a_down.name, "g"))
    for device in (b_down, c_down, d_down, b_up, c_up, d_up):
        sheet.gate_label(device)
    right = third + TEXT
    sheet.wire((x + 20, y_mid), (right, y_mid))
    return Gate(right, (a_up.drain, (right, y_mid)),
                {a_up.gate: (x - 20, level(y_mid, a_up, 1), level(y_mid, a_down, 1))})


GATES = {
    "inverter": (inverter, 1, 1),
    "nand2": (nand2, 1, 2),
    "nor2": (nor2, 2, 1),
    "transmission": (transmission, 1, 1),
    "and_or_invert": (and_or_invert, None, 2),
    "or_and_invert": (or_and_invert, 2, 2),
    "or_and_invert_nested": (or_and_invert_nested, 2, 3),
}


def gate_row(sheet, groups, x, y_mid):
    """Gates left to right between a supply rail and a ground rail.

    An output that feeds the next gate is wired to it; every other input
    takes a label. Returns the right end of the row.
    """
    def height(kind, devices):
        _, up, down = GATES[kind]
        return (up or len(devices) // 4), down

    levels = [height(kind, devices) for kind, devices in groups]
    top = y_mid - FIRST - (max(up for up, _ in levels) - 1) * LEVEL - RAIL
    bottom = y_mid + FIRST + (max(down for _, down in levels) - 1) * LEVEL + RAIL
    devices = [device for _, group in groups for device in group]
    supply = next(device.bulk for device in devices if device.model == PMOS)
    ground = next(device.bulk for device in devices if device.model == NMOS)

    start, previous = x - 120, None
    for kind, group in groups:
        gate = GATES[kind][0](sheet, group, x, y_mid, top, bottom)
        for net, (entry_x, low, high) in gate.inputs.items():
            if previous and previous.output[0] == net:
                (out_x, out_y) = previous.output[1]
                if low <= out_y <= high:
                    sheet.wire((out_x, out_y), (entry_x, out_y))
                else:
                    turn = out_x + 30
                    sheet.wire((out_x, out_y), (turn, out_y), (turn, low), (entry_x, low))
            else:
                sheet.label((entry_x, (low + high) // 2 if low != high else low), net)
        net, (out_x, out_y) = gate.output
        sheet.tag((out_x - 10, out_y), net)
        previous = gate
        x = gate.right + GAP

    end = previous.right + 40
    for rail_y, net in ((top, supply), (bottom, ground)):
        sheet.wire((start, rail_y), (end, rail_y))
        sheet.label((start, rail_y), net)
    return end, top, bottom


# ---------------------------------------------------------------- leaf sheets

def logic_sheet(sheet):
    gate_row(sheet, sheet.cell.groups, 0, 0)


def latch(sheet, groups, x, top, bottom, back):
    """Pass gate and gate on the middle line, inverter and feedback gate drawn back below the ground rail.

    The loop closes on the node between the pass gate and the gate.
    Returns the gate's output net and the point where it leaves to the right.
    """
    (_, passing), (kind, forward), (_, inverse), (_, feedback) = groups
    entry = transmission(sheet, passing, x, 0, top, bottom)
    gate_x = entry.right + GAP
    gate = GATES[kind][0](sheet, forward, gate_x, 0, top, bottom)

    # node from the pass gate into the gate
    node, (node_x, node_y) = entry.output
    sheet.wire((node_x, node_y), (gate_x - 20, node_y))
    sheet.tag((gate_x - 30, node_y), node)

    # output, on to the right and down to the inverter
    net, (out_x, out_y) = gate.output
    inverter_x = gate_x + 2 * COLUMN + 40
    drop = inverter_x + 20
    sheet.wire((out_x, out_y), (drop, out_y))

    # inverter facing left, its supplies by label
    pull_up, pull_down = inverse
    sheet.place(pull_up.name, inverter_x, back - FIRST, backward=True)
    sheet.place(pull_down.name, inverter_x, back + FIRST, backward=True)
    sheet.wire((drop, out_y), sheet.pin(pull_up.name, "g"), sheet.pin(pull_down.name, "g"))
    for device, step in ((pull_up, -30), (pull_down, 30)):
        source = sheet.pin(device.name, "s")
        sheet.wire(source, (source[0], source[1] + step))
        sheet.label((source[0], source[1] + step), device.source)
        sheet.body(device)
    drain = sheet.pin(pull_up.name, "d")
    sheet.wire(drain, sheet.pin(pull_down.name, "d"))

    # feedback gate under the gate, back to the node
    passing_n, passing_p = feedback
    middle = back + 60
    sheet.place(passing_n.name, gate_x, middle)
    sheet.place(passing_p.name, gate_x + COLUMN, middle, mirror=True)
    for device in feedback:
        drain, source = sheet.pin(device.name, "d"), sheet.pin(device.name, "s")
        sheet.wire(drain, (drain[0], back))
        sheet.wire(source, (source[0], middle + 60))
        sheet.body(device, up=False)
        sheet.gate_label(device)
    sheet.wire((inverter_x - 20, back), (gate_x + 20, back))
    sheet.tag((inverter_x - 30, back), pull_up.drain)
    rise = node_x + 30
    sheet.wire((gate_x + COLUMN + 20, middle + 60), (rise, middle + 60), (rise, node_y))
    return net, (drop, out_y)


def flipflop_sheet(sheet):
    """Master latch and slave latch left to right, each drawn as its loop."""
    groups = sheet.cell.groups
    top = -FIRST - LEVEL - RAIL
    bottom = FIRST + LEVEL + RAIL
    back = bottom + 220

    master, (master_x, master_y) = latch(sheet, groups[0:4], 0, top, bottom, back)
    sheet.label((-60, -60), groups[0][1][0].drain)

    # master output into the slave's pass gate
    slave_x = master_x + 100
    sheet.wire((master_x, master_y), (master_x, -60), (slave_x - 60, -60))
    sheet.tag((master_x - 10, master_y), master)
    output, (end_x, end_y) = latch(sheet, groups[4:8], slave_x, top, bottom, back)

    # output and rails
    end = end_x + 80
    sheet.wire((end_x, end_y), (end, end_y))
    sheet.label((end, end_y), output, "right")
    supply, ground = groups[0][1][1].bulk, groups[0][1][0].bulk
    for rail_y, net in ((top, supply), (bottom, ground)):
        sheet.wire((-120, rail_y), (end + 40, rail_y))
        sheet.label((-120, rail_y), net)


def unit_sheet(sheet):
    mirror, cascode = sheet.cell.devices
    sheet.place(mirror.name, 0, 0)
    sheet.place(cascode.name, 0, LEVEL)
    source = sheet.pin(mirror.name, "s")
    drain = sheet.pin(cascode.name, "d")
    sheet.wire(source, (source[0], source[1] - 40))
    sheet.label((source[0], source[1] - 40), mirror.source, "right")
    sheet.series(mirror, cascode)
    sheet.wire(drain, (drain[0], drain[1] + 40))
    sheet.label((drain[0], drain[1] + 40), cascode.drain, "right")
    for device in (mirror, cascode):
        sheet.body(device)
        sheet.gate_label(device)


def switch_sheet(sheet):
    first, second, dummy = sheet.cell.devices
    top = -30 - RAIL
    for index, device in enumerate((first, second, dummy)):
        sheet.place(device.name, index * COLUMN, 0)
        sheet.gate_label(device)
    sheet.rail(first, top)
    sheet.rail(second, top)
    sheet.wire((-120, top), (COLUMN + 60, top))
    sheet.label((-120, top), first.source)

    # the dummy's source joins the branch source by its label
    drains = [sheet.pin(device.name, "d") for device in (first, second, dummy)]
    for drain in drains:
        sheet.wire(drain, (drain[0], drain[1] + 30))
    sheet.wire((drains[0][0], drains[0][1] + 30), (drains[-1][0], drains[-1][1] + 30))
    sheet.tag((drains[1][0] - 10, drains[1][1] + 30), first.drain)
    source = sheet.pin(dummy.name, "s")
    sheet.wire(source, (source[0], source[1] - 25))
    sheet.label((source[0], source[1] - 25), dummy.source, "right")
    sheet.body(dummy, up=False)


def unit_column(sheet, instances, x, y, source_top, drain_bottom):
    """Units stacked on their source wire, each drain into the output wire on the right.

    The source wire runs through every S pin and the output wire takes a
    short stub from every D pin; G, GC and VDD take labels.
    """
    for index, instance in enumerate(instances):
        sheet.place(instance.name, x, y + index * UNIT)
        for port in ("G", "GC", "VDD"):
            sheet.label(sheet.pin(instance.name, port), instance.nets[port], "right")
    first, last = instances[0].name, instances[-1].name
    source = sheet.pin(last, "S")
    sheet.wire((source[0], source_top), source)
    drain_x = x + 160
    for instance in instances:
        stub = sheet.pin(instance.name, "D")
        sheet.wire(stub, (drain_x, stub[1]))
    sheet.wire((drain_x, sheet.pin(first, "D")[1]), (drain_x, drain_bottom))
    return source[0], drain_x


def tile_sheet(sheet):
    instances = sheet.cell.instances
    columns = [instances[:len(instances) // 2], instances[len(instances) // 2:]]
    bottom = len(columns[0]) * UNIT + 40
    sources, drains = [], []
    for index, column in enumerate(columns):
        source_x, drain_x = unit_column(sheet, column, index * BRANCH + 200, 0, -80, bottom)
        sources.append(source_x)
        drains.append(drain_x)
    sheet.wire((sources[0], -80), (sources[-1], -80))
    sheet.tag((sources[-1] - 20, -80), "S")
    sheet.wire((drains[0], bottom), (drains[-1], bottom))
    sheet.tag((drains[-1] - 20, bottom), "D")


def bias_sheet(sheet):
    parts = {device.name: device for device in sheet.cell.devices}
    columns = [["MIN"], ["MRS", "MRM", "MRC", "MFC", "MFM"], ["MKC", "MKM"], ["MGD", "MGS"], ["MP1", "MNS"],
               ["MP2", "MND"]]
    steps = {"MRS": 3, "MRM": 2, "MRC": 1, "MGD": 1, "MP1": 1, "MP2": 1, "MFC": 1, "MKC": 1}
    pitch = COLUMN + 40
    x = {name: index * pitch for index, names in enumerate(columns) for name in names}
    for name, device in parts.items():
        sheet.place(name, x[name], level(0, device, steps.get(name, 2)))
    top = level(0, parts["MRS"], 3) - RAIL
    bottom = level(0, parts["MIN"], 2) + RAIL + 10
    start, end = -120, x["MND"] + 150
    for rail_y, net in ((top, "VDD"), (bottom, "VSS")):
        sheet.wire((start, rail_y), (end, rail_y))
        sheet.label((start, rail_y), net)

    pin = sheet.pin

    for name in ("MRS", "MGD", "MP1", "MP2"):
        sheet.rail(parts[name], top)
    for name in ("MIN", "MFM", "MKM", "MGS", "MNS", "MND"):
        sheet.rail(parts[name], bottom)

    # reference branch: switch, diode and cascode over the cascoded feed
    sheet.series(parts["MRS"], parts["MRM"])
    sheet.series(parts["MRM"], parts["MRC"])
    sheet.wire(pin("MRC", "d"), pin("MFC", "d"))
    sheet.series(parts["MFC"], parts["MFM"])
    for name in ("MRM", "MRC", "MFC", "MKC"):
        sheet.body(parts[name])
    node = (pin("MRC", "d")[0], 0)
    gate = pin("MRM", "g")
    sheet.wire(node, (gate[0] - 60, 0), (gate[0] - 60, gate[1]), gate)
    sheet.label(node, "G", "right")
    for name in ("MRS", "MRC", "MFC", "MKC"):
        sheet.gate_label(parts[name])

    # sink with its cascode
    sheet.series(parts["MKC"], parts["MKM"])
    out = pin("MKC", "d")
    sheet.wire(out, (out[0], 0))
    sheet.label((out[0], 0), "OUT", "right")

    # diodes of GC, PB and GCN, each over or under its source from IREF
    for diode, source in (("MGD", "MGS"), ("MP1", "MNS"), ("MND", "MP2")):
        upper, lower = (diode, source) if parts[diode].model == PMOS else (source, diode)
        sheet.wire(pin(upper, "d"), pin(lower, "d"))
        gate = pin(diode, "g")
        sheet.wire(gate, (gate[0], 0), (gate[0] + 40, 0))
        sheet.label((gate[0] + 40, 0), parts[diode].drain, "right")
    mirror, diode = pin("MP2", "g"), pin("MP1", "g")
    sheet.wire(diode, (diode[0], diode[1] - 48), (mirror[0], mirror[1] - 48), mirror)

    # input diode and the IREF gate line under the mirrors
    drain, gate = pin("MIN", "d"), pin("MIN", "g")
    line = gate[1] + 50
    sheet.wire(drain, (drain[0], drain[1] - 20), (gate[0], drain[1] - 20), (gate[0], line))
    sheet.label((gate[0], drain[1] - 20), "IREF")
    for name in ("MFM", "MKM", "MGS", "MNS"):
        gate = pin(name, "g")
        sheet.wire(gate, (gate[0], line))
    sheet.wire((pin("MIN", "g")[0], line), (pin("MNS", "g")[0], line))


# ---------------------------------------------------------------- block sheets

def core_sheet(sheet):
    cell = sheet.cell
    devices = {device.name: device for device in cell.devices}
    units = {}
    dummies = [instance for instance in cell.instances if instance.name.startswith("xdummy")]
    bias = next(instance for instance in cell.instances if instance.name == "xbias")
    for instance in cell.instances:
        if instance.name.startswith("xu"):
            units.setdefault(instance.nets["S"], []).append(instance)
    branches = len(units)
    switch_y, dummy_y = 100, 270
    unit_y = dummy_y + 120
    tallest = max(len(column) for column in units.values())
    out_y = unit_y + tallest * UNIT + 20
    left = 700

    # one column per branch: switches, charge dummy, units
    right = switch_columns(sheet, branches, left, 0)
    for branch in range(1, branches + 1):
        unit_column(sheet, units[f"S{branch}"], left + (branch - 1) * BRANCH + 200, unit_y, switch_y + 30, out_y)

    # dummy units in their own block, every pin on two supply wires per column
    rows = max(1, -(-len(dummies) // 8))
    block = right + 100
    for index, instance in enumerate(dummies):
        column, row = divmod(index, rows)
        sheet.place(instance.name, block + column * 300 + 100, unit_y + row * UNIT)
    columns = -(-len(dummies) // rows)
    for column in range(columns):
        members = dummies[column * rows:(column + 1) * rows]
        first, last = members[0].name, members[-1].name
        source = sheet.pin(last, "S")
        sheet.wire((source[0], 0), source)
        lowest = max((sheet.pin(last, port) for port in ("G", "GC", "D", "VDD")), key=lambda point: point[1])
        sheet.wire((lowest[0], 0), lowest)
    end = block + columns * 300

    # supply rail over everything, output line under the branches
    sheet.wire((0, 0), (end, 0))
    sheet.label((0, 0), "VDD")
    sheet.wire((left + 360, out_y), (right + 40, out_y))
    sheet.label((right + 40, out_y), "OUT", "right")

    # bias and decoupling beside the first branch
    sheet.place(bias.name, 150, 500)
    top = sheet.pin(bias.name, "VDD")
    sheet.wire(top, (top[0], 0))
    ground = sheet.pin(bias.name, "VSS")
    sheet.wire(ground, (ground[0], ground[1] + 30))
    sheet.label((ground[0], ground[1] + 30), "VSS")
    reference = sheet.pin(bias.name, "IREF")
    sheet.wire(reference, (reference[0] - 40, reference[1]))
    sheet.label((reference[0] - 40, reference[1]), "IREF")
    sheet.label(sheet.pin(bias.name, "OUT"), "OUT", "right")
    decoupling = next((instance for instance in cell.instances if instance.name == "xdecap"), None)
    if decoupling:
        sheet.place(decoupling.name, 450, 520)
        for port in ("G", "GC"):
            start, end = sheet.pin(bias.name, port), sheet.pin(decoupling.name, port)
            sheet.wire(start, end)
            sheet.tag((end[0] - 30, end[1]), port)
        supply = sheet.pin(decoupling.name, "VDD")
        sheet.wire(supply, (supply[0], 0))


def decap_sheet(sheet):
    """Each line's capacitor from its label down to the supply wire."""
    for index, capacitor in enumerate(sheet.cell.capacitors):
        # The capacitor symbol writes its value far to the left.
        sheet.place(capacitor.name, 300 + index * 850, 0)
        plus, minus = sheet.pin(capacitor.name, "plus"), sheet.pin(capacitor.name, "minus")
        sheet.wire(plus, (plus[0], plus[1] - 30))
        sheet.label((plus[0], plus[1] - 30), capacitor.plus, "right")
        sheet.wire(minus, (minus[0], 80))
    last = sheet.pin(sheet.cell.capacitors[-1].name, "minus")
    sheet.wire((0, 80), (last[0], 80))
    sheet.label((0, 80), "VDD")


def switch_columns(sheet, branches, left, top, step=BRANCH):
    """Each branch's two switches and charge dummy as one column under the supply rail at top."""
    devices = {device.name: device for device in sheet.cell.devices}
    switch_y, dummy_y = top + 100, top + 270
    for branch in range(1, branches + 1):
        x = left + (branch - 1) * step
        first, second, dummy = (devices[f"MS{branch}A"], devices[f"MS{branch}B"], devices[f"MD{branch}"])
        sheet.place(first.name, x + 100, switch_y)
        sheet.place(second.name, x + 300, switch_y)
        sheet.place(dummy.name, x + 240, dummy_y)
        for device in (first, second, dummy):
            sheet.gate_label(device)
        sheet.rail(first, top)
        sheet.rail(second, top)
        join = switch_y + 60
        sheet.wire(sheet.pin(second.name, "d"), (x + 320, join), (x + 120, join))
        sheet.tag((x + 300, join), f"S{branch}")
        for terminal, offset in (("s", -20), ("d", 20)):
            end = sheet.pin(dummy.name, terminal)
            sheet.wire(end, (end[0], end[1] + offset), (x + 120, end[1] + offset))
        sheet.body(dummy)
    return left + branches * step


def switches_sheet(sheet):
    """The switch row: one column per branch under one supply rail."""
    branches = len(sheet.cell.devices) // 3
    end = switch_columns(sheet, branches, 0, 0)
    for branch in range(1, branches + 1):
        top = sheet.pin(f"MS{branch}A", "d")
        bottom = sheet.pin(f"MD{branch}", "d")
        sheet.wire(top, (top[0], bottom[1] + 20))
    sheet.wire((0, 0), (end, 0))
    sheet.label((0, 0), "VDD")


def drivers_sheet(sheet):
    """The driver row: one driver per branch, each pin on the net of its branch."""
    for index, instance in enumerate(sheet.cell.instances):
        column, row = divmod(index, 8)
        sheet.place(instance.name, column * 500, row * ROW)
        for port in instance.cell.ports:
            side = "left" if port == "IN" else "right"
            sheet.label(sheet.pin(instance.name, port), instance.nets[port], side)


def array_sheet(sheet):
    """The array's units by branch, each column on its source wire, and the dummy units with S and D on OUT."""
    cell = sheet.cell
    units = {}
    for instance in cell.instances:
        if instance.name.startswith("xu"):
            units.setdefault(instance.nets["S"], []).append(instance)
    dummies = [instance for instance in cell.instances if instance.name.startswith("xdummy")]
    branches = len(units)
    source_top, unit_y = 40, 120
    per_column = max(len(column) for column in units.values())
    out_y = unit_y + per_column * UNIT + 20
    drains = []
    for branch in range(1, branches + 1):
        source_x, drain_x = unit_column(sheet, units[f"S{branch}"], (branch - 1) * BRANCH + 200, unit_y, source_top,
                                        out_y)
        sheet.label((source_x, source_top), f"S{branch}")
        drains.append(drain_x)
    block = branches * BRANCH + 100
    for column, start in enumerate(range(0, len(dummies), per_column)):
        source_x, drain_x = unit_column(sheet, dummies[start:start + per_column], block + column * 300 + 100,
                                        unit_y, source_top, out_y)
        sheet.label((source_x, source_top), "OUT")
        drains.append(drain_x)
    sheet.wire((drains[0], out_y), (drains[-1] + 40, out_y))
    sheet.label((drains[-1] + 40, out_y), "OUT", "right")


def sequencer_sheet(sheet):
    cell = sheet.cell
    end, _, bottom = gate_row(sheet, cell.groups, 0, 0)
    stages = [instance for instance in cell.instances if instance.name.startswith("xff")]
    correct = next(instance for instance in cell.instances if not instance.name.startswith("xff"))
    pitch, row_pitch, per_row = 340, 320, 8
    first_y = bottom + 160

    for index, instance in enumerate(stages):
        row, column = divmod(index, per_row)
        sheet.place(instance.name, 200 + column * pitch, first_y + row * row_pitch)
    for row in range(-(-len(stages) // per_row)):
        members = stages[row * per_row:(row + 1) * per_row]
        y = first_y + row * row_pitch
        left, right = 200 - 120, 200 + (len(members) - 1) * pitch + 140
        for net, rail_y in (("VDDD", y - 70), ("VSS", y + 150)):
            sheet.wire((left, rail_y), (right, rail_y))
            sheet.label((left, rail_y), net)
            for instance in members:
                end_pin = sheet.pin(instance.name, net)
                sheet.wire(end_pin, (end_pin[0], rail_y))

    # Q of each stage straight into D of the next where the next takes it
    for index, instance in enumerate(stages):
        for port in ("CK", "CKN", "RN", "RST"):
            sheet.label(sheet.pin(instance.name, port), instance.nets[port])
        following = stages[index + 1] if index + 1 < len(stages) else None
        q = sheet.pin(instance.name, "Q")
        sheet.label(sheet.pin(instance.name, "QB"), instance.nets["QB"], "right")
        if following and following.nets["D"] == instance.nets["Q"] and (index + 1) % per_row:
            d = sheet.pin(following.name, "D")
            sheet.wire(q, d)
            sheet.tag((d[0] - 20, d[1]), instance.nets["Q"])
        else:
            sheet.label(q, instance.nets["Q"], "right")
        if not (index and stages[index - 1].nets["Q"] == instance.nets["D"] and index % per_row):
            sheet.label(sheet.pin(instance.name, "D"), instance.nets["D"])

    # correction under the stages, near the stage it feeds
    rows = -(-len(stages) // per_row)
    sheet.place(correct.name, 200 + 5 * pitch, first_y + rows * row_pitch + 40)
    for port in correct.cell.ports:
        side = "right" if port == "D" else "left"
        end_pin = sheet.pin(correct.name, port)
        if port in ("VDDD", "VSS"):
            step = -20 if port == "VDDD" else 20
            sheet.wire(end_pin, (end_pin[0], end_pin[1] + step))
            end_pin = (end_pin[0], end_pin[1] + step)
        sheet.label(end_pin, correct.nets[port], side)


def top_sheet(sheet):
    cell = sheet.cell
    core = next(instance for instance in cell.instances if instance.name == "xcore")
    sequence = next(instance for instance in cell.instances if instance.name == "xsequencer")
    drivers = [instance for instance in cell.instances if instance.name.startswith("xdrive")]
    sheet.place(sequence.name, 0, 0)
    driver_x, core_x = 500, 1100
    for index, instance in enumerate(drivers):
        sheet.place(instance.name, driver_x, 2 * PIN + index * ROW)
    sheet.place(core.name, core_x, 0)

    for instance in drivers:
        q = sheet.pin(instance.name, "IN")
        sheet.wire(sheet.pin(sequence.name, instance.nets["IN"]), q)
        sheet.tag((q[0] - 30, q[1]), instance.nets["IN"])
        for port in ("C", "NC"):
            start = sheet.pin(instance.name, port)
            end = sheet.pin(core.name, instance.nets[port])
            sheet.wire(start, end)
            sheet.tag((end[0] - (30 if port == "C" else 100), end[1]), instance.nets[port])
        for port, step, side in (("VDD", -15, "right"), ("VSS", 15, "left")):
            end = sheet.pin(instance.name, port)
            sheet.wire(end, (end[0], end[1] + step))
            sheet.label((end[0], end[1] + step), instance.nets[port], side)

    # ports at the edges, supplies by label
    for port in ("CLK", "RST_N"):
        end = sheet.pin(sequence.name, port)
        sheet.wire(end, (end[0] - 80, end[1]))
        sheet.port(port, (end[0] - 80, end[1]))
    out = sheet.pin(core.name, "OUT")
    sheet.wire(out, (out[0] + 120, out[1]))
    sheet.port("OUT", (out[0] + 120, out[1]), "right")
    sheet.label(sheet.pin(core.name, "IREF"), "IREF")
    for instance, supply in ((sequence, "VDDD"), (core, "VDD")):
        for port, step in ((supply, -40), ("VSS", 40)):
            end = sheet.pin(instance.name, port)
            sheet.wire(end, (end[0], end[1] + step))
            sheet.label((end[0], end[1] + step), instance.nets[port], "right")


SHEETS = {
    "stepsine": top_sheet,
    "stepsine_core": core_sheet,
    "stepsine_bias": bias_sheet,
    "stepsine_sequencer": sequencer_sheet,
    "stepsine_unit": unit_sheet,
    "stepsine_switch": switch_sheet,
    "stepsine_tile": tile_sheet,
    "stepsine_array": array_sheet,
    "stepsine_decap": decap_sheet,
    "stepsine_switches": switches_sheet,
    "stepsine_drivers": drivers_sheet,
    "stepsine_dff": flipflop_sheet,
}


# ---------------------------------------------------------------- extent, title, ports

def extent(sheet):
    """Rough bounding box of everything drawn, texts included."""
    xs, ys = [], []
    for name, (x, y, _, _) in sheet.places.items():
        part = sheet.parts[name]
        if hasattr(part, "cell"):
            box = symbol(part.cell).box
            xs += [x + box[0] - 160, x + box[2] + 160]
            ys += [y + box[1] - 40, y + box[3] + 40]
        elif hasattr(part, "plus"):
            xs += [x - 400, x + TEXT]
            ys += [y - 40, y + 50]
        else:
            xs += [x - 80, x + TEXT]
            ys += [y - 40, y + 40]
    for x1, y1, x2, y2 in sheet.wires:
        xs += [x1, x2]
        ys += [y1, y2]
    for x, y, _, _, net, _ in sheet.labels:
        width = CHAR * len(net) + 10
        xs += [x - width, x + width]
        ys += [y - 20, y + 20]
    return min(xs), min(ys), max(xs), max(ys)


def wrap(text, width):
    lines = [""]
    for word in text.split():
        if lines[-1] and len(lines[-1]) + 1 + len(word) > width:
            lines.append(word)
        else:
            lines[-1] = f"{lines[-1]} {word}".strip()
    return lines


def draw(cell):
    sheet = Drawing(cell)
    SHEETS.get(cell.name, logic_sheet)(sheet)
    missing = [name for name in sheet.parts if name not in sheet.places]
    if missing:
        raise ValueError(f"{cell.name}: no place for {', '.join(missing)}")

    x1, y1, x2, y2 = extent(sheet)
    listed = [port for port in cell.ports if port not in sheet.ports]
    if listed:
        x1 -= 120
        for index, port in enumerate(listed):
            sheet.port(port, (x1, y1 + 40 * index))
        x1 -= CHAR * max(len(port) for port in listed) + 60
        y2 = max(y2, y1 + 40 * len(listed))
    title = f"{cell.name}  {cell.title}"
    lines = wrap(cell.note, min(110, max(60, (x2 - x1) // NOTE_CHAR)))
    top = y1 - 130 - NOTE_LINE * len(lines)
    sheet.texts.append((x1, top, title, TITLE))
    for index, line in enumerate(lines):
        sheet.texts.append((x1, top + 70 + NOTE_LINE * index, line, NOTE))
    width = max([x2 - x1, TITLE_CHAR * len(title)] + [NOTE_CHAR * len(line) for line in lines])
    sheet.frame = (x1 - 80, top - 60, x1 + width + 80, y2 + 80)
    return sheet


# ---------------------------------------------------------------- print area

def frame(path):
    """Width, height and corners of a sheet's frame for xschem's print command, half a pixel per unit."""
    corners = [float(value) for line in Path(path).read_text().splitlines() if line.startswith("L 4 ")
               for value in line.split()[2:6]]
    if not corners:
        raise ValueError(f"{path}: no frame")
    xs, ys = corners[0::2], corners[1::2]
    x1, y1, x2, y2 = min(xs), min(ys), max(xs), max(ys)
    return f"{int(x2 - x1) // 2} {int(y2 - y1) // 2} {x1:g} {y1:g} {x2:g} {y2:g}"


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "frame":
        sys.exit("usage: python -m eisdrive.schematic.drawing frame SHEET")
    try:
        print(frame(sys.argv[2]))
    except (OSError, ValueError) as error:
        sys.exit(str(error))

# ----------------------------------------------------------------------
# sequencer.py  Sequencer assembled beside the driver row
# ----------------------------------------------------------------------

import heapq
from dataclasses import dataclass

from eisdrive.layout import gates
from eisdrive.layout.cells import Cell
from eisdrive.layout.rings import ring
from eisdrive.schematic import logic

TRACK = 410         # Metal3 and Metal4 tracks: Mn.a with Mn.b
WIRE = 200          # Mn.a
HALF = WIRE // 2
VIA = 200           # Vn.a with Vn.c, as Magic draws it
END = VIA // 2 + 45  # wire past a via centre, Mn.c1
SPACE = 210         # Mn.b, and Vn.b between vias as Magic draws them
LEAST = 720         # Mn.d at the wire width
RAIL_TRACK = 410    # chain jogs on Metal2 this far above a rail line
M1_SPACE = 180      # M1.b
PTAP_NWELL = 240    # NW.f
RING_WIDTH = 300
SPINE = 300
MARGIN = 820         # routing room between the VDDD spine and the ring
LABEL = 420
# The clock paths from the buffers to every stage are drawn equal; the
# check allows one grid step for rounding.
CLOCK_TOLERANCE = 5
ROWS = logic.STAGES // 2
METALS = ("m2", "m3", "m4")
VIAS = {"via2": ("m2", "m3"), "via3": ("m3", "m4")}


class SequencerError(ValueError):
    """A sequencer that the assembly cannot draw."""


class SpanError(SequencerError):
    """Driver heights that spread wider than the sequencer's stage rows."""


# ---------------------------------------------------------------- shapes and spacing

def box_of(x1, y1, x2, y2):
    """The metal of a wire between two points on one axis, past each end by END and at least LEAST long."""
    if x1 != x2 and y1 != y2:
        raise SequencerError(f"wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
    vertical = x1 == x2
    low, high = (min(y1, y2), max(y1, y2)) if vertical else (min(x1, x2), max(x1, x2))
    low, high = low - END, high + END
    if high - low < LEAST:
        grow = 5 * -(-(LEAST - (high - low)) // 10)
        low, high = low - grow, high + grow
    if vertical:
        return x1 - HALF, low, x1 + HALF, high
    return low, y1 - HALF, high, y1 + HALF


class Wiring:
    """The routed shapes by layer and net, with the spacing that the router keeps."""

    TILE = 2000

    def __init__(self):
        self.boxes = {layer: [] for layer in METALS + tuple(VIAS)}
        self.tiles = {layer: {} for layer in METALS + tuple(VIAS)}
        self.nets = {}
        self.painted = []
        self.lines = []
        self.vias = []
        self.verticals = {}

    def net_id(self, net):
        return self.nets.setdefault(net, len(self.nets))

    def keys(self, shape, reach=0):
        x1, y1, x2, y2 = shape
        tile = self.TILE
        for i in range((x1 - reach) // tile, (x2 + reach) // tile + 1):
            for j in range((y1 - reach) // tile, (y2 + reach) // tile + 1):
                yield i, j

    def obstacle(self, layer, shape, net):
        index = len(self.boxes[layer])
        self.boxes[layer].append((*shape, self.net_id(net)))
        for key in self.keys(shape):
            self.tiles[layer].setdefault(key, []).append(index)

    def near(self, layer, shape):
        found = set()
        tiles = self.tiles[layer]
        for key in self.keys(shape, SPACE):
            found.update(tiles.get(key, ()))
        return [self.boxes[layer][index] for index in found]

    def clashes(self, layer, shape, net, extra=()):
        """True where the shape comes closer to another shape than the rules allow.

        Metal of another net needs SPACE, metal of the same net must overlap
        or touch along an edge or keep SPACE, and every via keeps SPACE from
        every other via whatever its net. A net of None treats every shape
        as another net's.
        """
        ident = -1 if net is None else self.net_id(net)
        x1, y1, x2, y2 = shape
        for ox1, oy1, ox2, oy2, owner in list(self.near(layer, shape)) + list(extra):
            dx = max(ox1 - x2, x1 - ox2)
            dy = max(oy1 - y2, y1 - oy2)
            if dx >= SPACE or dy >= SPACE:
                continue
            if dx > 0 and dy > 0 and dx * dx + dy * dy >= SPACE * SPACE:
                continue
            if layer in VIAS:
                if (ox1, oy1, ox2, oy2) == shape and owner == ident:
                    continue
                return True
            if owner != ident:
                return True
            if dx > 0 or dy > 0 or (dx == 0 and dy == 0):
                return True
        return False

    def fits(self, net, pieces):
        """True where every piece clears the drawn shapes and the other pieces of its route."""
        placed = {}
        ident = self.net_id(net)
        for layer, shape in pieces:
            if self.clashes(layer, shape, net, placed.get(layer, ())):
                return False
            placed.setdefault(layer, []).append((*shape, ident))
        return True

    def draw(self, net, pieces, lines, vias):
        if not self.fits(net, pieces):
            raise SequencerError(f"the wiring of {net} meets another net")
        for layer, shape in pieces:
            self.obstacle(layer, shape, net)
            self.painted.append((layer, *shape))
        for line in lines:
            self.lines.append((net, *line))
            layer, x1, y1, x2, y2 = line
            if layer == "m3":
                self.verticals.setdefault(net, []).append((x1, min(y1, y2), max(y1, y2)))
        for via in vias:
            self.vias.append((net, *via))


def route_pieces(lines, vias):
    pieces = [(layer, box_of(x1, y1, x2, y2)) for layer, x1, y1, x2, y2 in lines]
    for layer, x, y in vias:
        pieces.append((layer, (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)))
    return pieces


def straight(wiring, net, lines, vias):
    """Draw fixed wires and vias, refusing any that meet another net."""
    wiring.draw(net, route_pieces(lines, vias), lines, vias)


# ---------------------------------------------------------------- router

@dataclass(frozen=True)
class Access:
    """A place where a route may join its net: a via onto a Metal2 pin, or a Metal3 line of the net."""

    x: int
    low: int
    high: int
    pin: bool = False


def pin_access(x1, y1, x2, y2, grid):
    """Via positions on a Metal2 pin, on the Metal3 grid and enclosed by the pin as Mn.c1 asks."""
    y = (y1 + y2) // 2
    return [Access(x, y, y, True) for x in grid if x1 + END <= x <= x2 - END]


def connect(wiring, net, sources, targets, heights, grid, tail=None, tries=40):
    """A clear route of Metal3 columns and Metal4 rows from a source to a target, by A* on the track grid.

    Sources and targets are pins, joined by a via onto them, or Metal3
    lines of the net, joined by a Metal4 row that meets them through a via.
    tail is ("right", x, y) for a route that ends on Metal4 at height y
    running out to x; its targets are then left empty. During the search
    every drawn shape counts as another net's, so the route meets its net
    only where it is told to; the finished route is then checked whole,
    and the nodes around any part that fails are closed for the next try.
    """
    kind = tail[0] if tail else None
    ys = set(heights)
    rows = set(heights)
    for access in list(sources) + list(targets):
        if access.pin:
            ys.add(access.low)
    if kind == "right":
        ys.add(tail[2])
        rows.add(tail[2])
    ys = sorted(ys)
    row_of = {y: j for j, y in enumerate(ys)}
    column_of = {x: i for i, x in enumerate(grid)}
    closed = set()

    # A step is checked as far as its wire can reach once drawn: past the
    # via at an end, and grown to Mn.d where the run is this one step.
    def wire_clear(layer, x1, y1, x2, y2):
        length = abs(x2 - x1) + abs(y2 - y1)
        reach = max(END, 5 * -(-(LEAST - length) // 10))
        along_x, along_y = (reach, HALF) if y1 == y2 else (HALF, reach)
        return not wiring.clashes(layer, (min(x1, x2) - along_x, min(y1, y2) - along_y, max(x1, x2) + along_x,
                                          max(y1, y2) + along_y), None)

    def via_clear(layer, x, y):
        return not wiring.clashes(layer, (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2), None)

    # starts: (layer, i, j) with the via that joins the net there
    starts = {}
    for access in sources:
        if access.x not in column_of:
            continue
        i = column_of[access.x]
        if access.pin:
            if via_clear("via2", access.x, access.low):
                starts[("m3", i, row_of[access.low])] = ("via2", access.x, access.low)
        else:
            for y in rows:
                if access.low <= y <= access.high and via_clear("via3", access.x, y):
                    starts[("m4", i, row_of[y])] = ("via3", access.x, y)
    goals = {}
    for access in targets:
        if access.x not in column_of:
            continue
        i = column_of[access.x]
        if access.pin:
            if via_clear("via2", access.x, access.low):
                goals[("m3", i, row_of[access.low])] = ("via2", access.x, access.low)
        else:
            for y in rows:
                if access.low <= y <= access.high and via_clear("via3", access.x, y):
                    goals[("m4", i, row_of[y])] = ("via3", access.x, y)
    if kind == "right":
        _, edge, height = tail
        j = row_of[height]
        for i, x in enumerate(grid):
            if wire_clear("m4", x, height, edge, height):
                goals[("m4", i, j)] = None
    goals = {node: join for node, join in goals.items() if node not in starts}
    if not starts or not goals:
        raise SequencerError(f"no clear place to start or end the route of {net}")
    goal_x = [grid[i] for _, i, _ in goals]
    goal_y = [ys[j] for _, _, j in goals]
    low_x, high_x, low_y, high_y = min(goal_x), max(goal_x), min(goal_y), max(goal_y)

    def guess(node):
        _, i, j = node
        x, y = grid[i], ys[j]
        return max(low_x - x, 0, x - high_x) + max(low_y - y, 0, y - high_y)

    for _ in range(tries):
        path = search(starts, goals, closed, guess, grid, ys, rows, wire_clear, via_clear)
        if path is None:
            break
        lines, vias = path_wires(path, starts, goals, grid, ys, tail)
        pieces = route_pieces(lines, vias)
        if wiring.fits(net, pieces):
            wiring.draw(net, pieces, lines, vias)
            return lines
        ident = wiring.net_id(net)
        for index, (layer, shape) in enumerate(pieces):
            if wiring.clashes(layer, shape, net, [(*other, ident) for other_layer, other in pieces[:index]
                                                  if other_layer == layer]):
                for node in path:
                    x, y = grid[node[1]], ys[node[2]]
                    if shape[0] - TRACK <= x <= shape[2] + TRACK and shape[1] - TRACK <= y <= shape[3] + TRACK:
                        closed.add(node)
                break
    raise SequencerError(f"no clear route for {net}")


def search(starts, goals, closed, guess, grid, ys, rows, wire_clear, via_clear):
    """The cheapest node path from a start to a goal; a via costs two tracks."""
    queue = [(guess(node), 0, node) for node in starts if node not in closed]
    heapq.heapify(queue)
    came = {node: None for node in starts}
    cost = {node: 0 for node in starts}
    while queue:
        _, spent, node = heapq.heappop(queue)
        if spent > cost.get(node, spent):
            continue
        if node in goals:
            path = [node]
            while came[path[-1]] is not None:
                path.append(came[path[-1]])
            return path[::-1]
        layer, i, j = node
        x, y = grid[i], ys[j]
        steps = []
        if layer == "m3":
            for step in (-1, 1):
                if 0 <= j + step < len(ys):
                    steps.append((("m3", i, j + step), abs(ys[j + step] - y), ("m3", x, y, x, ys[j + step])))
            joins = goals.get(("m4", i, j))
            if y in rows and not (joins and joins[0] == "via3"):
                steps.append((("m4", i, j), 2 * TRACK, ("via3", x, y)))
        else:
            for step in (-1, 1):
                if 0 <= i + step < len(grid):
                    steps.append((("m4", i + step, j), TRACK, ("m4", x, y, grid[i + step], y)))
            if not (came[node] is None and starts[node]):
                steps.append((("m3", i, j), 2 * TRACK, ("via3", x, y)))
        for following, length, shape in steps:
            if following in closed:
                continue
            total = spent + length
            if total >= cost.get(following, float("inf")):
                continue
            if shape[0] == "via3":
                if not via_clear("via3", shape[1], shape[2]):
                    continue
            elif not wire_clear(*shape):
                continue
            cost[following] = total
            came[following] = node
            heapq.heappush(queue, (total + guess(following), total, following))
    return None


def path_wires(path, starts, goals, grid, ys, tail):
    """Straight lines and vias of a node path, with the joins at its ends and its tail."""
    lines, vias = [], []
    if starts[path[0]]:
        vias.append(starts[path[0]])
    run = [path[0]]
    for node in path[1:]:
        if node[0] != run[-1][0]:
            if len(run) > 1:
                lines.append(run_line(run, grid, ys))
            vias.append(("via3", grid[node[1]], ys[node[2]]))
            run = [node]
        else:
            run.append(node)
    last = run[-1]
    x, y = grid[last[1]], ys[last[2]]
    if tail:
        lines.append(("m4", min(grid[node[1]] for node in run), y, tail[1], y))
    else:
        if len(run) > 1:
            lines.append(run_line(run, grid, ys))
        elif last[0] == "m3" and goals[last] and goals[last][0] == "via2":
            lines.append(("m3", x, y, x, y))
        if goals[last]:
            vias.append(goals[last])
    if starts[path[0]] and starts[path[0]][0] == "via2" and not any(
            line[0] == "m3" and line[1] == grid[path[0][1]] for line in lines):
        lines.append(("m3", grid[path[0][1]], ys[path[0][2]], grid[path[0][1]], ys[path[0][2]]))
    return lines, vias


def run_line(run, grid, ys):
    first, last = run[0], run[-1]
    return (first[0], grid[first[1]], ys[first[2]], grid[last[1]], ys[last[2]])


def lines_of(wiring, net):
    return [Access(x, low, high) for x, low, high in wiring.verticals.get(net, [])]


# ---------------------------------------------------------------- wire lengths

def path_lengths(wiring, net, start, ends):
    """Wire length along the drawn centre lines of a net from one Metal2 via to each of the others."""
    points = {}
    for owner, layer, x, y in wiring.vias:
        if owner == net:
            lower, upper = VIAS[layer]
            points.setdefault((lower, x, y), set()).add((upper, x, y))
            points.setdefault((upper, x, y), set()).add((lower, x, y))
    lines = [line[1:] for line in wiring.lines if line[0] == net]
    on_line = {index: set() for index in range(len(lines))}
    for index, (layer, x1, y1, x2, y2) in enumerate(lines):
        on_line[index] |= {(layer, x1, y1), (layer, x2, y2)}
        for other in list(points) + [(line[0], line[1], line[2]) for line in lines] + [
                (line[0], line[3], line[4]) for line in lines]:
            if other[0] == layer and min(x1, x2) <= other[1] <= max(x1, x2) and min(y1, y2) <= other[2] <= max(y1, y2):
                on_line[index].add(other)
    graph = {}
    for node, linked in points.items():
        for other in linked:
            graph.setdefault(node, []).append((other, 0))
    for index, found in on_line.items():
        ordered = sorted(found, key=lambda node: (node[1], node[2]))
        for first, second in zip(ordered, ordered[1:]):
            step = abs(first[1] - second[1]) + abs(first[2] - second[2])
            graph.setdefault(first, []).append((second, step))
            graph.setdefault(second, []).append((first, step))
    reached = {start: 0}
    queue = [(0, start)]
    while queue:
        length, node = heapq.heappop(queue)
        if length > reached.get(node, length):
            continue
        for other, step in graph.get(node, []):
            if length + step < reached.get(other, float("inf")):
                reached[other] = length + step
                heapq.heappush(queue, (length + step, other))
    missing = [end for end in ends if end not in reached]
    if missing:
        raise SequencerError(f"{net} does not reach {len(missing)} of its stages along its drawn wires")
    return [reached[end] for end in ends]


# ---------------------------------------------------------------- cells in place

class Placed:
    """A drawn cell at an offset, mirrored about a horizontal line where `axis` is given."""

    def __init__(self, cell, dx, dy, axis=None):
        self.cell, self.dx, self.dy, self.axis = cell, dx, dy, axis

    def y(self, value):
        return self.axis - value + self.dy if self.axis is not None else value + self.dy

    def shape(self, x1, y1, x2, y2):
        low, high = sorted((self.y(y1), self.y(y2)))
        return x1 + self.dx, low, x2 + self.dx, high

    def pin(self, name):
        return self.shape(*self.cell.port_shape(name))

    def centre_y(self, name):
        _, y1, _, y2 = self.pin(name)
        return (y1 + y2) // 2


def copy(sequencer, wiring, placed, nets, tag):
    """Paint a drawn cell's shapes into the sequencer and hold its Metal2 as obstacles."""
    pins = {tuple(label[2:]): label[0] for label in placed.cell.labels if label[1] == "m2"}
    for index, (layer, *shape) in enumerate(placed.cell.shapes):
        moved = placed.shape(*shape)
        sequencer.rect(layer, *moved)
        if layer == "m2":
            name = pins.get(tuple(shape))
            wiring.obstacle("m2", moved, nets[name] if name else f"{tag}/{index}")
        elif layer == "via1":
            wiring.obstacle("m2", moved, f"{tag}/{index}")


# ---------------------------------------------------------------- track plan

def grid_in(low, high, grid):
    return [x for x in grid if low + END <= x <= high - END]


def plan_tracks(dff, grid, pitch):
    """Metal3 columns of one stage column, the same in both, with the clock roots between the columns.

    Each role takes a grid position on its pin where it lands on one, at
    least a track from every other; the clock trees' jogs are at least two
    tracks long so that they meet Mn.d, and their roots, half a column
    pitch from the first level, stand as near the gap between the columns
    as the other roles allow.
    """
    def span(name):
        x1, _, x2, _ = dff.port_shape(name)
        return grid_in(x1, x2, grid)

    low_x, high_x = dff.bounds[0], dff.bounds[2]
    rail = dff.port_shape("VSS")
    gap = (rail[2] + pitch + rail[0]) // 2
    inside = [x for x in grid if low_x <= x <= high_x]
    by_root = sorted(inside, key=lambda x: (abs(x + pitch // 2 - gap), x))
    roles = [("data", span("D"), None), ("reset_n", span("RN"), None), ("reset", span("RST"), None),
             ("chain", span("Q"), None), ("wrap", span("QB"), None),
             ("clock1", by_root, None), ("clock2", inside, "clock1"), ("clock3", span("CK"), "clock2"),
             ("clockn1", by_root, None), ("clockn2", inside, "clockn1"), ("clockn3", span("CKN"), "clockn2")]
    chosen = {}

    def root(x):
        return x + pitch // 2

    def clear(x, role):
        if any(abs(x - other) < TRACK for other in chosen.values()):
            return False
        if role in ("clock1", "clockn1"):
            spot = root(x) % pitch
            if any(abs(spot - other) < TRACK for other in list(chosen.values()) + [x]):
                return False
            partner = "clockn1" if role == "clock1" else "clock1"
            if partner in chosen and abs(root(chosen[partner]) - root(x)) < TRACK:
                return False
        if role in ("clock2", "clock3", "clockn2", "clockn3"):
            roots = [root(chosen[name]) % pitch for name in ("clock1", "clockn1") if name in chosen]
            if any(abs(x - spot) < TRACK for spot in roots):
                return False
        return True

    def search(index):
        if index == len(roles):
            return True
        role, options, partner = roles[index]
        if partner:
            options = sorted((x for x in options if abs(x - chosen[partner]) >= 2 * TRACK),
                             key=lambda x: (abs(abs(x - chosen[partner]) - 2 * TRACK), x))
        for x in options:
            if clear(x, role):
                chosen[role] = x
                if search(index + 1):
                    return True
                del chosen[role]
        return False

    if not search(0):
        raise SequencerError("the flip-flop's pins leave no Metal3 columns for its reset, clock and chain wires")
    chosen["root"] = root(chosen["clock1"])
    chosen["rootn"] = root(chosen["clockn1"])
    return chosen


# ---------------------------------------------------------------- assembly

def stage_place(stage):
    """Column and row of a stage: stages 1 to 8 up the far column, 9 to 16 down the near one."""
    if stage <= ROWS:
        return 0, stage
    return 1, 2 * ROWS + 1 - stage


def link_line(source, target):
    """The rail line beside which the chain runs from one stage to the next."""
    column, row = stage_place(source)
    target_column, target_row = stage_place(target)
    if column == target_column:
        return min(row, target_row)
    return 0 if source == logic.STAGES else ROWS


def output_heights(heights, driver):
    """Height of each driver's IN track, where the sequencer's output of that branch must leave."""
    if sorted(heights) != list(range(1, logic.STAGES + 1)):
        raise SequencerError(f"the driver row has heights for branches {sorted(heights)}, "
                             f"not for 1 to {logic.STAGES}")
    _, low, _, high = driver.bounds
    offset = sum(driver.port_shape("IN")[1::2]) // 2 - (low + high) // 2
    return {m: heights[m] + offset for m in heights}


def build(drawn, heights, driver):
    """The cell of logic.sequencer drawn from flat copies of its flip-flop and correction gate.

    Two columns of eight stages share their rails row by row, and the
    ninth row holds the correction gate and the sequencer's own buffers,
    drawn as one logic row; a p-tap ring on VSS surrounds them. heights
    maps each branch to its driver's height in the driver row's frame. The
    output of stage m leaves on Metal4 at the right side at the height of
    driver m's IN track, so that a straight wire reaches it, and every
    other port stands on that side too.
    """
    dff, correct, cell = drawn["dff"], drawn["correction"], drawn["sequencer"]
    outputs = output_heights(heights, driver)
    buffers = Cell("stepsine_sequencer_buffers", "Clock and reset buffers",
                   ["CLK", "CKN", "CK", "RST_N", "RST", "VDDD", "VSS"], list(cell.devices), groups=list(cell.groups))
    try:
        gates.draw(buffers)
    except gates.GateLayoutError as error:
        raise SequencerError(str(error)) from None

    # rows about the drivers' span
    vss_rail, vdd_rail = dff.port_shape("VSS"), dff.port_shape("VDDD")
    vss_c, vdd_c = (vss_rail[1] + vss_rail[3]) // 2, (vdd_rail[1] + vdd_rail[3]) // 2
    rail_half = (vss_rail[3] - vss_rail[1]) // 2
    rail = vdd_c - vss_c
    lowest, highest = min(outputs.values()), max(outputs.values())
    base = 5 * round(((lowest + highest) / 2 - ROWS * rail / 2 - vss_c) / 5)

    def line(k):
        return base + vss_c + k * rail

    if lowest < line(0) or highest > line(ROWS):
        raise SpanError(
            f"the drivers' IN tracks span {(highest - lowest) / 1000:g} um, more than the {ROWS * rail / 1000:g} "
            "um of the eight stage rows")

    # columns and grid
    low_x, high_x = dff.bounds[0], dff.bounds[2]
    rail_left, rail_right = vss_rail[0], vss_rail[2]
    pitch = 2 * TRACK * -(-(rail_right - rail_left) // (2 * TRACK))
    inner_left = min(low_x - PTAP_NWELL, rail_left - M1_SPACE)
    spine_x = pitch + high_x + PTAP_NWELL + SPINE
    inner_right = spine_x + MARGIN
    grid = [x for x in range(TRACK * (inner_left // TRACK), inner_right, TRACK)
            if inner_left + TRACK <= x <= inner_right - TRACK]
    plan = plan_tracks(dff, grid, pitch)
    wiring = Wiring()
    cell.shapes, cell.labels = [], []

    # ---------------------------------------------------------------- stages
    places = {}
    for stage in range(1, logic.STAGES + 1):
        column, row = stage_place(stage)
        if row % 2:
            placed = Placed(dff, column * pitch, line(row - 1) - vss_c)
        else:
            placed = Placed(dff, column * pitch, 0, line(row) + vss_c)
        instance = next(item for item in cell.instances if item.name == f"xff{stage}")
        copy(cell, wiring, placed, instance.nets, instance.name)
        places[stage] = placed
    for k in range(ROWS + 1):
        for layer in ("psd" if k % 2 == 0 else "nsd", "m1"):
            cell.rect(layer, rail_right, line(k) - rail_half, pitch + rail_left, line(k) + rail_half)

    # ninth row
    correct_at = Placed(correct, 0, line(ROWS) - vss_c)
    buffers_at = Placed(buffers, correct.bounds[2] - buffers.bounds[0], line(ROWS) - vss_c)
    instance = next(item for item in cell.instances if item.name == "xcorrect")
    copy(cell, wiring, correct_at, instance.nets, instance.name)
    copy(cell, wiring, buffers_at, {name: name for name in buffers.ports}, "buffers")
    top_cells = max(correct_at.y(correct.bounds[3]), buffers_at.y(buffers.bounds[3]))
    inner_top = top_cells + PTAP_NWELL
    inner_bottom = line(0) - rail_half - 2 * TRACK - END - M1_SPACE
    outer = (inner_left - RING_WIDTH, inner_bottom - RING_WIDTH, inner_right + RING_WIDTH, inner_top + RING_WIDTH)
    heights_grid = list(range(line(0) - 2 * TRACK, top_cells - HALF, TRACK))

    # ---------------------------------------------------------------- reset spines
    spines = {}
    for net, pin, role in (("RST_N", "RN", "reset_n"), ("RST", "RST", "reset")):
        spines[net] = []
        for column in (0, 1):
            x = column * pitch + plan[role]
            ys = [places[stage].centre_y(pin) for stage in places if stage_place(stage)[0] == column]
            straight(wiring, net, [("m3", x, min(ys), x, max(ys))], [("via2", x, y) for y in ys])
            spines[net].append(Access(x, min(ys), max(ys)))

    # ---------------------------------------------------------------- shift chain
    # Each output reaches the next stage's input on a Metal2 track just
    # above the rail line between their rows, where the cells have no Metal2.
    links = [(stage, stage + 1) for stage in range(1, logic.STAGES) if stage + 1 != logic.GATED]
    for source, target in links + [(logic.STAGES, 1)]:
        wrap = source == logic.STAGES
        net, pin, role = (f"QB{source}", "QB", "wrap") if wrap else (f"Q{source}", "Q", "chain")
        jog = line(link_line(source, target)) + RAIL_TRACK
        x_from = stage_place(source)[0] * pitch + plan[role]
        x_to = stage_place(target)[0] * pitch + plan["data"]
        y_from, y_to = places[source].centre_y(pin), places[target].centre_y("D")
        straight(wiring, net,
                 [("m3", x_from, y_from, x_from, jog), ("m2", x_from, jog, x_to, jog), ("m3", x_to, jog, x_to, y_to)],
                 [("via2", x_from, y_from), ("via2", x_from, jog), ("via2", x_to, jog), ("via2", x_to, y_to)])

    # ---------------------------------------------------------------- clock trees
    # The CK tree turns on Metal4 and the CKN tree on Metal2, both along the
    # rail lines. Every level splits at the middle of the one below, so each
    # stage sees the same length of wire from the root between the columns.
    leaves = {}
    for net, roles, jog, via in (("CK", ("clock3", "clock2", "clock1", "root"), "m4", "via3"),
                                 ("CKN", ("clockn3", "clockn2", "clockn1", "rootn"), "m2", "via2")):
        third, second, first, root = (plan[role] for role in roles)
        leaves[net] = {}
        for column in (0, 1):
            dx = column * pitch
            for pair in range(1, ROWS // 2 + 1):
                middle = line(2 * pair - 1)
                pair_stages = [stage for stage in places
                               if stage_place(stage) in ((column, 2 * pair - 1), (column, 2 * pair))]
                ys = [places[stage].centre_y(net) for stage in pair_stages]
                if sum(ys) != 2 * middle:
                    raise SequencerError(f"the {net} pins of rows {2 * pair - 1} and {2 * pair} do not lie "
                                         "about their shared rail")
                straight(wiring, net, [("m3", dx + third, min(ys), dx + third, max(ys)),
                                       (jog, dx + third, middle, dx + second, middle)],
                         [("via2", dx + third, y) for y in ys] + [(via, dx + third, middle),
                                                                   (via, dx + second, middle)])
                leaves[net].update({stage: ("m2", dx + third, y) for stage, y in zip(pair_stages, ys)})
            for group in (1, 2):
                middle = line(4 * group - 2)
                straight(wiring, net, [("m3", dx + second, line(4 * group - 3), dx + second, line(4 * group - 1)),
                                       (jog, dx + second, middle, dx + first, middle)],
                         [(via, dx + second, middle), (via, dx + first, middle)])
            straight(wiring, net, [("m3", dx + first, line(2), dx + first, line(6))], [(via, dx + first, line(4))])
        straight(wiring, net, [(jog, first, line(4), pitch + first, line(4)), ("m3", root, line(4), root, line(ROWS))],
                 [(via, root, line(4))])

    # ---------------------------------------------------------------- routed nets
    def pins_of(placed, name):
        return pin_access(*placed.pin(name), grid)

    for net, role in (("CK", "root"), ("CKN", "rootn")):
        connect(wiring, net, [Access(plan[role], line(4), line(ROWS))], pins_of(buffers_at, net), heights_grid, grid)
    connect(wiring, "RST", pins_of(buffers_at, "RST"), spines["RST"][:1], heights_grid, grid)
    connect(wiring, "RST", [access for access in lines_of(wiring, "RST") if access.x != spines["RST"][1].x],
            spines["RST"][1:], heights_grid, grid)
    connect(wiring, "RST_N", spines["RST_N"][:1], spines["RST_N"][1:], heights_grid, grid)
    connect(wiring, "RST_N", pins_of(buffers_at, "RST_N"), lines_of(wiring, "RST_N"), heights_grid, grid)
    for stage in logic.INPUTS:
        net = f"Q{stage}"
        connect(wiring, net, lines_of(wiring, net) + pins_of(places[stage], "Q"), pins_of(correct_at, net),
                heights_grid, grid)
    connect(wiring, f"D{logic.GATED}", pins_of(correct_at, "D"), pins_of(places[logic.GATED], "D"), heights_grid, grid)
    # inputs out to the right on two upper rows of the ninth row, above every output
    for net, y in (("CLK", heights_grid[-2]), ("RST_N", heights_grid[-4])):
        sources = pins_of(buffers_at, net) if net == "CLK" else lines_of(wiring, net)
        connect(wiring, net, sources, [], heights_grid, grid, ("right", outer[2], y))
        cell.port(net, "m4", outer[2] - LABEL, y - HALF, outer[2], y + HALF)

    # outputs, those with the farthest way first
    def way(m):
        column, _ = stage_place(m)
        return abs(places[m].centre_y("Q") - outputs[m]) + (1 - column) * pitch

    for m in sorted(outputs, key=lambda m: (-way(m), m)):
        net = f"Q{m}"
        connect(wiring, net, lines_of(wiring, net) + pins_of(places[m], "Q"), [], heights_grid, grid,
                ("right", outer[2], outputs[m]))
        cell.port(net, "m4", outer[2] - LABEL, outputs[m] - HALF, outer[2], outputs[m] + HALF)

    # ---------------------------------------------------------------- clock balance
    cell.clock_lengths = {}
    for net in ("CK", "CKN"):
        start = next(("m2", x, y) for owner, layer, x, y in wiring.vias
                     if owner == net and layer == "via2" and inside(buffers_at.pin(net), x, y))
        stages = sorted(leaves[net])
        lengths = dict(zip(stages, path_lengths(wiring, net, start, [leaves[net][stage] for stage in stages])))
        if max(lengths.values()) - min(lengths.values()) > CLOCK_TOLERANCE:
            raise SequencerError(f"{net} reaches its stages over {min(lengths.values())} to "
                                 f"{max(lengths.values())} nm of wire")
        cell.clock_lengths[net] = lengths

    # ---------------------------------------------------------------- supplies and ring
    # VDDD rails reach a Metal2 spine right of the stages, the buffers' on
    # their own Metal1 and the correction gate's on a Metal2 strap above the
    # buffers; VSS rails reach the ring on both sides.
    spine_top = max(correct_at.centre_y("VDDD"), buffers_at.centre_y("VDDD")) + rail_half
    spine = (spine_x - SPINE // 2, line(1) - rail_half, spine_x + SPINE // 2, spine_top)
    cell.rect("m2", *spine)
    for y, start in [(line(k), pitch + rail_right) for k in range(1, ROWS, 2)] + [
            (buffers_at.centre_y("VDDD"), buffers_at.pin("VDDD")[2])]:
        cell.rect("m1", start, y - rail_half, spine_x + END, y + rail_half)
        cell.rect("via1", spine_x - VIA // 2, y - VIA // 2, spine_x + VIA // 2, y + VIA // 2)
    y = correct_at.centre_y("VDDD")
    x = correct_at.pin("VDDD")[2] - END
    strap = box_of(x, y, spine_x, y)
    if wiring.clashes("m2", strap, "VDDD"):
        raise SequencerError("the correction gate's supply strap meets another net")
    cell.rect("m2", *strap)
    cell.rect("via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    inner = (inner_left, inner_bottom, inner_right, inner_top)
    ring(cell, "psd", "psc", inner, outer)
    for k in range(0, ROWS + 1, 2):
        cell.rect("m1", inner_left, line(k) - rail_half, rail_left, line(k) + rail_half)
        cell.rect("m1", pitch + rail_right, line(k) - rail_half, inner_right, line(k) + rail_half)

    for shape in wiring.painted:
        cell.rect(*shape)
    cell.port("VDDD", "m2", *spine)
    cell.port("VSS", "m1", inner_right, outer[1], outer[2], outer[3])
    cell.bounds = outer
    cell.outputs = outputs
    return cell


def inside(shape, x, y):
    return shape[0] <= x <= shape[2] and shape[1] <= y <= shape[3]

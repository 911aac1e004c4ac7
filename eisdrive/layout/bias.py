# ----------------------------------------------------------------------
# bias.py  Bias chain drawn below the output array
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

from eisdrive import record
from eisdrive.layout import writer
from eisdrive.layout.cells import Cell, centre, placed
from eisdrive.layout.rings import ring
from eisdrive.layout.rules import (ACT_ENC_CONT, CONT, CONT_GATE, LINE, M1_END, M1_SPACE, M2_SPACE, NWELL_NTAP,
                                   NWELL_PDIFF, POLY_ACT, POLY_ENC_CONT, POLY_ENDCAP, POLY_SPACE, STRIP_MIN_UM,
                                   VIA1)

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
REFERENCE = "reference"
DUMMY = "dummy"

# ---------------------------------------------------------------- geometry in nm

WIRE = 210          # Metal1 stubs and Metal2 and Metal3 wires, 5 nm past a via on each side
HALF = WIRE // 2
REACH = 150         # wire past the centre of its last via
TRACK = 420         # Metal2 and Metal3 wire pitch, M2.b and M3.b at the wire width
TAP = CONT + 2 * ACT_ENC_CONT
RAIL_HALF = TAP // 2
BAR = 200           # poly bar that joins the gates of one net along a row
BAR_CLEAR = POLY_ENDCAP + POLY_SPACE
STRAP = 300         # poly strap that joins the bars of every row
PAD_SIDE = 300      # poly or Metal1 pad around a contact, M1.d
STRIP_GAP = 210     # Act.b
EDGE = ACT_ENC_CONT + CONT // 2
FINGER = CONT + 2 * CONT_GATE
PTAP_NWELL = 240    # NW.f
PFET_TAP = 330      # pSD.i with pSD.d1

# Row frame, upward from the centre of the row's tap rail: the rail-side bar,
# the strip and the channel-side bar. A diode's pad on the rail-side bar
# keeps its Metal1 one M1.b clear of the rail.
BAR_LOW = RAIL_HALF + POLY_ACT
STRIP_BOTTOM = BAR_LOW + BAR + BAR_CLEAR
LOW_TRACK = 520     # over the rail-side bar, its vias' Metal1 clear of the rail
DIODE_METAL = RAIL_HALF + M1_SPACE
DIODE_PAD = DIODE_METAL + M1_END - POLY_ENC_CONT
CHANNEL_PAD = BAR_CLEAR + BAR - PAD_SIDE
NEXT_RAIL = REACH + M1_SPACE + RAIL_HALF
# PMOS row, tap rings and their spacing, for the choice of rows only
FIXED_HEIGHT = 6000

# Metal3 collectors stand outside the p-tap ring, one track apart.
COLLECTOR_GAP = 400
PIN_LENGTH = 600
LEFT_NETS = ("GC", "PB", "GCN", "FM")
RIGHT_NETS = ("G", "OUT", "IREF", "KM")


class BiasLayoutError(ValueError):
    """A bias chain that the layout cannot draw."""


# ---------------------------------------------------------------- reference sites

def reference_sites(count, rows):
    """Kind of every reference site by column and unit row, dummy columns at both ends.

    Unit row u lies as row u + 1 of the array's tiles, so rows u and u + 1
    share a drain row for even u and a source row for odd u. A short last
    column sits between dummy units that meet it on drain rows only, so
    every dummy has its source and drain on the reference's drain net.
    """
    if count < 1 or rows < 1:
        raise BiasLayoutError(f"a reference of {count} units in {rows} rows")
    columns = -(-count // rows)
    short = count - (columns - 1) * rows
    first = 0 if short % 2 or short == rows else 1
    sites = []
    for column in range(columns + 2):
        kinds = []
        for row in range(rows):
            if column in (0, columns + 1):
                kinds.append(DUMMY)
            elif column < columns or first <= row < first + short:
                kinds.append(REFERENCE)
            else:
                kinds.append(DUMMY)
        sites.append(kinds)
    return sites


def dummy_count(sites):
    return sum(kinds.count(DUMMY) for kinds in sites)


# ---------------------------------------------------------------- devices by row

@dataclass
class Gate:
    device: str
    net: str
    length: int
    side: str           # "rail" or "channel": the bar that the gate joins


@dataclass
class Strip:
    """Contacts and gates of one diffusion strip, left to right; diodes are the contacts tied to their gate's bar."""

    model: str
    width: int
    contacts: list
    gates: list
    diodes: set = field(default_factory=set)

    def span(self):
        return sum(FINGER + gate.length for gate in self.gates)

    def joins(self, other):
        return (self.model == other.model and self.width == other.width and self.contacts[-1] == other.contacts[0]
                and len(self.contacts) - 1 not in self.diodes and 0 not in other.diodes)

    def extended(self, other):
        offset = len(self.contacts) - 1
        return Strip(self.model, self.width, self.contacts + other.contacts[1:], self.gates + other.gates,
                     self.diodes | {offset + index for index in other.diodes})


def reversed_strip(strip):
    last = len(strip.contacts) - 1
    return Strip(strip.model, strip.width, strip.contacts[::-1], strip.gates[::-1],
                 {last - index for index in strip.diodes})


@dataclass(frozen=True)
class BiasSizes:
    """The bias chain's sizes in nm, from the sizing record."""

    nmos_w: int
    mirror_l: int
    cascode_l: int
    input_fingers: int
    feed_fingers: int
    sink_fingers: int
    gc_fingers: int
    gcn_fingers: int
    gcn_diode: tuple
    switch: tuple
    switch_fingers: int
    gc_diode: tuple
    mirror_pmos: tuple
    reference_fingers: int


def nm(value_um):
    return round(value_um * 1000)


def bias_sizes(sizes, widths):
    return BiasSizes(nm(widths[NMOS]), nm(sizes.nmos_l), nm(sizes.nmos_cascode_l), sizes.input_fingers,
                     sizes.feed_fingers, sizes.sink_fingers, sizes.gc_source_fingers, sizes.gcn_source_fingers,
                     (nm(sizes.gcn_diode.width_um), nm(sizes.gcn_diode.length_um)),
                     (nm(sizes.reference_switch.width_um), nm(sizes.reference_switch.length_um)),
                     sizes.reference_switch_fingers,
                     (nm(sizes.gc_diode.width_um), nm(sizes.gc_diode.length_um)),
                     (nm(sizes.mirror_pmos.width_um), nm(sizes.mirror_pmos.length_um)), sizes.reference_fingers)


def stack_pair(sizes, kind):
    """Two fingers of the feed ("F") or the sink ("K"), each a mirror in series with its cascode, sharing the drain."""
    middle, drain, mirror, cascode = (("FM", "G", "MFM", "MFC") if kind == "F" else ("KM", "OUT", "MKM", "MKC"))
    lower = Gate(mirror, "IREF", sizes.mirror_l, "rail")
    upper = Gate(cascode, "GCN", sizes.cascode_l, "channel")
    return Strip(NMOS, sizes.nmos_w, ["VSS", middle, drain, middle, "VSS"], [lower, upper, upper, lower])


def stack_single(sizes, kind):
    """One finger of the feed or the sink, its drain at the right end of a strip."""
    pair = stack_pair(sizes, kind)
    return Strip(NMOS, pair.width, pair.contacts[:3], pair.gates[:2])


def mirror_pair(sizes, device, drain, diode=False):
    gate = Gate(device, "IREF", sizes.mirror_l, "rail")
    return Strip(NMOS, sizes.nmos_w, ["VSS", drain, "VSS"], [gate, gate], {1} if diode else set())


def mirror_single(sizes, device, drain, diode=False):
    gate = Gate(device, "IREF", sizes.mirror_l, "rail")
    return Strip(NMOS, sizes.nmos_w, ["VSS", drain], [gate], {1} if diode else set())


def gcn_diode(sizes):
    width, length = sizes.gcn_diode
    return Strip(NMOS, width, ["VSS", "GCN"], [Gate("MND", "GCN", length, "channel")], {1})


def spread(count, places):
    """Indices of `count` items spread evenly over `places`, symmetric about the middle."""
    if count <= 0:
        return set()
    return {min(places - 1, int((index + 0.5) * places / count)) for index in range(count)}


@dataclass
class RowPlan:
    left: list = field(default_factory=list)        # strips at the left end, outermost first
    middle: list = field(default_factory=list)      # slots that start and end on VSS, in order
    right: list = field(default_factory=list)       # strips at the right end, innermost first
    groups: int = 0
    centre: list = field(default_factory=list)      # pairs placed in the middle of the row's groups

    def strips(self):
        """The row's diffusion strips left to right, slots joined where they share a contact."""
        sequence = self.left + self.middle + self.right
        strips = []
        for slot in sequence:
            if strips and strips[-1].joins(slot):
                strips[-1] = strips[-1].extended(slot)
            else:
                strips.append(slot)
        return strips


def strip_extent(strips):
    """Width in nm of strips placed one diffusion space apart."""
    return sum(strip.span() + 2 * EDGE for strip in strips) + STRIP_GAP * max(0, len(strips) - 1)


def nmos_rows(sizes, rows):
    """The NMOS devices spread over `rows` rows: feed and sink interdigitated, the input diode in the middle rows.

    Pairs of feed or sink fingers fill each row so that the rows come out
    of about equal length; within a row the feed pairs stand at evenly
    spread places, mirrored on every other row where they cannot be
    symmetric about its middle, and the pairs of the input diode and of
    the cascode-gate sources take the middle of their rows.
    A single finger of any device ends a row, and the GCN diode starts the
    top row, next to the GCN strap.
    """
    plans = [RowPlan() for _ in range(rows)]
    middle_rows = [rows // 2] if rows % 2 else [rows // 2 - 1, rows // 2]
    gc_row, pb_row = max(0, rows - 2), min(1, rows - 1)

    for index in range(sizes.input_fingers // 2):
        plans[middle_rows[index % len(middle_rows)]].centre.append(mirror_pair(sizes, "MIN", "IREF", True))
    for _ in range(sizes.gc_fingers // 2):
        plans[gc_row].centre.append(mirror_pair(sizes, "MGS", "GC"))
    for _ in range(sizes.gcn_fingers // 2):
        plans[pb_row].centre.append(mirror_pair(sizes, "MNS", "PB"))
    plans[rows - 1].left.append(reversed_strip(gcn_diode(sizes)))

    singles = []
    if sizes.input_fingers % 2:
        singles.append((middle_rows[0], mirror_single(sizes, "MIN", "IREF", True)))
    if sizes.gc_fingers % 2:
        singles.append((gc_row, mirror_single(sizes, "MGS", "GC")))
    if sizes.gcn_fingers % 2:
        singles.append((pb_row, mirror_single(sizes, "MNS", "PB")))
    if sizes.feed_fingers % 2:
        singles.append((None, stack_single(sizes, "F")))
    if sizes.sink_fingers % 2:
        singles.append((None, stack_single(sizes, "K")))

    def fixed(plan):
        return strip_extent(plan.left + plan.centre + plan.right)

    for row, strip in singles:
        if row is None:
            row = min(range(rows), key=lambda index: (fixed(plans[index]), len(plans[index].right), index))
        if not plans[row].right:
            plans[row].right.append(strip)
        elif not plans[row].left or rows == 1:
            plans[row].left.insert(0, reversed_strip(strip))
        else:
            free = [index for index in range(rows) if not plans[index].right]
            if not free:
                raise BiasLayoutError("more single fingers than row ends")
            plans[min(free, key=lambda index: abs(index - row))].right.append(strip)

    # groups to the shortest rows
    feed, sink = sizes.feed_fingers // 2, sizes.sink_fingers // 2
    group_span = stack_pair(sizes, "F").span()
    lengths = [fixed(plan) for plan in plans]
    for _ in range(feed + sink):
        row = min(range(rows), key=lambda index: (lengths[index], abs(2 * index - rows + 1), index))
        plans[row].groups += 1
        lengths[row] += group_span

    # feed pairs per row
    total = feed + sink
    shares = [plan.groups * feed / total if total else 0 for plan in plans]
    counts = [int(share) for share in shares]
    order = sorted(range(rows), key=lambda index: (-(shares[index] - counts[index]), abs(2 * index - rows + 1),
                                                   index))
    for index in order[:feed - sum(counts)]:
        counts[index] += 1
    mirrored = False
    for plan, feed_here in zip(plans, counts):
        places = spread(feed_here, plan.groups)
        pattern = ["F" if place in places else "K" for place in range(plan.groups)]
        # a pattern that is no palindrome is mirrored on every other such row, so that its offsets cancel
        if pattern != pattern[::-1]:
            pattern = pattern[::-1] if mirrored else pattern
            mirrored = not mirrored
        kinds = [stack_pair(sizes, kind) for kind in pattern]
        # an odd count of groups keeps its middle group between the two halves of the centre pairs
        half, split = len(kinds) // 2, len(plan.centre) // 2
        if len(kinds) % 2 and plan.centre:
            plan.middle = kinds[:half] + plan.centre[:split] + [kinds[half]] + plan.centre[split:] + kinds[half + 1:]
        else:
            plan.middle = kinds[:half] + plan.centre + kinds[half:]
    if any(not plan.strips() for plan in plans):
        raise BiasLayoutError(f"{rows} NMOS rows leave a row without devices")
    return plans


def pmos_strips(sizes):
    """The reference's switch and the PMOS of the cascode-gate stacks, left to right."""
    width, length = sizes.mirror_pmos
    mirror = Strip(PMOS, width, ["PB", "VDD", "GCN"], [Gate("MP1", "PB", length, "rail"),
                                                       Gate("MP2", "PB", length, "rail")], {0})
    width, length = sizes.gc_diode
    diode = Strip(PMOS, width, ["GC", "VDD"], [Gate("MGD", "GC", length, "rail")], {0})
    width, length = sizes.switch
    contacts = ["VDD" if index % 2 == 0 else "RS" for index in range(sizes.switch_fingers + 1)]
    switch = Strip(PMOS, width, contacts, [Gate("MRS", "VSS", length, "rail")] * sizes.switch_fingers)
    return [mirror, diode, switch]


# ---------------------------------------------------------------- dummy unit

def dummy_shapes(unit, line_end=None):
    """The reference unit drawn as a dummy: its cascode gate joined to the mirror gate, so every terminal is on G.

    The cascode's poly contact is left out and a poly bridge over the tap
    column joins the two gates, so the GC line passes over the dummy
    without touching it. line_end shortens the GC line, as the last
    column's must be to stay clear of the G spine.
    """
    gates = sorted((shape for layer, *shape in unit.shapes if layer == "poly" and shape[0] < 0),
                   key=lambda shape: shape[1])
    pads = sorted((shape for layer, *shape in unit.shapes if layer == "poly" and shape[0] > 0),
                  key=lambda shape: shape[1])
    contacts = sorted((shape for layer, *shape in unit.shapes if layer == "pc"), key=lambda shape: shape[1])
    cascode, mirror = gates[0], gates[-1]
    bridge = (pads[0][0], cascode[3], pads[0][2], mirror[1])
    line = tuple(unit.port_shape("GC"))
    shapes = []
    for layer, *shape in unit.shapes:
        shape = tuple(shape)
        if layer == "pc" and shape == tuple(contacts[0]):
            continue
        if layer == "m1" and shape == line and line_end is not None:
            shape = (shape[0], shape[1], line_end, shape[3])
        shapes.append((layer, *shape))
    return shapes + [("poly", *bridge)]


# ---------------------------------------------------------------- plan

@dataclass
class Plan:
    reference_rows: int
    sites: list
    nmos: list


def reference_extent(unit, sites):
    """Width and height in nm of the reference with its spines."""
    pitch_x, pitch_y = unit.pitch
    rows = len(sites[0])
    width = len(sites) * pitch_x + 2 * (M1_SPACE + LINE) + 70
    height = (rows + 1) * pitch_y + 2 * NWELL_PDIFF
    return width, height


def row_height(strips, nets):
    width = max(strip.width for strip in strips)
    heights = track_heights(width)
    return next_rail(width, heights[:nets])


def row_nets(plan, extra=()):
    nets = {net for strip in plan.strips() for index, net in enumerate(strip.contacts)
            if net not in ("VSS", "VDD") and index not in strip.diodes}
    return nets | set(extra)


def choose(sizes, unit):
    """Reference rows and NMOS rows that make the cell most nearly square, then smallest."""
    options = []
    for count in range(1, 41):
        try:
            plans = nmos_rows(sizes, count)
        except BiasLayoutError:
            continue
        width = max(strip_extent(plan.strips()) for plan in plans) + 4 * STRAP
        height = sum(row_height(plan.strips(), len(row_nets(plan)) + 1) for plan in plans)
        options.append((width, height, plans))
    if not options:
        raise BiasLayoutError("no count of NMOS rows up to 40 has an end for every single finger")
    best = None
    for rows in range(1, min(sizes.reference_fingers, 40) + 1):
        sites = reference_sites(sizes.reference_fingers, rows)
        if rows > 1 and sum(all(kind == REFERENCE for kind in kinds) for kinds in sites) < 2:
            continue
        ref_width, ref_height = reference_extent(unit, sites)
        for index, (nmos_width, nmos_height, plans) in enumerate(options):
            width = max(ref_width, nmos_width)
            height = ref_height + nmos_height + FIXED_HEIGHT
            score = (max(width, height), width * height, rows, index)
            if best is None or score < best[0]:
                best = (score, rows, sites, plans)
    return Plan(best[1], best[2], best[3])


def track_heights(width):
    """Heights of a row's Metal2 tracks from its rail: one over the rail-side bar, then over and above the strip."""
    top = STRIP_BOTTOM + width
    first = STRIP_BOTTOM + width // 2 if width >= 460 else top + REACH
    first = max(first, LOW_TRACK + TRACK)
    return [LOW_TRACK] + [first + TRACK * index for index in range(12)]


def next_rail(width, used):
    top = STRIP_BOTTOM + width
    need = [top + BAR_CLEAR + BAR + POLY_ACT + RAIL_HALF,
            top + BAR_CLEAR + BAR - POLY_ENC_CONT + M1_END + M1_SPACE + RAIL_HALF]
    if used:
        need.append(used[-1] + NEXT_RAIL)
    return 5 * -(-max(need) // 5)


# ---------------------------------------------------------------- drawing

# M1.d, M2.d and M3.d in nm2
LEAST_AREA = {"m1": 90000, "m2": 144000, "m3": 144000}


class Canvas:
    """The cell's shapes, each metal and poly shape also kept with its net for the short check."""

    def __init__(self, cell):
        self.cell = cell
        self.netted = []

    def rect(self, layer, net, x1, y1, x2, y2):
        if x1 >= x2 or y1 >= y2:
            raise BiasLayoutError(f"empty {layer} shape of {net} at ({x1}, {y1}, {x2}, {y2})")
        self.cell.rect(layer, x1, y1, x2, y2)
        if net is not None:
            self.netted.append((layer, net, x1, y1, x2, y2))

    def via(self, layer, x, y):
        self.cell.rect(layer, x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)

    def wire(self, layer, net, x1, y1, x2, y2):
        """A wire of the wire width from one via centre to another, horizontal or vertical, at least its least area."""
        if x1 != x2 and y1 != y2:
            raise BiasLayoutError(f"{net}: a wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        low, high = (min(x1, x2), max(x1, x2)) if y1 == y2 else (min(y1, y2), max(y1, y2))
        grow = max(0, -(-LEAST_AREA[layer] // WIRE) - (high - low + 2 * REACH))
        low, high = low - REACH - 5 * -(-grow // 10), high + REACH + 5 * -(-grow // 10)
        if y1 == y2:
            self.rect(layer, net, low, y1 - HALF, high, y1 + HALF)
        else:
            self.rect(layer, net, x1 - HALF, low, x1 + HALF, high)


@dataclass
class DrawnRow:
    """What a drawn row hands to the routing: its contacts by net and its bars."""

    contacts: dict
    tracks: dict
    rail: int
    top: int
    left: int
    bars: dict


def draw_row(canvas, strips, x_start, rail_y, tracks_of, tap_net, bar_ends=None):
    """Strips left to right on one rail, each contact on its track or its rail.

    tracks_of maps a net to its track height above the rail; contacts of
    tap_net go down to the rail, and diode contacts to a poly contact on
    their gate's bar. bar_ends may stretch a bar of a net to given x.
    """
    width_row = max(strip.width for strip in strips)
    bottom = rail_y + STRIP_BOTTOM
    top_row = bottom + width_row
    diffusion = "ndiff" if strips[0].model == NMOS else "pdiff"
    contact = "ndc" if strips[0].model == NMOS else "pdc"
    gate_layer = "nfet" if strips[0].model == NMOS else "pfet"
    rail_bar = (rail_y + BAR_LOW, rail_y + BAR_LOW + BAR)
    channel_bar = (top_row + BAR_CLEAR, top_row + BAR_CLEAR + BAR)
    contacts, bars = {}, {}
    x = x_start
    for strip in strips:
        strip_top = bottom + strip.width
        centres = [x + EDGE]
        for gate in strip.gates:
            centres.append(centres[-1] + FINGER + gate.length)
        canvas.rect(diffusion, None, x, bottom, centres[-1] + EDGE, strip_top)
        for index, gate in enumerate(strip.gates):
            left = centres[index] + CONT // 2 + CONT_GATE
            right = left + gate.length
            if gate.side == "rail":
                low, high = rail_bar[0], strip_top + POLY_ENDCAP
            else:
                low, high = bottom - POLY_ENDCAP, channel_bar[1]
            canvas.rect("poly", gate.net, left, low, right, high)
            canvas.rect(gate_layer, None, left, bottom, right, strip_top)
            span = bars.setdefault((gate.side, gate.net), [left, right])
            span[0], span[1] = min(span[0], left), max(span[1], right)
        for index, (net, cx) in enumerate(zip(strip.contacts, centres)):
            canvas.rect(contact, None, cx - CONT // 2, bottom + ACT_ENC_CONT, cx + CONT // 2,
                        strip_top - ACT_ENC_CONT)
            low, high = bottom + ACT_ENC_CONT - M1_END, strip_top - ACT_ENC_CONT + M1_END
            if index in strip.diodes:
                gate = strip.gates[index - 1] if index else strip.gates[0]
                neighbours = [strip.gates[i] for i in (index - 1, index) if 0 <= i < len(strip.gates)]
                pad_left = cx - CONT // 2 - CONT_GATE if index > 0 else cx - PAD_SIDE // 2
                pad_right = cx + CONT // 2 + CONT_GATE if index < len(strip.gates) else cx + PAD_SIDE // 2
                if any(other.side != gate.side or other.net != gate.net for other in neighbours):
                    raise BiasLayoutError(f"the diode contact of {gate.device} meets another gate")
                if gate.side == "rail":
                    pad = (rail_y + DIODE_PAD, rail_y + DIODE_PAD + PAD_SIDE)
                    low = rail_y + DIODE_METAL
                else:
                    pad = (top_row + CHANNEL_PAD, top_row + CHANNEL_PAD + PAD_SIDE)
                    high = pad[1] - POLY_ENC_CONT + M1_END
                canvas.rect("poly", gate.net, pad_left, pad[0], pad_right, pad[1])
                canvas.rect("pc", None, cx - CONT // 2, pad[0] + POLY_ENC_CONT, cx + CONT // 2,
                            pad[1] - POLY_ENC_CONT)
                span = bars.setdefault((gate.side, gate.net), [pad_left, pad_right])
                span[0], span[1] = min(span[0], pad_left), max(span[1], pad_right)
            if net == tap_net:
                low = rail_y
            elif net in tracks_of:
                y = rail_y + tracks_of[net]
                low, high = min(low, y - REACH), max(high, y + REACH)
                canvas.via("via1", cx, y)
                contacts.setdefault(net, []).append(cx)
            elif index not in strip.diodes:
                raise BiasLayoutError(f"no track for {net} in a row of {', '.join(sorted(tracks_of))}")
            canvas.rect("m1", net, cx - HALF, low, cx + HALF, high)
        x = centres[-1] + EDGE + STRIP_GAP

    # bars
    for (side, net), (left, right_edge) in bars.items():
        if bar_ends and (side, net) in bar_ends:
            end = bar_ends[(side, net)]
            left, right_edge = min(left, end), max(right_edge, end)
        y1, y2 = rail_bar if side == "rail" else channel_bar
        canvas.rect("poly", net, left, y1, right_edge, y2)
    return DrawnRow(contacts, tracks_of, rail_y, top_row, x_start, bars)


def assign_tracks(nets, width, order):
    heights = track_heights(width)
    chosen = [net for net in order if net in nets] + sorted(net for net in nets if net not in order)
    if len(chosen) > len(heights):
        raise BiasLayoutError(f"{len(chosen)} nets need more tracks than a row holds")
    return {net: heights[index] for index, net in enumerate(chosen)}


TRACK_ORDER = ("IREF", "FM", "G", "KM", "OUT", "GC", "PB", "GCN")
PMOS_TRACK_ORDER = ("GCN", "PB", "GC", "RS")


def bias_cell(unit, schematic, sizes, plan):
    """The drawn bias chain: reference array, PMOS row and NMOS rows inside their tap rings.

    The reference's units sit as in the output array, mirrored about every
    shared row, with G lines run right to a spine and GC lines left to
    another. Each column's drains and G line meet on a Metal2 strap, and
    the middle contacts of the reference units meet on Metal1 bars and a
    Metal2 strap as RM. Below it the PMOS row holds the always-on switch and the PMOS of the
    cascode-gate stacks, and the NMOS rows below the n-tap ring hold the
    feed, sink, input diode and the NMOS of the cascode-gate stacks. Every
    net that leaves a row runs on a Metal2 track to a Metal3 collector
    outside the p-tap ring, and G, GC and OUT leave at the top, the side
    that faces the array.
    """
    cell = Cell(schematic.name, schematic.title, list(schematic.ports), list(schematic.devices),
                instances=list(schematic.instances), note=schematic.note)
    canvas = Canvas(cell)
    pitch_x, pitch_y = unit.pitch
    sites = plan.sites
    rows = len(sites[0])
    columns = len(sites)

    # ---------------------------------------------------------------- NMOS rows
    row_strips = [row.strips() for row in plan.nmos]
    count = len(row_strips)
    row_tracks = []
    for index, strips in enumerate(row_strips):
        extra, order = [], list(TRACK_ORDER)
        if index == count - 1:
            extra.append("GCN")
            order = ["GCN"] + [net for net in order if net != "GCN"]
        if index == 0:
            extra.append("IREF")
            order = ["IREF"] + [net for net in order if net != "IREF"]
        nets = row_nets(plan.nmos[index], extra)
        row_tracks.append(assign_tracks(nets, max(strip.width for strip in strips), order))
    widths = [strip_extent(strips) for strips in row_strips]
    inner_nmos = max(widths)
    rails = [0]
    for strips, tracks in zip(row_strips, row_tracks):
        width = max(strip.width for strip in strips)
        rails.append(rails[-1] + next_rail(width, sorted(tracks.values())))

    # ---------------------------------------------------------------- reference extent
    source_mid = centre(unit.port_shape("S"))[1]
    site_places = {}
    for column in range(columns):
        for row in range(rows):
            tile_row = row + 1
            site_places[(column, row)] = (column * pitch_x, (tile_row // 2) * 2 * pitch_y, tile_row % 2)
    unit_m1 = [shape for layer, *shape in unit.shapes if layer == "m1"]
    m1_left = min(shape[0] for shape in unit_m1)
    spine_left = (m1_left - M1_SPACE - LINE, m1_left - M1_SPACE)
    line_right = columns * pitch_x
    spine_right = (line_right + M1_SPACE, line_right + M1_SPACE + LINE)
    reference_width = spine_right[1] - spine_left[0]

    # ---------------------------------------------------------------- PMOS row's tracks
    pmos = pmos_strips(sizes)
    pmos_width = max(strip.width for strip in pmos)
    pmos_tracks = assign_tracks({"GCN", "PB", "GC", "RS"}, pmos_width, PMOS_TRACK_ORDER)

    # common inner width
    ring_inner = max(reference_width + 2 * M1_SPACE,
                     strip_extent(pmos) + 2 * (PAD_SIDE + 2 * M1_SPACE) + 600,
                     inner_nmos + 2 * (STRAP + 2 * PAD_SIDE + M1_SPACE) - 2 * (TAP + NWELL_NTAP + PTAP_NWELL))
    ring_inner = 10 * -(-ring_inner // 10)
    nx0, nx1 = 0, ring_inner
    well = (nx0 - TAP - NWELL_NTAP, nx1 + TAP + NWELL_NTAP)
    px0, px1 = well[0] - PTAP_NWELL, well[1] + PTAP_NWELL
    nmos_left = 5 * (((px0 + px1) // 2 - inner_nmos // 2) // 5)

    # ---------------------------------------------------------------- draw the NMOS rows
    strap_left = (nmos_left - 2 * PAD_SIDE - STRAP, nmos_left - 2 * PAD_SIDE)
    strap_right = (nmos_left + inner_nmos + 2 * PAD_SIDE, nmos_left + inner_nmos + 2 * PAD_SIDE + STRAP)
    if strap_left[0] < px0 + M1_SPACE or strap_right[1] > px1 - M1_SPACE:
        raise BiasLayoutError("the NMOS straps do not fit inside the p-tap ring")
    drawn_rows = []
    for index, (strips, tracks) in enumerate(zip(row_strips, row_tracks)):
        left = nmos_left + 5 * ((inner_nmos - widths[index]) // 10)
        ends = {("channel", "GCN"): strap_left[0], ("rail", "IREF"): strap_right[1]}
        drawn_rows.append(draw_row(canvas, strips, left, rails[index], tracks, "VSS", ends))

    # bar straps
    gcn_y = rails[count - 1] + row_tracks[count - 1]["GCN"]
    iref_y = rails[0] + row_tracks[0]["IREF"]
    low_gcn = min(min(row.top for row in drawn_rows) + BAR_CLEAR, gcn_y - PAD_SIDE // 2)
    high_gcn = max(max(row.top for row in drawn_rows) + BAR_CLEAR + BAR, gcn_y + PAD_SIDE // 2)
    canvas.rect("poly", "GCN", strap_left[0], low_gcn, strap_left[1], high_gcn)
    low_iref = min(rails[0] + BAR_LOW, iref_y - PAD_SIDE // 2)
    high_iref = max(rails[count - 1] + BAR_LOW + BAR, iref_y + PAD_SIDE // 2)
    canvas.rect("poly", "IREF", strap_right[0], low_iref, strap_right[1], high_iref)

    def strap_contact(net, x, y):
        canvas.rect("pc", None, x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
        canvas.rect("m1", net, x - PAD_SIDE // 2, y - PAD_SIDE // 2, x + PAD_SIDE // 2, y + PAD_SIDE // 2)
        canvas.via("via1", x, y)

    gcn_x = (strap_left[0] + strap_left[1]) // 2
    strap_contact("GCN", gcn_x, gcn_y)
    drawn_rows[count - 1].contacts.setdefault("GCN", []).append(gcn_x)
    iref_x = (strap_right[0] + strap_right[1]) // 2
    strap_contact("IREF", iref_x, iref_y)
    drawn_rows[0].contacts.setdefault("IREF", []).append(iref_x)

    # tap rails between rows
    for rail_y in rails[1:-1]:
        x1, x2 = strap_left[1] + POLY_ACT, strap_right[0] - POLY_ACT
        canvas.rect("psd", None, x1, rail_y - RAIL_HALF, x2, rail_y + RAIL_HALF)
        canvas.rect("psc", None, x1 + ACT_ENC_CONT, rail_y - RAIL_HALF + ACT_ENC_CONT, x2 - ACT_ENC_CONT,
                    rail_y + RAIL_HALF - ACT_ENC_CONT)
        canvas.rect("m1", "VSS", px0, rail_y - RAIL_HALF, px1, rail_y + RAIL_HALF)
    top_rail = rails[-1]
    canvas.rect("psd", None, px0, top_rail - RAIL_HALF, px1, top_rail + RAIL_HALF)
    # Its contacts end short of the ring's own, as Cnt.b asks.
    canvas.rect("psc", None, px0 + M1_SPACE, top_rail - RAIL_HALF + ACT_ENC_CONT, px1 - M1_SPACE,
                top_rail + RAIL_HALF - ACT_ENC_CONT)
    canvas.rect("m1", "VSS", px0, top_rail - RAIL_HALF, px1, top_rail + RAIL_HALF)

    # ---------------------------------------------------------------- PMOS row
    well_bottom = top_rail + RAIL_HALF + PTAP_NWELL
    ring_bottom = well_bottom + NWELL_NTAP
    pmos_rail = ring_bottom + RAIL_HALF
    pmos_left = nx0 + PAD_SIDE + 2 * M1_SPACE
    pmos_row = draw_row(canvas, pmos, pmos_left, pmos_rail, pmos_tracks, "VDD")

    # switch gates to VSS
    switch_bar = pmos_row.bars[("rail", "VSS")]
    switch_x = switch_bar[1] + CONT // 2 + CONT_GATE + HALF + M1_SPACE + PAD_SIDE // 2 + 10
    contact_y = pmos_rail + DIODE_PAD + PAD_SIDE // 2
    canvas.rect("poly", "VSS", switch_bar[1] - 10, pmos_rail + BAR_LOW, switch_x + PAD_SIDE // 2,
                pmos_rail + BAR_LOW + BAR)
    canvas.rect("poly", "VSS", switch_x - PAD_SIDE // 2, pmos_rail + DIODE_PAD, switch_x + PAD_SIDE // 2,
                pmos_rail + DIODE_PAD + PAD_SIDE)
    canvas.rect("pc", None, switch_x - CONT // 2, contact_y - CONT // 2, switch_x + CONT // 2, contact_y + CONT // 2)
    canvas.rect("m1", "VSS", switch_x - PAD_SIDE // 2, pmos_rail + DIODE_METAL, switch_x + PAD_SIDE // 2,
                pmos_rail + DIODE_METAL + PAD_SIDE)
    canvas.via("via1", switch_x, contact_y)
    canvas.via("via1", switch_x, top_rail)
    canvas.wire("m2", "VSS", switch_x, top_rail, switch_x, contact_y)

    # ---------------------------------------------------------------- reference units
    pmos_top = pmos_rail + max(pmos_tracks.values()) + REACH
    rs_top = pmos_rail + pmos_tracks["RS"] + HALF
    low_m1 = min(placed(shape, dx, dy, source_mid if flip else None)[1]
                 for dx, dy, flip in site_places.values() for shape in unit_m1)
    low_m2 = min(centre(placed(unit.port_shape(name), dx, dy, source_mid if flip else None))[1]
                 for dx, dy, flip in site_places.values() for name in ("S", "D")) - REACH
    offset_y = max(pmos_top + M1_SPACE - low_m1, rs_top + M2_SPACE - low_m2)
    offset_x = nx0 + (ring_inner - reference_width) // 2 - spine_left[0]
    offset_x = 5 * (offset_x // 5)
    offset_y = 5 * -(-offset_y // 5)
    cell.units, cell.dummies, cell.cuts = [], [], []
    cell.mirror_about = source_mid
    contact_right = max(shape[2] for layer, *shape in unit.shapes if layer == "pc") + M1_END
    for column in range(columns):
        for row in range(rows):
            dx, dy, flip = site_places[(column, row)]
            place = (offset_x + dx, offset_y + dy, flip)
            if sites[column][row] == REFERENCE:
                cell.units.append(place)
                continue
            cell.dummies.append(place)
            for layer, *shape in dummy_shapes(unit, contact_right if column == columns - 1 else None):
                cell.rect(layer, *placed(shape, place[0], place[1], source_mid if flip else None))

    def site_shape(name, column, row):
        dx, dy, flip = site_places[(column, row)]
        return placed(unit.port_shape(name), offset_x + dx, offset_y + dy, source_mid if flip else None)

    # unit Metal1 by net
    for column in range(columns):
        for row in range(rows):
            kind = sites[column][row]
            reference = kind == REFERENCE
            nets = dict(S="RS" if reference else "G", M="RM" if reference else "G", D="G", G="G", GC="GC",
                        VDD="well")
            for name, net in nets.items():
                canvas.netted.append(("m1", net, *site_shape(name, column, row)))

    # gate line spines
    gate_rows = [(site_shape("G", 0, row), site_shape("GC", 0, row)) for row in range(rows)]
    left_x = (offset_x + spine_left[0], offset_x + spine_left[1])
    right_x = (offset_x + spine_right[0], offset_x + spine_right[1])
    for g_line, gc_line in gate_rows:
        canvas.rect("m1", "GC", left_x[0], gc_line[1], offset_x, gc_line[3])
        canvas.rect("m1", "G", offset_x + line_right, g_line[1], right_x[1], g_line[3])
    # spine exits
    g_exit, gc_exit = gate_rows[rows // 2]
    exits = {"GC": (left_x, (gc_exit[1] + gc_exit[3]) // 2), "G": (right_x, (g_exit[1] + g_exit[3]) // 2)}
    lines_low = min([min(g[1], c[1]) for g, c in gate_rows] + [y - REACH for _, y in exits.values()])
    lines_high = max([max(g[3], c[3]) for g, c in gate_rows] + [y + REACH for _, y in exits.values()])
    canvas.rect("m1", "GC", left_x[0], lines_low, left_x[1], lines_high)
    canvas.rect("m1", "G", right_x[0], lines_low, right_x[1], lines_high)

    # drain straps
    strap_x = centre(unit.port_shape("D"))[0]
    straps = []
    for column in range(columns):
        x = offset_x + column * pitch_x + strap_x
        heights = set()
        for row in range(rows):
            heights.add(centre(site_shape("D", column, row))[1])
            if column:
                heights.add(centre(site_shape("G", column, row))[1])
            if sites[column][row] == DUMMY:
                heights.add(centre(site_shape("S", column, row))[1])
                heights.add(centre(site_shape("M", column, row))[1])
        for y in sorted(heights):
            canvas.via("via1", x, y)
        canvas.wire("m2", "G", x, min(heights), x, max(heights))
        straps.append((x, sorted(heights)))
    # The first column's G line ends at its strip, so its strap joins the next one on the drain rows.
    for y in {centre(site_shape("D", 0, row))[1] for row in range(rows)}:
        canvas.wire("m2", "G", straps[0][0], y, straps[1][0], y)

    # source bars
    source_rows = {}
    for column in range(columns):
        for row in range(rows):
            if sites[column][row] == REFERENCE:
                shape = site_shape("S", column, row)
                source_rows.setdefault(shape[1::2], []).append(shape)
    for (y1, y2), shapes in source_rows.items():
        canvas.rect("m1", "RS", min(shape[0] for shape in shapes), y1, max(shape[2] for shape in shapes), y2)

    # RS strap to the switch
    tap_x = centre(unit.port_shape("VDD"))[0]
    switch_strip = pmos_row.contacts["RS"]
    middle = (min(switch_strip) + max(switch_strip)) // 2
    # The strap stands between two full columns, or the bars reach past a lone column.
    full = [column for column in range(1, columns - 1) if all(kind == REFERENCE for kind in sites[column])]
    candidates = [column for column in full if column + 1 in full] or [1]
    rs_column = min(candidates, key=lambda column: abs(offset_x + column * pitch_x + tap_x - middle))
    rs_x = offset_x + rs_column * pitch_x + tap_x
    for (y1, y2), shapes in source_rows.items():
        if rs_x + REACH > max(shape[2] for shape in shapes):
            canvas.rect("m1", "RS", min(shape[0] for shape in shapes), y1, rs_x + REACH, y2)
    rs_heights = sorted((y1 + y2) // 2 for (y1, y2) in source_rows)
    rs_track = pmos_rail + pmos_tracks["RS"]
    for y in rs_heights:
        canvas.via("via1", rs_x, y)
    canvas.wire("m2", "RS", rs_x, rs_track, rs_x, rs_heights[-1])
    pmos_row.contacts["RS"].append(rs_x)

    # middle bars and the RM strap
    middle_rows = {}
    for column in range(columns):
        for row in range(rows):
            if sites[column][row] == REFERENCE:
                shape = site_shape("M", column, row)
                middle_rows.setdefault(shape[1::2], []).append(shape)
    # The bars run over the strap's column, so that column holds no dummy.
    others = [column for column in full if column != rs_column]
    if rows > 1 and not others:
        raise BiasLayoutError("a reference of one column leaves no column for the RM strap")
    rm_candidates = [column for column in candidates if column != rs_column] or others or [rs_column]
    rm_column = min(rm_candidates, key=lambda column: (abs(column - rs_column), column))
    rm_x = offset_x + rm_column * pitch_x + tap_x
    for (y1, y2), shapes in middle_rows.items():
        left, right = min(shape[0] for shape in shapes), max(shape[2] for shape in shapes)
        if rows > 1:
            left, right = min(left, rm_x - REACH), max(right, rm_x + REACH)
        canvas.rect("m1", "RM", left, y1, right, y2)
    if rows > 1:
        rm_heights = sorted((y1 + y2) // 2 for (y1, y2) in middle_rows)
        for y in rm_heights:
            canvas.via("via1", rm_x, y)
        canvas.wire("m2", "RM", rm_x, rm_heights[0], rm_x, rm_heights[-1])

    # ---------------------------------------------------------------- n-tap ring and its well
    reference_top = max(placed(shape, offset_x + dx, offset_y + dy, source_mid if flip else None)[3]
                        for dx, dy, flip in site_places.values() for layer, *shape in unit.shapes
                        if layer in ("m1", "pdiff"))
    pdiff_top = max(placed(shape, offset_x + dx, offset_y + dy, source_mid if flip else None)[3]
                    for dx, dy, flip in site_places.values() for layer, *shape in unit.shapes if layer == "pdiff")
    inner_top = max(reference_top + M1_SPACE, pdiff_top + PFET_TAP, lines_high + M1_SPACE)
    inner_top = 10 * -(-inner_top // 10)
    inner = (nx0, ring_bottom + TAP, nx1, inner_top)
    outer = (nx0 - TAP, ring_bottom, nx1 + TAP, inner_top + TAP)
    ring(cell, "nsd", "nsc", inner, outer)
    for side in ((outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3]),
                 (outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3])):
        canvas.netted.append(("m1", "VDD", *side))
    well_box = (outer[0] - NWELL_NTAP, outer[1] - NWELL_NTAP, outer[2] + NWELL_NTAP, outer[3] + NWELL_NTAP)
    cell.rect("nwell", *well_box)
    if left_x[0] < inner[0] + M1_SPACE or right_x[1] > inner[2] - M1_SPACE:
        raise BiasLayoutError("the reference's spines do not fit inside the n-tap ring")

    # ---------------------------------------------------------------- p-tap ring
    pinner = (px0, -RAIL_HALF + TAP, px1, well_box[3] + PTAP_NWELL)
    pouter = (px0 - TAP, -RAIL_HALF, px1 + TAP, well_box[3] + PTAP_NWELL + TAP)
    ring(cell, "psd", "psc", pinner, pouter)
    for side in ((pouter[0], pouter[1], pinner[0], pouter[3]), (pinner[2], pouter[1], pouter[2], pouter[3]),
                 (pouter[0], pouter[1], pouter[2], pinner[1]), (pouter[0], pinner[3], pouter[2], pouter[3])):
        canvas.netted.append(("m1", "VSS", *side))
    if pinner[1] != RAIL_HALF:
        raise BiasLayoutError("the p-tap ring's lower side is not the first NMOS row's rail")

    # ---------------------------------------------------------------- collectors and tracks
    collector_x = {}
    for index, net in enumerate(LEFT_NETS):
        collector_x[net] = pouter[0] - COLLECTOR_GAP - HALF - index * TRACK
    for index, net in enumerate(RIGHT_NETS):
        collector_x[net] = pouter[2] + COLLECTOR_GAP + HALF + index * TRACK
    reaches = {net: [] for net in collector_x}

    def to_collector(net, y, xs):
        x = collector_x[net]
        canvas.wire("m2", net, min(xs + [x]), y, max(xs + [x]), y)
        canvas.via("via2", x, y)
        reaches[net].append(y)

    for row in drawn_rows + [pmos_row]:
        for net, xs in row.contacts.items():
            y = row.rail + row.tracks[net]
            if net == "RS":
                canvas.wire("m2", net, min(xs), y, max(xs), y)
            else:
                to_collector(net, y, xs)

    # spines to their collectors
    for net, (spine, y) in exits.items():
        x = (spine[0] + spine[1]) // 2
        canvas.via("via1", x, y)
        to_collector(net, y, [x])

    # collectors and pins
    top_pin = pouter[3] + COLLECTOR_GAP
    bottom_pin = pouter[1] - COLLECTOR_GAP
    ports = {"G": "top", "GC": "top", "OUT": "top", "IREF": "bottom"}
    for net, x in collector_x.items():
        heights = reaches[net]
        if not heights:
            raise BiasLayoutError(f"no track reaches the {net} collector")
        low, high = min(heights), max(heights)
        side = ports.get(net)
        if side == "top":
            high = top_pin + PIN_LENGTH - REACH
        elif side == "bottom":
            low = bottom_pin - PIN_LENGTH + REACH
        canvas.wire("m3", net, x, low, x, high)
        if side == "top":
            cell.port(net, "m3", x - HALF, top_pin, x + HALF, top_pin + PIN_LENGTH)
        elif side == "bottom":
            cell.port(net, "m3", x - HALF, bottom_pin - PIN_LENGTH, x + HALF, bottom_pin)
    cell.port("VDD", "m1", outer[0], outer[1], inner[0], outer[3])
    cell.port("VSS", "m1", pouter[0], pouter[1], pinner[0], pouter[3])

    cell.stacks = []
    cell.netted = canvas.netted
    cell.rows = drawn_rows
    cell.rings = dict(n_inner=inner, n_outer=outer, p_inner=pinner, p_outer=pouter, well=well_box)
    shapes = flat_shapes(cell, unit)
    cell.bounds = (min(shape[1] for shape in shapes), min(shape[2] for shape in shapes),
                   max(shape[3] for shape in shapes), max(shape[4] for shape in shapes))
    cell.pitch = None
    return cell


def finger_centres(cell):
    """Centre of every drawn NMOS finger by device, in nm."""
    found = {}
    for row, plan in zip(cell.rows, cell.plan.nmos):
        x = row.left
        for strip in plan.strips():
            contact = x + EDGE
            for gate in strip.gates:
                left = contact + CONT // 2 + CONT_GATE
                found.setdefault(gate.device, []).append((left + gate.length / 2,
                                                          row.rail + STRIP_BOTTOM + strip.width / 2))
                contact += FINGER + gate.length
            x = contact + EDGE + STRIP_GAP
    return found


def flat_shapes(cell, unit):
    """Every shape as drawn, the reference units placed and the dummies among the cell's own shapes."""
    units = [(layer, *placed(shape, dx, dy, cell.mirror_about if flip else None))
             for dx, dy, flip in cell.units for layer, *shape in unit.shapes]
    return units + list(cell.shapes)


# ---------------------------------------------------------------- short check

SPACING = {"m1": M1_SPACE, "m2": M2_SPACE, "m3": M2_SPACE, "poly": POLY_SPACE}


def touching(netted):
    """Pairs of shapes of two nets on one layer that overlap or stand closer than the layer's spacing."""
    found = []
    by_layer = {}
    for entry in netted:
        by_layer.setdefault(entry[0], []).append(entry)
    for layer, entries in by_layer.items():
        space = SPACING.get(layer, 0)
        entries = sorted(entries, key=lambda entry: entry[2])
        for index, (_, net, x1, y1, x2, y2) in enumerate(entries):
            for _, other, u1, v1, u2, v2 in entries[index + 1:]:
                if u1 >= x2 + space:
                    break
                if other == net:
                    continue
                if u1 < x2 + space and x1 < u2 + space and v1 < y2 + space and y1 < v2 + space:
                    gap_x = max(u1 - x2, x1 - u2)
                    gap_y = max(v1 - y2, y1 - v2)
                    if max(gap_x, gap_y) < space:
                        found.append((layer, net, other, (x1, y1, x2, y2), (u1, v1, u2, v2)))
    return found


# ---------------------------------------------------------------- record

def check_sizes(path, sizes):
    """Refuse widths that the rows cannot draw, with the record's field."""
    least = round(STRIP_MIN_UM * 1000)
    for field_name, width in (("nmos.finger_width_um", sizes.nmos_w),
                              ("bias.gcn_diode_width_um", sizes.gcn_diode[0]),
                              ("reference.switch_width_um", sizes.switch[0]),
                              ("bias.gc_diode_width_um", sizes.gc_diode[0]),
                              ("bias.gcn_mirror_width_um", sizes.mirror_pmos[0])):
        if width < least:
            raise record.RecordError(path, field_name, f"{width / 1000} um is narrower than the {STRIP_MIN_UM} um "
                                                       "strip that holds a contact row, the least the bias draws")


def render(cell, unit, source, stage="layout"):
    """The bias chain's schematic, symbol and layout script."""
    files = writer.render(cell, source, stage, layout=False)
    files[f"{cell.name}.tcl"] = writer.TEMPLATES.get_template("array.tcl.j2").render(
        cell=cell, unit=unit, source=source, stage=stage, via=VIA1, pad=(480, 310))
    return files

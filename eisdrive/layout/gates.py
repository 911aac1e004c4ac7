# ----------------------------------------------------------------------
# gates.py  Row layout of the static CMOS logic cells
# ----------------------------------------------------------------------

import itertools
from dataclasses import dataclass

from eisdrive.layout.rules import ACT_ENC_CONT, CONT, CONT_GATE, M1_END, NWELL_NTAP, NWELL_PDIFF, PFET_TAP

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

COLUMN = 400        # contact, gate and wire columns: M1 of 200 with M1.b
TRACK = 500         # Metal2 tracks: M1 and poly pads of one column stay 200 apart
WIRE = 210          # vertical Metal1 and track Metal2, 5 nm past the via on each side
HALF = WIRE // 2
TAP = CONT + 2 * ACT_ENC_CONT
DIFF_HALF = CONT // 2 + ACT_ENC_CONT
ROW_CLEAR = 350     # diffusion edge to the nearest track
ENDCAP = 180        # Gat.c
POLY_PAD = CONT + 2 * 70
M1_PAD = 450        # M1.d area at the wire width
M2_LEAST = 720      # M2.d area at the wire width
M2_SPACE = 210      # M2.b
STRIP_WIDEST = 300
# A gate's contacts stand this far from its edges (Cnt.f from the contact's half).
GATE_CLEAR = CONT // 2 + CONT_GATE
# Magic draws a via of V1.a with M2.c on both sides and wants both metals past it (V1.c, M2.c).
CUT = 200


class GateLayoutError(ValueError):
    """A logic cell that the row layout cannot draw."""


@dataclass
class Slot:
    """One column of the cell: a PMOS over an NMOS, either of which may be missing."""

    pmos: object
    nmos: object
    span: int = 2

    def devices(self):
        return [device for device in (self.pmos, self.nmos) if device is not None]


def span_of(length):
    """Columns from contact to contact for a gate length, an even count so that the gate sits on a column."""
    columns = -(-(length + 2 * GATE_CLEAR) // COLUMN)
    return max(2, columns + columns % 2)


def ends(device, flipped):
    return (device.drain, device.source) if flipped else (device.source, device.drain)


def centred(x, width):
    """Edges of a shape of this width about x, both on the 5 nm grid, the odd 5 nm to the right."""
    low = x - 5 * (width // 10)
    return low, low + width


def strip(x, width, bottom, top):
    low, high = centred(x, width)
    return low, bottom, high, top


# ---------------------------------------------------------------- placement

def slots_of(cell, mixed=True):
    """PMOS and NMOS of each drawn gate paired on a common gate net, and the rest in order when mixed."""
    groups = cell.groups or [("cell", list(cell.devices))]
    listed = [device for _, devices in groups for device in devices]
    if sorted(device.name for device in listed) != sorted(device.name for device in cell.devices):
        raise GateLayoutError(f"{cell.name}: its groups do not hold every device exactly once")
    slots = []
    for _, devices in groups:
        upper = [device for device in devices if device.model == PMOS]
        lower = [device for device in devices if device.model == NMOS]
        other = [device.name for device in devices if device.model not in (PMOS, NMOS)]
        if other:
            raise GateLayoutError(f"{cell.name}: {', '.join(other)} are not MOS devices of the logic rows")
        pairs = []
        for device in upper:
            match = next((candidate for candidate in lower if candidate.gate == device.gate), None)
            if match is not None:
                lower.remove(match)
            pairs.append([device, match])
        for pair in pairs:
            if mixed and pair[1] is None and lower:
                pair[1] = lower.pop(0)
        pairs += [[None, device] for device in lower]
        for device_p, device_n in pairs:
            length = max(device.l for device in (device_p, device_n) if device is not None)
            slots.append(Slot(device_p, device_n, span_of(length)))
    return slots


def orient(slots):
    """Flips of every slot that join the most neighbouring contacts, by dynamic programming.

    Two slots share their contact column where every row present in both
    has the same net there and the same width.
    """
    states = list(itertools.product((False, True), repeat=2))

    def right(slot, state):
        return [ends(device, flip)[1] if device is not None else None
                for device, flip in zip((slot.pmos, slot.nmos), state)]

    def left(slot, state):
        return [ends(device, flip)[0] if device is not None else None
                for device, flip in zip((slot.pmos, slot.nmos), state)]

    def joins(before, before_state, after, after_state):
        for row, (net_before, net_after) in enumerate(zip(right(before, before_state), left(after, after_state))):
            if net_before is None or net_after is None:
                continue
            device_before = (before.pmos, before.nmos)[row]
            device_after = (after.pmos, after.nmos)[row]
            if net_before != net_after or device_before.w != device_after.w:
                return False
        return True

    best = [{state: (0, [state]) for state in states}]
    for index in range(1, len(slots)):
        layer = {}
        for state in states:
            options = []
            for previous, (breaks, path) in best[-1].items():
                joined = joins(slots[index - 1], previous, slots[index], state)
                options.append((breaks + (0 if joined else 1), path + [state]))
            layer[state] = min(options, key=lambda option: option[0])
        best.append(layer)
    breaks, path = min(best[-1].values(), key=lambda option: option[0])
    joined = [joins(slots[index - 1], path[index - 1], slots[index], path[index]) for index in range(1, len(slots))]
    return path, joined


# ---------------------------------------------------------------- routing

def assign_tracks(spans, above):
    """Left-edge track assignment, from the top track down, that keeps every net of `above` over its partners.

    spans maps a net to its Metal2 extent (x1, x2); above maps a net to the
    nets that must lie below it. Returns {net: track}, track 0 lowest.
    """
    below_of = {net: set() for net in spans}
    for upper, lowers in above.items():
        for lower in lowers:
            if upper in spans and lower in spans:
                below_of[lower].add(upper)
    left = set(spans)
    levels = []
    while left:
        ready = sorted((net for net in left if not (below_of[net] & left)), key=lambda net: (spans[net][0], net))
        if not ready:
            raise GateLayoutError(f"the nets {', '.join(sorted(left))} must each lie above another of them")
        level, edge = [], None
        for net in ready:
            if edge is None or spans[net][0] >= edge + M2_SPACE:
                level.append(net)
                edge = spans[net][1]
        levels.append(level)
        left -= set(level)
    count = len(levels)
    return {net: count - 1 - index for index, level in enumerate(levels) for net in level}


# ---------------------------------------------------------------- drawing

def draw(cell):
    """The smaller of the layouts with mixed and with gate-matched pairs, where both can be drawn."""
    shapes, labels = list(cell.shapes), list(cell.labels)
    drawn, failure = [], None
    for mixed in (True, False):
        cell.shapes, cell.labels = list(shapes), list(labels)
        try:
            row_layout(cell, mixed)
        except GateLayoutError as error:
            failure = failure or error
            continue
        bounds = cell.bounds
        drawn.append(((bounds[2] - bounds[0]) * (bounds[3] - bounds[1]), mixed))
    if not drawn:
        raise failure
    cell.shapes, cell.labels = list(shapes), list(labels)
    return row_layout(cell, min(drawn)[1])


def row_layout(cell, mixed):
    """Draws a logic cell as one PMOS row over one NMOS row with a Metal2 channel between them.

    Each gate or contact that leaves its row reaches its net's track on a
    Metal1 or poly wire of its own column; supply contacts go to the rails
    over the tap rows. Returns the cell with its shapes, ports and size.
    """
    supply = {device.bulk for device in cell.devices if device.model == PMOS}
    ground = {device.bulk for device in cell.devices if device.model == NMOS}
    if len(supply) != 1 or len(ground) != 1:
        raise GateLayoutError(f"{cell.name}: the logic rows need one PMOS bulk and one NMOS bulk net, "
                              f"not {sorted(supply)} and {sorted(ground)}")
    supply, ground = supply.pop(), ground.pop()
    slots = slots_of(cell, mixed)
    states, joined = orient(slots)

    # columns of each slot
    starts, column = [], 0
    for index, slot in enumerate(slots):
        if index and not joined[index - 1]:
            column += 2
        starts.append(column)
        column += slot.span
    columns = column + 1

    # what each row puts at each column: (net, kind, device)
    rows = {PMOS: {}, NMOS: {}}
    for slot, state, start in zip(slots, states, starts):
        for device, flip in zip((slot.pmos, slot.nmos), state):
            if device is None:
                continue
            first, last = ends(device, flip)
            places = rows[device.model]
            for at, net in ((start, first), (start + slot.span, last)):
                if places.get(at, (net,))[0] != net:
                    raise GateLayoutError(f"{cell.name}: two nets meet at column {at}")
                places[at] = (net, "contact", device)
            places[start + slot.span // 2] = (device.gate, "gate", device)

    # pins in the channel
    rails = {PMOS: supply, NMOS: ground}
    pins = {}
    for model, places in rows.items():
        for at, (net, kind, device) in places.items():
            if net in (supply, ground):
                if kind == "gate" or net != rails[model]:
                    raise GateLayoutError(f"{cell.name}: {device.name} puts {net} on its {kind}, which the "
                                          f"logic rows only take at the {'PMOS' if model == PMOS else 'NMOS'} "
                                          "contacts of their own rail")
                continue
            pins.setdefault(net, []).append((at, model, kind))
    ports = set(cell.ports) - {supply, ground}
    tracked = {}
    for net, found in pins.items():
        through = len(found) == 2 and found[0][0] == found[1][0] and found[0][2] == found[1][2]
        if len(found) > 1 and not through or net in ports:
            tracked[net] = found
        elif len(found) == 1 and found[0][2] == "gate":
            raise GateLayoutError(f"{cell.name}: the gate net {net} has no other connection")
    missing = ports - set(pins)
    if missing:
        raise GateLayoutError(f"{cell.name}: the ports {', '.join(sorted(missing))} reach no device")

    right_edge = (columns - 1) * COLUMN + DIFF_HALF + 2 * HALF
    spans = {}
    for net, found in tracked.items():
        low = min(at for at, _, _ in found) * COLUMN - HALF - 45
        high = max(at for at, _, _ in found) * COLUMN + HALF + 45
        if high - low < M2_LEAST:
            grow = (M2_LEAST - (high - low) + 1) // 2
            low, high = low - grow, high + grow
        spans[net] = (low, high)
    above = {}
    for at in range(columns):
        upper, lower = rows[PMOS].get(at), rows[NMOS].get(at)
        if upper and lower and upper[0] != lower[0] and upper[0] in tracked and lower[0] in tracked:
            above.setdefault(upper[0], set()).add(lower[0])
    try:
        tracks = assign_tracks(spans, above)
    except GateLayoutError as error:
        raise GateLayoutError(f"{cell.name}: {error}") from None
    count = max(tracks.values(), default=-1) + 1

    # heights from the bottom
    width_n = max((device.w for device in cell.devices if device.model == NMOS), default=0)
    width_p = max((device.w for device in cell.devices if device.model == PMOS), default=0)
    ptap = (0, TAP)
    n_bottom = TAP + PFET_TAP
    n_top = n_bottom + width_n
    track_y = [n_top + ROW_CLEAR + index * TRACK for index in range(count)]
    p_bottom = (track_y[-1] if track_y else n_top + ROW_CLEAR - TRACK) + ROW_CLEAR
    if p_bottom - n_top < 2 * NWELL_PDIFF + 100:
        p_bottom = n_top + 2 * NWELL_PDIFF + 100
    p_top = p_bottom + width_p
    ntap = (p_top + PFET_TAP, p_top + PFET_TAP + TAP)
    left_edge = -DIFF_HALF - 2 * HALF
    low_x = min([left_edge] + [span[0] for span in spans.values()])
    high_x = max([right_edge] + [span[1] for span in spans.values()])

    def x_of(at):
        return at * COLUMN

    def diffusion(device):
        if device.model == PMOS:
            return p_top - device.w, p_top
        return n_bottom, n_bottom + device.w

    # rails and wells
    cell.rect("psd", low_x, ptap[0], high_x, ptap[1])
    cell.rect("psc", low_x + ACT_ENC_CONT, ptap[0] + ACT_ENC_CONT, high_x - ACT_ENC_CONT, ptap[1] - ACT_ENC_CONT)
    cell.rect("m1", low_x, ptap[0], high_x, ptap[1])
    cell.rect("nsd", low_x, ntap[0], high_x, ntap[1])
    cell.rect("nsc", low_x + ACT_ENC_CONT, ntap[0] + ACT_ENC_CONT, high_x - ACT_ENC_CONT, ntap[1] - ACT_ENC_CONT)
    cell.rect("m1", low_x, ntap[0], high_x, ntap[1])
    cell.rect("nwell", low_x - NWELL_NTAP, p_bottom - NWELL_PDIFF, high_x + NWELL_NTAP, ntap[1] + NWELL_NTAP)

    # diffusion, gates and contacts
    for slot, start in zip(slots, starts):
        for device in slot.devices():
            bottom, top = diffusion(device)
            kind = "pdiff" if device.model == PMOS else "ndiff"
            cell.rect(kind, x_of(start) - DIFF_HALF, bottom, x_of(start + slot.span) + DIFF_HALF, top)
    for model, places in rows.items():
        for at, (net, kind, device) in sorted(places.items()):
            bottom, top = diffusion(device)
            x = x_of(at)
            if kind == "gate":
                low, high = centred(x, device.l)
                cell.rect("poly", low, bottom - ENDCAP, high, top + ENDCAP)
                cell.rect("pfet" if model == PMOS else "nfet", low, bottom, high, top)
                continue
            contact = "pdc" if model == PMOS else "ndc"
            cell.rect(contact, x - CONT // 2, bottom + ACT_ENC_CONT, x + CONT // 2, top - ACT_ENC_CONT)

    # wires of each column
    def strip_width(device):
        return min(max(device.l, 130), STRIP_WIDEST)

    def pad(x, y, rises):
        """Poly contact with a via up to the track; its Metal1 grows toward the gate's own row."""
        cell.rect("poly", x - POLY_PAD // 2, y - POLY_PAD // 2, x + POLY_PAD // 2, y + POLY_PAD // 2)
        cell.rect("pc", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
        if rises:
            cell.rect("m1", x - HALF, y - HALF - M1_END, x + HALF, y - HALF - M1_END + M1_PAD)
        else:
            cell.rect("m1", x - HALF, y + HALF + M1_END - M1_PAD, x + HALF, y + HALF + M1_END)
        via(x, y)

    def via(x, y):
        cell.rect("via1", x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)

    def contact_pad(x, bottom, top, toward_top):
        low, high = bottom + ACT_ENC_CONT - M1_END, top - ACT_ENC_CONT + M1_END
        if high - low < M1_PAD:
            low, high = (high - M1_PAD, high) if not toward_top else (low, low + M1_PAD)
        cell.rect("m1", x - HALF, low, x + HALF, high)

    for at in range(columns):
        x = x_of(at)
        upper, lower = rows[PMOS].get(at), rows[NMOS].get(at)
        for entry, model in ((upper, PMOS), (lower, NMOS)):
            if entry is None:
                continue
            net, kind, device = entry
            bottom, top = diffusion(device)
            if kind == "gate":
                continue
            if net == rails[model]:
                if model == PMOS:
                    cell.rect("m1", x - HALF, bottom + ACT_ENC_CONT - M1_END, x + HALF, ntap[1])
                else:
                    cell.rect("m1", x - HALF, ptap[0], x + HALF, top - ACT_ENC_CONT + M1_END)
            elif net not in tracked and not (upper and lower and upper[0] == lower[0] and upper[1] == lower[1]):
                contact_pad(x, bottom, top, model == NMOS)

        through = upper and lower and upper[0] == lower[0] and upper[1] == lower[1]
        if through and upper[0] not in (supply, ground):
            net = upper[0]
            if upper[1] == "gate" and lower[1] == "gate":
                width = min(strip_width(upper[2]), strip_width(lower[2]))
                cell.rect("poly", *strip(x, width, diffusion(lower[2])[1], diffusion(upper[2])[0]))
                if net in tracked:
                    pad(x, track_y[tracks[net]], True)
                continue
            if upper[1] == "contact" and lower[1] == "contact":
                cell.rect("m1", x - HALF, diffusion(lower[2])[0] + ACT_ENC_CONT - M1_END, x + HALF,
                          diffusion(upper[2])[1] - ACT_ENC_CONT + M1_END)
                if net in tracked:
                    via(x, track_y[tracks[net]])
                continue
        for entry, model in ((upper, PMOS), (lower, NMOS)):
            if entry is None or entry[0] not in tracked:
                continue
            net, kind, device = entry
            y = track_y[tracks[net]]
            bottom, top = diffusion(device)
            if kind == "gate":
                width = strip_width(device)
                cell.rect("poly", *(strip(x, width, y, bottom) if model == PMOS else strip(x, width, top, y)))
                pad(x, y, model == PMOS)
            else:
                if model == PMOS:
                    cell.rect("m1", x - HALF, y - HALF - M1_END, x + HALF, top - ACT_ENC_CONT + M1_END)
                else:
                    cell.rect("m1", x - HALF, bottom + ACT_ENC_CONT - M1_END, x + HALF, y + HALF + M1_END)
                via(x, y)

    # tracks and ports
    for net, (low, high) in sorted(spans.items()):
        y = track_y[tracks[net]]
        cell.rect("m2", low, y - HALF, high, y + HALF)
    for name in cell.ports:
        if name == supply:
            cell.port(name, "m1", low_x, ntap[0], high_x, ntap[1])
        elif name == ground:
            cell.port(name, "m1", low_x, ptap[0], high_x, ptap[1])
        else:
            low, high = spans[name]
            y = track_y[tracks[name]]
            cell.port(name, "m2", low, y - HALF, high, y + HALF)
    cell.bounds = (low_x - NWELL_NTAP, ptap[0], high_x + NWELL_NTAP, ntap[1] + NWELL_NTAP)
    cell.tracks = count
    return cell

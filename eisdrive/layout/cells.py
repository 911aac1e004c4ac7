# ----------------------------------------------------------------------
# cells.py  Output array unit and branch switch cells
# ----------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from eisdrive import record
from eisdrive.layout import writer
from eisdrive.layout.rules import (ACT_AREA, ACT_ENC_CONT, CONT, CONT_GATE, L_MAX_UM, L_MIN_UM, LINE, M1_AREA,
                                   M1_END, M1_SPACE, M2_SPACE, M2_WIDTH, NWELL_NTAP, NWELL_PDIFF, PAD,
                                   PFET_TAP, POLY_ACT, POLY_ENC_CONT, POLY_ENDCAP, POLY_SPACE, STRIP_MIN_UM,
                                   VIA1, VIA1_END, W_MAX_UM)


def snap(value):
    return 5 * -(-int(round(value)) // 5)


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int
    l: int
    fingers: int = 1

    def pins(self):
        """Symbol pin offsets and nets: the NMOS symbol has its drain on top."""
        drain = 30 if self.model == "sg13_lv_pmos" else -30
        return [("d", 20, drain, self.drain), ("g", -20, 0, self.gate), ("s", 20, -drain, self.source),
                ("b", 20, 0, self.bulk)]


@dataclass
class Capacitor:
    name: str
    plus: str
    minus: str
    w: int
    l: int
    model: str = "cap_cmim"


@dataclass
class Instance:
    name: str
    cell: "Cell"
    nets: dict


@dataclass
class Cell:
    name: str
    title: str
    ports: list
    devices: list
    instances: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pitch: tuple = None
    note: str = ""
    groups: list = field(default_factory=list)

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, x1, y1, x2, y2))

    def port(self, name, layer, x1, y1, x2, y2):
        self.labels.append((name, layer, x1, y1, x2, y2))

    def port_shape(self, name):
        return next(label[2:] for label in self.labels if label[0] == name)

    def gate_area_um2(self):
        own = sum(device.w * device.l for device in self.devices) / 1e6
        return own + sum(instance.cell.gate_area_um2() for instance in self.instances)

    def device_count(self):
        own = len(self.devices) + len(self.capacitors)
        return own + sum(instance.cell.device_count() for instance in self.instances)

    def cells(self):
        """This cell and every cell below it, each once, lowest first."""
        found = {}
        for instance in self.instances:
            for cell in instance.cell.cells():
                found.setdefault(cell.name, cell)
        found.setdefault(self.name, self)
        return list(found.values())


# ---------------------------------------------------------------- record

@dataclass
class Sizes:
    source: str
    mirror_w: int
    mirror_l: int
    cascode_w: int
    cascode_l: int
    switch_w: int
    switch_l: int


def read_sizes(path):
    data = record.load(path)
    record.check_keys(path, data, {"kit", "unit", "switch"})
    record.kit_name(path, data)

    unit = record.section(path, data, "unit")
    record.check_keys(path, unit, {"device", "mirror_w", "mirror_l", "cascode_w", "cascode_l"}, "unit.")
    record.device_name(path, unit, "device", "unit.", ("sg13_lv_pmos",))
    width = dict(low=STRIP_MIN_UM, high=W_MAX_UM)
    length = dict(low=L_MIN_UM, high=L_MAX_UM)
    mirror_w = record.length_um(path, unit, "mirror_w", "unit.", **width)
    mirror_l = record.length_um(path, unit, "mirror_l", "unit.", **length)
    cascode_w = record.length_um(path, unit, "cascode_w", "unit.", **width)
    cascode_l = record.length_um(path, unit, "cascode_l", "unit.", **length)
    if cascode_w != mirror_w:
        raise record.RecordError(
            path, "unit.cascode_w",
            f"{cascode_w / 1000} um differs from unit.mirror_w {mirror_w / 1000} um; "
            "the unit is one diffusion strip, so both widths must be equal")

    switch = record.section(path, data, "switch")
    record.check_keys(path, switch, {"device", "w", "l"}, "switch.")
    record.device_name(path, switch, "device", "switch.", ("sg13_lv_pmos",))
    switch_w = record.length_um(path, switch, "w", "switch.", **width)
    switch_l = record.length_um(path, switch, "l", "switch.", **length)

    return Sizes(str(path), mirror_w, mirror_l, cascode_w, cascode_l, switch_w, switch_l)


# ---------------------------------------------------------------- unit cell

def unit_cell(sizes, middle=False):
    """Mirror over cascode in one vertical strip, drain row at the bottom.

    Neighbours above and below are mirrored copies, so the source row is
    shared with the unit above and the drain row with the unit below.
    With middle set, the unit gets a contact row on the node between the
    two gates (port M), and the mirror and source row move up by the least
    that the contact and its Metal1 need.
    """
    width, lc, lm = sizes.mirror_w, sizes.cascode_l, sizes.mirror_l
    ports = ["S", "G", "GC", "D", "VDD"] + (["M"] if middle else [])
    name = "stepsine_reference_unit" if middle else "stepsine_unit"
    cell = Cell(
        name, "Output array unit, mirror over cascode",
        ports,
        [Device("M1", "sg13_lv_pmos", "M" if middle else "mid", "G", "S", "VDD", width, lm),
         Device("M2", "sg13_lv_pmos", "D", "GC", "M" if middle else "mid", "VDD", width, lc)],
        note="One unit of the output array: the mirror M1 over its cascode M2. "
             "S comes from the branch switch and D goes to the output.")

    # n-well tap beside the drain row
    tap_height = CONT + 2 * ACT_ENC_CONT
    tap_width = max(tap_height, snap(ACT_AREA / tap_height))
    tap_x = width + PFET_TAP
    pitch_x = tap_x + tap_width + PFET_TAP
    # Poly contacts stand over the tap column, above its reach in y.
    contact_x = tap_x + 40

    # rows from the bottom
    drain_y = ACT_ENC_CONT
    pad_c, pad_m = max(lc, PAD), max(lm, PAD)
    line_clear = drain_y + CONT + M1_END + M1_SPACE + LINE // 2
    cascode_y = max(drain_y + CONT + CONT_GATE,
                    tap_height + POLY_ACT + snap((pad_c - lc) / 2),
                    snap(line_clear - lc / 2))
    cascode_mid = cascode_y + lc / 2
    mirror_mid = max(cascode_y + lc + POLY_SPACE + lm / 2,
                     cascode_mid + pad_c / 2 + POLY_SPACE + pad_m / 2,
                     cascode_mid + LINE + M1_SPACE)
    if middle:
        cascode_line_top = snap(cascode_mid - CONT / 2) + CONT + M1_END
        middle_y = max(cascode_y + lc + CONT_GATE, cascode_line_top + M1_SPACE + M1_END)
        mirror_mid = max(mirror_mid, middle_y + CONT + CONT_GATE + lm / 2,
                         middle_y + CONT + M1_END + M1_SPACE + LINE / 2)
    mirror_y = snap(mirror_mid - lm / 2)
    mirror_mid = mirror_y + lm / 2
    source_y = max(mirror_y + lm + CONT_GATE,
                   snap(mirror_mid + LINE / 2 + M1_SPACE + M1_END))
    top = source_y + CONT + ACT_ENC_CONT
    cell.pitch = (pitch_x, (source_y + CONT // 2) - (drain_y + CONT // 2))

    cell.rect("pdiff", 0, 0, width, top)
    cell.rect("pdc", ACT_ENC_CONT, drain_y, width - ACT_ENC_CONT, drain_y + CONT)
    cell.rect("pdc", ACT_ENC_CONT, source_y, width - ACT_ENC_CONT, source_y + CONT)
    if middle:
        cell.rect("pdc", ACT_ENC_CONT, middle_y, width - ACT_ENC_CONT, middle_y + CONT)

    # gates with their poly contacts right of the strip
    lines = []
    for gate_y, length in ((cascode_y, lc), (mirror_y, lm)):
        contact_y = snap(gate_y + length / 2 - CONT / 2)
        cell.rect("poly", -POLY_ENDCAP, gate_y, contact_x + CONT + POLY_ENC_CONT, gate_y + length)
        cell.rect("poly", contact_x - POLY_ENC_CONT, contact_y - POLY_ENC_CONT,
                  contact_x + CONT + POLY_ENC_CONT, contact_y + CONT + POLY_ENC_CONT)
        cell.rect("pfet", 0, gate_y, width, gate_y + length)
        cell.rect("pc", contact_x, contact_y, contact_x + CONT, contact_y + CONT)
        lines.append((contact_y - M1_END, contact_y + CONT + M1_END))

    cell.rect("nsd", tap_x, 0, tap_x + tap_width, tap_height)
    cell.rect("nsc", tap_x + ACT_ENC_CONT, drain_y, tap_x + tap_width - ACT_ENC_CONT, drain_y + CONT)
    cell.rect("nwell", -NWELL_PDIFF, -NWELL_PDIFF, tap_x + tap_width + NWELL_NTAP, top + NWELL_PDIFF)

    # metal 1 pads and gate lines running the full pitch
    pad_left = min(20, width - 20 - snap(M1_AREA / LINE))
    drain_pad = (pad_left, drain_y - M1_END, width - 20, drain_y + CONT + M1_END)
    source_pad = (pad_left, source_y - M1_END, width - 20, source_y + CONT + M1_END)
    tap_pad = (tap_x + 20, drain_y - M1_END, tap_x + tap_width - 20, drain_y + CONT + M1_END)
    cascode_line = (0, lines[0][0], pitch_x, lines[0][1])
    mirror_line = (0, lines[1][0], pitch_x, lines[1][1])
    for shape in (drain_pad, source_pad, tap_pad, cascode_line, mirror_line):
        cell.rect("m1", *shape)

    cell.port("S", "m1", *source_pad)
    cell.port("G", "m1", *mirror_line)
    cell.port("GC", "m1", *cascode_line)
    cell.port("D", "m1", *drain_pad)
    cell.port("VDD", "m1", *tap_pad)
    if middle:
        middle_pad = (pad_left, middle_y - M1_END, width - 20, middle_y + CONT + M1_END)
        cell.rect("m1", *middle_pad)
        cell.port("M", "m1", *middle_pad)
    return cell


# ---------------------------------------------------------------- switch cell

def switch_cell(sizes, name="stepsine_switch"):
    """Two source switches with their dummy between them in one strip.

    The strip reads VDD, C, S, NC, S, C, VDD from left to right, so the
    dummy sees the branch source node on both sides.
    """
    width, length = sizes.switch_w, sizes.switch_l
    cell = Cell(
        name, "Branch source switch with charge dummy",
        ["VDD", "S", "C", "NC"],
        [Device("M1", "sg13_lv_pmos", "S", "C", "VDD", "VDD", width, length),
         Device("M2", "sg13_lv_pmos", "S", "C", "VDD", "VDD", width, length),
         Device("M3", "sg13_lv_pmos", "S", "NC", "S", "VDD", width, length)],
        note="Source switch of one branch, two devices in parallel, and its charge dummy M3 "
             "with drain and source on the branch source S.")

    finger = CONT + 2 * CONT_GATE + length
    contacts = [ACT_ENC_CONT + index * finger for index in range(4)]
    gates = [ACT_ENC_CONT + CONT + CONT_GATE + index * finger for index in range(3)]
    right = contacts[3] + CONT + ACT_ENC_CONT
    middle = snap(gates[1] + length / 2 - CONT / 2)

    cell.rect("pdiff", 0, 0, right, width)
    for x in contacts:
        cell.rect("pdc", x, ACT_ENC_CONT, x + CONT, width - ACT_ENC_CONT)
    for x in gates:
        cell.rect("pfet", x, 0, x + length, width)

    # switch gates joined above the strip
    bar_y = width + POLY_ENDCAP + POLY_SPACE
    bar_top = bar_y + PAD
    for x in (gates[0], gates[2]):
        cell.rect("poly", x, -POLY_ENDCAP, x + length, bar_top)
    cell.rect("poly", gates[0], bar_y, gates[2] + length, bar_top)
    cell.rect("pc", middle, bar_y + POLY_ENC_CONT, middle + CONT, bar_y + POLY_ENC_CONT + CONT)

    # dummy gate led below the strip
    pad_top = -(POLY_ENDCAP + M1_END)
    pad_bottom = pad_top - PAD
    cell.rect("poly", gates[1], pad_bottom, gates[1] + length, width + POLY_ENDCAP)
    cell.rect("poly", middle - POLY_ENC_CONT, pad_bottom, middle + CONT + POLY_ENC_CONT, pad_top)
    cell.rect("pc", middle, pad_bottom + POLY_ENC_CONT, middle + CONT, pad_top - POLY_ENC_CONT)

    # n-well tap below, under the supply rail
    rail_top = pad_bottom + POLY_ENC_CONT - M1_END - M1_SPACE - 50
    rail = (20, rail_top - LINE, right - 20, rail_top)
    tap_top = rail_top + 40
    tap = (20, tap_top - (CONT + 2 * ACT_ENC_CONT) - 40, right - 20, tap_top)
    cell.rect("nsd", *tap)
    cell.rect("nsc", tap[0] + ACT_ENC_CONT, rail[1] + M1_END, tap[2] - ACT_ENC_CONT, rail[3] - M1_END)
    cell.rect("nwell", -NWELL_PDIFF, tap[1] - NWELL_NTAP, right + NWELL_PDIFF, width + NWELL_PDIFF)

    # metal 1
    pad_half = max(LINE, snap(M1_AREA / LINE)) // 2 + 70
    gate_pad = (middle + CONT // 2 - pad_half, bar_y + POLY_ENC_CONT - M1_END,
                middle + CONT // 2 + pad_half, bar_y + POLY_ENC_CONT + CONT + M1_END)
    dummy_pad = (middle + CONT // 2 - pad_half, pad_bottom + POLY_ENC_CONT - M1_END,
                 middle + CONT // 2 + pad_half, pad_top - POLY_ENC_CONT + M1_END)
    source = (contacts[1], 20, contacts[2] + CONT, width - 20)
    for shape in (gate_pad, dummy_pad, source, rail,
                  (20, rail[1], contacts[0] + CONT + M1_END, width - 20),
                  (contacts[3] - M1_END, rail[1], right - 20, width - 20)):
        cell.rect("m1", *shape)

    cell.port("VDD", "m1", *rail)
    cell.port("S", "m1", *source)
    cell.port("C", "m1", *gate_pad)
    cell.port("NC", "m1", *dummy_pad)
    return cell


# ---------------------------------------------------------------- unit tile

def placed(shape, dx, dy, mirror_about=None):
    """A rectangle moved by (dx, dy), first mirrored about y = mirror_about."""
    x1, y1, x2, y2 = shape
    if mirror_about is not None:
        y1, y2 = 2 * mirror_about - y2, 2 * mirror_about - y1
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def centre(shape):
    return ((shape[0] + shape[2]) // 2, (shape[1] + shape[3]) // 2)


def tile_cell(unit, columns=2, pairs=2):
    """Units of one branch in source-sharing pairs, arrayed at the unit pitch.

    Each column stacks the pairs with mirrored units, so pairs share their
    drain rows. The source rows and gate lines are joined on Metal1 with a
    spine at each side, and the drains and n-well taps on Metal2 straps.
    """
    pitch_x, pitch_y = unit.pitch
    source_pad, drain_pad = unit.port_shape("S"), unit.port_shape("D")
    tap_pad = unit.port_shape("VDD")
    mirror_line, cascode_line = unit.port_shape("G"), unit.port_shape("GC")
    source_mid = centre(source_pad)[1]
    ports = ["S", "G", "GC", "D", "VDD"]
    cell = Cell("stepsine_tile", "Array tile of source-sharing unit pairs", ports, [],
                note=f"{columns * pairs * 2} units of one branch in {columns} columns, "
                     "every terminal on the port of its name.")

    # units, rows mirrored about every shared row
    places = []
    for column in range(columns):
        for row in range(2 * pairs):
            dx, dy = column * pitch_x, (row // 2) * 2 * pitch_y
            places.append((dx, dy, source_mid if row % 2 else None))
    for index, (dx, dy, mirror) in enumerate(places):
        cell.instances.append(Instance(f"x{index + 1}", unit, {port: port for port in ports}))
        for layer, *shape in unit.shapes:
            cell.rect(layer, *placed(shape, dx, dy, mirror))

    def rows(shape):
        return sorted({placed(shape, 0, dy, mirror)[1:4:2] for _, dy, mirror in places})

    via_half = VIA1 // 2
    strap_half = M2_WIDTH // 2

    def via(x, y):
        cell.rect("via1", x - via_half, y - via_half, x + via_half, y + via_half)

    def strap(x, rows_y):
        reach = via_half + VIA1_END
        shape = (x - strap_half, rows_y[0] - reach, x + strap_half, rows_y[-1] + reach)
        cell.rect("m2", *shape)
        for y in rows_y:
            via(x, y)
        return shape

    # source rows across the tile to a spine on the left
    metal = [shape for layer, *shape in unit.shapes if layer == "m1"]
    spine_right = min(shape[0] for shape in metal) - M1_SPACE
    source_rows = rows(source_pad)
    spine = (spine_right - LINE, source_rows[0][0], spine_right, source_rows[-1][1])
    cell.rect("m1", *spine)
    for y1, y2 in source_rows:
        cell.rect("m1", spine[0], y1, (columns - 1) * pitch_x + source_pad[2], y2)

    # mirror gate lines out to a spine on the right
    gate_rows = rows(mirror_line)
    right = (columns - 1) * pitch_x + max(shape[2] for shape in metal)
    gate_spine = (right + M1_SPACE, gate_rows[0][0], right + M1_SPACE + LINE, gate_rows[-1][1])
    cell.rect("m1", *gate_spine)
    for y1, y2 in gate_rows:
        cell.rect("m1", right, y1, gate_spine[2], y2)

    # cascode gate lines on a strap over the first tap column
    cascode_strap = strap(centre(tap_pad)[0], [(y1 + y2) // 2 for y1, y2 in rows(cascode_line)])

    # n-well taps of the last column on a strap over its tap column
    tap_rows = [(y1 + y2) // 2 for y1, y2 in rows(tap_pad)]
    tap_strap = strap((columns - 1) * pitch_x + centre(tap_pad)[0], tap_rows)

    # drains on a strap over each strip, bridged at the top
    drain_rows = [(y1 + y2) // 2 for y1, y2 in rows(drain_pad)]
    drain_x = [column * pitch_x + centre(drain_pad)[0] for column in range(columns)]
    bridge_y = max(drain_rows[-1] - via_half, cascode_strap[3] + M2_SPACE)
    drain_straps = [strap(x, drain_rows) for x in drain_x]
    bridge = (drain_x[0] - strap_half, bridge_y, drain_x[-1] + strap_half, bridge_y + M2_WIDTH)
    cell.rect("m2", *bridge)
    for shape in drain_straps:
        cell.rect("m2", shape[0], shape[3], shape[2], bridge[3])

    cell.port("S", "m1", *spine)
    cell.port("G", "m1", *gate_spine)
    cell.port("GC", "m2", *cascode_strap)
    cell.port("D", "m2", *bridge)
    cell.port("VDD", "m2", *tap_strap)
    return cell


def build(record_path):
    sizes = read_sizes(record_path)
    source = Path(record_path).as_posix()
    unit = unit_cell(sizes)
    cells = [unit, switch_cell(sizes), tile_cell(unit)]
    files = {}
    for cell in cells:
        files.update(writer.render(cell, source))
    return cells, files

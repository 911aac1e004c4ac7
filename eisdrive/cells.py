# ----------------------------------------------------------------------
# cells.py  Output array unit and branch switch cells
# ----------------------------------------------------------------------

import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from eisdrive import record

# ---------------------------------------------------------------- rules
# Drawing rules of the kit in nm, with the rule names of its manual.

CONT = 160          # Cnt.a
ACT_ENC_CONT = 70   # Cnt.c
CONT_GATE = 110     # Cnt.f
POLY_SPACE = 180    # Gat.b
POLY_ENDCAP = 180   # Gat.c
POLY_ACT = 70       # Gat.d
POLY_ENC_CONT = 70  # Cnt.d
M1_END = 50         # M1.c1
M1_SPACE = 180      # M1.b
PFET_TAP = 330      # pSD.i with pSD.d1
NWELL_PDIFF = 310   # NW.c
NWELL_NTAP = 240    # NW.e
ACT_AREA = 122000   # Act.d, nm2
M1_AREA = 90000     # M1.d, nm2

PAD = CONT + 2 * POLY_ENC_CONT
LINE = CONT + 2 * M1_END
STRIP_MIN_UM = (CONT + 2 * ACT_ENC_CONT) / 1000
L_MIN_UM = 0.13
W_MAX_UM = 20.0
L_MAX_UM = 10.0

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("eisdrive", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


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


@dataclass
class Cell:
    name: str
    title: str
    ports: list
    devices: list
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pitch: tuple = None

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, x1, y1, x2, y2))

    def port(self, name, layer, x1, y1, x2, y2):
        self.labels.append((name, layer, x1, y1, x2, y2))

    def gate_area_um2(self):
        return sum(device.w * device.l for device in self.devices) / 1e6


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

def unit_cell(sizes):
    """Mirror over cascode in one vertical strip, drain row at the bottom.

    Neighbours above and below are mirrored copies, so the source row is
    shared with the unit above and the drain row with the unit below.
    """
    width, lc, lm = sizes.mirror_w, sizes.cascode_l, sizes.mirror_l
    cell = Cell(
        "stepsine_unit", "Output array unit, mirror over cascode",
        ["S", "G", "GC", "D", "VDD"],
        [Device("M1", "sg13_lv_pmos", "mid", "G", "S", "VDD", width, lm),
         Device("M2", "sg13_lv_pmos", "D", "GC", "mid", "VDD", width, lc)])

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
    mirror_y = snap(mirror_mid - lm / 2)
    mirror_mid = mirror_y + lm / 2
    source_y = max(mirror_y + lm + CONT_GATE,
                   snap(mirror_mid + LINE / 2 + M1_SPACE + M1_END))
    top = source_y + CONT + ACT_ENC_CONT
    cell.pitch = (pitch_x, (source_y + CONT // 2) - (drain_y + CONT // 2))

    cell.rect("pdiff", 0, 0, width, top)
    cell.rect("pdc", ACT_ENC_CONT, drain_y, width - ACT_ENC_CONT, drain_y + CONT)
    cell.rect("pdc", ACT_ENC_CONT, source_y, width - ACT_ENC_CONT, source_y + CONT)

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
    return cell


# ---------------------------------------------------------------- switch cell

def switch_cell(sizes):
    """Two source switches with their dummy between them in one strip.

    The strip reads VDD, C, S, NC, S, C, VDD from left to right, so the
    dummy sees the branch source node on both sides.
    """
    width, length = sizes.switch_w, sizes.switch_l
    cell = Cell(
        "stepsine_switch", "Branch source switch with charge dummy",
        ["VDD", "S", "C", "NC"],
        [Device("M1", "sg13_lv_pmos", "S", "C", "VDD", "VDD", width, length),
         Device("M2", "sg13_lv_pmos", "S", "C", "VDD", "VDD", width, length),
         Device("M3", "sg13_lv_pmos", "S", "NC", "S", "VDD", width, length)])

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


# ---------------------------------------------------------------- views

def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def render(cell, source):
    context = dict(cell=cell, source=source, um=um)
    return {
        f"{cell.name}.sch": TEMPLATES.get_template("cell.sch.j2").render(context),
        f"{cell.name}.sym": TEMPLATES.get_template("cell.sym.j2").render(context),
        f"{cell.name}.tcl": TEMPLATES.get_template("cell.tcl.j2").render(context),
    }


def build(record_path):
    sizes = read_sizes(record_path)
    source = Path(record_path).as_posix()
    cells = [unit_cell(sizes), switch_cell(sizes)]
    files = {}
    for cell in cells:
        files.update(render(cell, source))
    return cells, files


def write(files, out):
    """Write every file or none: each lands by rename once all are rendered."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, text in files.items():
            handle, temporary = tempfile.mkstemp(dir=out, prefix=f".{name}.")
            with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
                stream.write(text)
            staged.append((temporary, out / name))
    except BaseException:
        for temporary, _ in staged:
            os.unlink(temporary)
        raise
    for temporary, target in staged:
        os.replace(temporary, target)

# ----------------------------------------------------------------------
# array.py  Common-centroid output array with its rings
# ----------------------------------------------------------------------

from eisdrive.layout import placement as sites, writer
from eisdrive.layout.cells import Cell, Instance, centre, placed
from eisdrive.layout.placement import DUMMY
from eisdrive.layout.rings import ring
from eisdrive.layout.rules import (ACT_ENC_CONT, CONT, LINE, M1_SPACE, M2_WIDTH, NWELL_NTAP, NWELL_PDIFF, VIA1,
                                   VIA1_END)

M2_PITCH = 410      # M2.a with M2.b
M3_PITCH = 410      # M3.a with M3.b
TRUNK_PITCH = 2 * M3_PITCH
# Stack pads meet the least Metal2 and Metal3 area (M2.d, M3.d)
PAD_WIDTH = 480
PAD_HEIGHT = 310
PTAP_NWELL = 240    # NW.f
RING_WIDTH = CONT + 2 * ACT_ENC_CONT
RING_METAL = CONT + 2 * 50
EXIT_GAP = 600


def array_cell(unit, placement, counts, name="stepsine_array"):
    """Units at their pair sites inside a ring of dummy units, an n-tap ring and a p-tap ring.

    Every dummy unit has its source and drain on OUT and its gates on the
    G and GC lines, so it carries no current and keeps every row's lines
    and diffusion whole. Each pair row has up to six Metal2 source tracks,
    three on each side of its source row; each branch's tracks run left to
    its Metal3 trunk outside the rings. OUT runs on a Metal4 column over
    every strip, joined above the array.
    """
    pitch_x, pitch_y = unit.pitch
    rows, columns = placement.pair_rows, placement.columns
    branches = len(counts)
    source_pad, drain_pad = unit.port_shape("S"), unit.port_shape("D")
    mirror_line, cascode_line = unit.port_shape("G"), unit.port_shape("GC")
    source_mid, drain_mid = centre(source_pad)[1], centre(drain_pad)[1]
    stack_x = centre(drain_pad)[0]
    ports = [f"S{branch}" for branch in range(1, branches + 1)] + ["G", "GC", "OUT", "VDD", "VSS"]
    cell = Cell(name, "Output array of source-sharing pairs with dummy ring and tap rings", ports, [])
    cell.note = ("Each branch's units sit at the pair sites of its placement about the array centre. Every "
                 "dummy unit has its source and drain on OUT and its gates on G and GC, so it carries no current.")
    half = VIA1 // 2
    reach = half + VIA1_END

    def box(layer, x, y, width=VIA1, height=VIA1):
        cell.rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def stack(x, y, top):
        """Vias from Metal1 up to the named metal, with their metal pads."""
        cell.stacks.append((x, y, top))

    # ---------------------------------------------------------------- units
    # Unit row u sits as row u + 1 of a tile: pairs (1, 2), (3, 4) and so on
    # share source rows, and the ring rows 0 and 2R + 1 share a drain row
    # with the pair next to them.
    unit_rows = 2 * rows + 2
    ring_columns = columns + 2
    dummies = 0
    active = {branch: 0 for branch in range(1, branches + 1)}

    def branch_at(column, row):
        if column in (0, ring_columns - 1) or row in (0, unit_rows - 1):
            return DUMMY
        return placement.units[row - 1][column - 1]

    cell.units, cell.stacks, cell.cuts, cell.mirror_about = [], [], [], source_mid
    for row in range(unit_rows):
        tile_row = row + 1
        dy = (tile_row // 2) * 2 * pitch_y
        for column in range(ring_columns):
            cell.units.append((column * pitch_x, dy, tile_row % 2))
            branch = branch_at(column, row)
            if branch == DUMMY:
                dummies += 1
                nets = dict(S="OUT", G="G", GC="GC", D="OUT", VDD="VDD")
                label = f"xdummy{dummies}"
            else:
                active[branch] += 1
                nets = dict(S=f"S{branch}", G="G", GC="GC", D="OUT", VDD="VDD")
                label = f"xu{branch}_{active[branch]}"
            cell.instances.append(Instance(label, unit, nets))

    def source_y(pair_row):
        """Source row of a pair row; -1 and rows are the ring rows' own source rows."""
        return (pair_row + 1) * 2 * pitch_y + source_mid

    def drain_y(index):
        return (index + 1) * 2 * pitch_y + drain_mid

    drawn = unit_shapes(cell, unit)
    array_left = min(shape[1] for shape in drawn if shape[0] == "m1")
    array_right = max(shape[3] for shape in drawn if shape[0] == "m1")
    array_bottom = min(shape[2] for shape in drawn if shape[0] == "nwell")
    array_top = max(shape[4] for shape in drawn if shape[0] == "nwell")
    nwell_left = min(shape[1] for shape in drawn if shape[0] == "nwell")
    nwell_right = max(shape[3] for shape in drawn if shape[0] == "nwell")

    # ---------------------------------------------------------------- OUT
    top_y = source_y(rows)
    bottom_y = source_y(-1)
    for column in range(ring_columns):
        x = column * pitch_x + stack_x
        for index in range(rows + 1):
            stack(x, drain_y(index), "m4")
        # dummy sources: the ring rows' own rows and every dummy pair
        stack(x, bottom_y, "m4")
        stack(x, top_y, "m4")
        for pair_row in range(rows):
            if branch_at(column, 2 * pair_row + 1) == DUMMY:
                stack(x, source_y(pair_row), "m4")
        cell.rect("m4", x - half, bottom_y - reach, x + half, array_top + 2 * LINE)
    out_bus = (stack_x - half, array_top + LINE, (ring_columns - 1) * pitch_x + stack_x + half,
               array_top + 2 * LINE)
    cell.rect("m4", *out_bus)

    # ---------------------------------------------------------------- gate lines and spines
    # GC lines run left to a spine beside the ring column, G lines right;
    # the last column's GC line stops at its poly contact so that it clears
    # the G spine.
    spine_left = (array_left - M1_SPACE - LINE, array_left - M1_SPACE)
    spine_right = (array_right + M1_SPACE, array_right + M1_SPACE + LINE)
    gate_rows = []
    for row in range(unit_rows):
        tile_row = row + 1
        dy = (tile_row // 2) * 2 * pitch_y
        mirror = source_mid if tile_row % 2 else None
        gate_rows.append((placed(mirror_line, 0, dy, mirror), placed(cascode_line, 0, dy, mirror)))
    line_right = (ring_columns - 1) * pitch_x
    contact_right = max(shape[3] for layer, *shape in unit.shapes if layer == "pc") + 50
    high = max(max(g[3], c[3]) for g, c in gate_rows)
    exit_y = array_bottom - EXIT_GAP
    for mirror_shape, cascode_shape in gate_rows:
        cell.rect("m1", spine_left[0], cascode_shape[1], 0, cascode_shape[3])
        cell.rect("m1", line_right + pitch_x, mirror_shape[1], spine_right[1], mirror_shape[3])
        cell.cuts.append(("m1", line_right + contact_right, cascode_shape[1], line_right + pitch_x,
                          cascode_shape[3]))
    cell.rect("m1", spine_left[0], exit_y - reach, spine_left[1], high)
    cell.rect("m1", spine_right[0], exit_y - reach, spine_right[1], high)

    # ---------------------------------------------------------------- rings
    inner = (min(spine_left[0], nwell_left + NWELL_PDIFF) - M1_SPACE,
             exit_y - reach - M1_SPACE,
             max(spine_right[1], nwell_right - NWELL_PDIFF) + M1_SPACE,
             max(high, array_top) + M1_SPACE)
    ntap = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    ring(cell, "nsd", "nsc", inner, ntap)
    well = (ntap[0] - NWELL_NTAP, ntap[1] - NWELL_NTAP, ntap[2] + NWELL_NTAP, ntap[3] + NWELL_NTAP)
    cell.rect("nwell", *well)
    pinner = (well[0] - PTAP_NWELL, well[1] - PTAP_NWELL, well[2] + PTAP_NWELL, well[3] + PTAP_NWELL)
    ptap = (pinner[0] - RING_WIDTH, pinner[1] - RING_WIDTH, pinner[2] + RING_WIDTH, pinner[3] + RING_WIDTH)
    ring(cell, "psd", "psc", pinner, ptap)

    # gate exits on Metal2 below the array, out through both rings
    for spine, outward in ((spine_left, ptap[0] - M2_PITCH), (spine_right, ptap[2] + M2_PITCH)):
        x = (spine[0] + spine[1]) // 2
        box("via1", x, exit_y)
        cell.rect("m2", min(x - reach, outward), exit_y - half, max(x + reach, outward), exit_y + half)
    gc_port = (ptap[0] - M2_PITCH - 2 * VIA1, exit_y - half, ptap[0] - M2_PITCH, exit_y + half)
    g_port = (ptap[2] + M2_PITCH, exit_y - half, ptap[2] + M2_PITCH + 2 * VIA1, exit_y + half)
    cell.rect("m2", *gc_port)
    cell.rect("m2", *g_port)

    # ---------------------------------------------------------------- source tracks and trunks
    # the nearest track's via clears the drain stack's Metal3 pad
    gap = PAD_HEIGHT // 2 + M2_PITCH - M2_WIDTH + reach
    offsets = [gap + index * M2_PITCH for index in range(3)]
    # tracks of a row with few branches keep a free track between them
    slots = [offsets[2], 2 * pitch_y - offsets[2], offsets[0], 2 * pitch_y - offsets[0], offsets[1],
             2 * pitch_y - offsets[1]]
    # the largest branches' trunks stand nearest the array, to shorten their tracks, a free track apart
    order = sorted(range(1, branches + 1), key=lambda branch: (-counts[branch - 1], branch))
    trunk_x = {branch: ptap[0] - M2_PITCH - 2 * VIA1 - TRUNK_PITCH * (index + 1)
               for index, branch in enumerate(order)}
    spans = {}
    cell.source_shapes = {branch: [] for branch in range(1, branches + 1)}
    for pair_row in range(rows):
        sites = placement.pairs()[pair_row]
        present = sorted({branch for branch in sites if branch != DUMMY})
        if len(present) > len(slots):
            raise ValueError(f"pair row {pair_row + 1} holds {len(present)} branches, more than its "
                             f"{len(slots)} source tracks")
        base = drain_y(pair_row)
        for slot, branch in zip(slots, present):
            track_y = base + slot
            columns_of = [index + 1 for index, site in enumerate(sites) if site == branch]
            far = max(columns_of) * pitch_x + stack_x
            track = (trunk_x[branch] - reach, track_y - half, far + reach, track_y + half)
            cell.rect("m2", *track)
            cell.source_shapes[branch].append(("m2", *track))
            box("via2", trunk_x[branch], track_y)
            low_high = spans.setdefault(branch, [track_y, track_y])
            low_high[0], low_high[1] = min(low_high[0], track_y), max(low_high[1], track_y)
            landing = source_y(pair_row)
            for column in columns_of:
                x = column * pitch_x + stack_x
                stack(x, landing, "m3")
                box("via2", x, track_y)
                stub = (x - half, min(landing, track_y) - reach, x + half, max(landing, track_y) + reach)
                cell.rect("m3", *stub)
                cell.source_shapes[branch] += [("m3", *stub)] + stack_shapes(x, landing, "m3")
    trunks = {}
    least = -(-PAD_WIDTH * PAD_HEIGHT // M2_WIDTH)
    for branch, (low_y, high_y) in spans.items():
        middle = (low_y + high_y) // 2
        bottom, top = min(low_y - reach, middle - least // 2), max(high_y + reach, middle + least // 2)
        shape = (trunk_x[branch] - half, bottom, trunk_x[branch] + half, top)
        cell.rect("m3", *shape)
        cell.source_shapes[branch].append(("m3", *shape))
        trunks[branch] = shape

    # ---------------------------------------------------------------- ports
    for branch in range(1, branches + 1):
        cell.port(f"S{branch}", "m3", *trunks[branch])
    cell.port("G", "m2", *g_port)
    cell.port("GC", "m2", *gc_port)
    cell.port("OUT", "m4", *out_bus)
    cell.port("VDD", "m1", ntap[0], ntap[1], inner[0], ntap[3])
    cell.port("VSS", "m1", ptap[0], ptap[1], pinner[0], ptap[3])
    cell.pitch = unit.pitch
    return cell


def unit_shapes(cell, unit):
    """The units' shapes as placed, for the bounds of the array."""
    return [(layer, *placed(shape, dx, dy, cell.mirror_about if mirror else None))
            for dx, dy, mirror in cell.units for layer, *shape in unit.shapes]


def stack_shapes(x, y, top):
    """Vias from Metal1 up to the named metal with their pads, as the layout writer paints them."""
    shapes = []
    for via, metal in (("via1", "m2"), ("via2", "m3"), ("via3", "m4")):
        shapes.append((via, x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2))
        shapes.append((metal, x - PAD_WIDTH // 2, y - PAD_HEIGHT // 2, x + PAD_WIDTH // 2, y + PAD_HEIGHT // 2))
        if metal == top:
            break
    return shapes


def flat_shapes(cell, unit):
    """Every shape of the array as drawn, erasures left out: units, stacks, routing and rings."""
    shapes = unit_shapes(cell, unit)
    for x, y, top in cell.stacks:
        shapes += stack_shapes(x, y, top)
    return shapes + list(cell.shapes)


def render(cell, unit, placement, counts, source, stage="layout"):
    """The array's schematic, symbol, layout script and site map."""
    files = writer.render(cell, source, stage, layout=False)
    files[f"{cell.name}.tcl"] = writer.TEMPLATES.get_template("array.tcl.j2").render(
        cell=cell, unit=unit, source=source, stage=stage, via=VIA1, pad=(PAD_WIDTH, PAD_HEIGHT))
    files[f"{cell.name}.map"] = sites.text(placement, counts, source)
    return files

# ----------------------------------------------------------------------
# sheets.py  Cells of the whole generator from its sizes
# ----------------------------------------------------------------------

from eisdrive.layout import bias as bias_layout, cells, decap
from eisdrive.layout.cells import Cell, Device, Instance
from eisdrive.schematic import logic

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
PORTS = ["VDD", "VDDD", "VSS", "IREF", "CLK", "RST_N", "OUT"]
BIAS_DEVICES = 14


def nm(value_um):
    return round(value_um * 1000)


def unit(sizes, widths):
    """The output array's unit at the record's sizes, as the layout writer draws it."""
    width = nm(widths[PMOS])
    return cells.unit_cell(cells.Sizes("", width, nm(sizes.mirror_l), width, nm(sizes.cascode_l), width, 130))


def reference_unit(sizes, widths):
    """The array's unit with a contact row on its middle node, as the bias chain draws its reference."""
    width = nm(widths[PMOS])
    return cells.unit_cell(cells.Sizes("", width, nm(sizes.mirror_l), width, nm(sizes.cascode_l), width, 130),
                           middle=True)


def fingers(name, model, drain, gate, source, bulk, width_um, length_um, count):
    return Device(name, model, drain, gate, source, bulk, nm(width_um) * count, nm(length_um), count)


def bias(sizes, widths):
    """Input diode, feed and sink with their cascodes, reference diode, and cascode-gate bias.

    The drawn reference is a block of array units whose middle nodes are
    strapped to RM, so it is netlisted as the two devices MRM and MRC of
    the record's finger count. Its dummy units have every terminal on G
    and drop out of the match as shorted devices.
    """
    n, p = widths[NMOS], widths[PMOS]
    devices = [
        fingers("MRS", PMOS, "RS", "VSS", "VDD", "VDD", sizes.reference_switch.width_um,
                sizes.reference_switch.length_um, sizes.reference_switch_fingers),
        fingers("MRM", PMOS, "RM", "G", "RS", "VDD", p, sizes.mirror_l, sizes.reference_fingers),
        fingers("MRC", PMOS, "G", "GC", "RM", "VDD", p, sizes.cascode_l, sizes.reference_fingers),
        fingers("MIN", NMOS, "IREF", "IREF", "VSS", "VSS", n, sizes.nmos_l, sizes.input_fingers),
        fingers("MFM", NMOS, "FM", "IREF", "VSS", "VSS", n, sizes.nmos_l, sizes.feed_fingers),
        fingers("MFC", NMOS, "G", "GCN", "FM", "VSS", n, sizes.nmos_cascode_l, sizes.feed_fingers),
        fingers("MKM", NMOS, "KM", "IREF", "VSS", "VSS", n, sizes.nmos_l, sizes.sink_fingers),
        fingers("MKC", NMOS, "OUT", "GCN", "KM", "VSS", n, sizes.nmos_cascode_l, sizes.sink_fingers),
        fingers("MGS", NMOS, "GC", "IREF", "VSS", "VSS", n, sizes.nmos_l, sizes.gc_source_fingers),
        fingers("MGD", PMOS, "GC", "GC", "VDD", "VDD", sizes.gc_diode.width_um, sizes.gc_diode.length_um, 1),
        fingers("MNS", NMOS, "PB", "IREF", "VSS", "VSS", n, sizes.nmos_l, sizes.gcn_source_fingers),
        fingers("MP1", PMOS, "PB", "PB", "VDD", "VDD", sizes.mirror_pmos.width_um, sizes.mirror_pmos.length_um, 1),
        fingers("MP2", PMOS, "GCN", "PB", "VDD", "VDD", sizes.mirror_pmos.width_um, sizes.mirror_pmos.length_um, 1),
        fingers("MND", NMOS, "GCN", "GCN", "VSS", "VSS", sizes.gcn_diode.width_um, sizes.gcn_diode.length_um, 1),
    ]
    cell = Cell("stepsine_bias", "Bias chain of the generator", ["VDD", "VSS", "IREF", "OUT", "G", "GC"], devices,
                note="The input diode MIN mirrors IREF into the feed, the sink and the two cascode-gate sources. "
                     "The feed sets the mirror gate G through the reference diode MRM and its cascode MRC.")
    cell.plan = bias_layout.choose(bias_layout.bias_sizes(sizes, widths), reference_unit(sizes, widths))
    return cell


def core(sizes, widths, decoupling_pf, dummy_units, footprint=None):
    """The analog part: units, dummies, branch switches with their dummies, bias and decoupling.

    Each unit is its own instance. Dummy units sit with every terminal on
    VDD. C and NC of each branch come from outside. The decoupling cell
    takes its plates from the drawn array's footprint where one is given.
    """
    branches = len(sizes.counts)
    controls = [name for m in range(1, branches + 1) for name in (f"C{m}", f"NC{m}")]
    cell = Cell("stepsine_core", "Output array, switches and bias", ["VDD", "VSS", "IREF", "OUT"] + controls, [],
                note=f"One column per branch: the two switches and the charge dummy on top, then the units of the "
                     f"branch on its source net (S1 to S{branches}). The {dummy_units} dummy units, the bias and "
                     f"the decoupling cell are placed beside the array.")
    array = unit(sizes, widths)
    for m, count in enumerate(sizes.counts, start=1):
        for index in range(1, count + 1):
            cell.instances.append(Instance(f"xu{m}_{index}", array, dict(S=f"S{m}", G="G", GC="GC", D="OUT",
                                                                         VDD="VDD")))
    for index in range(1, dummy_units + 1):
        cell.instances.append(Instance(f"xdummy{index}", array, dict(S="VDD", G="VDD", GC="VDD", D="VDD", VDD="VDD")))
    for m, switch in enumerate(sizes.switches, start=1):
        width, length = nm(switch.width_um), nm(switch.length_um)
        for side in "AB":
            cell.devices.append(Device(f"MS{m}{side}", PMOS, f"S{m}", f"C{m}", "VDD", "VDD", width, length))
        cell.devices.append(Device(f"MD{m}", PMOS, f"S{m}", f"NC{m}", f"S{m}", "VDD", width, length))
    cell.instances.append(Instance("xbias", bias(sizes, widths), dict(VDD="VDD", VSS="VSS", IREF="IREF", OUT="OUT",
                                                                     G="G", GC="GC")))
    if decoupling_pf:
        cell.instances.append(Instance("xdecap", decap.decap_cell(decoupling_pf, footprint),
                                       dict(G="G", GC="GC", VDD="VDD")))
    return cell


def top(sizes, widths, decoupling_pf, dummy_units, gates, footprint=None):
    """The generator with its ports: analog part, one driver per branch and the sequencer."""
    logic_cells = logic.cells(gates)
    analog = core(sizes, widths, decoupling_pf, dummy_units, footprint)
    branches = len(sizes.counts)
    cell = Cell("stepsine", "Stepped-sine current generator", list(PORTS), [],
                note="Stage m of the sequencer switches branch m of the core through its own driver. "
                     "The sequencer runs on VDDD, the drivers and the core on VDD.")
    nets = {port: port for port in ("VDD", "VSS", "IREF", "OUT")}
    nets.update({f"{kind}{m}": f"{kind}{m}" for m in range(1, branches + 1) for kind in ("C", "NC")})
    cell.instances.append(Instance("xcore", analog, nets))
    for m in range(1, branches + 1):
        cell.instances.append(Instance(f"xdrive{m}", logic_cells["driver"],
                                       dict(IN=f"Q{m}", C=f"C{m}", NC=f"NC{m}", VDD="VDD", VSS="VSS")))
    sequence = logic_cells["sequencer"]
    cell.instances.append(Instance("xsequencer", sequence, {port: port for port in sequence.ports}))
    return cell


def device_estimate(units, dummy_units, branches, gates, decoupling=True):
    """Devices of a generator of this many units, before its sizes are known."""
    parts = logic.cells(gates)
    return (2 * units + 2 * dummy_units + 3 * branches + BIAS_DEVICES + (2 if decoupling else 0)
            + branches * parts["driver"].device_count() + parts["sequencer"].device_count())

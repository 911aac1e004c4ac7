# ----------------------------------------------------------------------
# netlist.py  SPICE netlist of the generator's analog part
# ----------------------------------------------------------------------

import math

from eisdrive.circuit import NMOS, PMOS

MIM_FF_PER_UM2 = 1.5
# Reference (3), feed and sink (4), input diode (1), cascode-gate bias (6) and decoupling (2)
FIXED_DEVICES = 16


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def kit_device(name, drain, gate, source, bulk, model, width, length, fingers=1):
    return f"{name} {drain} {gate} {source} {bulk} {model} w={um(width)} l={um(length)} ng={fingers}"


def unit_subckt(sizes, pmos_width):
    return "\n".join([
        ".subckt stepsine_unit S G GC D VDD",
        kit_device("XM1", "mid", "G", "S", "VDD", PMOS, pmos_width, sizes.mirror_l),
        kit_device("XM2", "D", "GC", "mid", "VDD", PMOS, pmos_width, sizes.cascode_l),
        ".ends stepsine_unit",
    ])


def core(sizes, widths, decoupling_pf, source_net_ff=0.0):
    """The analog part as a subcircuit: array, switches, dummies, bias and decoupling.

    The units are instances of stepsine_unit, one each. Branch controls C and
    NC come from outside. A routing capacitance on each branch source net is
    added only where asked, for predictions, and is then the one ideal
    element.
    """
    nmos_w, pmos_w = widths[NMOS], widths[PMOS]
    branches = len(sizes.counts)
    controls = " ".join(f"C{m} NC{m}" for m in range(1, branches + 1))
    lines = [unit_subckt(sizes, pmos_w), "",
             f".subckt stepsine_core VDD VSS IREF OUT {controls}"]

    lines.append("* array")
    for m, count in enumerate(sizes.counts, start=1):
        for unit in range(1, count + 1):
            lines.append(f"XU{m}_{unit} S{m} G GC OUT VDD stepsine_unit")

    lines.append("* branch switches and charge dummies")
    for m, switch in enumerate(sizes.switches, start=1):
        for side in "AB":
            lines.append(kit_device(f"XS{m}{side}", f"S{m}", f"C{m}", "VDD", "VDD", PMOS, switch.width_um,
                                    switch.length_um))
        lines.append(kit_device(f"XD{m}", f"S{m}", f"NC{m}", f"S{m}", "VDD", PMOS, switch.width_um,
                                switch.length_um))
        if source_net_ff:
            lines.append(f"CR{m} S{m} VDD {source_net_ff:g}f")

    lines.append("* reference diode behind its always-on switch")
    reference, switch = sizes.reference_fingers, sizes.reference_switch
    lines += [
        kit_device("XRS", "RS", "VSS", "VDD", "VDD", PMOS, switch.width_um * sizes.reference_switch_fingers,
                   switch.length_um, sizes.reference_switch_fingers),
        kit_device("XRM", "RM", "G", "RS", "VDD", PMOS, pmos_w * reference, sizes.mirror_l, reference),
        kit_device("XRC", "G", "GC", "RM", "VDD", PMOS, pmos_w * reference, sizes.cascode_l, reference),
    ]

    lines.append("* input diode, feed and sink")
    for name, fingers, drain_top, middle in (("F", sizes.feed_fingers, "G", "FM"),
                                             ("K", sizes.sink_fingers, "OUT", "KM")):
        lines += [
            kit_device(f"X{name}M", middle, "IREF", "VSS", "VSS", NMOS, nmos_w * fingers, sizes.nmos_l, fingers),
            kit_device(f"X{name}C", drain_top, "GCN", middle, "VSS", NMOS, nmos_w * fingers,
                       sizes.nmos_cascode_l, fingers),
        ]
    lines.append(kit_device("XIN", "IREF", "IREF", "VSS", "VSS", NMOS, nmos_w * sizes.input_fingers,
                            sizes.nmos_l, sizes.input_fingers))

    lines.append("* cascode gate bias")
    gc, gcn, mirror = sizes.gc_diode, sizes.gcn_diode, sizes.mirror_pmos
    lines += [
        kit_device("XGS", "GC", "IREF", "VSS", "VSS", NMOS, nmos_w * sizes.gc_source_fingers, sizes.nmos_l,
                   sizes.gc_source_fingers),
        kit_device("XGD", "GC", "GC", "VDD", "VDD", PMOS, gc.width_um, gc.length_um),
        kit_device("XNS", "PB", "IREF", "VSS", "VSS", NMOS, nmos_w * sizes.gcn_source_fingers, sizes.nmos_l,
                   sizes.gcn_source_fingers),
        kit_device("XP1", "PB", "PB", "VDD", "VDD", PMOS, mirror.width_um, mirror.length_um),
        kit_device("XP2", "GCN", "PB", "VDD", "VDD", PMOS, mirror.width_um, mirror.length_um),
        kit_device("XND", "GCN", "GCN", "VSS", "VSS", NMOS, gcn.width_um, gcn.length_um),
    ]

    if decoupling_pf:
        side = math.sqrt(decoupling_pf * 1000 / MIM_FF_PER_UM2)
        lines.append("* decoupling of the PMOS bias lines")
        for line in ("G", "GC"):
            lines.append(f"XC{line} {line} VDD cap_cmim w={um(side)} l={um(side)}")
    lines.append(".ends stepsine_core")
    return "\n".join(lines)


def device_count(sizes, widths, decoupling_pf):
    """Devices of the analog part once the units are flattened."""
    lines = core(sizes, widths, decoupling_pf).splitlines()
    body = lines[lines.index(next(line for line in lines if line.startswith(".subckt stepsine_core"))):]
    return sum(2 if line.startswith("XU") else 1 for line in body if line.startswith("X"))

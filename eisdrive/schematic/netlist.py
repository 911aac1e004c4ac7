# ----------------------------------------------------------------------
# netlist.py  SPICE subcircuits of cells, for the tool's own decks
# ----------------------------------------------------------------------

from eisdrive.layout import writer


def um(value_nm):
    return writer.um(value_nm) + "u"


def subckt(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"w={um(device.w)} l={um(device.l)} ng={device.fingers} m=1")
    for capacitor in cell.capacitors:
        lines.append(f"X{capacitor.name} {capacitor.plus} {capacitor.minus} {capacitor.model} "
                     f"w={um(capacitor.w)} l={um(capacitor.l)} m=1")
    for instance in cell.instances:
        nets = " ".join(instance.nets[port] for port in instance.cell.ports)
        lines.append(f"{instance.name} {nets} {instance.cell.name}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines)


def spice(top):
    """Every cell below and including top, lowest first, as SPICE subcircuits."""
    return "\n\n".join(subckt(cell) for cell in top.cells())

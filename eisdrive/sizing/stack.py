# ----------------------------------------------------------------------
# stack.py  Operating points of devices and cascode stacks
# ----------------------------------------------------------------------

from dataclasses import dataclass

from scipy.optimize import brentq

from eisdrive.characterisation import lookup


@dataclass(frozen=True)
class Device:
    """Fingers of one type at the table's finger width, in parallel."""

    table: lookup.Table
    fingers: float
    length_um: float

    @property
    def pmos(self):
        return self.table.device == "sg13_lv_pmos"

    @property
    def width_um(self):
        return self.fingers * self.table.w_um

    def bias(self, gate, drain, source, bulk):
        """VGS, VDS and VSB as magnitudes for either type."""
        if self.pmos:
            return source - gate, source - drain, bulk - source
        return gate - source, drain - source, source - bulk

    def current(self, gate, drain, source, bulk):
        """Drain current in A, positive from drain to source for either type.

        Below the table's least VDS the current falls linearly to zero, and
        VGS and VSB are held inside the table, so that solvers see a smooth
        curve on their way to a solution that lies inside it.
        """
        vgs, vds, vsb = self.bias(gate, drain, source, bulk)
        table = self.table
        vgs = min(max(vgs, float(table.vgs[0])), float(table.vgs[-1]))
        vsb = min(max(vsb, 0.0), float(table.vsb[-1]))
        floor = float(table.vds[0])
        if vds < floor:
            return self.fingers * table.at("ids", self.length_um, vgs, floor, vsb) * vds / floor
        return self.fingers * table.at("ids", self.length_um, vgs, vds, vsb)

    def quantity(self, name, gate, drain, source, bulk):
        """A table quantity for the whole device (currents, conductances and capacitances scale)."""
        vgs, vds, vsb = self.bias(gate, drain, source, bulk)
        vds = max(vds, float(self.table.vds[0]))
        value = self.table.at(name, self.length_um, vgs, vds, max(vsb, 0.0))
        return value if name in ("vth", "gm_id") else self.fingers * value

    def gate_for(self, current, drain, source, bulk):
        """The gate voltage at which the device carries this current."""
        if self.pmos:
            vds, vsb = source - drain, bulk - source
        else:
            vds, vsb = drain - source, source - bulk
        vgs = self.table.vgs_for_current(current / self.fingers, self.table.w_um, self.length_um, vds,
                                         max(vsb, 0.0))
        return source - vgs if self.pmos else source + vgs


@dataclass(frozen=True)
class Stack:
    """A mirror device in series with its cascode; the mirror sits at the supply side."""

    mirror: Device
    cascode: Device

    def middle(self, source, gate, cascode_gate, drain, bulk):
        """The node between the devices, where both carry one current."""
        low, high = (drain, source) if self.mirror.pmos else (source, drain)
        if high - low <= 1e-6:
            return (low + high) / 2

        def difference(node):
            if self.mirror.pmos:
                return (self.mirror.current(gate, node, source, bulk)
                        - self.cascode.current(cascode_gate, drain, node, bulk))
            return (self.cascode.current(cascode_gate, drain, node, bulk)
                    - self.mirror.current(gate, node, source, bulk))

        return brentq(difference, low, high, xtol=1e-7)

    def current(self, source, gate, cascode_gate, drain, bulk):
        node = self.middle(source, gate, cascode_gate, drain, bulk)
        return self.mirror.current(gate, node, source, bulk)

    def diode_gate(self, current, source, cascode_gate, bulk):
        """The gate of a stack whose cascode drain is tied to the mirror gate, at this current."""
        sign = -1 if self.mirror.pmos else 1
        start = source + sign * 0.05
        stop = source + sign * (float(self.mirror.table.vgs[-1]) - 0.01)

        def excess(gate):
            return self.current(source, gate, cascode_gate, gate, bulk) - current

        return brentq(excess, start, stop, xtol=1e-7)

    def output_conductance(self, source, gate, cascode_gate, drain, bulk, step=0.005):
        """dI/dV at the cascode drain by a central difference."""
        upper = self.current(source, gate, cascode_gate, drain + step, bulk)
        lower = self.current(source, gate, cascode_gate, drain - step, bulk)
        return abs(upper - lower) / (2 * step)

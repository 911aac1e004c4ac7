# ----------------------------------------------------------------------
# swing.py  Output swing against the stacks' headroom
# ----------------------------------------------------------------------

from dataclasses import dataclass

from eisdrive.sizing.sizes import THERMAL_VOLTAGE, SizingError

# Mirror and cascode each need a saturation voltage of at least four
# thermal voltages, as the sizing's own saturation() floor.
STACK_SATURATION_V = 2 * 4 * THERMAL_VOLTAGE


@dataclass(frozen=True)
class Swing:
    vdd: float
    top: float
    bottom: float
    pmos_left: float
    nmos_left: float
    needed: float
    load_kohm: float
    amplitude_ua: float


def swing(spec, corner="ss"):
    """Voltages left to the PMOS and NMOS stacks at the ends of the largest swing, and the limits that hold them."""
    condition = spec.corners[corner]
    vdd = condition.vdd
    amplitude = spec.amplitude_row.high * 1e-6
    middle = spec.mid_supply * vdd
    drop = spec.budget["switch_drop_mv"] * 1e-3
    needed = STACK_SATURATION_V + spec.budget["headroom_mv"] * 1e-3
    top, bottom = middle + amplitude * spec.load_ohm, middle - amplitude * spec.load_ohm
    room = min(vdd - drop - needed - middle, middle - needed)
    return Swing(vdd, top, bottom, vdd - drop - top, bottom, needed, room / amplitude / 1e3,
                 room / spec.load_ohm * 1e6)


def check(spec):
    """Refuses a load or amplitude whose swing at the slow corner leaves a stack less than it needs."""
    found = swing(spec)
    for side, left, end in (("PMOS", found.pmos_left, f"peak of {found.top:.3f} V"),
                            ("NMOS", found.nmos_left, f"trough of {found.bottom:.3f} V")):
        if left < found.needed:
            raise SizingError(
                f"at ss ({found.vdd:g} V) the {end} leaves the {side} stack {left:.3f} V, and mirror and "
                f"cascode need {found.needed:.3f} V (two saturation voltages and budget.headroom_mv); a load of "
                f"at most {found.load_kohm:.2f} kOhm, or an amplitude row whose maximum is at most "
                f"{found.amplitude_ua:.2f} uA, brings it back", spec.path, "load.resistance_kohm")
    return found

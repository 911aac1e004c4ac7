# ----------------------------------------------------------------------
# logic.py  Sequencer and branch driver cells of the generator
# ----------------------------------------------------------------------

from dataclasses import dataclass

from eisdrive.cells import Cell, Device, Instance

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
STAGES = 16


@dataclass(frozen=True)
class Gates:
    """Device sizes of the logic in nm."""

    nmos_w: int
    pmos_w: int
    length: int
    delay_length: int


class Builder:
    """Collects the devices of one cell, numbering them as they come."""

    def __init__(self, gates, supply, ground):
        self.gates, self.supply, self.ground = gates, supply, ground
        self.devices = []

    def mos(self, model, drain, gate, source, length=None):
        width = self.gates.pmos_w if model == PMOS else self.gates.nmos_w
        bulk = self.supply if model == PMOS else self.ground
        name = f"M{len(self.devices) + 1}"
        self.devices.append(Device(name, model, drain, gate, source, bulk, width, length or self.gates.length))

    def inverter(self, source, out, length=None):
        self.mos(PMOS, out, source, self.supply, length)
        self.mos(NMOS, out, source, self.ground, length)

    def nand2(self, first, second, out, inner):
        self.mos(PMOS, out, first, self.supply)
        self.mos(PMOS, out, second, self.supply)
        self.mos(NMOS, out, first, inner)
        self.mos(NMOS, inner, second, self.ground)

    def nor2(self, first, second, out, inner):
        self.mos(PMOS, inner, first, self.supply)
        self.mos(PMOS, out, second, inner)
        self.mos(NMOS, out, first, self.ground)
        self.mos(NMOS, out, second, self.ground)

    def transmission(self, side, other, on, off):
        """A gate that conducts while `on` is high and `off` is low."""
        self.mos(NMOS, side, on, other)
        self.mos(PMOS, side, off, other)


# ---------------------------------------------------------------- cells

def flipflop(gates):
    """Static master-slave D flip-flop on the rising edge, with asynchronous reset.

    RN (low) and RST (high) are the same reset in both polarities: the
    master's NAND forces its stored value to 0 and the slave's NOR holds Q
    low, so the branch of a reset stage is off.
    """
    build = Builder(gates, "VDDD", "VSS")
    build.transmission("D", "M1", "CKN", "CK")
    build.nand2("M1", "RN", "M2", "MN")
    build.inverter("M2", "M3")
    build.transmission("M3", "M1", "CK", "CKN")
    build.transmission("M2", "S1", "CK", "CKN")
    build.nor2("S1", "RST", "Q", "SN")
    build.inverter("Q", "QB")
    build.transmission("QB", "S1", "CKN", "CK")
    return Cell("stepsine_dff", "Static D flip-flop with asynchronous reset",
                ["D", "CK", "CKN", "RN", "RST", "Q", "QB", "VDDD", "VSS"], build.devices)


def detector(gates):
    """ILLEGAL is high when the word holds both a 10 and a 01 between neighbours.

    A legal Johnson word is monotonic, with at most one neighbouring pair
    that differs. Each AND-OR-invert gate takes all fifteen pairs of one
    kind: its pull-down has a series pair per term, its pull-up a series
    chain of fifteen parallel pairs, which is slow but settles well within a
    clock step.
    """
    build = Builder(gates, "VDDD", "VSS")
    for out, first, second in (("N10", "Q", "QB"), ("N01", "QB", "Q")):
        for stage in range(1, STAGES):
            a, b = f"{first}{stage}", f"{second}{stage + 1}"
            build.mos(NMOS, out, a, f"{out}_D{stage}")
            build.mos(NMOS, f"{out}_D{stage}", b, "VSS")
            upper = "VDDD" if stage == 1 else f"{out}_U{stage - 1}"
            lower = out if stage == STAGES - 1 else f"{out}_U{stage}"
            build.mos(PMOS, lower, a, upper)
            build.mos(PMOS, lower, b, upper)
    build.nor2("N10", "N01", "ILLEGAL", "NI")
    ports = [f"Q{stage}" for stage in range(1, STAGES + 1)] + [f"QB{stage}" for stage in range(1, STAGES + 1)]
    return Cell("stepsine_detector", "Detector of an illegal Johnson word", ports + ["ILLEGAL", "VDDD", "VSS"],
                build.devices)


def sequencer(gates, dff, detect):
    """Self-correcting Johnson counter: sixteen stages, a detector and a clear stage.

    A word the detector calls illegal is clocked into the clear stage, whose
    output holds the counter in reset until the next clock, so the counter
    restarts from all branches off. The clear stage itself answers to RST_N
    alone.
    """
    build = Builder(gates, "VDDD", "VSS")
    build.inverter("CLK", "CKN")
    build.inverter("CKN", "CK")
    build.inverter("RST_N", "RST")
    build.nor2("RST", "CLR", "RNI", "RNN")
    build.inverter("RNI", "RSTI")
    cell = Cell("stepsine_sequencer", "Self-correcting Johnson counter",
                ["CLK", "RST_N"] + [f"Q{stage}" for stage in range(1, STAGES + 1)] + ["VDDD", "VSS"],
                build.devices)
    for stage in range(1, STAGES + 1):
        source = f"QB{STAGES}" if stage == 1 else f"Q{stage - 1}"
        cell.instances.append(Instance(f"xff{stage}", dff, dict(
            D=source, CK="CK", CKN="CKN", RN="RNI", RST="RSTI", Q=f"Q{stage}", QB=f"QB{stage}", VDDD="VDDD",
            VSS="VSS")))
    cell.instances.append(Instance("xclear", dff, dict(D="ILLEGAL", CK="CK", CKN="CKN", RN="RST_N", RST="RST",
                                                       Q="CLR", QB="CLRB", VDDD="VDDD", VSS="VSS")))
    nets = {port: port for port in detect.ports}
    cell.instances.append(Instance("xdetect", detect, nets))
    return cell


def driver(gates):
    """Branch driver on the analog supply: C low turns the branch on.

    The blocking inverter takes the stage output; two fast inverters give C
    and one longer delay inverter gives NC, so that at turn-off the switch
    gate's edge leads the dummy's.
    """
    build = Builder(gates, "VDD", "VSS")
    build.inverter("IN", "B")
    build.inverter("B", "CI")
    build.inverter("CI", "C")
    build.inverter("B", "NC", gates.delay_length)
    return Cell("stepsine_driver", "Branch driver with delay inverter", ["IN", "C", "NC", "VDD", "VSS"],
                build.devices)


def cells(gates):
    dff = flipflop(gates)
    detect = detector(gates)
    return {"dff": dff, "detector": detect, "sequencer": sequencer(gates, dff, detect), "driver": driver(gates)}


# ---------------------------------------------------------------- model

def illegal(word, stages=STAGES):
    """The detector: a 10 and a 01 between neighbouring stages at once (bit k - 1 is stage k)."""
    inner = (1 << (stages - 1)) - 1
    falls = word & ~(word >> 1) & inner
    rises = ~word & (word >> 1) & inner
    return bool(falls) and bool(rises)


def shift(word, stages=STAGES):
    """The Johnson shift: stage k + 1 takes stage k, stage 1 takes the inverse of the last."""
    last = (word >> (stages - 1)) & 1
    return ((word << 1) & ((1 << stages) - 1)) | (1 - last)


def step(word, clear, stages=STAGES):
    """Word and clear stage after one clock edge.

    The clear stage samples the detector; while it is set at an edge, the
    counter stays in reset through that edge, and once it sets, the reset
    clears the counter right after the edge.
    """
    if clear:
        return 0, illegal(0, stages)
    cleared = illegal(word, stages)
    return (0 if cleared else shift(word, stages)), cleared

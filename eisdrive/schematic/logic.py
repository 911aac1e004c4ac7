# ----------------------------------------------------------------------
# logic.py  Sequencer and branch driver cells of the generator
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from eisdrive.layout.cells import Cell, Device, Instance

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
STAGES = 16
# The detector watches stages 1 to WINDOW and gates the input of stage GATED;
# logic.search() finds them and check_correction() gives WORST, the most clocks
# from any start word back to the legal cycle (tests/test_schematic.py).
WINDOW = 7
GATED = 7
WORST = 41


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
        self.groups = []

    def group(self, kind):
        """Open a gate of the drawing: the devices that follow are drawn as one `kind`."""
        self.groups.append((kind, []))

    def mos(self, model, drain, gate, source, length=None):
        width = self.gates.pmos_w if model == PMOS else self.gates.nmos_w
        bulk = self.supply if model == PMOS else self.ground
        name = f"M{len(self.devices) + 1}"
        self.devices.append(Device(name, model, drain, gate, source, bulk, width, length or self.gates.length))
        if self.groups:
            self.groups[-1][1].append(self.devices[-1])

    def inverter(self, source, out, length=None):
        self.group("inverter")
        self.mos(PMOS, out, source, self.supply, length)
        self.mos(NMOS, out, source, self.ground, length)

    def nand2(self, first, second, out, inner):
        self.group("nand2")
        self.mos(PMOS, out, first, self.supply)
        self.mos(PMOS, out, second, self.supply)
        self.mos(NMOS, out, first, inner)
        self.mos(NMOS, inner, second, self.ground)

    def nor2(self, first, second, out, inner):
        self.group("nor2")
        self.mos(PMOS, inner, first, self.supply)
        self.mos(PMOS, out, second, inner)
        self.mos(NMOS, out, first, self.ground)
        self.mos(NMOS, out, second, self.ground)

    def transmission(self, side, other, on, off):
        """A gate that conducts while `on` is high and `off` is low."""
        self.group("transmission")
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
    build.transmission("D", "MASTER", "CKN", "CK")
    build.nand2("MASTER", "RN", "MASTER_B", "MASTER_MID")
    build.inverter("MASTER_B", "MASTER_FB")
    build.transmission("MASTER_FB", "MASTER", "CK", "CKN")
    build.transmission("MASTER_B", "SLAVE", "CK", "CKN")
    build.nor2("SLAVE", "RST", "Q", "SLAVE_MID")
    build.inverter("Q", "QB")
    build.transmission("QB", "SLAVE", "CKN", "CK")
    return Cell("stepsine_dff", "Static D flip-flop with asynchronous reset",
                ["D", "CK", "CKN", "RN", "RST", "Q", "QB", "VDDD", "VSS"], build.devices, groups=build.groups,
                note="Master latch with its NAND, slave latch with its NOR, each closed by a transmission gate. "
                     "Q follows D at the rising edge of CK, and RN low with RST high clears it.")


def detector(gates):
    """The gated input D of stage GATED: Q of the stage before it, unless the window is illegal.

    A legal Johnson word has one neighbouring pair that differs at most, so
    stages 1 to WINDOW never hold both a 10 and a 01 in a legal word. Each
    AND-OR-invert gate takes the WINDOW - 1 pairs of one kind: its pull-down
    has a series pair per term, its pull-up a series chain of parallel
    pairs. The OR-AND-invert gate and its inverter give
    D = Q(GATED - 1) and (N10 or N01).
    """
    build = Builder(gates, "VDDD", "VSS")
    for out, first, second in (("N10", "Q", "QB"), ("N01", "QB", "Q")):
        build.group("and_or_invert")
        for stage in range(1, WINDOW):
            a, b = f"{first}{stage}", f"{second}{stage + 1}"
            build.mos(NMOS, out, a, f"{out}_D{stage}")
            build.mos(NMOS, f"{out}_D{stage}", b, "VSS")
            upper = "VDDD" if stage == 1 else f"{out}_U{stage - 1}"
            lower = out if stage == WINDOW - 1 else f"{out}_U{stage}"
            build.mos(PMOS, lower, a, upper)
            build.mos(PMOS, lower, b, upper)
    before = f"Q{GATED - 1}"
    build.group("or_and_invert")
    build.mos(NMOS, "DN", before, "DS")
    build.mos(NMOS, "DS", "N10", "VSS")
    build.mos(NMOS, "DS", "N01", "VSS")
    build.mos(PMOS, "DN", before, "VDDD")
    build.mos(PMOS, "DN", "N10", "DP")
    build.mos(PMOS, "DP", "N01", "VDDD")
    build.inverter("DN", "D")
    ports = [f"Q{stage}" for stage in range(1, WINDOW + 1)] + [f"QB{stage}" for stage in range(1, WINDOW + 1)]
    return Cell("stepsine_detector", f"Input of stage {GATED}, cleared on an illegal word in stages 1 to {WINDOW}",
                ports + ["D", "VDDD", "VSS"], build.devices, groups=build.groups,
                note=f"N10 and N01 fall while stages 1 to {WINDOW} hold a 10 pair or a 01 pair. "
                     f"D follows Q{GATED - 1} unless both pairs are present.")


def sequencer(gates, dff, detect):
    """Self-correcting Johnson counter: sixteen stages and the detector on the input of stage GATED.

    A word whose first WINDOW stages hold both a 10 and a 01 loads a zero
    into stage GATED at the next clock. Every illegal word returns to the
    legal cycle within WORST clocks (logic.check_correction), and RST_N
    clears every stage at once, all branches off.
    """
    build = Builder(gates, "VDDD", "VSS")
    build.inverter("CLK", "CKN")
    build.inverter("CKN", "CK")
    build.inverter("RST_N", "RST")
    cell = Cell("stepsine_sequencer", "Self-correcting Johnson counter",
                ["CLK", "RST_N"] + [f"Q{stage}" for stage in range(1, STAGES + 1)] + ["VDDD", "VSS"],
                build.devices, groups=build.groups,
                note=f"Clock and reset buffers, the {STAGES} stages in order, and the detector that gives "
                     f"the input D{GATED} of stage {GATED}.")
    for stage in range(1, STAGES + 1):
        if stage == 1:
            source = f"QB{STAGES}"
        elif stage == GATED:
            source = f"D{GATED}"
        else:
            source = f"Q{stage - 1}"
        cell.instances.append(Instance(f"xff{stage}", dff, dict(
            D=source, CK="CK", CKN="CKN", RN="RST_N", RST="RST", Q=f"Q{stage}", QB=f"QB{stage}", VDDD="VDDD",
            VSS="VSS")))
    nets = {port: port for port in detect.ports}
    nets["D"] = f"D{GATED}"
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
                build.devices, groups=build.groups,
                note="The blocking inverter takes the stage output. Two inverters drive the switch gate C "
                     "and the longer delay inverter drives the dummy gate NC.")


def cells(gates):
    dff = flipflop(gates)
    detect = detector(gates)
    return {"dff": dff, "detector": detect, "sequencer": sequencer(gates, dff, detect), "driver": driver(gates)}


# ---------------------------------------------------------------- model

def illegal(word, window=WINDOW):
    """The detector: a 10 and a 01 between neighbouring stages within stages 1 to window (bit k - 1 is stage k).

    Takes a word or an array of words.
    """
    inner = (1 << (window - 1)) - 1
    falls = word & ~(word >> 1) & inner
    rises = ~word & (word >> 1) & inner
    return (falls != 0) & (rises != 0)


def shift(word, stages=STAGES):
    """The Johnson shift: stage k + 1 takes stage k, stage 1 takes the inverse of the last."""
    last = (word >> (stages - 1)) & 1
    return ((word << 1) & ((1 << stages) - 1)) | (1 - last)


def step(word, window=WINDOW, gated=GATED, stages=STAGES):
    """The word after one clock edge: the shift, with stage `gated` loading 0 on an illegal window.

    Takes a word or an array of words.
    """
    following = shift(word, stages)
    following = np.where(illegal(word, window), following & ~(1 << (gated - 1)), following)
    return int(following) if following.ndim == 0 else following


class CorrectionError(ValueError):
    """A self-correction that leaves some start word outside the legal cycle."""


def legal_words(stages=STAGES):
    """The 2 * stages words of the Johnson cycle from all branches off."""
    words, word = [], 0
    for _ in range(2 * stages):
        words.append(word)
        word = shift(word, stages)
    return words


def check_correction(window, gated, stages=STAGES):
    """Clocks within which every start word reaches the legal cycle, by an exhaustive run of all 2^stages.

    A legal word never shows both pairs, so the legal cycle is kept. Raises
    CorrectionError when some start word never reaches it, naming the least
    such word.
    """
    if not 2 <= window <= stages or not 2 <= gated <= stages:
        raise CorrectionError(f"window {window} and gated stage {gated} must lie within stages 2 to {stages}")
    following = step(np.arange(1 << stages, dtype=np.int64), window, gated, stages)
    legal = np.zeros(following.shape, bool)
    legal[legal_words(stages)] = True

    # after 2^(stages + 1) clocks every word that ever reaches the cycle is in it
    far = following
    for _ in range(stages + 1):
        far = far[far]
    if not legal[far].all():
        raise CorrectionError(f"window {window} with gated stage {gated} leaves start word "
                              f"{int(np.argmin(legal[far])):#06x} outside the legal cycle")
    current, clocks = np.arange(following.size), 0
    while not legal[current].all():
        current = following[current]
        clocks += 1
    return clocks


def search(stages=STAGES):
    """The narrowest window, then the gated stage of fewest clocks, that corrects every start word.

    Returns (window, gated, clocks); the detector's devices grow with the window.
    """
    for window in range(2, stages + 1):
        found = []
        for gated in range(2, stages + 1):
            try:
                found.append((check_correction(window, gated, stages), gated))
            except CorrectionError:
                continue
        if found:
            clocks, gated = min(found)
            return window, gated, clocks
    raise CorrectionError(f"no window of stages 1 to k corrects a {stages}-stage counter")

# ----------------------------------------------------------------------
# logic.py  Sequencer and branch driver cells of the generator
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from eisdrive.layout.cells import Cell, Device, Instance

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
STAGES = 16
# The correction gate takes the stages INPUTS and drives the input of stage
# GATED; check_correction() gives WORST, the most clocks from any start word
# back to the legal cycle (tests/test_schematic.py).
INPUTS = (2, 5, 6, 8)
GATED = 7
WORST = 87
# Each clock buffer is this many inverters in parallel. With one, the drawn
# wiring delayed CK 2 ns behind CKN at ss, and stage 1 took the new QB16
# through its still open master (doc/rows.rst section 6).
CLOCK_DRIVE = 4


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


def correction(gates):
    """The input D of stage GATED: Q6 and (Q8 or (Q2 and Q5)).

    In a legal word Q6 high comes with Q2 and Q5 high while the ones fill
    the counter, or with Q8 high while the zeros fill it, so D follows Q6.
    Any other word with Q6 high loads a zero into stage GATED. An
    OR-AND-invert gate and its inverter give D.
    """
    build = Builder(gates, "VDDD", "VSS")
    build.group("or_and_invert_nested")
    build.mos(NMOS, "DN", "Q6", "DS")
    build.mos(NMOS, "DS", "Q8", "VSS")
    build.mos(NMOS, "DS", "Q2", "DT")
    build.mos(NMOS, "DT", "Q5", "VSS")
    build.mos(PMOS, "DN", "Q6", "VDDD")
    build.mos(PMOS, "DN", "Q8", "DP")
    build.mos(PMOS, "DP", "Q2", "VDDD")
    build.mos(PMOS, "DP", "Q5", "VDDD")
    build.inverter("DN", "D")
    return Cell("stepsine_correction", f"Input of stage {GATED}, the counter's self-correction",
                [f"Q{stage}" for stage in INPUTS] + ["D", "VDDD", "VSS"], build.devices, groups=build.groups,
                note=f"D follows Q6 while Q8 or both Q2 and Q5 are high, and is low otherwise, so that every "
                     f"illegal word returns to the legal cycle within {WORST} clocks.")


def sequencer(gates, dff, correct):
    """Self-correcting Johnson counter: sixteen stages and the correction on the input of stage GATED.

    Every illegal word returns to the legal cycle within WORST clocks
    (logic.check_correction), and RST_N clears every stage at once, all
    branches off.
    """
    build = Builder(gates, "VDDD", "VSS")
    for _ in range(CLOCK_DRIVE):
        build.inverter("CLK", "CKN")
    for _ in range(CLOCK_DRIVE):
        build.inverter("CKN", "CK")
    build.inverter("RST_N", "RST")
    cell = Cell("stepsine_sequencer", "Self-correcting Johnson counter",
                ["CLK", "RST_N"] + [f"Q{stage}" for stage in range(1, STAGES + 1)] + ["VDDD", "VSS"],
                build.devices, groups=build.groups,
                note=f"Clock and reset buffers, the {STAGES} stages in order, and the correction gate that gives "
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
    nets = {port: port for port in correct.ports}
    nets["D"] = f"D{GATED}"
    cell.instances.append(Instance("xcorrect", correct, nets))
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
    correct = correction(gates)
    return {"dff": dff, "correction": correct, "sequencer": sequencer(gates, dff, correct),
            "driver": driver(gates)}


# ---------------------------------------------------------------- model

def bit(word, stage):
    return (word >> (stage - 1)) & 1


def corrected(word):
    """The correction gate's output for a word or an array of words (bit k - 1 is stage k)."""
    return bit(word, 6) & (bit(word, 8) | (bit(word, 2) & bit(word, 5)))


def shift(word, stages=STAGES):
    """The Johnson shift: stage k + 1 takes stage k, stage 1 takes the inverse of the last."""
    last = (word >> (stages - 1)) & 1
    return ((word << 1) & ((1 << stages) - 1)) | (1 - last)


def step(word, gate=corrected, gated=GATED, stages=STAGES):
    """The word after one clock edge: the shift, with stage `gated` loading the gate's output.

    Takes a word or an array of words.
    """
    following = shift(word, stages)
    following = (following & ~(1 << (gated - 1))) | (gate(word) << (gated - 1))
    return int(following) if np.ndim(following) == 0 else following


class CorrectionError(ValueError):
    """A self-correction that breaks the legal cycle or leaves some start word outside it."""


def legal_words(stages=STAGES):
    """The 2 * stages words of the Johnson cycle from all branches off."""
    words, word = [], 0
    for _ in range(2 * stages):
        words.append(word)
        word = shift(word, stages)
    return words


def returns(gate=corrected, gated=GATED, stages=STAGES):
    """Clocks from every start word to the legal cycle, by an exhaustive run of all 2^stages.

    Raises CorrectionError when the gate changes a step of the legal cycle or
    when some start word never reaches it, naming the least such word.
    """
    if not 2 <= gated <= stages:
        raise CorrectionError(f"gated stage {gated} must lie within stages 2 to {stages}")
    following = step(np.arange(1 << stages, dtype=np.int64), gate, gated, stages)
    cycle = legal_words(stages)
    for word, after in zip(cycle, cycle[1:] + cycle[:1]):
        if following[word] != after:
            raise CorrectionError(f"the gate on stage {gated} takes the legal word {word:#06x} to "
                                  f"{int(following[word]):#06x} instead of {after:#06x}")
    legal = np.zeros(following.shape, bool)
    legal[cycle] = True

    # after 2^(stages + 1) clocks every word that ever reaches the cycle is in it
    far = following
    for _ in range(stages + 1):
        far = far[far]
    if not legal[far].all():
        raise CorrectionError(f"the gate on stage {gated} leaves start word "
                              f"{int(np.argmin(legal[far])):#06x} outside the legal cycle")
    current, clocks = np.arange(following.size), np.zeros(following.size, int)
    while not legal[current].all():
        outside = ~legal[current]
        clocks[outside] += 1
        current = np.where(outside, following[current], current)
    return clocks


def check_correction(gate=corrected, gated=GATED, stages=STAGES):
    """The most clocks from any start word back to the legal cycle."""
    return int(returns(gate, gated, stages).max())


def slowest(gate=corrected, gated=GATED, stages=STAGES):
    """The least start word of the longest return."""
    return int(np.argmax(returns(gate, gated, stages)))

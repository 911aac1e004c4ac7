# ----------------------------------------------------------------------
# glitch.py  Transient prediction of the staircase on the drawn topology
# ----------------------------------------------------------------------

from pathlib import Path

from eisdrive import spice
from eisdrive.measurement import measure
from eisdrive.schematic import netlist, sheets

EDGE_S = 100e-12
DUMMY_LAG_S = 150e-12
LEAD_STEPS = 2
# The print step is also the largest internal step, so it stays a fraction of a clock step.
TSTEP_DIVISOR = 20


def controls(branches, clock_period, vdd, steps):
    """PWL sources for C and NC of each branch over the lead-in and one period.

    Simulation step q is Johnson step (q - lead) mod 2B, so the first
    measured transition is the edge into step 0, with every branch off.
    """
    period_steps = 2 * branches
    lines = []
    for m in range(1, branches + 1):
        def on(q):
            j = (q - LEAD_STEPS) % period_steps
            return m <= j <= m + branches - 1

        for name, lag, level_on in ((f"C{m}", 0.0, 0.0), (f"NC{m}", DUMMY_LAG_S, vdd)):
            level = lambda state: level_on if state else vdd - level_on
            points = [(0.0, level(on(0)))]
            for q in range(1, steps):
                if on(q) != on(q - 1):
                    edge = q * clock_period + lag
                    points += [(edge, level(on(q - 1))), (edge + EDGE_S, level(on(q)))]
            pairs = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
            lines.append(f"V{name} {name} 0 PWL({pairs})")
    return lines


def deck(spec, sizes, widths, corner, dummy_units, source_ff=None):
    """The analog part with ideal control edges; source_ff puts each branch's routing on its source net."""
    branches = len(sizes.counts)
    core = netlist.spice(sheets.core(sizes, widths, spec.decoupling_pf, dummy_units))
    if source_ff:
        # the extracted wiring of each source net, lumped to ground
        wiring = [f"CW{branch} S{branch} VSS {value:.6g}f" for branch, value in sorted(source_ff.items())]
        core = core.replace(".ends stepsine_core", "\n".join(wiring + [".ends stepsine_core"]))
        if not all(line in core for line in wiring):
            raise ValueError("the core netlist has no .ends line for the source-net wiring")
    clock = 1 / (spec.frequency_hz * spec.steps)
    steps = LEAD_STEPS + 2 * branches + 1
    names = " ".join(f"C{m} NC{m}" for m in range(1, branches + 1))
    lines = [
        f"* staircase transient, corner {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        ".options reltol=1e-3 trtol=1",
        "",
        core,
        "",
        f"XCORE VDD 0 IREF OUT {names} stepsine_core",
        f"VDD VDD 0 {corner.vdd:g}",
        f"IREF VDD IREF {spec.iref_ua:g}u",
        f"VMID MID 0 {corner.vdd * spec.mid_supply:g}",
        f"RL OUT MID {spec.load_ohm:g}",
        *controls(branches, clock, corner.vdd, steps),
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(out) i(vdd)",
        f"tran {clock / TSTEP_DIVISOR:.6g} {steps * clock:.6g}",
        "write staircase.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), clock


def simulate(spec, sizes, widths, corner, runs, dummy_units, source_ff=None):
    """Glitch, amplitude and HD2..HD9 of the staircase from one transient run."""
    text, clock = deck(spec, sizes, widths, corner, dummy_units, source_ff)
    folder = f"staircase_{corner.name}" + ("_wired" if source_ff else "")
    raw = spice.run(text, Path(runs) / folder, "staircase")
    vectors = spice.read(raw)
    time = vectors.get("time")
    out = vectors.get("v(out)")
    if time is None or out is None:
        raise spice.SimulationError(raw.parent, "time or v(out) is missing from the raw file")
    load = (out - corner.vdd * spec.mid_supply) / spec.load_ohm
    first = LEAD_STEPS * clock
    glitch, edge, latency = measure.glitch_fc(time, load, clock, first, 2 * len(sizes.counts))
    amplitudes = measure.harmonics(time, load, spec.frequency_hz, first)
    return {"glitch_fc": glitch, "glitch_edge_fc": edge, "latency_ns": latency * 1e9,
            "tran_amplitude_ua": float(amplitudes[0]) * 1e6, "tran_hd29_dbc": measure.hd29_dbc(amplitudes),
            "tran_harmonics_dbc": measure.harmonics_dbc(amplitudes)}

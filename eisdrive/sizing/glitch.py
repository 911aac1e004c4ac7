# ----------------------------------------------------------------------
# glitch.py  Transient prediction of the staircase on the drawn topology
# ----------------------------------------------------------------------

from pathlib import Path

from eisdrive import spice
from eisdrive.measurement import measure
from eisdrive.schematic import logic, netlist, sheets

EDGE_S = 100e-12
LEAD_STEPS = 2
# The print step is also the largest internal step, so it stays a fraction of a clock step.
TSTEP_DIVISOR = 20


def stage_outputs(branches, clock_period, vdd, steps):
    """PWL sources for the sequencer's stage outputs Q over the lead-in and one period.

    Simulation step q is Johnson step (q - lead) mod 2B, so the first
    measured transition is the edge into step 0, with every branch off.
    Stage m high turns branch m on.
    """
    period_steps = 2 * branches
    lines = []
    for m in range(1, branches + 1):
        def on(q):
            j = (q - LEAD_STEPS) % period_steps
            return m <= j <= m + branches - 1

        level = lambda state: vdd if state else 0.0
        points = [(0.0, level(on(0)))]
        for q in range(1, steps):
            if on(q) != on(q - 1):
                edge = q * clock_period
                points += [(edge, level(on(q - 1))), (edge + EDGE_S, level(on(q)))]
        pairs = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
        lines.append(f"VQ{m} Q{m} 0 PWL({pairs})")
    return lines


def deck(spec, sizes, widths, corner, dummy_units, source_ff=None):
    """The analog part behind the branch drivers; source_ff puts each branch's routing on its source net."""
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
    sources = " ".join(f"v(xcore.s{m})" for m in range(1, branches + 1))
    lines = [
        f"* staircase transient, corner {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        ".options reltol=1e-3 trtol=1",
        "",
        core,
        "",
        netlist.spice(logic.driver(spec.gates)),
        "",
        f"XCORE VDD 0 IREF OUT {names} stepsine_core",
        *(f"XDRIVE{m} Q{m} C{m} NC{m} VDD 0 stepsine_driver" for m in range(1, branches + 1)),
        f"VDD VDD 0 {corner.vdd:g}",
        f"IREF VDD IREF {spec.iref_ua:g}u",
        f"VMID MID 0 {corner.vdd * spec.mid_supply:g}",
        f"RL OUT MID {spec.load_ohm:g}",
        *stage_outputs(branches, clock, corner.vdd, steps),
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save v(out) i(vdd) {sources}",
        f"tran {clock / TSTEP_DIVISOR:.6g} {steps * clock:.6g}",
        "write staircase.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), clock


def simulate(spec, sizes, widths, corner, runs, dummy_units, source_ff=None):
    """Glitch, amplitude, HD2..HD9 and the branch source nets of the staircase from one transient run."""
    text, clock = deck(spec, sizes, widths, corner, dummy_units, source_ff)
    folder = f"staircase_{corner.name}" + ("_wired" if source_ff else "")
    raw = spice.run(text, Path(runs) / folder, "staircase")
    vectors = spice.read(raw)
    branches = len(sizes.counts)
    names = ["time", "v(out)"] + [f"v(xcore.s{m})" for m in range(1, branches + 1)]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise spice.SimulationError(raw.parent, f"{', '.join(missing)} missing from the raw file")
    time = vectors["time"]
    load = (vectors["v(out)"] - corner.vdd * spec.mid_supply) / spec.load_ohm
    first = LEAD_STEPS * clock
    try:
        found = measure.glitches(time, load, clock, first, 2 * branches)
        amplitudes = measure.harmonics(time, load, spec.frequency_hz, first)
        nets = [measure.source_net(time, vectors[f"v(xcore.s{m})"], corner.vdd, clock, first, 2 * branches)
                for m in range(1, branches + 1)]
    except measure.MeasureError as error:
        raise spice.SimulationError(raw.parent, f"the staircase gives no figures: {error}") from None
    if found.skew is None:
        raise spice.SimulationError(raw.parent, "the period has no up-step or no down-step")
    return {"glitch_fc": float(max(abs(found.charges))) * 1e15, "glitch_edge_fc": float(max(abs(found.bare))) * 1e15,
            "latency_ns": found.latency * 1e9, "glitch_skew_ns": found.skew * 1e9,
            "tran_amplitude_ua": float(amplitudes[0]) * 1e6, "tran_hd29_dbc": measure.hd29_dbc(amplitudes),
            "tran_harmonics_dbc": measure.harmonics_dbc(amplitudes),
            "tran_switch_drop_mv": [net.drop * 1e3 for net in nets],
            "source_fall_mv": [net.fall * 1e3 for net in nets]}

# ----------------------------------------------------------------------
# spec.py  Specification of the stepped-sine generator
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from eisdrive import record
from eisdrive.characterisation import plan
from eisdrive.schematic import logic


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float
    high: float


@dataclass(frozen=True)
class Spec:
    path: str
    limits_path: str
    characterisation: plan.Plan
    corners: dict
    rows: dict
    frequency_hz: float
    steps: int
    amplitude_row: Row
    amplitude_ua: float
    load_ohm: float
    mid_supply: float
    iref_ua: float
    reference_ua: float
    decoupling_pf: float
    nmos_finger_ua: float
    cascode_bias_ua: float
    budget: dict
    gates: logic.Gates
    logic_ua: float

    def table_corner(self, name):
        """The characterisation corner that holds this corner's process and temperature."""
        corner = self.corners[name]
        for candidate in self.characterisation.corners.values():
            if candidate.process == corner.process and candidate.temp == corner.temp:
                return candidate.name
        raise KeyError(name)


SECTIONS = {"kit", "limits", "characterisation", "signal", "load", "bias", "budget", "logic"}
BUDGET_ROWS = ("hd29_row", "glitch_row", "supply_to_output_row", "supply_current_row", "area_row")
BUDGET_NUMBERS = {
    "devices": (100, 100000),
    "hd29_mismatch_dbc": (-120.0, 0.0),
    "hd29_output_dbc": (-120.0, 0.0),
    "hd29_rounding_dbc": (-120.0, 0.0),
    "hd29_coupling_dbc": (-120.0, 0.0),
    "glitch_schematic_fc": (0.0, 1000.0),
    "supply_to_output_uav": (0.0, 1000.0),
    "supply_current_ua": (0.0, 10000.0),
    "area_um2": (0.0, 1e7),
    "switch_drop_mv": (1.0, 200.0),
    "headroom_mv": (0.0, 300.0),
    "amplitude_mismatch_pct": (0.1, 50.0),
}


def _relative(base, name):
    path = Path(name)
    return path if path.is_absolute() else Path(base) / path


def _limits(path, field, limits_path):
    """Corners and rows of the locked limits file."""
    data = record.load(limits_path)
    corners = {}
    for index, entry in enumerate(data.get("corner", [])):
        where = f"corner[{index}]."
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise record.RecordError(limits_path, f"{where}{key}", "missing")
        process = record.text(limits_path, entry, "process", where)
        if process not in plan.PROCESSES:
            raise record.RecordError(limits_path, f"{where}process", f"{process!r} is not a process corner")
        cap = entry.get("cap", "typ")
        if cap not in ("typ", "bcs", "wcs"):
            raise record.RecordError(limits_path, f"{where}cap", f"{cap!r} is not typ, bcs or wcs")
        corners[entry["name"]] = Corner(record.text(limits_path, entry, "name", where), process,
                                        record.number(limits_path, entry, "vdd", where, 0.5, 2.0, " V"),
                                        record.number(limits_path, entry, "temp", where, *plan.TEMP_RANGE), cap)
    for name in ("tt", "ss", "ff"):
        if name not in corners:
            raise record.RecordError(limits_path, "corner", f"no corner named {name}")
    rows = {}
    for index, entry in enumerate(data.get("spec", [])):
        if "name" not in entry or "figure" not in entry:
            raise record.RecordError(limits_path, f"spec[{index}]", "a row needs a name and a figure")
        low = entry.get("min", float("-inf"))
        high = entry.get("max", float("inf"))
        rows[entry["name"]] = Row(entry["name"], entry["figure"], float(low), float(high))
    if not rows:
        raise record.RecordError(limits_path, "spec", "no rows")
    return corners, rows


def _row(path, table, key, prefix, rows, limits_path, bounded):
    name = record.text(path, table, key, prefix)
    if name not in rows:
        raise record.RecordError(path, f"{prefix}{key}", f"{name!r} is not a row of {limits_path}")
    row = rows[name]
    if bounded == "both" and not (row.low > float("-inf") and row.high < float("inf")):
        raise record.RecordError(path, f"{prefix}{key}", f"row {name!r} needs both a min and a max")
    if bounded == "max" and not row.high < float("inf"):
        raise record.RecordError(path, f"{prefix}{key}", f"row {name!r} has no max")
    return row


def read(path):
    path = Path(path)
    data = record.load(path)
    record.check_keys(path, data, SECTIONS)
    record.kit_name(path, data)
    base = path.parent

    limits_path = _relative(base, record.text(path, data, "limits"))
    if not limits_path.is_file():
        raise record.RecordError(path, "limits", f"{limits_path} is not a file")
    characterisation_path = _relative(base, record.text(path, data, "characterisation"))
    if not characterisation_path.is_file():
        raise record.RecordError(path, "characterisation", f"{characterisation_path} is not a file")
    characterisation = plan.read(characterisation_path)
    corners, rows = _limits(path, "limits", limits_path)

    signal = record.section(path, data, "signal")
    record.check_keys(path, signal, {"frequency_khz", "steps", "amplitude_row", "amplitude_ua"}, "signal.")
    frequency = record.number(path, signal, "frequency_khz", "signal.", 1.0, 10000.0, " kHz") * 1e3
    steps = record.integer(path, signal, "steps", "signal.", 32, 32)
    amplitude = _row(path, signal, "amplitude_row", "signal.", rows, limits_path, "both")
    target = record.number(path, signal, "amplitude_ua", "signal.", unit=" uA")
    if not amplitude.low <= target <= amplitude.high:
        raise record.RecordError(path, "signal.amplitude_ua",
                                 f"{target:g} uA lies outside row {amplitude.name!r} of {limits_path}, "
                                 f"{amplitude.low:g} to {amplitude.high:g} uA")

    load = record.section(path, data, "load")
    record.check_keys(path, load, {"resistance_kohm", "mid_supply"}, "load.")
    load_ohm = record.number(path, load, "resistance_kohm", "load.", 0.1, 1000.0, " kOhm") * 1e3
    mid_supply = record.number(path, load, "mid_supply", "load.", 0.2, 0.8)

    bias = record.section(path, data, "bias")
    record.check_keys(path, bias, {"iref_ua", "reference_ua", "decoupling_pf", "nmos_finger_ua",
                                   "cascode_bias_ua"}, "bias.")
    iref = record.number(path, bias, "iref_ua", "bias.", 0.1, 100.0, " uA")
    reference = record.number(path, bias, "reference_ua", "bias.", 1.0, 500.0, " uA")
    decoupling = record.number(path, bias, "decoupling_pf", "bias.", 0.0, 2.0, " pF")
    finger = record.number(path, bias, "nmos_finger_ua", "bias.", 0.01, iref, " uA")
    cascode_bias = record.number(path, bias, "cascode_bias_ua", "bias.", 0.05, 100.0, " uA")

    budget = record.section(path, data, "budget")
    record.check_keys(path, budget, set(BUDGET_NUMBERS) | set(BUDGET_ROWS), "budget.")
    shares = {}
    for key, (low, high) in BUDGET_NUMBERS.items():
        shares[key] = record.number(path, budget, key, "budget.", low, high)
    shares["devices"] = record.integer(path, budget, "devices", "budget.", 100, 100000)
    for key in BUDGET_ROWS:
        row = _row(path, budget, key, "budget.", rows, limits_path, "max")
        shares[key] = row
        share = {"hd29_row": "hd29_mismatch_dbc", "glitch_row": "glitch_schematic_fc",
                 "supply_to_output_row": "supply_to_output_uav", "supply_current_row": "supply_current_ua",
                 "area_row": "area_um2"}[key]
        if shares[share] > row.high:
            raise record.RecordError(path, f"budget.{share}", f"{shares[share]:g} exceeds the limit "
                                     f"{row.high:g} of row {row.name!r}, which a budget share cannot do")

    gates = record.section(path, data, "logic")
    record.check_keys(path, gates, {"nmos_w", "pmos_w", "length", "delay_length", "current_ua"}, "logic.")
    sizes = {key: record.length_um(path, gates, key, "logic.", low=0.13 if "length" in key else 0.15, high=10.0)
             for key in ("nmos_w", "pmos_w", "length", "delay_length")}
    logic_ua = record.number(path, gates, "current_ua", "logic.", 0.0, 1000.0, " uA")

    spec = Spec(str(path), str(limits_path), characterisation, corners, rows, frequency, steps, amplitude,
                target, load_ohm, mid_supply, iref, reference, decoupling,
                finger, cascode_bias, shares, logic.Gates(**sizes), logic_ua)
    for name in corners:
        try:
            spec.table_corner(name)
        except KeyError:
            corner = corners[name]
            raise record.RecordError(characterisation_path, "corners",
                                     f"no corner of process {corner.process} at {corner.temp:g} degC, "
                                     f"which corner {name} of {limits_path} needs") from None
    return spec

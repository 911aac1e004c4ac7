# ----------------------------------------------------------------------
# schematic_mc.py  Recorded schematic samples and their check
# ----------------------------------------------------------------------

import argparse
import csv
import datetime
import hashlib
import subprocess
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from eisdrive import kit, record
from eisdrive.sizing import record as sizing_record
from eisdrive.spice import statements
from eisdrive.record import RecordError

CONFIG = Path("signoff/stepsine.toml")
LIMITS = Path("signoff/stepsine.limits.toml")
NETLIST = Path("build/spice/stepsine.spice")
RECORD = Path("records/schematic_mc.toml")
BENCHES = ("tran", "psrr")
CORNER = "tt"
MODEL_FOLDERS = ("models", "osdi")
PARTS = ("netlist", "decks", "spice", "models", "measurement", "signoff")
# The post scripts run this package, and signoff's version sets the sample seeds.
MEASUREMENT = Path(__file__).parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
GENERATOR = "python3 -m eisdrive.measurement.schematic_mc record"
PREFIX = "eisdrive check (project's own, not signoff):"

# values.csv and post.log both print six significant digits
AGREEMENT = 1e-5


@dataclass(frozen=True)
class Sources:
    netlist: Path
    decks: dict
    spice: dict
    models: tuple
    config: Path
    measurement: Path


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    samples: int


# ---------------------------------------------------------------- SPICE text

def subcircuits(text):
    blocks, outside, name, body = {}, [], None, []
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name, body = words[1], [statement]
        elif keyword == ".ends" and name is not None:
            blocks[name] = body
            name = None
        elif name is not None:
            body.append(statement)
        elif keyword != ".end":
            outside.append(statement)
    return blocks, outside


def option_words(text):
    return sorted(re.sub(r"\s*=\s*", "=", text).split())


# ---------------------------------------------------------------- sources and hashes

def read_file(path, part):
    path = Path(path)
    try:
        return path.read_bytes()
    except FileNotFoundError:
        raise RecordError(path, part, "file not found") from None
    except IsADirectoryError:
        raise RecordError(path, part, "is a folder, not a file") from None


def sources(config=CONFIG, netlist=NETLIST, pdk_root=None, root=Path(".")):
    """The files and table that the samples ran on, from the sign-off configuration."""
    data = record.load(config)
    entries = data.get("bench")
    if not isinstance(entries, list):
        raise RecordError(config, "bench", "no [[bench]] entries")
    decks = {}
    for name in BENCHES:
        found = [entry for entry in entries if isinstance(entry, dict) and entry.get("name") == name]
        if len(found) != 1:
            raise RecordError(config, f"bench {name}", "missing" if not found else "given more than once")
        deck = found[0].get("deck")
        if not isinstance(deck, str) or not deck:
            raise RecordError(config, f"bench {name}.deck", f"must name the deck, got {deck!r}")
        decks[name] = Path(root) / deck
    spice = data.get("spice")
    if not isinstance(spice, dict):
        raise RecordError(config, "spice", "missing table" if spice is None else "must be a table")
    options = spice.get("options", "")
    if not isinstance(options, str):
        raise RecordError(config, "spice.options", f"must be a string, got {options!r}")
    ngspice = Path(pdk_root if pdk_root is not None else kit.pdk_root()) / kit.KIT / "libs.tech" / "ngspice"
    models = tuple(ngspice / folder for folder in MODEL_FOLDERS)
    return Sources(Path(netlist), decks, spice, models, Path(config), MEASUREMENT)


def digest(entries):
    """sha256 of labelled byte strings, each length-prefixed so that no two sets collide."""
    hasher = hashlib.sha256()
    for label, content in entries:
        for piece in (label.encode(), content):
            hasher.update(len(piece).to_bytes(8, "big") + piece)
    return hasher.hexdigest()


def model_files(folders):
    files = []
    for folder in folders:
        if not folder.is_dir():
            raise RecordError(folder, "models", "folder not found")
        found = sorted(path for path in folder.rglob("*") if path.is_file())
        if not found:
            raise RecordError(folder, "models", "the folder holds no files")
        files += found
    return sorted(files)


def hashes(source):
    # xschem writes the schematic's absolute path into comments, so only the
    # statements are hashed and a clone in another folder matches
    text = read_file(source.netlist, "netlist").decode(errors="replace")
    netlist = hashlib.sha256("\n".join(statements(text)).encode()).hexdigest()
    decks = digest((name, read_file(path, "decks")) for name, path in source.decks.items())
    spice = digest([("spice", json.dumps(source.spice, sort_keys=True, default=str).encode())])
    base = source.models[0].parent
    models = digest((path.relative_to(base).as_posix(), read_file(path, "models"))
                    for path in model_files(source.models))
    measurement = digest((path.name, read_file(path, "measurement"))
                         for path in sorted(source.measurement.glob("*.py")))
    parts = dict(netlist=netlist, decks=decks, spice=spice, models=models, measurement=measurement,
                 signoff=hashlib.sha256(signoff_version().encode()).hexdigest())
    parts["combined"] = combined(parts)
    return parts


def signoff_version():
    """The first line that signoff --version prints, for example 'signoff 1.6c'."""
    try:
        result = subprocess.run(["signoff", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise RecordError("signoff", "signoff", "the signoff command is not on PATH") from None
    except OSError as error:
        raise RecordError("signoff", "signoff", f"the signoff command cannot run ({error})") from None
    line = (result.stdout or "").strip().splitlines()[:1]
    if result.returncode != 0 or not line or not line[0].startswith("signoff "):
        raise RecordError("signoff", "signoff", f"signoff --version printed no version (exit {result.returncode})")
    return line[0]


def combined(parts):
    return digest((name, parts[name].encode()) for name in PARTS)


def part_paths(source, part):
    if part == "netlist":
        return str(source.netlist)
    if part == "decks":
        return " ".join(str(path) for path in source.decks.values())
    if part == "spice":
        return f"{source.config} [spice]"
    if part == "measurement":
        return f"{source.measurement}/*.py"
    if part == "signoff":
        return signoff_version()
    return " ".join(str(folder) for folder in source.models)


# ---------------------------------------------------------------- limits

def limit_number(path, entry, key, field):
    return record.number(path, entry, key, field) if key in entry else None


def sampled_rows(limits=LIMITS):
    """Rows of the specification that hold on mismatch samples."""
    data = record.load(limits)
    entries = data.get("spec")
    if not isinstance(entries, list):
        raise RecordError(limits, "spec", "no [[spec]] rows")
    rows = []
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise RecordError(limits, f"spec[{index}]", "must be a table")
        if "samples" not in entry:
            continue
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise RecordError(limits, f"spec[{index}].name", f"must name the row, got {name!r}")
        field = f"spec {name}."
        if "statistic" in entry:
            raise RecordError(limits, f"{field}statistic", "only rows that every sample must meet can be checked")
        figure = entry.get("figure")
        if not isinstance(figure, str) or not re.fullmatch(r"\w+\.\w+", figure):
            raise RecordError(limits, f"{field}figure", f"must read BENCH.FIGURE, got {figure!r}")
        bench, figure_name = figure.split(".")
        if bench not in BENCHES:
            raise RecordError(limits, f"{field}figure", f"bench {bench!r} is not recorded ({', '.join(BENCHES)})")
        low = limit_number(limits, entry, "min", field)
        high = limit_number(limits, entry, "max", field)
        if low is None and high is None:
            raise RecordError(limits, field.rstrip("."), "has neither min nor max")
        unit = entry.get("unit", "")
        if not isinstance(unit, str):
            raise RecordError(limits, f"{field}unit", f"must be a string, got {unit!r}")
        samples = record.integer(limits, entry, "samples", field, low=1)
        rows.append(Row(name, bench, figure_name, low, high, unit, samples))
    if not rows:
        raise RecordError(limits, "spec", "no row has samples")
    return rows


def sample_count(limits, rows):
    counts = sorted({row.samples for row in rows})
    if len(counts) != 1:
        raise RecordError(limits, "spec", f"the rows ask for different sample counts ({counts})")
    return counts[0]


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}{unit}"
    if row.high is not None:
        return f"at most {row.high:g}{unit}"
    return f"at least {row.low:g}{unit}"


# ---------------------------------------------------------------- run folder

def finite(path, field, text):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(path, field, f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(path, field, f"{text} is not finite")
    return value


def read_post(path):
    """Figures that the post script printed as name = value."""
    text = read_file(path, None).decode("utf-8", errors="replace")
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = (piece.strip() for piece in line.partition("="))
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise RecordError(path, f"line {number}", f"'{line.strip()}' is not name = value")
        if name in figures:
            raise RecordError(path, f"line {number}", f"{name} is printed twice")
        figures[name] = finite(path, f"line {number} ({name})", value)
    if not figures:
        raise RecordError(path, None, "holds no figures")
    return figures


def read_values(path):
    """Row figures of values.csv at each sample, as {sample: {row: value}}."""
    text = read_file(path, None).decode("utf-8", errors="replace")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(path, "line 1", f"the header must read {','.join(VALUES_HEADER)}")
    samples = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise RecordError(path, f"line {number}", f"{len(fields)} fields where {len(VALUES_HEADER)} are due")
        row, where, value, _, netlist = fields
        match = re.fullmatch(rf"{CORNER} sample (\d+)", where)
        if not match:
            continue
        field = f"line {number} ({row}, {where})"
        if netlist != "schematic":
            raise RecordError(path, field, f"measured on the {netlist or 'unnamed'} netlist, not the schematic")
        figures = samples.setdefault(int(match.group(1)), {})
        if row in figures:
            raise RecordError(path, field, "given twice")
        figures[row] = finite(path, field, value)
    if not samples:
        raise RecordError(path, "where", f"no row at '{CORNER} sample N'")
    return samples


def sample_folders(folder):
    if not folder.is_dir():
        raise RecordError(folder, None, "folder not found")
    numbers = {}
    for path in folder.iterdir():
        match = re.fullmatch(rf"{CORNER}_sample_(\d+)", path.name)
        if match and path.is_dir():
            numbers[int(match.group(1))] = path
    if not numbers:
        raise RecordError(folder, None, f"no {CORNER}_sample_N folders")
    return numbers


def check_run_deck(run_deck, bench, deck, spice):
    """The run's deck holds every statement of the bench deck and runs on the [spice] options."""
    text = read_file(run_deck, None).decode("utf-8", errors="replace")
    found = statements(text)
    present = set(found)
    deck_text = read_file(deck, "decks").decode("utf-8", errors="replace")
    own = statements(deck_text.split("\n", 1)[1] if "\n" in deck_text else "")
    for statement in own:
        if statement not in present:
            raise RecordError(run_deck, None, f"lacks '{statement}' of {deck}, so the {bench} run was not made "
                                              f"on the current deck")
    words = []
    for statement in found:
        keyword = statement.split()[0].lower()
        if keyword in (".option", ".options") and statement not in own:
            words += statement.split(None, 1)[1:]
    used = [word for word in option_words(" ".join(words)) if not word.lower().startswith("seed=")]
    wanted = option_words(spice.get("options", ""))
    if used != wanted:
        raise RecordError(run_deck, ".option", f"ran with '{' '.join(used)}', the [spice] options are "
                                               f"'{' '.join(wanted)}'")


def check_run_netlist(run_netlist, netlist):
    ran = subcircuits(read_file(run_netlist, "netlist").decode("utf-8", errors="replace"))
    built = subcircuits(read_file(netlist, "netlist").decode("utf-8", errors="replace"))
    if ran == built:
        return
    names = sorted(set(ran[0]) | set(built[0]))
    differing = [name for name in names if ran[0].get(name) != built[0].get(name)]
    where = f"subcircuit {differing[0]}" if differing else "the lines outside the subcircuits"
    raise RecordError(run_netlist, "netlist", f"differs from {netlist} in {where}, so the run was not made "
                                              f"on the current netlist")


def read_run(run_folder, source, rows):
    """Every figure of every sample of the run, after the run is matched to the current build."""
    spec = Path(run_folder) / "spec"
    values_path = spec / "values.csv"
    values = read_values(values_path)
    check_run_netlist(Path(run_folder) / "netlists" / f"{source.netlist.stem}.schematic.spice", source.netlist)

    folders = {bench: sample_folders(spec / bench) for bench in BENCHES}
    numbers = sorted(values)
    for bench, found in folders.items():
        if sorted(found) != numbers:
            raise RecordError(spec / bench, None, f"samples {sorted(found)} where {values_path} holds {numbers}")
    if numbers != list(range(1, len(numbers) + 1)):
        raise RecordError(values_path, "where", f"samples {numbers} are not 1 to {len(numbers)}")

    samples = []
    for number in numbers:
        sample = {"number": number}
        for bench in BENCHES:
            folder = folders[bench][number]
            check_run_deck(folder / "run.sp", bench, source.decks[bench], source.spice)
            sample[bench] = read_post(folder / "post.log")
        sample["rows"] = values[number]
        for row in rows:
            figure = sample[row.bench].get(row.figure)
            if figure is None:
                raise RecordError(folders[row.bench][number] / "post.log", row.figure, "missing")
            value = values[number].get(row.name)
            if value is None:
                raise RecordError(values_path, f"{row.name}, {CORNER} sample {number}", "missing")
            if not math.isclose(value, figure, rel_tol=AGREEMENT):
                raise RecordError(values_path, f"{row.name}, {CORNER} sample {number}",
                                  f"{value:g} disagrees with {row.bench}.{row.figure} = {figure:g} in post.log")
        samples.append(sample)
    return samples


# ---------------------------------------------------------------- record

def toml_value(value):
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, int):
        return str(value)
    if isinstance(value, datetime.datetime):
        return value.strftime("%Y-%m-%dT%H:%M:%SZ")
    return json.dumps(str(value))


def aligned(values):
    width = max(len(key) for key in values)
    return [f"{key:<{width}} = {toml_value(value)}" for key, value in values.items()]


def record_text(run_folder, date, command, samples, parts):
    lines = [f"# Generated by {GENERATOR} from {Path(run_folder).as_posix()}; do not edit, run make schematic-mc",
             ""]
    lines += aligned(dict(date=date, command=command, samples=len(samples)))
    lines += ["", "[hash]"] + aligned(parts)
    for sample in samples:
        lines += ["", "[[sample]]", f"number = {sample['number']}"]
        for name in (*BENCHES, "rows"):
            lines += ["", f"[sample.{name}]"] + aligned(sample[name])
    return "\n".join(lines) + "\n"


def record_run(run_folder, out=RECORD, config=CONFIG, limits=LIMITS, netlist=NETLIST, pdk_root=None, root=Path(".")):
    """Write the record of a signoff sim run of the samples at tt."""
    source = sources(config, netlist, pdk_root, root)
    rows = sampled_rows(limits)
    count = sample_count(limits, rows)
    samples = read_run(run_folder, source, rows)
    values_path = Path(run_folder) / "spec" / "values.csv"
    if len(samples) != count:
        raise RecordError(values_path, "where", f"{len(samples)} samples, the rows of {limits} ask for {count}")
    date = datetime.datetime.fromtimestamp(values_path.stat().st_mtime, tz=datetime.timezone.utc)
    command = (f"signoff sim {Path(config).as_posix()} {' '.join(BENCHES)} --schematic --corner {CORNER} "
               f"--samples {count} --out {Path(run_folder).as_posix()}")
    content = record_text(run_folder, date, command, samples, hashes(source))
    sizing_record.write(out, content)
    return read_record(out)


def read_record(path):
    """The record's fields, each checked."""
    path = Path(path)
    data = record.load(path)
    first = path.read_text(encoding="utf-8").partition("\n")[0]
    if not first.startswith(f"# Generated by {GENERATOR}"):
        raise RecordError(path, "line 1", f"must name its generator, {GENERATOR}")
    record.check_keys(path, data, {"date", "command", "samples", "hash", "sample"})
    date = data["date"]
    if not isinstance(date, datetime.datetime) or date.utcoffset() != datetime.timedelta(0):
        raise RecordError(path, "date", f"must be a date and time in UTC, got {date!r}")
    record.text(path, data, "command")
    count = record.integer(path, data, "samples", low=1)

    parts = record.section(path, data, "hash")
    record.check_keys(path, parts, {*PARTS, "combined"}, "hash.")
    for name, value in parts.items():
        if not isinstance(value, str) or not re.fullmatch(r"[0-9a-f]{64}", value):
            raise RecordError(path, f"hash.{name}", f"must be a sha256 in hex, got {value!r}")
    if combined(parts) != parts["combined"]:
        raise RecordError(path, "hash.combined", "is not the hash of its parts")

    samples = data["sample"]
    if not isinstance(samples, list) or not all(isinstance(sample, dict) for sample in samples):
        raise RecordError(path, "sample", "must be [[sample]] tables")
    if len(samples) != count:
        raise RecordError(path, "sample", f"{len(samples)} [[sample]] tables where samples = {count}")
    for index, sample in enumerate(samples, start=1):
        prefix = f"sample {index}."
        record.check_keys(path, sample, {"number", *BENCHES, "rows"}, prefix)
        if record.integer(path, sample, "number", prefix) != index:
            raise RecordError(path, f"{prefix}number", f"is {sample['number']}; samples must run 1 to {count}")
        for name in (*BENCHES, "rows"):
            figures = sample[name]
            if not isinstance(figures, dict) or not figures:
                raise RecordError(path, f"{prefix}{name}", "must be a table of figures")
            for key in figures:
                record.number(path, figures, key, f"{prefix}{name}.")
    return data


# ---------------------------------------------------------------- check

def judge(row, values):
    """Misses and the least margin over the samples, values as {sample: figure}."""
    misses, margins = [], {}
    for number, value in values.items():
        sides = []
        if row.low is not None:
            sides.append(value - row.low)
        if row.high is not None:
            sides.append(row.high - value)
        margins[number] = min(sides)
        if margins[number] < 0:
            misses.append(number)
    worst = min(margins, key=margins.get)
    return misses, worst, margins[worst]


def check(record_path=RECORD, config=CONFIG, limits=LIMITS, netlist=NETLIST, pdk_root=None, root=Path(".")):
    """Hold the record to the current build and to the limits; returns (passed, lines)."""
    data = read_record(record_path)
    rows = sampled_rows(limits)
    source = sources(config, netlist, pdk_root, root)
    current = hashes(source)
    passed = True
    lines = [f"record {record_path} of {data['date']:%Y-%m-%d %H:%M} UTC, {data['samples']} samples at {CORNER} "
             f"on the schematic"]

    # hashes
    for part in PARTS:
        recorded, now = data["hash"][part], current[part]
        if recorded == now:
            lines.append(f"{part} {part_paths(source, part)}: unchanged (sha256 {now[:12]})")
        else:
            passed = False
            lines.append(f"{part} {part_paths(source, part)}: changed since the record (sha256 {now[:12]}, "
                         f"recorded {recorded[:12]}); run make schematic-mc")

    # limits
    for row in rows:
        unit = f" {row.unit}" if row.unit else ""
        if row.samples != data["samples"]:
            passed = False
            lines.append(f"{row.name}: {limits} asks for {row.samples} samples, {record_path} field samples "
                         f"holds {data['samples']}: FAIL")
            continue
        values = {}
        for sample in data["sample"]:
            number = sample["number"]
            figures = sample[row.bench]
            if row.figure not in figures:
                raise RecordError(record_path, f"sample {number}.{row.bench}.{row.figure}", "missing")
            if row.name not in sample["rows"]:
                raise RecordError(record_path, f"sample {number}.rows.{row.name}", "missing")
            value = figures[row.figure]
            if not math.isclose(sample["rows"][row.name], value, rel_tol=AGREEMENT):
                raise RecordError(record_path, f"sample {number}.rows.{row.name}",
                                  f"{sample['rows'][row.name]:g} disagrees with {row.bench}.{row.figure} = {value:g}")
            values[number] = value
        misses, worst, margin = judge(row, values)
        summary = (f"{row.name} {row.bench}.{row.figure}: {min(values.values()):g} to {max(values.values()):g}{unit} "
                   f"on {len(values)} samples, limit {limit_text(row)}")
        if misses:
            passed = False
            listed = ", ".join(f"sample {number} at {values[number]:g}{unit}" for number in misses)
            lines.append(f"{summary}, missed by {listed}: FAIL")
        else:
            lines.append(f"{summary}, least margin {margin:g}{unit} at sample {worst}: pass")
    return passed, lines


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisdrive.measurement.schematic_mc",
                                     description="Records the schematic samples at tt and checks the record.")
    parser.add_argument("--config", type=Path, default=CONFIG, help=f"sign-off configuration (default {CONFIG})")
    parser.add_argument("--limits", type=Path, default=LIMITS, help=f"specification (default {LIMITS})")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"schematic netlist (default {NETLIST})")
    commands = parser.add_subparsers(dest="command", required=True)
    recorder = commands.add_parser("record", help="record the samples of a signoff sim run")
    recorder.add_argument("run_folder", type=Path, help="the --out folder of the signoff sim run")
    recorder.add_argument("--out", type=Path, default=RECORD, help=f"the record (default {RECORD})")
    checker = commands.add_parser("check", help="hold the record to the current build and the limits")
    checker.add_argument("record", type=Path)
    arguments = parser.parse_args(argv)

    if arguments.command == "record":
        try:
            data = record_run(arguments.run_folder, arguments.out, arguments.config, arguments.limits,
                              arguments.netlist)
        except RecordError as error:
            print(f"eisdrive.measurement.schematic_mc record: error: {error}", file=sys.stderr)
            return 2
        print(f"{arguments.out}: {data['samples']} samples recorded, sha256 {data['hash']['combined'][:12]}")
        return 0

    try:
        passed, lines = check(arguments.record, arguments.config, arguments.limits, arguments.netlist)
    except RecordError as error:
        print(f"{PREFIX} error: {error}")
        print(f"{PREFIX} FAIL")
        return 2
    for line in lines:
        print(f"{PREFIX} {line}")
    print(f"{PREFIX} {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

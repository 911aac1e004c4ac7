# ----------------------------------------------------------------------
# spice.py  ngspice runs in their own folders
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
from spicelib import RawRead

from eisdrive import kit

LOG_TAIL = 20
# words of an ngspice log that void a run whose exit status was 0
LOG_MARKERS = ("Error", "error:", "could not find", "unknown subckt")


class SimulationError(Exception):
    """An ngspice run that failed, with its folder and the end of its log."""

    def __init__(self, folder, message, log=None):
        self.folder = str(folder)
        tail = ""
        if log is not None and Path(log).is_file():
            lines = Path(log).read_text(errors="replace").splitlines()[-LOG_TAIL:]
            tail = "\n" + "\n".join(f"    {line}" for line in lines)
        super().__init__(f"ngspice run in {self.folder}: {message}{tail}")


def statements(text):
    """Statements of SPICE text with continuation lines joined, comments and blanks left out, spaces collapsed."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return [" ".join(statement.split()) for statement in joined]


def environment():
    env = dict(os.environ)
    env.update(PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT, OMP_NUM_THREADS="1")
    return env


def run(deck, folder, name, raws=None):
    """Write the deck into its own folder beside the kit's .spiceinit and run it.

    The deck must write NAME.raw itself, or each file of raws. Returns the
    path of the raw file, or the list of paths where raws is given.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = kit.spiceinit()
    if not spiceinit.is_file():
        raise SimulationError(folder, f"the kit's .spiceinit is missing at {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    raw = folder / f"{name}.raw"
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log.name, f"{name}.sp"],
                                cwd=folder, env=environment(), capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError(folder, "ngspice is not on PATH") from None
    if result.returncode != 0:
        raise SimulationError(folder, f"exit status {result.returncode}", log)
    text = log.read_text(errors="replace") if log.is_file() else ""
    for marker in LOG_MARKERS:
        if marker in text:
            raise SimulationError(folder, f"the log reports '{marker}'", log)
    paths = [folder / other for other in raws] if raws else [raw]
    for path in paths:
        if not path.is_file():
            raise SimulationError(folder, f"no {path.name} was written", log)
    return paths if raws else raw


def read(raw):
    """Every vector of an ngspice raw file as a real array, by lower-case name."""
    try:
        data = RawRead(str(raw), traces_to_read="*", dialect="ngspice", verbose=False)
        return {name.lower(): np.real(data.get_trace(name).get_wave()) for name in data.get_trace_names()}
    except Exception as error:
        raise SimulationError(Path(raw).parent, f"cannot read {Path(raw).name}: {error}") from None


def vector(vectors, name):
    """A saved operating-point variable, which ngspice may wrap in i() or v()."""
    for key in (name, f"i({name})", f"v({name})"):
        if key in vectors:
            return vectors[key]
    return None

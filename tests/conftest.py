# ----------------------------------------------------------------------
# conftest.py  Shared fixtures of the eisdrive tests
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from eisdrive import kit
from eisdrive.characterisation import lookup, plan, tables
from eisdrive.layout import cells, writer

CASES = Path(__file__).parent / "cases"
DESIGNS = Path(__file__).parent.parent / "designs"


def draw(record, folder):
    """Write the views of a record and run Magic on each layout script."""
    built, files = cells.build(record)
    writer.write(files, folder)
    for cell in built:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), f"{cell.name}.tcl"],
            cwd=folder, capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, f"magic failed on {cell.name}:\n{result.stderr[-2000:]}"
        assert (folder / f"{cell.name}.gds").is_file(), f"magic wrote no GDS for {cell.name}"
    return {cell.name: cell for cell in built}


@pytest.fixture(scope="session")
def tools():
    missing = [name for name in ("magic", "klayout") if shutil.which(name) is None]
    assert not missing, f"tools not on PATH: {', '.join(missing)}"
    assert kit.kit_path().is_dir(), f"kit not found at {kit.kit_path()}"


@pytest.fixture(scope="session")
def drawn(tools, tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    return folder, draw(CASES / "cells_starting.toml", folder)


@pytest.fixture(scope="session")
def characterisation():
    return plan.read(DESIGNS / "characterisation.toml")


@pytest.fixture(scope="session")
def built(characterisation, tmp_path_factory):
    """Tables of the design's grid at tt and ss, measured once for the session."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("tables")
    paths = tables.build(characterisation, folder / "tables", folder / "runs", jobs=2, corners=["tt", "ss"])
    return folder, lookup.open_tables(paths)

# ----------------------------------------------------------------------
# writer.py  Schematic, symbol and layout views of cells
# ----------------------------------------------------------------------

import os
import tempfile
from pathlib import Path

import jinja2

from eisdrive.schematic import drawing

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("eisdrive", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def render(cell, source, stage="cells", layout=True):
    context = dict(cell=cell, source=source, um=um, stage=stage, sheet=drawing.draw(cell),
                   symbol=drawing.symbol(cell))
    files = {
        f"{cell.name}.sch": TEMPLATES.get_template("cell.sch.j2").render(context),
        f"{cell.name}.sym": TEMPLATES.get_template("cell.sym.j2").render(context),
    }
    if layout:
        files[f"{cell.name}.tcl"] = TEMPLATES.get_template("cell.tcl.j2").render(context)
    return files


def write(files, out):
    """Write every file or none: each lands by rename once all are rendered."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, text in files.items():
            handle, temporary = tempfile.mkstemp(dir=out, prefix=f".{name}.")
            with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
                stream.write(text)
            staged.append((temporary, out / name))
    except BaseException:
        for temporary, _ in staged:
            os.unlink(temporary)
        raise
    for temporary, target in staged:
        os.replace(temporary, target)

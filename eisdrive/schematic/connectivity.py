# ----------------------------------------------------------------------
# connectivity.py  Wires, pins and labels of an xschem sheet
# ----------------------------------------------------------------------

import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from eisdrive import kit
from eisdrive.schematic import drawing

LABELS = ("label", "ipin", "opin", "iopin")
HEADERS = "vGKVSEF"


class SheetError(Exception):
    """A sheet or symbol that cannot be read, so its connections cannot be checked."""


@dataclass
class Sheet:
    path: Path
    properties: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)   # (symbol, x, y, rotation, flip, attributes)
    wires: list = field(default_factory=list)       # (x1, y1, x2, y2)
    texts: list = field(default_factory=list)
    boxes: list = field(default_factory=list)       # (layer, x1, y1, x2, y2, attributes)


# ---------------------------------------------------------------- reader

def braced(text, start, path):
    """The text of the brace group at `start` and the index after it; backslash escapes a brace."""
    if start >= len(text) or text[start] != "{":
        raise SheetError(f"{path}:{line_of(text, start)}: a brace group was expected")
    depth, index, out = 0, start, []
    while index < len(text):
        char = text[index]
        if char == "\\" and index + 1 < len(text):
            out.append(text[index + 1])
            index += 2
            continue
        if char == "{":
            depth += 1
            if depth == 1:
                index += 1
                continue
        elif char == "}":
            depth -= 1
            if depth == 0:
                return "".join(out), index + 1
        out.append(char)
        index += 1
    raise SheetError(f"{path}:{line_of(text, start)}: unclosed brace")


def line_of(text, index):
    return text.count("\n", 0, index) + 1


def attributes(text):
    return {key: value.strip('"') for key, value in re.findall(r'(\w+)=("[^"]*"|\S+)', text)}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    sheet = Sheet(path)
    index, size = 0, len(text)

    def skip(index):
        while index < size and text[index] in " \t\r\n":
            index += 1
        return index

    def numbers(index, count):
        values = []
        for _ in range(count):
            index = skip(index)
            match = re.compile(r"-?[0-9.]+(?:e-?[0-9]+)?").match(text, index)
            if not match:
                raise SheetError(f"{path}:{line_of(text, index)}: a number was expected")
            try:
                values.append(float(match.group()))
            except ValueError:
                raise SheetError(f"{path}:{line_of(text, index)}: '{match.group()}' is no number") from None
            index = match.end()
        return values, index

    if not text.lstrip().startswith("v {"):
        raise SheetError(f"{path}: no xschem version line at the top")
    while True:
        index = skip(index)
        if index >= size:
            break
        tag = text[index]
        index = skip(index + 1)
        if tag in HEADERS:
            body, index = braced(text, index, path)
            if tag == "K":
                sheet.properties = attributes(body)
        elif tag == "C":
            symbol, index = braced(text, index, path)
            (x, y, rotation, flip), index = numbers(index, 4)
            body, index = braced(text, skip(index), path)
            sheet.instances.append((symbol, x, y, int(rotation) % 4, int(flip) % 2, attributes(body)))
        elif tag == "N":
            values, index = numbers(index, 4)
            _, index = braced(text, skip(index), path)
            sheet.wires.append(tuple(values))
        elif tag == "T":
            string, index = braced(text, index, path)
            _, index = numbers(index, 6)
            _, index = braced(text, skip(index), path)
            sheet.texts.append(string)
        elif tag in "LB":
            (layer, *corners), index = numbers(index, 5)
            body, index = braced(text, skip(index), path)
            if tag == "B":
                sheet.boxes.append((int(layer), *corners, attributes(body)))
        elif tag == "A":
            _, index = numbers(index, 6)
            _, index = braced(text, skip(index), path)
        elif tag == "P":
            (_, count), index = numbers(index, 2)
            _, index = numbers(index, 2 * int(count))
            _, index = braced(text, skip(index), path)
        else:
            raise SheetError(f"{path}:{line_of(text, index)}: unknown object '{tag}'")
    return sheet


# ---------------------------------------------------------------- symbols

def libraries(folder):
    """The sheet's own folder, the kit's xschem library and xschem's device library."""
    found = [Path(folder), kit.kit_path() / "libs.tech" / "xschem"]
    program = shutil.which("xschem")
    if program is None:
        raise SheetError("xschem is not on PATH, so its device library cannot be found")
    found.append(Path(program).resolve().parent.parent / "share" / "xschem" / "xschem_library" / "devices")
    return found


def symbol_pins(name, folders, cache):
    """(type, [(pin, x, y)]) of a symbol from the first folder that holds it."""
    if name not in cache:
        path = next((folder / name for folder in folders if (folder / name).is_file()), None)
        if path is None:
            raise SheetError(f"symbol {name} is in none of {', '.join(str(folder) for folder in folders)}")
        symbol = read(path)
        pins = [(box[5]["name"], (box[1] + box[3]) / 2, (box[2] + box[4]) / 2)
                for box in symbol.boxes if box[0] == 5 and "name" in box[5]]
        cache[name] = (symbol.properties.get("type", ""), pins)
    return cache[name]


# ---------------------------------------------------------------- check

def on_segment(point, wire):
    (x, y), (x1, y1, x2, y2) = point, wire
    if (x2 - x1) * (y - y1) != (y2 - y1) * (x - x1):
        return False
    return min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)


def problems(path, folders=None):
    """Shorts, unlabelled nets and open pins of one sheet, each as a line of text.

    As in xschem, a pin or a wire end connects to every wire it lies on
    and to every pin at its place; wires that merely cross do not connect.
    """
    sheet = read(path)
    folders = folders or libraries(Path(path).parent)
    cache = {}

    pins = []          # (owner, pin, point, label)
    for symbol, x, y, rotation, flip, attrs in sheet.instances:
        kind, offsets = symbol_pins(symbol, folders, cache)
        owner = attrs.get("name", symbol)
        if kind in LABELS and "lab" not in attrs:
            return [f"{owner} at ({x:g}, {y:g}) has no lab"]
        for pin, dx, dy in offsets:
            dx, dy = drawing.transform(dx, dy, rotation, flip)
            point = (round(x + dx, 3), round(y + dy, 3))
            pins.append((owner, pin, point, attrs["lab"] if kind in LABELS else None))

    parent = list(range(len(sheet.wires) + len(pins)))

    def find(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    def join(first, second):
        parent[find(first)] = find(second)

    # wires found by their line
    rows, columns, slanted = {}, {}, []
    for index, (x1, y1, x2, y2) in enumerate(sheet.wires):
        if y1 == y2:
            rows.setdefault(y1, []).append(index)
        elif x1 == x2:
            columns.setdefault(x1, []).append(index)
        else:
            slanted.append(index)

    def wires_at(point):
        candidates = rows.get(point[1], []) + columns.get(point[0], []) + slanted
        return [index for index in candidates if on_segment(point, sheet.wires[index])]

    offset = len(sheet.wires)
    places = {}
    for number, (_, _, point, _) in enumerate(pins):
        for index in wires_at(point):
            join(offset + number, index)
        places.setdefault(point, []).append(number)
    for numbers in places.values():
        for number in numbers[1:]:
            join(offset + number, offset + numbers[0])
    for index, (x1, y1, x2, y2) in enumerate(sheet.wires):
        for end in ((x1, y1), (x2, y2)):
            for other in wires_at(end):
                join(index, other)

    groups = {}
    for item in range(len(parent)):
        groups.setdefault(find(item), []).append(item)
    found = []
    for items in groups.values():
        members = [pins[item - offset] for item in items if item >= offset]
        names = sorted({label for _, _, _, label in members if label is not None})
        wires = [sheet.wires[item] for item in items if item < offset]
        if len(names) > 1:
            where = ", ".join(f"{label} at ({point[0]:g}, {point[1]:g})"
                              for _, _, point, label in members if label is not None)
            found.append(f"short between nets {', '.join(names)}: {where}")
        elif not names:
            devices = [f"{pin} of {owner} at ({point[0]:g}, {point[1]:g})" for owner, pin, point, _ in members]
            if not wires:
                found.append(f"pin {devices[0]} is not connected")
            elif devices:
                found.append(f"net without a label: {', '.join(devices)}")
            else:
                x1, y1, x2, y2 = wires[0]
                found.append(f"wire ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) joins nothing and has no label")
    return sorted(found)


def main(argv=None):
    paths = (argv if argv is not None else sys.argv[1:])
    failed = False
    for path in paths:
        try:
            found = problems(path)
        except SheetError as error:
            found = [str(error)]
        for line in found:
            print(f"{path}: {line}")
        failed = failed or bool(found)
    return 1 if failed or not paths else 0


if __name__ == "__main__":
    sys.exit(main())

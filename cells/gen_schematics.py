#!/usr/bin/env python3
"""Write xschem schematics for the leaf cells from their SPICE device lists."""

import argparse
import os
import re
import shutil
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE_DIR = ROOT / "cells" / "src"
OUTPUT_DIR = ROOT / "cells"

XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# supported device kinds: model -> (symbol, symbol pins in netlist order, name letter)
KINDS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ("D", "G", "S", "B"), "X"),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ("D", "G", "S", "B"), "X"),
    "rppd": ("sg13g2_pr/rppd.sym", ("P", "M"), "X"),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ("c0", "c1"), "X"),
    # estimated wire load, an ideal capacitor with no model in the netlist
    "capa": ("devices/capa.sym", ("p", "m"), "C"),
}

PORT_SYMBOLS = {"I": "devices/ipin.sym", "O": "devices/opin.sym", "B": "devices/iopin.sym"}
LABEL_SYMBOL = "devices/lab_pin.sym"

NET_PATTERN = re.compile(r"[A-Za-z0-9_]+$")
VALUE_PATTERN = re.compile(r"[A-Za-z0-9_.+\-]+$")
NUMBER_PATTERN = re.compile(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(t|g|meg|k|mil|m|u|n|p|f|a)?$", re.I)

# sheet geometry
PORT_X = -500
PORT_PITCH = 40
CELL_PITCH_X = 600
CELL_PITCH_Y = 220
CELLS_PER_ROW = 4
HEADING_X = -160
LEAD_X = 20
NOTE_X = 200
NOTE_WRAP = 32
STUB_END = {"up": -60, "down": 60, "left": -60, "right": 100}


class SourceError(Exception):
    pass


@dataclass
class Symbol:
    path: str
    pins: list
    pin_xy: dict
    net_attributes: list
    parameters: list
    letter: str


@dataclass
class Device:
    name: str
    nets: list
    model: str
    parameters: list
    note: str
    line: int


@dataclass
class Group:
    heading: str
    devices: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    title: str
    ports: list
    directions: dict
    groups: list


# symbol libraries

def kit_symbol_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SourceError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem"
    if not path.is_dir():
        raise SourceError(f"no xschem library at {path}")
    return path


def xschem_symbol_dir():
    # xschem honours XSCHEM_SHAREDIR as well, otherwise we assume the usual PREFIX/bin and PREFIX/share layout
    share = os.environ.get("XSCHEM_SHAREDIR")
    if not share:
        program = shutil.which("xschem")
        if not program:
            raise SourceError("xschem is not on PATH and XSCHEM_SHAREDIR is not set")
        share = Path(program).resolve().parent.parent / "share" / "xschem"
    path = Path(share) / "xschem_library"
    if not path.is_dir():
        raise SourceError(f"no xschem library at {path}")
    return path


def read_attributes(text):
    attributes = {}
    for match in re.finditer(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)', text):
        attributes[match.group(1)] = match.group(2)
    return attributes


def load_symbol(libraries, reference, expected_pins, letter):
    path = next((library / reference for library in libraries
                 if (library / reference).is_file()), None)
    if path is None:
        searched = ", ".join(str(library) for library in libraries)
        raise SourceError(f"no symbol {reference} in {searched}")
    try:
        text = path.read_text()
    except OSError as error:
        raise SourceError(f"cannot read symbol {path}: {error.strerror}")

    boxes = []
    for line in text.splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
            attributes = read_attributes(match.group(5))
            boxes.append((attributes, ((x1 + x2) / 2, (y1 + y2) / 2)))

    # xschem orders @pinlist by sim_pinnumber when every pin has one
    if boxes and all("sim_pinnumber" in attributes for attributes, _ in boxes):
        boxes.sort(key=lambda box: int(box[0]["sim_pinnumber"]))
    pins = [attributes["name"] for attributes, _ in boxes]
    if tuple(pins) != expected_pins:
        raise SourceError(f"{path}: pin order {pins}, expected {list(expected_pins)}")
    pin_xy = {attributes["name"]: xy for attributes, xy in boxes}

    match = re.search(r'(?<![\w])format="((?:[^"\\]|\\.)*)"', text)
    if not match:
        raise SourceError(f"{path}: no format attribute")
    tokens = match.group(1).split()
    if letter == "X" and tokens[:2] == ["@spiceprefix@name", "@pinlist"] and "@model" in tokens:
        # bare attributes between @pinlist and @model are nets (rppd body)
        model_index = tokens.index("@model")
        net_attributes = [token[1:] for token in tokens[2:model_index]]
        parameters = []
        rest = tokens[model_index + 1:]
    elif letter != "X" and tokens[:3] == ["@name", "@pinlist", "@value"]:
        net_attributes = []
        parameters = ["value"]
        rest = tokens[3:]
    else:
        raise SourceError(f"{path}: unexpected format '{match.group(1)}'")

    for token in rest:
        key, _, value = token.partition("=")
        if value != "@" + key:
            raise SourceError(f"{path}: unexpected format token '{token}'")
        parameters.append(key)

    return Symbol(reference, pins, pin_xy, net_attributes, parameters, letter)


# source parsing

def logical_lines(text):
    """Join '+' continuations and split off '; note' text."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        body, _, note = raw.partition(";")
        body = body.rstrip()
        note = note.strip()
        if body.startswith("+"):
            # continue the last statement, skipping comments in between as ngspice does
            target = next((index for index in range(len(lines) - 1, -1, -1)
                           if lines[index][1] and not lines[index][1].startswith("*")), None)
            if target is None:
                raise SourceError(f"line {number}: continuation without a line to continue")
            start, previous, previous_note = lines[target]
            lines[target] = (start, previous + " " + body[1:].strip(),
                             " ".join(part for part in (previous_note, note) if part))
        else:
            lines.append((number, body.strip(), note))
    return lines


def parse_device(number, text, note, symbols):
    tokens = text.split()
    positional = []
    parameters = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not VALUE_PATTERN.match(value):
                raise SourceError(f"line {number}: cannot use parameter '{token}'")
            parameters.append((key.lower(), value))
        elif parameters:
            raise SourceError(f"line {number}: '{token}' after the parameters")
        else:
            positional.append(token)

    name = tokens[0]
    if not NET_PATTERN.match(name):
        raise SourceError(f"line {number}: cannot use device name '{name}'")
    if len(positional) < 2:
        raise SourceError(f"line {number}: {name} has no model")
    model = positional[-1]
    nets = positional[:-1]
    if model not in KINDS:
        raise SourceError(f"line {number}: unknown device kind '{model}' for {name}")
    symbol = symbols[model]

    # kit devices are subcircuits, and xschem adds the X itself through spiceprefix
    if name[0].upper() != symbol.letter or len(name) < 2:
        raise SourceError(f"line {number}: {model} device name {name} must start with {symbol.letter}")

    expected = len(symbol.pins) + len(symbol.net_attributes)
    if len(nets) != expected:
        raise SourceError(f"line {number}: {name} has {len(nets)} nets, {model} takes {expected}")
    for net in nets:
        if not NET_PATTERN.match(net):
            raise SourceError(f"line {number}: cannot use net name '{net}'")

    keys = [key for key, _ in parameters]
    if len(set(keys)) != len(keys):
        raise SourceError(f"line {number}: {name} repeats a parameter")
    unknown = [key for key in keys if key not in symbol.parameters]
    if unknown:
        raise SourceError(f"line {number}: {model} does not netlist {', '.join(unknown)}")
    missing = [key for key in symbol.parameters if key not in keys]
    if missing:
        raise SourceError(f"line {number}: {name} must give {', '.join(missing)}")

    value = dict(parameters).get("value")
    if symbol.letter != "X" and not NUMBER_PATTERN.match(value):
        raise SourceError(f"line {number}: {name} value '{value}' must be a number with an optional scale suffix")

    return Device(name, nets, model, parameters, note, number)


def parse_source(path, symbols):
    lines = logical_lines(path.read_text())
    if not lines or lines[0][1].lower().startswith(".subckt"):
        raise SourceError("line 1: the first line is the title, put the .subckt below it")
    title = lines[0][1].lstrip("*").strip()

    cell = None
    pininfo = {}
    pininfo_line = {}
    finished = False
    pending_heading = []

    for number, text, note in lines[1:]:
        lowered = text.lower()
        if not text:
            continue

        if lowered.startswith(".subckt"):
            if cell or finished:
                raise SourceError(f"line {number}: only one .subckt per file")
            tokens = text.split()
            if len(tokens) < 2:
                raise SourceError(f"line {number}: .subckt without a name")
            if any("=" in token for token in tokens[2:]):
                raise SourceError(f"line {number}: subcircuit parameters are not supported")
            ports = tokens[2:]
            if len(set(ports)) != len(ports):
                raise SourceError(f"line {number}: repeated port")
            for port in ports:
                if not NET_PATTERN.match(port):
                    raise SourceError(f"line {number}: cannot use port name '{port}'")
            cell = Cell(tokens[1], title, ports, {}, [])
            continue

        if lowered.startswith("*.pininfo"):
            for item in text.split()[1:]:
                port, _, direction = item.partition(":")
                if direction.upper() not in PORT_SYMBOLS:
                    raise SourceError(f"line {number}: pin direction in '{item}' must be I, O or B")
                pininfo[port] = direction.upper()
                pininfo_line[port] = number
            continue

        if text.startswith("*"):
            heading = text.lstrip("*").strip()
            if heading and cell and not finished:
                pending_heading.append(heading)
            continue

        if lowered == ".ends" or lowered.startswith(".ends "):
            if not cell or finished:
                raise SourceError(f"line {number}: .ends without .subckt")
            finished = True
            continue

        if lowered == ".end":
            continue

        if not cell or finished:
            raise SourceError(f"line {number}: '{text}' is outside the .subckt")
        if text.startswith("."):
            raise SourceError(f"line {number}: '{text.split()[0]}' is not supported in a leaf cell")

        if pending_heading or not cell.groups:
            cell.groups.append(Group("\n".join(pending_heading)))
            pending_heading = []
        cell.groups[-1].devices.append(parse_device(number, text, note, symbols))

    if not cell:
        raise SourceError("no .subckt")
    if not finished:
        raise SourceError(f".subckt {cell.name} has no .ends")
    if cell.name != path.stem:
        raise SourceError(f".subckt {cell.name} must be named after its file {path.name}")

    for port, number in pininfo_line.items():
        if port not in cell.ports:
            raise SourceError(f"line {number}: *.pininfo names {port}, which is not a port")
    missing = [port for port in cell.ports if port not in pininfo]
    if missing:
        raise SourceError(f"*.pininfo gives no direction for {', '.join(missing)}")
    cell.directions = pininfo

    devices = [device for group in cell.groups for device in group.devices]
    if not devices:
        raise SourceError(f".subckt {cell.name} has no devices")
    seen = {}
    for device in devices:
        if device.name.upper() in seen:
            raise SourceError(f"line {device.line}: {device.name} repeats line {seen[device.name.upper()]}")
        seen[device.name.upper()] = device.line

    # xschem expects unique instance names, and XCW1 and CW1 would both be CW1 on the sheet
    instances = {}
    for device in devices:
        instance = instance_name(device, symbols[device.model]).upper()
        if instance in instances:
            raise SourceError(f"line {device.line}: {device.name} and line {instances[instance]} "
                              f"share the instance name {instance}")
        instances[instance] = device.line

    return cell


# schematic writing

def instance_name(device, symbol):
    return device.name[1:] if symbol.letter == "X" else device.name


def escape_text(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def number(value):
    value = round(value, 4)
    return str(int(value)) if value == int(value) else f"{value:g}"


def text_item(text, x, y, size):
    return f"T {{{escape_text(text)}}} {number(x)} {number(y)} 0 0 {size} {size} {{}}"


def stub_direction(x, y):
    if abs(x) > abs(y):
        return "right" if x > 0 else "left"
    return "down" if y > 0 else "up"


class Sheet:
    def __init__(self):
        self.texts = []
        self.wires = []
        self.instances = []
        self.label_count = 0

    def label(self, net, x, y, text_left):
        self.label_count += 1
        flip = 0 if text_left else 1
        self.instances.append(
            f"C {{{LABEL_SYMBOL}}} {number(x)} {number(y)} 0 {flip} "
            f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def place_device(self, device, symbol, cell_x, cell_y):
        # line up the top lead of every symbol so transistors and passives share a column
        lead_x = min((x for x, y in symbol.pin_xy.values() if y < 0), default=0)
        origin_x = cell_x + LEAD_X - lead_x
        origin_y = cell_y

        attributes = [f"name={instance_name(device, symbol)}"]
        attributes += [f"{key}={value}" for key, value in device.parameters]
        if symbol.letter == "X":
            attributes.append(f"model={device.model}")
            extra_nets = device.nets[len(symbol.pins):]
            attributes += [f"{key}={net}" for key, net in zip(symbol.net_attributes, extra_nets)]
            attributes.append("spiceprefix=X")
        self.instances.append(f"C {{{symbol.path}}} {number(origin_x)} {number(origin_y)} 0 0 {{"
                              + "\n".join(attributes) + "\n}")

        pin_nets = dict(zip(symbol.pins, device.nets))
        for pin in symbol.pins:
            pin_x, pin_y = symbol.pin_xy[pin]
            direction = stub_direction(pin_x, pin_y)
            if direction in ("left", "right"):
                end_x, end_y = STUB_END[direction], pin_y
            else:
                end_x, end_y = pin_x, STUB_END[direction]
            start = (origin_x + pin_x, origin_y + pin_y)
            end = (origin_x + end_x, origin_y + end_y)
            net = pin_nets[pin]

            # xschem stores wires with the lower end first
            first, second = sorted((start, end))
            self.wires.append(f"N {number(first[0])} {number(first[1])} "
                              f"{number(second[0])} {number(second[1])} {{lab={net}}}")
            self.label(net, end[0], end[1], text_left=direction == "left")

        if device.note:
            note = "\n".join(textwrap.wrap(device.note, NOTE_WRAP))
            self.texts.append(text_item(note, cell_x + NOTE_X, cell_y - 40, 0.3))

    def render(self):
        return XSCHEM_HEADER + "".join(line + "\n" for line in self.texts + self.wires + self.instances)


def draw(cell, symbols, source_name):
    sheet = Sheet()
    sheet.texts.append(text_item(cell.title or cell.name, PORT_X, -260, 0.6))
    sheet.texts.append(text_item(
        f"Generated by cells/gen_schematics.py from {source_name}, edit the source and regenerate.",
        PORT_X, -200, 0.3))

    # ports, in .subckt order so xschem writes the same port order
    sheet.texts.append(text_item("Ports", PORT_X - 60, -80, 0.5))
    for index, port in enumerate(cell.ports):
        symbol = PORT_SYMBOLS[cell.directions[port]]
        sheet.instances.append(
            f"C {{{symbol}}} {PORT_X} {index * PORT_PITCH} 0 0 {{name=p{index + 1} lab={port}}}")

    # device groups, one band each
    band_top = -80
    for group in cell.groups:
        if group.heading:
            sheet.texts.append(text_item(group.heading, HEADING_X, band_top, 0.5))
        first_row = band_top + 120
        for index, device in enumerate(group.devices):
            row, column = divmod(index, CELLS_PER_ROW)
            sheet.place_device(device, symbols[device.model],
                               column * CELL_PITCH_X, first_row + row * CELL_PITCH_Y)
        rows = (len(group.devices) + CELLS_PER_ROW - 1) // CELLS_PER_ROW
        band_top = first_row + (rows - 1) * CELL_PITCH_Y + 140

    return sheet.render()


def display_path(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def generate(source, output, symbols):
    cell = parse_source(source, symbols)
    text = draw(cell, symbols, display_path(source))
    if output.exists() and output.read_text() == text:
        return False
    output.write_text(text)
    return True


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names or .spice files (default: every source)")
    parser.add_argument("--src", type=Path, default=SOURCE_DIR, help="source folder for cell names")
    parser.add_argument("--out", type=Path, default=OUTPUT_DIR, help="folder for the .sch files")
    arguments = parser.parse_args()

    if arguments.cells:
        sources = [Path(cell) if cell.endswith(".spice") else arguments.src / f"{cell}.spice"
                   for cell in arguments.cells]
    else:
        sources = sorted(arguments.src.glob("*.spice"))
        if not sources:
            print(f"no sources in {display_path(arguments.src)}", file=sys.stderr)

    try:
        libraries = [kit_symbol_dir(), xschem_symbol_dir()]
        symbols = {model: load_symbol(libraries, reference, pins, letter)
                   for model, (reference, pins, letter) in KINDS.items()}
    except SourceError as error:
        print(f"gen_schematics: {error}", file=sys.stderr)
        return 1

    failed = 0
    arguments.out.mkdir(parents=True, exist_ok=True)
    for source in sources:
        output = arguments.out / f"{source.stem}.sch"
        try:
            changed = generate(source, output, symbols)
        except SourceError as error:
            print(f"{display_path(source)}: {error}", file=sys.stderr)
            failed += 1
        except OSError as error:
            print(f"{display_path(source)}: {error.strerror}", file=sys.stderr)
            failed += 1
        else:
            state = "written" if changed else "unchanged"
            print(f"{display_path(output)} {state}")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

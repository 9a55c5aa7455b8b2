"""Area of each cocshaper block and of the channel, drawn or estimated from devices."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

DRAWN = ("cdta_second", "cdta_third")
UNDRAWN = ("bias_dac", "cdta_input", "output_stage", "baseline_holder")

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA_MODELS = MOS_MODELS + ("cap_cmim", "rppd")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                    re.IGNORECASE)


class AreaError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    width_um: float
    length_um: float
    count: int

    @property
    def area_um2(self):
        return self.width_um * self.length_um * self.count


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise AreaError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def logical_lines(text):
    """Yield (line_number, line) with '+' continuations joined and comments dropped."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise AreaError(f"line {number}: continuation with nothing to continue")
            current += " " + line[1:]
            continue
        if current is not None:
            yield start, current
        current, start = line, number
    if current is not None:
        yield start, current


def parse_device(number, line):
    fields = line.split()
    params = {}
    nodes_and_model = []
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            params[key.lower()] = value
        else:
            nodes_and_model.append(field)
    if not nodes_and_model:
        raise AreaError(f"line {number}: no model in {line!r}")
    model = nodes_and_model[-1]
    if model not in AREA_MODELS:
        raise AreaError(f"line {number}: unknown device {model!r}")
    for key in ("w", "l"):
        if key not in params:
            raise AreaError(f"line {number}: {fields[0]} has no {key}")

    width = spice_number(params["w"]) * 1e6
    length = spice_number(params["l"]) * 1e6
    count = spice_number(params.get("m", "1"))
    if model in MOS_MODELS:
        # The kit's w is the total over the ng fingers, so ng adds no area.
        fingers = spice_number(params.get("ng", "1"))
        if fingers < 1 or fingers != int(fingers):
            raise AreaError(f"line {number}: {fields[0]} has ng={params['ng']}")
    if not (width > 0 and length > 0 and count >= 1 and count == int(count)):
        raise AreaError(f"line {number}: {fields[0]} has w={params['w']} l={params['l']} "
                        f"m={params.get('m', '1')}")
    return Device(fields[0], model, width, length, int(count))


def read_devices(text, cell):
    """Return the devices of subcircuit `cell` in a flat netlist of the kit's devices."""
    devices = []
    inside = found = ended = False
    for number, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if line.split()[1:2] == [cell]:
                inside = found = True
            continue
        if word == ".ends":
            if inside:
                inside, ended = False, True
            continue
        if not inside or word.startswith("."):
            continue

        # ideal C and R stand for estimated wiring, or tie floating nodes, and take no area
        if word[0] in "cr":
            continue
        if word[0] != "x":
            raise AreaError(f"line {number}: unexpected element {line!r}")
        devices.append(parse_device(number, line))

    if not found:
        raise AreaError(f"no .subckt {cell}")
    if not ended:
        raise AreaError(f".subckt {cell} has no .ends")
    if not devices:
        raise AreaError(f".subckt {cell} has no devices")
    return devices


def netlist_devices(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaError(f"cannot read {path} ({error.strerror})") from None
    try:
        return read_devices(text, cell)
    except AreaError as error:
        raise AreaError(f"{path}: {error}") from None


def device_area(devices):
    return sum(device.area_um2 for device in devices)


def gds_area(path, cell):
    """Bounding-box area of `cell` in a GDS file, in um2."""
    import klayout.db

    if not Path(path).is_file():
        raise AreaError(f"{path} is missing")
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"{path}: {error}") from None
    index = layout.cell_by_name(cell) if layout.has_cell(cell) else None
    if index is None:
        raise AreaError(f"{path} has no cell {cell}")
    box = layout.cell(index).dbbox()
    if box.empty() or not box.area() > 0:
        raise AreaError(f"{path}: cell {cell} is empty")
    return box.width(), box.height()


@dataclass
class BlockArea:
    name: str
    device_um2: float
    area_um2: float
    estimated: bool
    width_um: float = 0.0
    height_um: float = 0.0


def channel_areas(netlist_dir, layout_dir):
    """Return (blocks, layout_factor) with the drawn blocks first."""
    blocks = []
    for cell in DRAWN:
        devices = device_area(netlist_devices(Path(netlist_dir) / f"{cell}.spice", cell))
        width, height = gds_area(Path(layout_dir) / f"{cell}.gds", cell)
        blocks.append(BlockArea(cell, devices, width * height, False, width, height))

    # one factor from both drawn blocks together, so the larger block weighs more
    factor = sum(block.area_um2 for block in blocks) / sum(block.device_um2 for block in blocks)

    for cell in UNDRAWN:
        devices = device_area(netlist_devices(Path(netlist_dir) / f"{cell}.spice", cell))
        blocks.append(BlockArea(cell, devices, devices * factor, True))
    return blocks, factor


def table(blocks, factor):
    lines = [f"{'block':<16} {'devices um2':>12} {'area um2':>12} {'ratio':>6}  source"]
    for block in blocks:
        if block.estimated:
            source = f"estimated, devices x {factor:.2f}"
        else:
            source = f"drawn, GDS box {block.width_um:.1f} x {block.height_um:.1f} um"
        lines.append(f"{block.name:<16} {block.device_um2:>12.0f} {block.area_um2:>12.0f} "
                     f"{block.area_um2 / block.device_um2:>6.2f}  {source}")
    devices = sum(block.device_um2 for block in blocks)
    total = sum(block.area_um2 for block in blocks)
    lines.append(f"{'channel':<16} {devices:>12.0f} {total:>12.0f} {total / devices:>6.2f}  "
                 f"sum, {total / 1e6:.3f} mm2")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m cocshaper.area NETLIST_DIR LAYOUT_DIR", file=sys.stderr)
        return 2
    try:
        blocks, factor = channel_areas(argv[0], argv[1])
    except AreaError as error:
        print(f"cocshaper.area: {error}", file=sys.stderr)
        return 1
    print(table(blocks, factor))
    print(f"layout_factor = {factor:.3f}")
    print(f"channel_area_um2 = {sum(block.area_um2 for block in blocks):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

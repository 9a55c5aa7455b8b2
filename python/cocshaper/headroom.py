"""Saturation margin (PSP's vsat = Vds - Vdsat) of every device of the channel meant to be saturated.

Run by signoff as the headroom bench, it prints the smallest margin over idle and the 500 fC
pulse. Run as `python -m cocshaper.headroom report OUTDIR CORNER...`, it runs the same deck on
the built netlists and prints every listed device's margin, idle and at the peak.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cocshaper.ngspice import RunError, run_batch

PROJECT_ROOT = Path(__file__).resolve().parents[2]
CHANNEL = PROJECT_ROOT / "spice" / "cocshaper.spice"
STIMULUS = PROJECT_ROOT / "benches" / "headroom.spice"
TOP = "cocshaper"
TOP_INSTANCE = "xdut"
DEVICES = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
IDLE_WINDOW = (3e-6, 5e-6)
PULSE_WINDOW = (5e-6, 12e-6)
TIMEOUT_S = 1800

# Devices not meant to be saturated, by cell and name. Dummies and MOS capacitors (drain on
# source) and diode-connected devices (gate on drain, or on source where a drawn device has
# the two swapped) are left out by their nets in every cell, drawn ones too.
NOT_SATURATED = {
    "bias_dac": {
        # code switches, in triode when on and without current when off
        **{f"xs{bit}": "code switch" for bit in range(5)},
        **{f"xsn{bit}": "code switch to vdd" for bit in range(5)},
        # bit inverters, logic levels
        **{f"x{kind}{bit}": "bit inverter" for kind in ("ip", "in", "bp", "bn") for bit in range(5)},
        "xmsu": "start-up injector, off once the master runs",
        "xmsi": "start-up sense copy, pulls its gate node to vdd in triode by design",
    },
    "baseline_holder": {
        "xminp": "timer inverter", "xminn": "timer inverter",
        "xmenp": "enable inverter", "xmenn": "enable inverter",
        "xmsw": "fast-mode switch",
        "xmfs1": "fast-mode output switch", "xmfs2": "fast-mode output switch",
        "xmtt": "timer source, charges its capacitor to vdd and so ends in triode",
        # the fast-mode transconductor carries no current once start-up is over
        "xmtb": "fast-mode tail, off at idle", "xmf1": "fast-mode pair, off at idle",
        "xmf2": "fast-mode pair, off at idle", "xmfc": "fast-mode mirror, off at idle",
    },
}


class HeadroomError(Exception):
    pass


# Netlist reading

def read_lines(path, seen=None):
    """The netlist's lines, continuations joined and .include files read in place."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise HeadroomError(f"{path} is missing")
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    lines = []
    for line in joined:
        match = re.match(r"\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            lines += read_lines(path.parent / match.group(1), seen)
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """Each subcircuit's instances as (name, cell, {port: net}) with ports by position."""
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w],
                              "instances": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            cells[current]["instances"].append((keyword, nodes[-1], nodes[:-1]))
    return cells


def listed_devices(cells, top=TOP, prefix=TOP_INSTANCE):
    """Every MOS under the top cell as (save path, cell, instance, nets), with the left-out ones."""
    listed, left_out, named = [], [], set()

    def walk(cell, path, mapping):
        if cell not in cells:
            raise HeadroomError(f"subcircuit {cell} is not in the netlist")
        for name, model, nodes in cells[cell]["instances"]:
            nets = [mapping.get(node, f"{path}.{node}") for node in nodes]
            if model in DEVICES:
                drain, gate, source = nodes[:3]
                reason = NOT_SATURATED.get(cell, {}).get(name)
                if reason:
                    named.add((cell, name))
                elif drain == source:
                    reason = "dummy or capacitor"
                # a drawn device may have drain and source swapped
                elif gate in (drain, source):
                    reason = "diode"
                entry = (f"@n.{path}.{name}.{DEVICES[model]}[vsat]", cell, name, nodes[:4])
                (left_out if reason else listed).append(entry + (reason,) if reason else entry)
            elif model in cells:
                ports = cells[model]["ports"]
                if len(ports) != len(nodes):
                    raise HeadroomError(f"{path}.{name} has {len(nodes)} nets for {len(ports)} ports")
                walk(model, f"{path}.{name}", dict(zip(ports, nets)))

    walk(top, prefix, {})
    stale = [f"{cell}.{name}" for cell, names in NOT_SATURATED.items()
             for name in names if (cell, name) not in named]
    if stale:
        raise HeadroomError(f"left out by name but not in the netlist: {', '.join(stale)}")
    if not listed:
        raise HeadroomError("no device to judge")
    return listed, left_out


# Deck and its figures

def deck_text(header, netlist, devices, code=16):
    lines = [
        "* cocshaper headroom: saturation margin of every listed device, idle and at 500 fC",
        f".include {header}",
        f".include {netlist}",
        f".include {CHANNEL}",
        f".param trimcode = {code}",
        f".include {STIMULUS}",
        ".control",
        "set num_threads=1",
    ]
    for start in range(0, len(devices), 20):
        lines.append("save " + " ".join(path for path, *_ in devices[start:start + 20]))
    lines.append("tran 5n 12u 0 5n")
    for index, (path, *_rest) in enumerate(devices):
        lines.append(f"let m{index} = {path}")
        lines.append(f"meas tran idle{index} min m{index} from={IDLE_WINDOW[0]} to={IDLE_WINDOW[1]}")
        lines.append(f"meas tran pulse{index} min m{index} from={PULSE_WINDOW[0]} to={PULSE_WINDOW[1]}")
        lines.append(f"echo \"margin {index} $&idle{index} $&pulse{index}\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_margins(log_text, devices):
    margins = {}
    for match in re.finditer(r"^margin (\d+) (\S+) (\S+)\s*$", log_text, re.MULTILINE):
        index = int(match.group(1))
        try:
            idle, pulse = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise HeadroomError(f"unreadable margin line: {match.group(0)!r}") from None
        if not (math.isfinite(idle) and math.isfinite(pulse)):
            raise HeadroomError(f"margin of device {index} is not a number")
        margins[index] = (idle, pulse)
    missing = [devices[i][0] for i in range(len(devices)) if i not in margins]
    if missing:
        raise HeadroomError(f"no margin printed for {len(missing)} devices, first {missing[0]}")
    return [margins[i] for i in range(len(devices))]


def simulate(header, netlist, folder, code=16):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    devices, left_out = listed_devices(subcircuits(read_lines(netlist) + read_lines(CHANNEL)))
    deck = folder / "headroom.spice"
    deck.write_text(deck_text(header, netlist, devices, code))
    log = folder / "headroom.log"
    run_batch(deck, folder, log, TIMEOUT_S)
    text = log.read_text()
    if re.search(r"^error|aborted|timestep too small", text, re.IGNORECASE | re.MULTILINE):
        raise HeadroomError(f"the transient failed, see {log}")
    return devices, left_out, read_margins(text, devices)


def label(device):
    path, cell, name, nets = device[:4]
    instance = path[3:path.rindex(".n")]
    return f"{instance} ({cell} {name}, d {nets[0]} g {nets[1]} s {nets[2]})"


# Entry points

def bench(environ):
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(key)]
    if missing:
        raise HeadroomError(f"{', '.join(missing)} not set")
    folder = environ.get("SIGNOFF_DIR") or "."
    devices, left_out, margins = simulate(os.path.abspath(environ["SIGNOFF_HEADER"]),
                                          os.path.abspath(environ["SIGNOFF_NETLIST"]), folder)
    worst = min(range(len(devices)), key=lambda i: min(margins[i]))
    idle, pulse = margins[worst]
    print(f"devices judged: {len(devices)}, left out: {len(left_out)}")
    print(f"worst device: {label(devices[worst])}, idle {idle * 1e3:.1f} mV, pulse {pulse * 1e3:.1f} mV")
    print(f"saturation_margin_mv = {min(idle, pulse) * 1e3:.2f}")


def report(folder, corner_names, code=16):
    from cocshaper import records

    os.environ["PDK"] = "ihp-sg13g2"
    corners = records.corners()
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise HeadroomError(f"unknown corner {', '.join(unknown)}")

    def one(name):
        header, netlist = records.prepare(Path(folder).resolve() / name, corners[name])
        return name, simulate(header, netlist, Path(folder) / name, code)

    with ThreadPoolExecutor(max_workers=len(corner_names)) as pool:
        results = dict(pool.map(one, corner_names))

    devices, left_out, _ = results[corner_names[0]]
    print(f"Saturation margin Vds - Vdsat (mV) at code {code}, idle (3 to 5 us) and over the "
          f"500 fC pulse (5 to 12 us), worst first")
    heading = "".join(f"{name + ' idle':>15}{name + ' pulse':>15}" for name in corner_names)
    print(f"{'device':<60}{heading}")
    worst = [min(min(results[name][2][i]) for name in corner_names) for i in range(len(devices))]
    for i in sorted(range(len(devices)), key=lambda i: worst[i]):
        values = "".join(f"{results[name][2][i][0] * 1e3:15.1f}{results[name][2][i][1] * 1e3:15.1f}"
                         for name in corner_names)
        cell, name, nets = devices[i][1:4]
        print(f"{cell + ' ' + name + ' (' + ' '.join(nets[:3]) + ')':<60}{values}")
    print("\nLeft out:")
    for path, cell, name, nets, reason in left_out:
        print(f"  {cell} {name}: {reason}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] == "report":
            if len(argv) < 3:
                raise HeadroomError("usage: python -m cocshaper.headroom report OUTDIR CORNER...")
            report(argv[1], argv[2:])
        else:
            bench(os.environ)
    except (HeadroomError, RunError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Which transistors set the cocshaper baseline offset under threshold mismatch."""

import math
import os
import re
import shutil
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cocshaper.ngspice import RunError, run_batch

CELLS = ("bias_dac", "cdta_input", "cdta_second", "cdta_third", "output_stage", "baseline_holder")
MISMATCH_PARAMETERS = {
    "sg13_lv_nmos": "sg13g2_lv_nmos_delvto_mm",
    "sg13_lv_pmos": "sg13g2_lv_pmos_delvto_mm",
}
TRIM_CODE = 16
STEP_MV = 1.0
LISTED = 15
MAX_PARALLEL = 4
TIMEOUT_S = 300

PROJECT_ROOT = Path(__file__).resolve().parents[2]
NETLIST_DIR = PROJECT_ROOT / "build" / "netlist"
OUTPUT_DIR = PROJECT_ROOT / "build" / "offset_sensitivity"

Device = namedtuple("Device", "cell name kind w l m")
Entry = namedtuple("Entry", "cell device sensitivity sigma_mv contribution_mv")


class OffsetError(ValueError):
    pass


# SPICE values

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                    re.IGNORECASE)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise OffsetError(f"{text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


# Netlist parsing

def logical_lines(text):
    """Yield (index, joined line) per SPICE statement, index being its first physical line."""
    start = None
    parts = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and start is not None:
            parts.append(line[1:])
            continue
        if start is not None:
            yield start, " ".join(parts)
        start, parts = index, [line]
    if start is not None:
        yield start, " ".join(parts)


def is_mos_line(line):
    tokens = line.split(";")[0].split()
    return (bool(tokens) and tokens[0].upper().startswith("XM")
            and any(token.lower() in MISMATCH_PARAMETERS for token in tokens[1:]))


def parse_device(cell, line):
    """Return a Device with w and l in um from one MOS instance line."""
    statement = re.sub(r"\s*=\s*", "=", line.split(";")[0])
    tokens = statement.split()
    if len(tokens) < 6 or tokens[5].lower() not in MISMATCH_PARAMETERS:
        raise OffsetError(f"{cell}: expected 'name d g s b model ...', got {line.strip()!r}")
    name, kind = tokens[0], tokens[5].lower()

    parameters = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise OffsetError(f"{cell} {name}: garbled parameter {token!r}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise OffsetError(f"{cell} {name}: no {key}")

    try:
        w = spice_number(parameters["w"]) * 1e6
        l = spice_number(parameters["l"]) * 1e6
        m = spice_number(parameters.get("m", "1"))
    except OffsetError as error:
        raise OffsetError(f"{cell} {name}: {error}") from None
    for key, value in (("w", w), ("l", l), ("m", m)):
        if not (math.isfinite(value) and value > 0):
            raise OffsetError(f"{cell} {name}: {key} is not positive")
    return Device(cell, name, kind, w, l, m)


def parse_devices(cell, text):
    devices = [parse_device(cell, line) for _, line in logical_lines(text) if is_mos_line(line)]
    names = [device.name.upper() for device in devices]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise OffsetError(f"{cell}: {', '.join(twice)} defined more than once")
    return devices


# Kit mismatch model

def mismatch_coefficients(text):
    """Return the threshold mismatch coefficient of each model in mV um."""
    values = {}
    for line in text.splitlines():
        if not line.strip().lower().startswith(".param"):
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            values.setdefault(key.lower(), []).append(value.strip("{}'\""))

    coefficients = {}
    for kind, parameter in MISMATCH_PARAMETERS.items():
        found = values.get(parameter, [])
        if len(found) != 1:
            state = "not found" if not found else f"found {len(found)} times"
            raise OffsetError(f"{parameter} {state} in the mismatch model")
        volt_um = spice_number(found[0])
        if not (math.isfinite(volt_um) and volt_um > 0):
            raise OffsetError(f"{parameter} = {found[0]} is not positive")
        coefficients[kind] = 1e3 * volt_um
    return coefficients


def sigma_vt(coefficient, w, l, m=1):
    """Threshold sigma in mV from a coefficient in mV um and W and L in um."""
    return coefficient / math.sqrt(w * l * m)


# Sensitivities and ranking

def contribution(device, sensitivity, coefficients):
    sigma = sigma_vt(coefficients[device.kind], device.w, device.l, device.m)
    return Entry(device.cell, device.name, sensitivity, sigma, abs(sensitivity) * sigma)


def root_sum_square(entries):
    values = np.array([entry.contribution_mv for entry in entries], dtype=float)
    return float(np.sqrt(np.sum(values ** 2)))


def ranked(entries):
    return sorted(entries, key=lambda entry: (-abs(entry.contribution_mv), entry.cell, entry.device))


def format_report(baseline_v, entries, listed=LISTED):
    lines = [
        f"baseline_mv = {1e3 * baseline_v:.3f} at code {TRIM_CODE}, {len(entries)} devices",
        f"offset_rss_mv = {root_sum_square(entries):.3f}",
        "",
        f"{'cell':<14}{'device':<8}{'sens_mv_per_mv':>16}{'sigma_vt_mv':>13}{'contribution_mv':>17}",
    ]
    for entry in ranked(entries)[:listed]:
        lines.append(f"{entry.cell:<14}{entry.device:<8}{entry.sensitivity:>16.4f}"
                     f"{entry.sigma_mv:>13.3f}{entry.contribution_mv:>17.3f}")
    lines.append("")
    lines.append("note: threshold mismatch only, current-factor (factuo) and geometry "
                 "(dw, dl) mismatch are not included")
    return lines


# Series source on a gate

def insert_series_source(text, name, step="1m"):
    """Put the gate of device name on a new net that sits step above its old net.

    For an nmos this is a threshold step down, for a pmos a step up in |Vt|.
    """
    physical = text.splitlines()
    found = [(index, line) for index, line in logical_lines(text)
             if line.split() and line.split()[0].upper() == name.upper()]
    if len(found) != 1:
        raise OffsetError(f"{name} is defined {len(found)} times")
    index = found[0][0]

    match = re.match(r"(\s*\S+\s+\S+\s+)(\S+)(.*)", physical[index])
    if not match:
        raise OffsetError(f"{name}: no gate on its first line")
    gate = match.group(2)
    net = f"sens_{name}"
    source = f"Vsens_{name}"
    tokens = {token.upper() for line in physical for token in line.split()}
    for taken in (net, source):
        if taken.upper() in tokens:
            raise OffsetError(f"{name}: {taken} is already in the netlist")

    # The source goes after the whole statement so that a '+' line stays with its device.
    end = index + 1
    while end < len(physical) and physical[end].startswith("+"):
        end += 1
    rewritten = match.group(1) + net + match.group(3)
    lines = physical[:index] + [rewritten] + physical[index + 1:end] + \
        [f"{source} {net} {gate} {step}"] + physical[end:]
    return "\n".join(lines) + "\n"


# ngspice runs

def deck_text(title, models, netlists, root=PROJECT_ROOT):
    root = Path(root)
    lines = [
        f"* cocshaper baseline offset: {title}",

        # corner and options as in benches/run_tt.sh
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".option method=gear reltol=1e-4",
        ".param vdd=1.2",
        *[f".include {path}" for path in netlists],
        f".include {root / 'spice' / 'cocshaper.spice'}",

        # channel at idle
        f".param trimcode = {TRIM_CODE}",
        "Vdd vdd 0 {vdd}",
        "Idet in 0 0",
        f".include {root / 'benches' / 'include' / 'sources.spice'}",
        f".include {root / 'benches' / 'include' / 'channel.spice'}",

        # echo rounds to 6 digits, which is too coarse for a 1 mV step, so print is used
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        "let baseline_v = v(out)",
        "print baseline_v",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_baseline(text):
    """Return v(out) in V from a run log, failing on any sign of a bad run."""
    for line in text.splitlines():
        if line.lower().startswith("error") or "aborted" in line.lower():
            raise OffsetError(f"ngspice reported {line.strip()!r}")
    values = re.findall(r"^\s*baseline_v\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(values) != 1:
        raise OffsetError(f"baseline_v printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise OffsetError(f"baseline_v is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise OffsetError(f"baseline_v is not finite: {values[0]!r}")
    return value


def run_point(folder, deck, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.spice").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    log = folder / "run.log"
    try:
        run_batch("run.spice", folder, log, TIMEOUT_S, environment)
    except RunError as error:
        raise OffsetError(str(error)) from None
    try:
        return read_baseline(log.read_text(errors="replace"))
    except OffsetError as error:
        raise OffsetError(f"{error}, see {log}") from None


def run_all(models, devices, texts):
    """Return the reference baseline and a {(cell, name): baseline} map, in V."""
    spiceinit = models.parent / ".spiceinit"
    netlists = {cell: NETLIST_DIR / f"{cell}.spice" for cell in CELLS}
    shutil.rmtree(OUTPUT_DIR, ignore_errors=True)
    OUTPUT_DIR.mkdir(parents=True)

    jobs = {("", "reference"): (OUTPUT_DIR / "reference",
                                deck_text("reference", models, netlists.values()))}
    for device in devices:
        folder = OUTPUT_DIR / f"{device.cell}.{device.name}"
        folder.mkdir()
        shifted = folder / f"{device.cell}.spice"
        shifted.write_text(insert_series_source(texts[device.cell], device.name,
                                                f"{STEP_MV:g}m"))
        paths = [shifted if cell == device.cell else path for cell, path in netlists.items()]
        deck = deck_text(f"{device.cell} {device.name} gate +{STEP_MV:g} mV", models, paths)
        jobs[(device.cell, device.name)] = (folder, deck)

    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        pending = {key: pool.submit(run_point, folder, deck, spiceinit)
                   for key, (folder, deck) in jobs.items()}
    baselines, failures = {}, []
    for (cell, name), future in pending.items():
        try:
            baselines[(cell, name)] = future.result()
        except OffsetError as error:
            failures.append(f"{cell} {name}".strip() + f": {error}")
    if failures:
        raise OffsetError("\n".join(failures))
    return baselines.pop(("", "reference")), baselines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m cocshaper.offset_sensitivity", file=sys.stderr)
        return 2

    try:
        if not os.environ.get("PDK_ROOT"):
            raise OffsetError("PDK_ROOT is not set")
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        mismatch = models / "sg13g2_moslv_mismatch.lib"
        try:
            coefficients = mismatch_coefficients(mismatch.read_text(errors="replace"))
        except OSError as error:
            raise OffsetError(f"cannot read {mismatch} ({error.strerror})") from None

        texts, devices = {}, []
        for cell in CELLS:
            path = NETLIST_DIR / f"{cell}.spice"
            try:
                texts[cell] = path.read_text(errors="replace")
            except OSError as error:
                raise OffsetError(f"cannot read {path} ({error.strerror})") from None
            devices += parse_devices(cell, texts[cell])
        if not devices:
            raise OffsetError("no MOS devices found")

        reference, baselines = run_all(models, devices, texts)
    except OffsetError as error:
        for line in str(error).splitlines():
            print(f"cocshaper.offset_sensitivity: {line}", file=sys.stderr)
        return 1

    entries = []
    for device in devices:
        change_mv = 1e3 * (baselines[(device.cell, device.name)] - reference)
        entries.append(contribution(device, change_mv / STEP_MV, coefficients))
    print("\n".join(format_report(reference, entries)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Records too long for the sign-off run, made with the Verilog-A model.

The model's parameters come from the same block benches as the sign-off's model bench, run
here on the built netlists (the two drawn integrators extracted) at each corner of the
specification; only the model then runs the long sweeps.
"""

import csv
import os
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cocshaper import model
from cocshaper.inl import InlError, inl_percent, read_points
from cocshaper.model import ModelError, RunError

ROOT = model.PROJECT_ROOT
LIMITS = ROOT / "signoff" / "cocshaper.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SCHEMATIC_CELLS = ("bias_dac", "cdta_input", "output_stage", "baseline_holder")
EXTRACTED_CELLS = ("cdta_second", "cdta_third")
CODES = range(32)
LINEARITY_LOG = ROOT / "build" / "plots" / "linearity_{corner}" / "run.log"
TRAINS = ((100e-15, 10e-6), (500e-15, 50e-6))
WORKERS = int(os.environ.get("RECORD_WORKERS", "4"))


class RecordError(Exception):
    pass


def corners():
    with open(LIMITS, "rb") as limits:
        return {corner["name"]: corner for corner in tomllib.load(limits)["corner"]}


def header_text(corner):
    resistor = f"res_{corner.get('res', 'typ')}"
    capacitor = f"cap_{corner.get('cap', 'typ')}"
    return "\n".join([
        f"* {corner['name']}",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".lib {MODELS / 'cornerRES.lib'} {resistor}",
        f".lib {MODELS / 'cornerCAP.lib'} {capacitor}",
        ".option method=gear reltol=1e-4 rshunt=1e12",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ""])


def netlist_text():
    files = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in SCHEMATIC_CELLS]
    files += [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in EXTRACTED_CELLS]
    missing = [str(path.relative_to(ROOT)) for path in files if not path.is_file()]
    if missing:
        raise RecordError(f"missing {', '.join(missing)} (make netlists extracted)")
    return "".join(f".include {path}\n" for path in files)


def prepare(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text(corner))
    spiceinit(folder)
    netlist.write_text(netlist_text())
    return header, netlist


def spiceinit(folder):
    """The kit's start-up file, which loads its compiled device models, in a run folder."""
    source = MODELS.parent / ".spiceinit"
    if not source.is_file():
        raise RecordError(f"{source} is missing")
    shutil.copy(source, Path(folder) / ".spiceinit")


def block_parameters(folder, header, netlist, code, dc=True):
    jobs = model.block_jobs(header, netlist, folder, code)
    if not dc:
        jobs = jobs[:1]
    for job in jobs:
        spiceinit(job[0])
    logs = [model.simulate(*job) for job in jobs]
    parameters = model.extract_linear(folder / "ac", model.parse_figure(logs[0], "resting_in_v"))
    if dc:
        model.check_dc_baseline(logs[1])
        model.add_compression(parameters, folder / "dc", model.stage_peaks(logs[1]))
    return parameters


def run_model(folder, name, osdi, parameters, header, stimulus, settings=()):
    text = model.model_deck(osdi, parameters, header, stimulus)
    lines = text.splitlines()
    at = next(index for index, line in enumerate(lines) if line.startswith(".include") and stimulus in line)
    lines[at:at] = list(settings)
    return model.simulate(folder, name, "\n".join(lines) + "\n")


# Records

def record_inl(base, osdi):
    rows = []
    for name, corner in corners().items():
        folder = base / "inl" / name
        header, netlist = prepare(folder, corner)
        parameters = block_parameters(folder, header, netlist, 16)
        log = run_model(folder, "model_inl", osdi, parameters, header, "records_inl.spice")
        points = read_points(log)
        if len(points) != 50:
            raise RecordError(f"{name}: {len(points)} charges of 50")
        inl, worst = inl_percent(points)
        rows.append({"corner": name, "inl_pct": f"{inl:.4f}", "worst_fc": f"{worst:g}",
                     "peak500_mv": f"{dict(points)[500.0]:.2f}"})
        with open(folder / "points.csv", "w", newline="") as table:
            writer = csv.writer(table)
            writer.writerow(["charge_fc", "peak_mv"])
            writer.writerows(points)
    return rows


def record_inl_nine(base, osdi):
    """The model's INL beside the transistors' on the linearity bench's nine charges."""
    rows = []
    for name, corner in corners().items():
        log_path = Path(str(LINEARITY_LOG).format(corner=name))
        try:
            channel_points = read_points(log_path.read_text(errors="replace"))
        except OSError:
            raise RecordError(f"{log_path.relative_to(ROOT)} is missing (make plots)") from None

        folder = base / "inl_nine" / name
        header, netlist = prepare(folder, corner)
        parameters = block_parameters(folder, header, netlist, 16)
        log = run_model(folder, "model_inl_nine", osdi, parameters, header, "records_inl_nine.spice")
        model_points = read_points(log)

        charges = sorted(charge for charge, _ in channel_points)
        if sorted(charge for charge, _ in model_points) != charges or len(charges) != 9:
            raise RecordError(f"{name}: the model's charges {sorted(dict(model_points))} are not "
                              f"the transistors' {charges}")
        channel_inl, channel_worst = inl_percent(channel_points)
        model_inl, model_worst = inl_percent(model_points)
        rows.append({"corner": name, "channel_inl_pct": f"{channel_inl:.3f}",
                     "channel_worst_fc": f"{channel_worst:g}", "model_inl_pct": f"{model_inl:.3f}",
                     "model_worst_fc": f"{model_worst:g}",
                     "channel_peak500_mv": f"{dict(channel_points)[500.0]:.2f}",
                     "model_peak500_mv": f"{dict(model_points)[500.0]:.2f}"})
    return rows


def record_codes(base, osdi):
    tasks = []
    for name, corner in corners().items():
        corner_folder = base / "codes" / name
        header, netlist = prepare(corner_folder, corner)
        compression_folder = corner_folder / "code16"
        compression_folder.mkdir(parents=True, exist_ok=True)
        tasks.append((name, corner_folder, header, netlist))

    # compressions at code 16 carry over to every code, since 100 fC barely compresses
    def nominal(task):
        name, corner_folder, header, netlist = task
        return name, block_parameters(corner_folder / "code16", header, netlist, 16)

    def one_code(task, compressions, code):
        name, corner_folder, header, netlist = task
        folder = corner_folder / f"code{code:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        parameters = block_parameters(folder, header, netlist, code, dc=False)
        parameters.update(compressions)
        log = run_model(folder, "model_peaking", osdi, parameters, header, "records_peaking.spice")
        return name, code, model.parse_figure(log, "record_peaking_us")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        nominals = dict(pool.map(nominal, tasks))
        compression_keys = [key for key in next(iter(nominals.values()))
                            if key.startswith(("compression", "peak"))]
        futures = [pool.submit(one_code, task, {key: nominals[task[0]][key] for key in compression_keys}, code)
                   for task in tasks for code in CODES]
        results = [future.result() for future in futures]
    return [{"corner": name, "code": code, "peaking_us": f"{value:.4f}"} for name, code, value in results]


def record_train(base, osdi):
    rows = []
    corner = corners()["tt"]
    folder = base / "train"
    header, netlist = prepare(folder, corner)
    parameters = block_parameters(folder, header, netlist, 16)
    for charge, period in TRAINS:
        last = 5e-6 + 99 * period
        settings = [f".param charge = {charge:g}", f".param period = {period:g}",
                    ".control", "set num_threads=1", "save v(out)",
                    f"tran 5n {last + 5e-6:g} 0 5n",
                    "meas tran base_first avg v(out) from=4u to=5u",
                    "meas tran top_first max v(out) from=5u to=9u",
                    f"meas tran base_last avg v(out) from={last - 1e-6:g} to={last:g}",
                    f"meas tran top_last max v(out) from={last:g} to={last + 4e-6:g}",
                    "let first = (top_first - base_first)*1000",
                    "let final = (top_last - base_last)*1000",
                    "let shift = (base_last - base_first)*1000",
                    'echo "train_first_mv = $&first"',
                    'echo "train_last_mv = $&final"',
                    'echo "train_shift_mv = $&shift"',
                    ".endc"]
        log = run_model(folder, f"model_train_{charge * 1e15:.0f}fc", osdi, parameters, header,
                        "records_train.spice", settings)
        first = model.parse_figure(log, "train_first_mv")
        final = model.parse_figure(log, "train_last_mv")
        rows.append({"charge_fc": f"{charge * 1e15:.0f}", "rate_khz": f"{1e-3 / period:g}",
                     "first_peak_mv": f"{first:.2f}", "last_peak_mv": f"{final:.2f}",
                     "baseline_shift_mv": f"{model.parse_figure(log, 'train_shift_mv'):.2f}"})
    return rows


RECORDS = {"inl": record_inl, "inl_nine": record_inl_nine, "codes": record_codes,
           "train": record_train}


def write_table(path, rows):
    with open(path, "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in RECORDS:
        print(f"usage: python3 -m cocshaper.records {'|'.join(RECORDS)} OUTDIR", file=sys.stderr)
        return 2
    name, base = argv[0], Path(argv[1]).resolve()
    os.environ["PDK"] = "ihp-sg13g2"
    try:
        (base / name).mkdir(parents=True, exist_ok=True)
        osdi = model.compile_model(base / name)
        rows = RECORDS[name](base, osdi)
        write_table(base / f"{name}.csv", rows)
    except (RecordError, ModelError, RunError, InlError, OSError, KeyError) as error:
        print(f"cocshaper.records: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for row in rows:
        print(", ".join(f"{key} {value}" for key, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

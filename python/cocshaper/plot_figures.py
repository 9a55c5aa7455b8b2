"""Datasheet figures from the transistor runs of make plots and the model's records."""

import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from cocshaper.inl import InlError, deviations, inl_percent, read_points

PULSE_CHARGES_FC = (5, 100, 500)
LINEARITY_CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_LABELS = {"tt": "tt, 1.2 V, 27 C", "ss_cold": "ss_cold, 1.08 V, -20 C",
                 "ff_hot": "ff_hot, 1.32 V, 85 C"}
VIEW = "cdta_second and cdta_third extracted, other blocks from schematics"
CHARGE_CENTROID_S = 5.01e-6


class FigureError(ValueError):
    pass


def read_pulses(text):
    """Return {charge_fC: (baseline_mV, peak_mV, peaking_us)} from the 'pulse' lines."""
    pulses = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("pulse "):
            continue
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError
            charge = int(fields[1])
            values = tuple(float(field) for field in fields[2:])
        except ValueError:
            raise FigureError(f"line {number} is garbled: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"line {number} is not finite: {line.strip()!r}")
        if charge in pulses:
            raise FigureError(f"{charge} fC printed twice")
        pulses[charge] = values
    missing = [charge for charge in PULSE_CHARGES_FC if charge not in pulses]
    if missing:
        raise FigureError(f"no pulse line for {missing} fC")
    return pulses


def read_columns(path, minimum_rows):
    """Return the first two columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}") from None
    if data.shape[1] < 2 or len(data) < minimum_rows:
        raise FigureError(f"{path}: {len(data)} rows, need {minimum_rows}")
    if not np.all(np.isfinite(data[:, :2])):
        raise FigureError(f"{path}: values not finite")
    # ngspice can write the last time point twice
    if not (np.all(np.diff(data[:, 0]) >= 0) and data[-1, 0] > data[0, 0]):
        raise FigureError(f"{path}: first column not rising")
    return data[:, 0], data[:, 1]


def read_figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise FigureError(f"{name} printed {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise FigureError(f"{name} is {found[0]}")
    return value


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"cannot read {path} ({error.strerror})") from None


def new_figure(rows=1, ratios=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7})
    kwargs = {"gridspec_kw": {"height_ratios": ratios}} if ratios else {}
    figure, axes = plt.subplots(rows, 1, figsize=(5.0, 3.2), dpi=100, sharex=rows > 1,
                                **kwargs)
    return figure, axes


def save(figure, output):
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


# Pulse shapes

def plot_pulses(run, output):
    pulses = read_pulses(read_text(Path(run) / "run.log"))
    waves = {charge: read_columns(Path(run) / f"pulse_{charge}.dat", 100)
             for charge in PULSE_CHARGES_FC}

    figure, axis = new_figure()
    for charge in PULSE_CHARGES_FC:
        time, vout = waves[charge]
        axis.plot((time - CHARGE_CENTROID_S) * 1e6, vout * 1e3, linewidth=1,
                  label=f"{charge} fC, peak {pulses[charge][1]:.1f} mV")
    axis.set_xlim(-1, 9)

    # 100 fC peak marker
    _, peak, peaking = pulses[100]
    top = pulses[100][0] + peak
    axis.plot([peaking], [top], "k+", markersize=8)
    axis.annotate(f"100 fC: {peak:.1f} mV\nat {peaking:.3f} us",
                  (peaking, top), xytext=(peaking + 1.0, top + 80),
                  arrowprops={"arrowstyle": "->", "linewidth": 0.6})

    # 5 fC is 1 % of full scale, so it gets its own scale
    inset = axis.inset_axes([0.63, 0.25, 0.34, 0.3])
    time, vout = waves[5]
    inset.plot((time - CHARGE_CENTROID_S) * 1e6, vout * 1e3, linewidth=1, color="C0")
    inset.set_xlim(-1, 9)
    inset.set_title("5 fC", fontsize=6, pad=2)
    inset.tick_params(labelsize=5)
    inset.grid(True, linewidth=0.3)

    axis.set_xlabel("time from charge centroid (us)")
    axis.set_ylabel("out (mV)")
    axis.set_title(f"Pulse at out, {CORNER_LABELS['tt']}, code 16\n{VIEW}")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=6)
    save(figure, output)
    return [f"pulse_{charge}fc_peak_mv = {pulses[charge][1]:.3f}" for charge in PULSE_CHARGES_FC] + \
           [f"pulse_{charge}fc_peaking_us = {pulses[charge][2]:.4f}" for charge in PULSE_CHARGES_FC]


# Peak against charge

def plot_linearity(runs, output):
    """runs maps a corner to its run folder of benches/linearity.spice."""
    results = {}
    for corner, run in runs.items():
        try:
            points = sorted(read_points(read_text(Path(run) / "run.log")))
            charges, shares = deviations(points)
            worst = inl_percent(points)
        except InlError as error:
            raise FigureError(f"{run}: {error}") from None
        if len(points) != 9:
            raise FigureError(f"{run}: {len(points)} charges, need 9")
        results[corner] = (points, charges, shares, worst)

    figure, (top, bottom) = new_figure(2, [2, 1])
    for corner, (points, charges, shares, worst) in results.items():
        peaks = [peak for _, peak in points]
        line, = top.plot(charges, peaks, "o-", markersize=3, linewidth=1,
                         label=f"{CORNER_LABELS[corner]}, INL {worst[0]:.2f} %")
        bottom.plot(charges, shares, "o-", markersize=3, linewidth=1, color=line.get_color())

    top.set_ylabel("peak above baseline (mV)")
    top.set_title(f"Peak against charge, code 16\n{VIEW}")
    top.legend(fontsize=6)
    top.grid(True, linewidth=0.3)
    bottom.axhline(0, color="k", linewidth=0.5)
    bottom.set_ylabel("INL (% of FS)")
    bottom.set_xlabel("charge (fC)")
    bottom.grid(True, linewidth=0.3)
    save(figure, output)
    return [f"inl_{corner}_pct = {result[3][0]:.3f} at {result[3][1]:g} fC"
            for corner, result in results.items()]


# Output noise density

def plot_noise(run, output):
    text = read_text(Path(run) / "run.log")
    rms = read_figure(text, "noise_rms_mv")
    dynamic_range = read_figure(text, "dynamic_range_db")
    peak500 = read_figure(text, "noise_peak500_mv")
    frequency, density = read_columns(Path(run) / "noise_spectrum.dat", 20)
    if not np.all(density > 0):
        raise FigureError(f"{run}/noise_spectrum.dat: density not positive")

    figure, axis = new_figure()
    axis.loglog(frequency, density * 1e9, linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise at out (nV/rtHz)")
    axis.set_title(f"Noise density at out, {CORNER_LABELS['tt']}, code 16\n{VIEW}")
    axis.grid(True, which="both", linewidth=0.3)
    axis.text(0.03, 0.05,
              f"1 kHz to 100 MHz: {rms:.2f} mV rms\n"
              f"500 fC peak {peak500:.1f} mV, dynamic range {dynamic_range:.2f} dB",
              transform=axis.transAxes, fontsize=7,
              bbox={"facecolor": "white", "edgecolor": "0.7", "linewidth": 0.5})
    save(figure, output)
    top = int(np.argmax(density))
    return [f"noise_rms_mv = {rms:.3f}", f"dynamic_range_db = {dynamic_range:.2f}",
            f"noise_density_max_nv = {density[top] * 1e9:.1f} at {frequency[top]:.3g} Hz"]


# Peaking time against the code, from the model's record

def read_codes(path):
    """corner -> 32 peaking times (us) by code, from the codes record's table."""
    try:
        with open(path, newline="") as table:
            rows = list(csv.DictReader(table))
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    times = {}
    for row in rows:
        if None in row or None in row.values():
            raise FigureError(f"{path}: row of the wrong width {row}")
        try:
            corner, code, value = row["corner"], int(row["code"]), float(row["peaking_us"])
        except (KeyError, TypeError, ValueError):
            raise FigureError(f"{path}: garbled row {row}") from None
        if not (math.isfinite(value) and value > 0) or not 0 <= code <= 31:
            raise FigureError(f"{path}: bad row {row}")
        times.setdefault(corner, {})[code] = value
    if set(times) != set(LINEARITY_CORNERS):
        raise FigureError(f"{path}: corners {sorted(times)}")
    for corner, by_code in times.items():
        if sorted(by_code) != list(range(32)):
            raise FigureError(f"{path}: {corner} has {len(by_code)} codes of 32")
    return {corner: [by_code[code] for code in range(32)] for corner, by_code in times.items()}


def plot_codes(path, output):
    times = read_codes(path)
    figure, axis = new_figure()
    for corner in LINEARITY_CORNERS:
        axis.plot(range(32), times[corner], "o-", markersize=2.5, linewidth=1,
                  label=CORNER_LABELS[corner])
    axis.axhspan(0.97, 1.03, color="0.85", label="1.00 us within 3 %")
    axis.set_xlabel("trim code")
    axis.set_ylabel("peaking time, 100 fC (us)")
    axis.set_title("Peaking time against the trim code, Verilog-A model\n"
                   "parameters from block benches at each code and corner")
    axis.legend(fontsize=6)
    axis.grid(True, linewidth=0.3)
    save(figure, output)
    return [f"codes_{corner}_us = {times[corner][0]:.3f} at 0, {times[corner][16]:.3f} at 16, "
            f"{times[corner][31]:.3f} at 31" for corner in LINEARITY_CORNERS]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = ("usage: python3 -m cocshaper.plot_figures pulse RUNDIR OUT.png\n"
             "       python3 -m cocshaper.plot_figures linearity OUT.png CORNER=RUNDIR...\n"
             "       python3 -m cocshaper.plot_figures noise RUNDIR OUT.png\n"
             "       python3 -m cocshaper.plot_figures codes CODES.csv OUT.png")
    try:
        if len(argv) == 3 and argv[0] == "pulse":
            lines = plot_pulses(argv[1], argv[2])
            output = argv[2]
        elif len(argv) >= 3 and argv[0] == "linearity":
            runs = dict(item.split("=", 1) for item in argv[2:] if "=" in item)
            if len(runs) != len(argv) - 2 or set(runs) - set(LINEARITY_CORNERS):
                print(usage, file=sys.stderr)
                return 2
            lines = plot_linearity(runs, argv[1])
            output = argv[1]
        elif len(argv) == 3 and argv[0] == "codes":
            lines = plot_codes(argv[1], argv[2])
            output = argv[2]
        elif len(argv) == 3 and argv[0] == "noise":
            lines = plot_noise(argv[1], argv[2])
            output = argv[2]
        else:
            print(usage, file=sys.stderr)
            return 2
    except FigureError as error:
        print(f"cocshaper.plot_figures: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Plot of the shaped pulse from benches/plot/pulse_wave.spice."""

import re
import sys
from pathlib import Path

import numpy as np


def read_wave(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        raise ValueError(f"{path}: no waveform")
    return data[:, 0], data[:, 1]


def read_figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times")
    return float(found[0])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m cocshaper.plot_pulse RUNDIR OUTPUT.png", file=sys.stderr)
        return 2
    run, output = Path(argv[0]), Path(argv[1])

    try:
        time, vout = read_wave(run / "pulse_wave.dat")
        log = (run / "run.log").read_text()
        peak = read_figure(log, "peak_mv")
        peaking = read_figure(log, "peaking_us")
    except (OSError, ValueError) as error:
        print(f"cocshaper.plot_pulse: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # both pulses on one time axis from their own charge
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for start, label in ((5.01e-6, "100 fC"), (15.01e-6, "500 fC")):
        window = (time > start - 1e-6) & (time < start + 5e-6)
        axis.plot((time[window] - start) * 1e6, vout[window] * 1e3, label=label)
    axis.set_xlabel("time from charge (us)")
    axis.set_ylabel("out (mV)")
    axis.set_title(f"tt, 1.2 V, 27 C, code 16: {peak:.1f} mV at {peaking:.3f} us (100 fC)",
                   fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)

    print(f"peak_mv = {peak:.3f}")
    print(f"peaking_us = {peaking:.4f}")
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

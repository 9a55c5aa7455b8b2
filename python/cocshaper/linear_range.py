"""Linear range of the CDTA transconductors against their peak signal currents."""

import sys
from pathlib import Path

import numpy as np

MIN_POINTS = 5
FIT_POINTS = 9
MIN_RATIO = 1.5

# stage, sweep file and peak signal current at 500 fC in uA
STAGES = (
    ("cdta_input", "sweep_cdta_input.dat", 1.08),
    ("cdta_second", "sweep_cdta_second.dat", 0.40),
    ("cdta_third", "sweep_cdta_third.dat", 1.17),
)


class LinearRangeError(ValueError):
    pass


def linear_range(v, i, fraction=0.02):
    """Return the excursion i - i0 at which the chord slope from the first
    point has fallen by fraction below the small-signal slope there."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape:
        raise LinearRangeError(f"v and i must be equal-length lists, got {v.shape} and {i.shape}")
    if v.size < MIN_POINTS:
        raise LinearRangeError(f"need at least {MIN_POINTS} points, got {v.size}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise LinearRangeError("the sweep holds a non-finite value")
    if not 0 < fraction < 1:
        raise LinearRangeError(f"fraction {fraction} is outside (0, 1)")
    steps = np.diff(v)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise LinearRangeError("v is not strictly monotonic")

    dv = v - v[0]
    di = i - i[0]

    # small-signal slope at idle
    # The fit is quadratic because the curve is not odd about idle (the input
    # stage's gm first rises as z falls). A straight line through the same
    # points absorbs that curvature and moves the input stage's range by 2 %.
    count = min(FIT_POINTS, v.size)
    slope = np.polyfit(dv[:count], di[:count], 2)[1]
    if not slope:
        raise LinearRangeError("the small-signal slope is zero")

    # chord slope against it, 1 at idle by definition
    ratio = np.ones_like(v)
    ratio[1:] = np.abs(di[1:] / dv[1:]) / abs(slope)
    threshold = 1.0 - fraction
    below = np.flatnonzero(ratio < threshold)
    if below.size == 0:
        raise LinearRangeError(
            f"the chord slope stays within {100 * fraction:g} % over the whole sweep")

    # interpolate between the last point above and the first below
    last = below[0]
    share = (ratio[last - 1] - threshold) / (ratio[last - 1] - ratio[last])
    return float(di[last - 1] + share * (di[last] - di[last - 1]))


def read_sweep(path):
    """Return (v, i) from a two-column wrdata file."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise LinearRangeError(f"cannot read {path} ({error.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            voltage, current = map(float, fields)
        except ValueError:
            raise LinearRangeError(f"{path} line {number} is garbled: {line.strip()!r}") from None
        rows.append((voltage, current))
    if not rows:
        raise LinearRangeError(f"{path} holds no points")
    v, i = zip(*rows)
    return list(v), list(i)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m cocshaper.linear_range FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])

    status = 0
    for name, filename, peak_ua in STAGES:
        path = folder / filename
        try:
            range_ua = 1e6 * linear_range(*read_sweep(path))
        except LinearRangeError as error:
            print(f"cocshaper.linear_range: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        ratio = range_ua / peak_ua
        print(f"{name} linear_range_ua = {range_ua:.3f} peak_ua = {peak_ua:.2f} ratio = {ratio:.2f}")
        if ratio < MIN_RATIO:
            print(f"warning: {name} linear range is only {ratio:.2f} times its peak, "
                  f"below {MIN_RATIO:g}")
    return status


if __name__ == "__main__":
    sys.exit(main())

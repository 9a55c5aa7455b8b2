"""Integral nonlinearity of the cocshaper peak output against input charge."""

import math
import os
import sys
from pathlib import Path

import numpy as np

MIN_POINTS = 3


class InlError(ValueError):
    pass


def read_points(text):
    """Return the (charge_fC, peak_mV) pairs of every 'linpoint' line."""
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.lstrip().startswith("linpoint"):
            continue
        fields = line.split()
        if fields[0] != "linpoint" or len(fields) != 3:
            raise InlError(f"line {number} is garbled: {line.strip()!r}")
        try:
            charge, peak = float(fields[1]), float(fields[2])
        except ValueError:
            raise InlError(f"line {number} is garbled: {line.strip()!r}") from None
        points.append((charge, peak))
    return points


def deviations(points):
    """Return (charges, deviation_pct) from a least-squares line, as shares of full scale."""
    points = sorted(points)
    if len(points) < MIN_POINTS:
        raise InlError(f"need at least {MIN_POINTS} points, got {len(points)}")
    for charge, peak in points:
        if not (math.isfinite(charge) and math.isfinite(peak)):
            raise InlError(f"non-finite point ({charge}, {peak})")
    charges = np.array([charge for charge, _ in points])
    peaks = np.array([peak for _, peak in points])
    repeated = charges[1:][np.diff(charges) == 0]
    if repeated.size:
        raise InlError(f"charge {repeated[0]:g} fC appears more than once")

    # Least-squares line
    slope, offset = np.polyfit(charges, peaks, 1)
    residuals = peaks - (offset + slope * charges)
    full_scale = offset + slope * charges[-1]
    if not full_scale > 0:
        raise InlError(f"full scale {full_scale:g} is not positive")

    return charges, 100.0 * residuals / full_scale


def inl_percent(points):
    """Return (inl_pct, worst_charge) of a least-squares line through the points."""
    charges, shares = deviations(points)

    # np.argmax takes the first of equal maxima, so a tie goes to the lower charge
    worst = int(np.argmax(np.abs(shares)))
    return float(abs(shares[worst])), float(charges[worst])


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        workdir = environ.get("SIGNOFF_DIR")
        if not workdir:
            raise InlError("SIGNOFF_DIR is not set")
        log = Path(workdir) / "run.log"
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise InlError(f"cannot read {log} ({error.strerror})") from None
        inl_pct, worst_charge = inl_percent(read_points(text))
    except InlError as error:
        print(f"cocshaper.inl: {error}", file=sys.stderr)
        return 1

    print(f"inl_pct = {inl_pct:.6g}")
    print(f"inl_worst_fc = {worst_charge:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Peaking-time trim of the cocshaper pulse shaper."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cocshaper.ngspice import RunError, parse_figure, run_batch

N0 = 4
CODE_MIN = 0
CODE_MAX = 31
TARGET_S = 1.00e-6
TOLERANCE = 0.03
TRIM_CHARGE_FC = 100
RANGE_CHARGES_FC = (5, 500)
FIT_CODES = (8, 24)
SPAN_CODES = (0, 16, 31)
SPAN_CORNER = "tt"
MAX_PARALLEL = 4
TIMEOUT_S = 600
RESET_CODE = 16
LEVEL_ERROR_MV = 1.0
REGISTER_SOURCES = ("benches/logic/trim_reg_cosim.sv", "rtl/trim_reg.sv")
REGISTER_IMAGE = "trim_reg.vvp"

PROJECT_ROOT = Path(__file__).resolve().parents[2]


class TrimError(Exception):
    pass


# Curve fit and code choice

def fit(codes_and_times, n0=N0):
    """Fit t = a + b/(n0 + code) through exactly two (code, t) points."""
    points = list(codes_and_times)
    if len(points) != 2:
        raise ValueError(f"fit needs exactly two points, got {len(points)}")
    (code1, time1), (code2, time2) = points

    for code in (code1, code2):
        if n0 + code <= 0:
            raise ValueError(f"code {code} gives no bias current with n0 = {n0}")
    for time in (time1, time2):
        if not math.isfinite(time) or time <= 0:
            raise ValueError(f"peaking time {time!r} is not a positive number")
    if code1 == code2:
        raise ValueError(f"both points are at code {code1}")

    x1 = 1.0 / (n0 + code1)
    x2 = 1.0 / (n0 + code2)
    b = (time1 - time2) / (x1 - x2)
    a = time1 - b * x1
    if not b > 0:
        raise ValueError(
            f"peaking time does not fall with code (t({code1}) = {time1:g}, "
            f"t({code2}) = {time2:g})")
    return a, b


def predict(a, b, code, n0=N0):
    return a + b / (n0 + code)


def choose_code(a, b, target=TARGET_S, n0=N0, lo=CODE_MIN, hi=CODE_MAX):
    """Return the code in lo..hi whose predicted peaking time is nearest target."""
    if not (math.isfinite(a) and math.isfinite(b) and b > 0):
        raise ValueError(f"bad curve a = {a!r}, b = {b!r}")
    lo = max(lo, CODE_MIN)
    hi = min(hi, CODE_MAX)
    if lo > hi or n0 + lo <= 0:
        raise ValueError(f"empty code range {lo}..{hi}")

    # Errors closer than 1e-9 of the target count as a tie, and a tie keeps
    # the lower code (the slower setting). Without the margin, rounding in
    # a + b/(n0 + code) would break an exact tie either way.
    margin = 1e-9 * abs(target)
    best_code = lo
    best_error = abs(predict(a, b, lo, n0) - target)
    for code in range(lo + 1, hi + 1):
        error = abs(predict(a, b, code, n0) - target)
        if error < best_error - margin:
            best_code, best_error = code, error
    return best_code


# Simulation

def deck_text(code, header, netlist, register, root=None, charge_fc=TRIM_CHARGE_FC):
    root = Path(PROJECT_ROOT if root is None else root)
    lines = [
        f"* cocshaper trim point, code {code}, {charge_fc:g} fC",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'spice' / 'cocshaper.spice'}",
        f".param trimcode = {code}",
        f".param charge = {charge_fc:g}f",
        f'.model trim_register d_cosim simulation="ivlng" sim_args=["{register}"]',
        f".include {root / 'benches' / 'include' / 'pulse_tb.spice'}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def compile_register(workdir, root=None):
    """Compile the trim register for d_cosim into workdir; return the image's path."""
    root = Path(PROJECT_ROOT if root is None else root)
    image = Path(workdir) / REGISTER_IMAGE
    log = Path(workdir) / "trim_reg.compile.log"
    if shutil.which("iverilog") is None:
        raise TrimError("iverilog not found")
    command = ["iverilog", "-g2012", "-Wall", "-s", "trim_reg_cosim", "-o", str(image)]
    command += [str(root / source) for source in REGISTER_SOURCES]
    with open(log, "w") as log_file:
        try:
            result = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=log_file,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise TrimError(f"iverilog timed out, see {log}") from None
    if result.returncode != 0:
        raise TrimError(f"iverilog exited with {result.returncode}, see {log}")
    return image


def ngspice_runner(header, netlist, workdir):
    """Return a function that simulates one code and charge and gives back the log text."""
    header = os.path.abspath(header)
    netlist = os.path.abspath(netlist)
    workdir = Path(os.path.abspath(workdir))
    workdir.mkdir(parents=True, exist_ok=True)
    register = compile_register(workdir)

    def simulate(code, charge_fc=TRIM_CHARGE_FC):
        name = f"trim_code{code:02d}"
        if charge_fc != TRIM_CHARGE_FC:
            name += f"_{charge_fc:g}fc"
        deck = workdir / f"{name}.spice"
        log = workdir / f"{name}.log"
        deck.write_text(deck_text(code, header, netlist, register, charge_fc=charge_fc))

        try:
            run_batch(deck, workdir, log, TIMEOUT_S)
        except RunError as error:
            raise TrimError(f"code {code}, {charge_fc:g} fC: {error}") from None
        return log.read_text(errors="replace")

    return simulate


def check_register(text, code):
    """The register must have reset, loaded the code, read it back and driven rail levels."""
    expected = {"reset_code": RESET_CODE, "loaded_code": code, "readback_code": code}
    for name, wanted in expected.items():
        seen = parse_figure(text, name)
        if seen != wanted:
            raise ValueError(f"{name} = {seen:g}, expected {wanted}")
    error = parse_figure(text, "trim_level_error_mv")
    if not 0 <= error <= LEVEL_ERROR_MV:
        raise ValueError(f"trim levels {error:g} mV off the rails")


def measure(simulate, code, charge_fc=TRIM_CHARGE_FC):
    text = simulate(code, charge_fc)
    where = f"code {code}" if charge_fc == TRIM_CHARGE_FC else f"code {code}, {charge_fc:g} fC"
    try:
        check_register(text, code)
        value = parse_figure(text, "peaking_us")
    except ValueError as error:
        raise TrimError(f"{where}: {error}") from None
    if value <= 0:
        raise TrimError(f"{where}: peaking_us = {value:g} is not positive")
    return value


# Trim procedure

def error_of(time, target):
    return time / target - 1


def refine(measured, trim_code, target):
    """Step from trim_code towards the target while the next code measures closer.

    measured(code) returns the peaking time in seconds. A longer time than the target
    needs a higher code, since the peaking time falls with code.
    """
    code = trim_code
    error = error_of(measured(code), target)
    while error != 0:
        neighbour = code + 1 if error > 0 else code - 1
        if not CODE_MIN <= neighbour <= CODE_MAX:
            break
        neighbour_error = error_of(measured(neighbour), target)
        if abs(neighbour_error) >= abs(error):
            break
        code, error = neighbour, neighbour_error
    return code


def judge(code, time, target, tolerance=TOLERANCE):
    """Raise TrimError unless the trimmed code is inside the range and the tolerance."""
    error = error_of(time, target)
    if code == CODE_MAX and error > 0:
        raise TrimError(f"code {CODE_MAX} still peaks at {time * 1e6:.4g} us, slower than "
                        f"the {target * 1e6:.4g} us target: the trim has run out of range")
    if code == CODE_MIN and error < 0:
        raise TrimError(f"code {CODE_MIN} already peaks at {time * 1e6:.4g} us, faster than "
                        f"the {target * 1e6:.4g} us target: the trim has run out of range")
    if abs(error) > tolerance:
        raise TrimError(f"code {code} peaks at {time * 1e6:.4g} us, {100 * error:+.2f} % "
                        f"from the {target * 1e6:.4g} us target (at most {100 * tolerance:g} %)")


def run_trim(simulate, corner, target=TARGET_S, tolerance=TOLERANCE):
    """Measure, fit, choose, verify and judge. Returns (name, value) pairs to print.

    The trimmed code is also run at each end of the charge range, and those peaking
    times are printed in the order of RANGE_CHARGES_FC under one name, charge_peaking_us.

    Raises TrimError with the figures measured so far in its 'figures' attribute when
    the trimmed code fails its judgement.
    """
    codes = list(FIT_CODES)
    if corner == SPAN_CORNER:
        codes += [code for code in SPAN_CODES if code not in codes]

    pool = ThreadPoolExecutor(max_workers=MAX_PARALLEL)
    try:
        pending = {code: pool.submit(measure, simulate, code) for code in codes}
        peaking_us = {code: pending[code].result() for code in FIT_CODES}

        a, b = fit([(code, peaking_us[code] * 1e-6) for code in FIT_CODES])
        first_choice = choose_code(a, b, target)
        if first_choice not in pending:
            pending[first_choice] = pool.submit(measure, simulate, first_choice)

        for code, future in pending.items():
            peaking_us[code] = future.result()

        def measured(code):
            if code not in peaking_us:
                peaking_us[code] = measure(simulate, code)
            return peaking_us[code] * 1e-6

        trim_code = refine(measured, first_choice, target)

        # the code found at 100 fC, held for both ends of the charge range
        at_charge = {charge: pool.submit(measure, simulate, trim_code, charge)
                     for charge in RANGE_CHARGES_FC}
        range_us = {charge: future.result() for charge, future in at_charge.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    figures = [(f"code{code}_peaking_us", peaking_us[code]) for code in FIT_CODES]
    if corner == SPAN_CORNER:
        figures += [(f"code{code}_peaking_us", peaking_us[code]) for code in SPAN_CODES]
        middle = peaking_us[16]
        figures.append(("span_fast_pct", 100 * (peaking_us[31] / middle - 1)))
        figures.append(("span_slow_pct", 100 * (peaking_us[0] / middle - 1)))
    figures.append(("trim_code", trim_code))
    figures.append(("peaking_us", peaking_us[trim_code]))
    figures += [("charge_peaking_us", range_us[charge]) for charge in RANGE_CHARGES_FC]
    low, high = RANGE_CHARGES_FC[0], RANGE_CHARGES_FC[-1]
    figures.append(("charge_walk_pct",
                    100 * (range_us[high] - range_us[low]) / peaking_us[trim_code]))

    try:
        judge(trim_code, peaking_us[trim_code] * 1e-6, target, tolerance)
    except TrimError as error:
        error.figures = figures
        raise
    return figures


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.9g}"


def main(simulate=None, environ=None, argv=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="cocshaper.trim", description=__doc__)
    parser.add_argument("--target-us", type=float, default=TARGET_S * 1e6,
                        help="peaking time to trim to (default %(default)g us)")
    args = parser.parse_args([] if argv is None else argv)

    try:
        target = args.target_us * 1e-6
        if not (math.isfinite(target) and target > 0):
            raise TrimError(f"target {args.target_us!r} us is not a positive time")
        corner = environ.get("SIGNOFF_CORNER", "")
        if not corner:
            raise TrimError("SIGNOFF_CORNER is not set")
        if simulate is None:
            missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                       if not environ.get(key)]
            if missing:
                raise TrimError(f"{', '.join(missing)} not set")
            simulate = ngspice_runner(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                                      environ["SIGNOFF_DIR"])
        figures = run_trim(simulate, corner, target)
    except (TrimError, ValueError, OSError) as error:
        # a trim that ran but failed its judgement still shows what it measured
        for name, value in getattr(error, "figures", []):
            print(format_figure(name, value))
        reason = " ".join(str(error).split())
        print(f"cocshaper.trim: {reason}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(argv=sys.argv[1:]))

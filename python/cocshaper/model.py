"""Parameters of the cocshaper Verilog-A model from its block benches, and the model against the channel."""

import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cocshaper.ngspice import RunError, run_batch
from cocshaper.ngspice import parse_figure as read_printed

PROJECT_ROOT = Path(__file__).resolve().parents[2]
MODEL_SOURCE = PROJECT_ROOT / "model" / "cocshaper.va"
BENCHES = PROJECT_ROOT / "benches" / "model"

DETECTOR_F = 10e-12
ADC_F = 1e-12
BASELINE_V = 0.100
FULL_CHARGE = 500e-15

# fit bands: the stages over the pulse's spectrum, the holder below its crossing,
# the output stage above it
STAGE_BAND = (1e3, 5e6)
HOLDER_BAND = (10.0, 2e4)
OUTPUT_BAND = (1e5, 1e7)
INPUT_BAND = (1e4, 1e6)

TIMEOUT_S = 900


class ModelError(Exception):
    pass


# Bench output

def read_table(path, complex_columns):
    """Read an ngspice wrdata file: the scale, then each vector as one column or a real/imag pair."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path.name}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise ModelError(f"{path.name}, line {number}: not a number row") from None
    if len(rows) < 5:
        raise ModelError(f"{path.name}: {len(rows)} rows")
    data = np.array(rows) if len({len(row) for row in rows}) == 1 else None
    if data is None:
        raise ModelError(f"{path.name}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name}: values that are not finite")

    width = data.shape[1] - 1
    if complex_columns:
        if width < 2 or width % 2:
            raise ModelError(f"{path.name}: {width} columns are not real/imaginary pairs")
        columns = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(width // 2)]
    else:
        if width < 1:
            raise ModelError(f"{path.name}: no data column")
        columns = [data[:, 1 + k] for k in range(width)]
    return data[:, 0], columns


def parse_figure(text, name):
    try:
        return read_printed(text, name)
    except ValueError as error:
        raise ModelError(str(error)) from None


# Rational fits

def rational_fit(frequency, response, numerator_powers, poles, band, iterations=12):
    """Fit response = sum(n_k s^k) / (1 + d_1 s + ... + d_poles s^poles) in band.

    Levy's linear least squares, reweighted by the last denominator (Sanathanan and
    Koerner). Returns the numerator and denominator coefficients in powers of s.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < len(numerator_powers) + poles + 2:
        raise ModelError(f"too few points between {band[0]:g} and {band[1]:g} Hz")
    scale = 2 * math.pi * math.sqrt(band[0] * band[1])
    s = 2j * math.pi * frequency[inside] / scale
    h = response[inside]

    weight = np.ones_like(h)
    for _ in range(iterations):
        columns = [s ** power for power in numerator_powers]
        columns += [-h * s ** power for power in range(1, poles + 1)]
        matrix = np.array(columns).T / weight[:, None]
        target = h / weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        denominator = np.concatenate([[1.0], solution[len(numerator_powers):]])
        weight = np.polyval(denominator[::-1], s)

    numerator = solution[:len(numerator_powers)] / scale ** np.array(numerator_powers)
    denominator = denominator / scale ** np.arange(poles + 1)
    return numerator, denominator


def time_constants(denominator):
    """Time constants of 1 + d1 s + ...: -1/root, complex where the roots are."""
    roots = np.roots(np.asarray(denominator, dtype=float)[::-1])
    if np.any(roots.real >= 0):
        raise ModelError(f"fitted poles not in the left half plane: {roots}")
    return -1 / roots


def fit_stage(frequency, response):
    """gain / (1 + a1 s + a2 s^2 + a3 s^3), with every pole in the left half plane."""
    numerator, denominator = rational_fit(frequency, response, [0], 3, STAGE_BAND)
    time_constants(denominator)
    if not (numerator[0] > 0 and np.all(denominator[1:] > 0)):
        raise ModelError(f"stage fit out of form: {numerator}, {denominator}")
    return {"gain": numerator[0], "a1_": denominator[1], "a2_": denominator[2],
            "a3_": denominator[3]}


def fit_input(frequency, v_in, first):
    """Input conductance, and the first stage's transfer with the detector's pole taken out.

    The bench draws 1 A of AC from in, so the input stage serves 1 + s C v(in).
    """
    s = 2j * math.pi * np.asarray(frequency)
    served = 1 + s * DETECTOR_F * v_in
    admittance = -1 / v_in - s * DETECTOR_F
    inside = (frequency >= INPUT_BAND[0]) & (frequency <= INPUT_BAND[1])
    if not inside.any():
        raise ModelError("no input admittance in band")
    g_in = float(np.mean(admittance[inside].real))
    if not g_in > 0:
        raise ModelError(f"input conductance {g_in:g} is not positive")
    return g_in, first / served


def fit_output(frequency, transimpedance, impedance):
    """Holder crossing, the mirror's gain and pole, and the load at out."""
    numerator, denominator = rational_fit(frequency, transimpedance, [1], 1, HOLDER_BAND)
    f_holder = 1 / (2 * math.pi * denominator[1])

    numerator, denominator = rational_fit(frequency, impedance, [0], 1, OUTPUT_BAND)
    r_out = numerator[0]
    c_total = denominator[1] / r_out

    # The mirror has two poles of a few tens of ns, input diode and p, so a free one-pole
    # fit across the band overstates its gain. Its gain is read at the band's low end,
    # where neither pole acts, and only the pole is fitted.
    ratio = transimpedance / impedance
    band = (frequency >= OUTPUT_BAND[0]) & (frequency <= OUTPUT_BAND[1])
    if band.sum() < 3:
        raise ModelError("fewer than three points of the mirror's transfer in the band")
    gain_out = abs(ratio[band][0])
    taus = np.geomspace(1e-10, 1e-6, 4001)
    s = 2j * math.pi * frequency[band]
    errors = [np.sum(np.abs(ratio[band] - gain_out / (1 + s * tau)) ** 2) for tau in taus]
    tau_mirror = taus[int(np.argmin(errors))]

    values = {"f_holder": f_holder, "r_out": r_out, "c_out": c_total - ADC_F,
              "gain_out": gain_out, "tau_mirror": tau_mirror}
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} = {value:g} from the output fits")
    return values


# Linear response, for each stage's peak current

def linear_peaks(parameters, charge, step=1e-9, span=10e-6):
    """Peak of each stage's output (uA) and of the output mirror's input (uA) for a
    charge in the pulse bench's shape, from the model's equations without compression."""
    p = parameters
    stages = [(p[f"gain{k}"], p[f"a1_{k}"], p[f"a2_{k}"], p[f"a3_{k}"]) for k in (1, 2, 3)]

    # states: u (in below its rest), then o, d, e of each stage, then m, w (out less
    # the baseline) and h
    size = 1 + 3 * 3 + 3
    a = np.zeros((size, size))
    b = np.zeros(size)
    a[0, 0] = -p["g_in"] / DETECTOR_F
    b[0] = 1 / DETECTOR_F

    source, source_gain = 0, 1e6 * p["g_in"]
    for index, (gain, a1, a2, a3) in enumerate(stages):
        o, d, e = 1 + 3 * index, 2 + 3 * index, 3 + 3 * index
        a[o, d] += 1
        a[d, e] += 1
        a[e, source] += gain * source_gain / a3
        a[e, o] -= 1 / a3
        a[e, d] -= a1 / a3
        a[e, e] -= a2 / a3
        source, source_gain = o, 1.0

    m, w, h = size - 3, size - 2, size - 1
    k_holder = 2 * math.pi * p["f_holder"] / (p["gain_out"] * 1e-6 * p["r_out"])
    a[m, source] += p["gain_out"] / p["tau_mirror"]
    a[m, h] -= p["gain_out"] / p["tau_mirror"]
    a[m, m] -= 1 / p["tau_mirror"]
    capacitance = p["c_out"] + ADC_F
    a[w, m] += 1e-6 / capacitance
    a[w, w] -= 1 / (p["r_out"] * capacitance)
    a[h, w] += k_holder

    # trapezoidal steps of the detector's trapezoid: 5 ns edges, 10 ns flat top
    times = np.arange(0, span, step)
    top = charge / 15e-9
    current = np.interp(times, [0, 5e-9, 15e-9, 20e-9], [0, top, top, 0], right=0.0)
    identity = np.eye(size)
    forward = identity + a * step / 2
    backward = np.linalg.inv(identity - a * step / 2)
    state = np.zeros(size)
    outputs = np.zeros((len(times), 5))
    for n in range(1, len(times)):
        drive = b * (current[n - 1] + current[n]) * step / 2
        state = backward @ (forward @ state + drive)
        outputs[n] = [state[1], state[4], state[7], state[7] - state[h], 1e3 * state[w]]
    return {"peak1": outputs[:, 0].max(), "peak2": outputs[:, 1].max(),
            "peak3": outputs[:, 2].max(), "peak_load": outputs[:, 3].max(),
            "peak_mv": outputs[:, 4].max()}


# Compression

def compression(inputs, outputs, peak_input):
    """Gain lost at peak_input against the small-signal gain of the first step, as a share."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) < 3 or np.any(np.diff(inputs) <= 0):
        raise ModelError("sweep is not rising")
    if not inputs[0] <= peak_input <= inputs[-1]:
        raise ModelError(f"peak {peak_input:g} outside the sweep {inputs[0]:g} to {inputs[-1]:g}")
    small_signal = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
    if small_signal == 0:
        raise ModelError("no small-signal gain")
    change = np.interp(peak_input, inputs, outputs) - outputs[0]
    return 1 - change / (small_signal * (peak_input - inputs[0]))


# Parameters from the block benches' files

def extract_linear(ac_folder, resting_in_v):
    """Every parameter but the compressions, from the AC bench's files."""
    frequency, (v_in, first) = read_table(Path(ac_folder) / "ac_input.dat", True)
    g_in, first_served = fit_input(frequency, v_in, first)
    parameters = {"g_in": g_in, "v_in": resting_in_v, "v_baseline": BASELINE_V}

    responses = {1: (frequency, first_served)}
    for index, name in ((2, "ac_second.dat"), (3, "ac_third.dat")):
        f, (response,) = read_table(Path(ac_folder) / name, True)
        responses[index] = (f, response)
    for index, (f, response) in responses.items():
        for key, value in fit_stage(f, response).items():
            parameters[f"{key}{index}"] = value

    f, (transimpedance,) = read_table(Path(ac_folder) / "ac_output.dat", True)
    f_load, (impedance,) = read_table(Path(ac_folder) / "ac_load.dat", True)
    if len(f) != len(f_load) or np.any(f != f_load):
        raise ModelError("output and load sweeps differ in frequency")
    parameters.update(fit_output(f, transimpedance, impedance))
    return parameters


def stage_peaks(dc_log):
    """Each stage's measured peak output current at 500 fC, in uA, from the DC bench's run."""
    peaks = {index: parse_figure(dc_log, f"stage_peak{index}_ua") for index in (1, 2, 3)}
    for index, peak in peaks.items():
        if not peak > 0:
            raise ModelError(f"stage {index}'s 500 fC peak {peak:g} uA is not positive")
    return peaks


def add_compression(parameters, dc_folder, measured):
    """Each stage's compression at its measured 500 fC peak output (uA, by stage), and the
    output mirror's at the third stage's peak."""
    sweeps = (("dc_input.dat", 1), ("dc_second.dat", 2), ("dc_third.dat", 3))
    for name, index in sweeps:
        inputs, (outputs,) = read_table(Path(dc_folder) / name, False)
        peak = measured[index]
        gain = parameters[f"gain{index}"]
        parameters[f"compression{index}"] = compression(inputs * 1e6, outputs * 1e6, peak / gain)
        parameters[f"peak{index}"] = peak

    # the holder's correction is a kHz loop, so the mirror sees the third stage's peak
    inputs, (out,) = read_table(Path(dc_folder) / "dc_output.dat", False)
    parameters["compression_out"] = compression(inputs * 1e6, out, measured[3])
    parameters["peak_out"] = parameters["gain_out"] * measured[3]


def check_dc_baseline(dc_log, tolerance_mv=1.0):
    """The DC bench's sink must have set out to the baseline, or every sweep starts elsewhere."""
    level = parse_figure(dc_log, "dc_baseline_mv")
    if abs(level - 1e3 * BASELINE_V) > tolerance_mv:
        raise ModelError(f"DC bench's out rests at {level:g} mV, not {1e3 * BASELINE_V:g} mV")
    return level


def extract(ac_folder, dc_folder, resting_in_v, measured):
    parameters = extract_linear(ac_folder, resting_in_v)
    add_compression(parameters, dc_folder, measured)
    return parameters, linear_peaks(parameters, FULL_CHARGE)


# Decks

def block_deck(bench, header, netlist, code=16):
    return "\n".join([
        f"* cocshaper model block bench: {bench}, code {code}",
        f".include {header}",
        f".include {netlist}",
        f".include {PROJECT_ROOT / 'spice' / 'cocshaper.spice'}",
        f".param trimcode = {code}",
        f".include {BENCHES / bench}",
        ".end", ""])


def module_parameters(source=MODEL_SOURCE):
    """Names of the model's parameters, in the order of the Verilog-A source."""
    text = Path(source).read_text()
    return re.findall(r"^\s*parameter\s+real\s+(\w+)", text, re.M)


def model_card(parameters):
    """The .model card; its keys must be exactly the module's parameters."""
    known = module_parameters()
    unknown = sorted(set(parameters) - set(known))
    missing = [name for name in known if name not in parameters]
    if unknown or missing:
        parts = []
        if unknown:
            parts.append(f"unknown parameters {', '.join(unknown)}")
        if missing:
            parts.append(f"missing parameters {', '.join(missing)}")
        raise ModelError("model card: " + "; ".join(parts))
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in known)
    return f".model shaper cocshaper_model {values}"


def model_deck(osdi, parameters, header, stimulus="charges.spice"):
    return "\n".join([
        "* cocshaper Verilog-A model",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        f".include {header}",
        model_card(parameters),
        "Nshaper in out 0 shaper",
        f".include {BENCHES / stimulus}",
        ".end", ""])


def compile_model(folder):
    osdi = Path(folder) / "cocshaper.osdi"
    compiled = subprocess.run(["openvaf", "-o", str(osdi), str(MODEL_SOURCE)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not osdi.exists():
        raise ModelError(f"openvaf failed: {compiled.stderr.strip()[-400:]}")
    return osdi


def simulate(folder, name, text):
    deck = Path(folder) / f"{name}.spice"
    log = Path(folder) / f"{name}.log"
    deck.write_text(text)
    try:
        run_batch(deck, folder, log, TIMEOUT_S)
    except RunError:
        check_parameters(name, log)
        raise
    check_parameters(name, log)
    output = log.read_text(errors="replace")
    if re.search(r"^\s*error", output, re.I | re.M) or "aborted" in output:
        raise ModelError(f"{name}: ngspice reported an error, see {log}")
    return output


def check_parameters(name, log):
    """ngspice only warns on a parameter that the model does not know, and skips the
    analyses, still exiting 0, when one is out of its range."""
    try:
        output = Path(log).read_text(errors="replace")
    except OSError:
        return
    refused = re.search(r"^.*(unrecognized parameter|out of bounds).*$", output, re.I | re.M)
    if refused:
        raise ModelError(f"{name}: {refused.group(0).strip()}, see {log}")


def peak_error(model_mv, channel_mv):
    """Worst model error in %, by size, over matching charges; keeps its sign."""
    if len(model_mv) != len(channel_mv) or not model_mv:
        raise ModelError("model and channel peaks do not pair up")
    errors = []
    for model, channel in zip(model_mv, channel_mv):
        if not channel > 0:
            raise ModelError(f"channel peak {channel:g} mV is not positive")
        errors.append(100 * (model / channel - 1))
    return max(errors, key=abs)


def block_jobs(header, netlist, folder, code=16):
    ac, dc = Path(folder) / "ac", Path(folder) / "dc"
    ac.mkdir(parents=True, exist_ok=True)
    dc.mkdir(parents=True, exist_ok=True)
    return [(ac, "blocks_ac", block_deck("blocks_ac.spice", header, netlist, code)),
            (dc, "blocks_dc", block_deck("blocks_dc.spice", header, netlist, code))]


def run(header, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(folder)

    jobs = block_jobs(header, netlist, folder)
    jobs.append((folder, "channel", block_deck("channel.spice", header, netlist)))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        ac_log, dc_log, channel_log = [future.result() for future in futures]

    check_dc_baseline(dc_log)
    measured = stage_peaks(dc_log)
    parameters, peaks = extract(folder / "ac", folder / "dc", parse_figure(ac_log, "resting_in_v"),
                                measured)
    model_log = simulate(folder, "model", model_deck(osdi, parameters, header))

    channel = [parse_figure(channel_log, f"run_peak{q}_mv") for q in (100, 500)]
    model = [parse_figure(model_log, f"run_peak{q}_mv") for q in (100, 500)]
    figures = [(f"model_{name}", value) for name, value in sorted(parameters.items())]
    figures += [(f"stage_peak{index}_ua", measured[index]) for index in (1, 2, 3)]
    figures += [(f"linear_peak{index}_ua", peaks[f"peak{index}"]) for index in (1, 2, 3)]
    figures += [("linear_peak500_mv", peaks["peak_mv"]),
                ("holder_sink_ua", parse_figure(dc_log, "holder_sink_ua")),
                ("channel_peak100_mv", channel[0]), ("model_peak100_mv", model[0]),
                ("channel_peak500_mv", channel[1]), ("model_peak500_mv", model[1]),
                ("channel_peaking100_us", parse_figure(channel_log, "run_peaking100_us")),
                ("model_peaking100_us", parse_figure(model_log, "run_peaking100_us")),
                ("peak_error_pct", peak_error(model, channel))]
    return figures


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(key)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set")
        folder = environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="cocshaper_model_")
        figures = run(os.path.abspath(environ["SIGNOFF_HEADER"]),
                      os.path.abspath(environ["SIGNOFF_NETLIST"]), folder)
    except (ModelError, RunError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"cocshaper.model: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
from pathlib import Path

import numpy as np
import pytest

from cocshaper import model
from cocshaper.model import ModelError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(1, 8, 141)
S = 2j * math.pi * FREQUENCY


def stage_response(gain, *time_constants):
    response = gain * np.ones_like(S)
    for tau in time_constants:
        response = response / (1 + S * tau)
    return response


# Fits

def test_stage_fit_recovers_three_poles():
    fitted = model.fit_stage(FREQUENCY, stage_response(3.8, 0.4e-6, 60e-9, 20e-9))
    assert fitted["gain"] == pytest.approx(3.8, rel=1e-6)
    assert fitted["a1_"] == pytest.approx(0.48e-6, rel=1e-6)
    assert fitted["a2_"] == pytest.approx(0.4e-6 * 60e-9 + 0.4e-6 * 20e-9 + 60e-9 * 20e-9, rel=1e-5)
    assert fitted["a3_"] == pytest.approx(0.4e-6 * 60e-9 * 20e-9, rel=1e-4)


def test_stage_fit_refuses_a_pole_in_the_right_half_plane():
    unstable = 1.0 / ((1 - S * 0.4e-6) * (1 + S * 60e-9) * (1 + S * 20e-9))
    with pytest.raises(ModelError):
        model.fit_stage(FREQUENCY, unstable)


def test_input_fit_takes_out_the_detector_pole():
    g_in = 1 / 1800.0
    v_in = -1 / (g_in + S * model.DETECTOR_F)
    stage = stage_response(1.0, 0.4e-6, 30e-9)
    first = stage / (1 + S * model.DETECTOR_F / g_in)
    fitted_g, served = model.fit_input(FREQUENCY, v_in, first)
    assert fitted_g == pytest.approx(g_in, rel=1e-9)
    assert np.allclose(served, stage, rtol=1e-9)


def test_output_fit_recovers_holder_mirror_and_load():
    r_out, c_total, gain_out, tau_mirror, f_holder = 27e3, 1.7e-12, 9.0, 70e-9, 1e3
    impedance_open = r_out / (1 + S * r_out * c_total)
    forward = gain_out / (1 + S * tau_mirror) * impedance_open
    # the holder senses out and corrects at the mirror's input, so both transfers share
    # its loop: T = w_bl / s at low frequency
    loop = 1 + 2 * math.pi * f_holder / S * forward / (gain_out * r_out)
    transimpedance = forward / loop
    impedance = impedance_open / loop
    fitted = model.fit_output(FREQUENCY, transimpedance, impedance)
    assert fitted["r_out"] == pytest.approx(r_out, rel=0.01)
    assert fitted["c_out"] == pytest.approx(c_total - model.ADC_F, rel=0.05)
    assert fitted["gain_out"] == pytest.approx(gain_out, rel=1e-3)
    assert fitted["tau_mirror"] == pytest.approx(tau_mirror, rel=0.01)
    assert fitted["f_holder"] == pytest.approx(f_holder, rel=0.05)


# Linear response

def ideal_chain(tau=0.5e-6):
    """Three equal lossy integrators with nanosecond copies, a fast input and output,
    and a holder too slow to matter."""
    fast = 1e-9
    parameters = {"g_in": 10.0, "gain_out": 10.0, "tau_mirror": fast, "r_out": 10e3,
                  "c_out": 0.0, "f_holder": 1e-3}
    for index, gain in ((1, 1.0), (2, 4.0), (3, 1.0)):
        parameters[f"gain{index}"] = gain
        parameters[f"a1_{index}"] = tau + 2 * fast
        parameters[f"a2_{index}"] = 2 * tau * fast + fast ** 2
        parameters[f"a3_{index}"] = tau * fast ** 2
    return parameters


def test_linear_peaks_of_three_equal_integrators():
    # (1/(1 + s tau))^3 peaks at 2 tau with 2 exp(-2) Q/tau; 0.1 pC, tau 0.5 us
    peaks = model.linear_peaks(ideal_chain(), 100e-15)
    third = 4 * 2 * math.exp(-2) * 100e-15 / 0.5e-6 * 1e6
    # the first stage's peak is 2.5 % short, since the 20 ns charge is not an impulse
    assert peaks["peak1"] == pytest.approx(0.2 * (1 - 0.025), rel=0.005)
    assert peaks["peak2"] == pytest.approx(4 * 0.2 / math.e, rel=0.02)
    assert peaks["peak3"] == pytest.approx(third, rel=0.02)
    # 0.2165 uA through a gain of 10 into 10 kOhm and the 1 pF ADC capacitor
    assert peaks["peak_mv"] == pytest.approx(third * 1e-6 * 10 * 10e3 * 1e3, rel=0.02)


def test_linear_peaks_scale_with_charge():
    small = model.linear_peaks(ideal_chain(), 100e-15)
    large = model.linear_peaks(ideal_chain(), 500e-15)
    assert large["peak_mv"] == pytest.approx(5 * small["peak_mv"], rel=1e-6)


# Compression

def test_compression_of_a_known_curve():
    inputs = np.linspace(0, 2e-6, 201)
    outputs = inputs * (1 - 0.02 * inputs / 1e-6)
    # the small-signal gain is the first step's, 1 - 0.02 x 0.01
    expected = 1 - 0.98 / (1 - 0.0002)
    assert model.compression(inputs, outputs, 1e-6) == pytest.approx(expected, abs=1e-9)


def test_compression_sign_of_an_expanding_curve():
    inputs = np.linspace(0, 2e-6, 201)
    outputs = inputs * (1 + 0.01 * inputs / 1e-6)
    assert model.compression(inputs, outputs, 1e-6) < -0.009


def test_compression_outside_the_sweep_fails():
    inputs = np.linspace(0, 1e-6, 11)
    with pytest.raises(ModelError):
        model.compression(inputs, inputs, 1.5e-6)


def test_compression_of_a_falling_sweep_fails():
    inputs = np.linspace(1e-6, 0, 11)
    with pytest.raises(ModelError):
        model.compression(inputs, inputs, 0.5e-6)


# Worst error

def test_peak_error_takes_the_larger_in_both_orders():
    assert model.peak_error([101.0, 490.0], [100.0, 500.0]) == pytest.approx(-2.0)
    assert model.peak_error([490.0, 101.0], [500.0, 100.0]) == pytest.approx(-2.0)
    assert model.peak_error([98.0, 515.0], [100.0, 500.0]) == pytest.approx(3.0)


def test_peak_error_needs_pairs_and_a_positive_channel():
    with pytest.raises(ModelError):
        model.peak_error([100.0], [100.0, 500.0])
    with pytest.raises(ModelError):
        model.peak_error([100.0, 500.0], [0.0, 500.0])
    with pytest.raises(ModelError):
        model.peak_error([], [])


# Bench files

def test_table_reads_complex_pairs():
    frequency, (first, second) = model.read_table(CASES / "model_ac.dat", True)
    assert frequency[0] == 10.0
    assert first[1] == pytest.approx(0.5 - 0.25j)
    assert second[2] == pytest.approx(-1.0 + 2.0j)


def test_table_with_a_garbled_row_fails():
    with pytest.raises(ModelError, match="line 4"):
        model.read_table(CASES / "model_ac_garbled.dat", True)


def test_table_with_odd_columns_fails_as_complex():
    with pytest.raises(ModelError):
        model.read_table(CASES / "model_dc.dat", True)
    inputs, (outputs,) = model.read_table(CASES / "model_dc.dat", False)
    assert outputs[-1] == pytest.approx(1.96e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError):
        model.read_table(tmp_path / "ac_input.dat", True)


def test_figure_printed_twice_or_not_at_all_fails():
    with pytest.raises(ModelError):
        model.parse_figure("run_peak100_mv = 81.9\nrun_peak100_mv = 82.0\n", "run_peak100_mv")
    with pytest.raises(ModelError):
        model.parse_figure("run_peak500_mv = 400\n", "run_peak100_mv")
    with pytest.raises(ModelError):
        model.parse_figure("run_peak100_mv = nan\n", "run_peak100_mv")
    assert model.parse_figure("run_peak100_mv = 81.9\n", "run_peak100_mv") == 81.9


def test_main_without_the_sign_off_environment_fails(capsys):
    assert model.main(environ={}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_dc_bench_off_its_baseline_fails():
    assert model.check_dc_baseline("dc_baseline_mv = 100.02\n") == pytest.approx(100.02)
    with pytest.raises(ModelError):
        model.check_dc_baseline("dc_baseline_mv = 67.8\n")
    with pytest.raises(ModelError):
        model.check_dc_baseline("holder_sink_ua = 1.17\n")


# Parameters of the card against the module's

def write_table(path, frequency, *columns):
    lines = ["frequency " + " ".join(f"v{k}" for k in range(len(columns)))]
    for row in zip(frequency, *columns):
        fields = []
        for value in row[1:]:
            fields += [value.real, value.imag] if isinstance(value, complex) else [value]
        lines.append(" ".join(f"{field:.12e}" for field in [row[0]] + fields))
    path.write_text("\n".join(lines) + "\n")


def write_block_benches(folder):
    """Bench files of a channel with known blocks, as the AC and DC benches write them."""
    ac, dc = folder / "ac", folder / "dc"
    ac.mkdir()
    dc.mkdir()
    g_in = 1 / 1800.0
    v_in = -1 / (g_in + S * model.DETECTOR_F)
    first = stage_response(1.0, 0.4e-6, 30e-9, 10e-9) / (1 + S * model.DETECTOR_F / g_in)
    write_table(ac / "ac_input.dat", FREQUENCY, v_in, first)
    write_table(ac / "ac_second.dat", FREQUENCY, stage_response(3.8, 0.4e-6, 60e-9, 20e-9))
    write_table(ac / "ac_third.dat", FREQUENCY, stage_response(1.0, 0.4e-6, 40e-9, 20e-9))

    r_out, c_total, gain_out, tau_mirror, f_holder = 27e3, 1.7e-12, 9.0, 70e-9, 1e3
    impedance_open = r_out / (1 + S * r_out * c_total)
    forward = gain_out / (1 + S * tau_mirror) * impedance_open
    loop = 1 + 2 * math.pi * f_holder / S * forward / (gain_out * r_out)
    write_table(ac / "ac_output.dat", FREQUENCY, forward / loop)
    write_table(ac / "ac_load.dat", FREQUENCY, impedance_open / loop)

    for name, gain, top in (("dc_input.dat", 1.0, 3e-6), ("dc_second.dat", 3.8, 1e-6),
                            ("dc_third.dat", 1.0, 3e-6)):
        inputs = np.linspace(0, top, 61)
        write_table(dc / name, inputs, gain * inputs * (1 - 0.01 * inputs / 1e-6))
    inputs = np.linspace(0, 3e-6, 61)
    write_table(dc / "dc_output.dat", inputs, 0.1 + gain_out * r_out * inputs * (1 - 0.02 * inputs / 1e-6))
    return ac, dc


def test_extracted_parameters_are_the_module_parameters(tmp_path):
    ac, dc = write_block_benches(tmp_path)
    measured = {1: 1.08, 2: 1.84, 3: 1.17}
    parameters, _ = model.extract(ac, dc, 0.25, measured)
    assert sorted(parameters) == sorted(model.module_parameters())
    assert len(model.module_parameters()) == 28
    model.model_card(parameters)


def test_compressions_are_read_at_the_measured_peaks(tmp_path):
    ac, dc = write_block_benches(tmp_path)
    measured = {1: 1.08, 2: 1.84, 3: 1.17}
    parameters, _ = model.extract(ac, dc, 0.25, measured)
    for index in (1, 2, 3):
        assert parameters[f"peak{index}"] == measured[index]
    # out = gain x (1 - 0.01 x/uA): 1 % of gain lost per uA at the stage's input, plus the
    # first step's own 0.05 % (second stage: 0.0167 %)
    assert parameters["compression1"] == pytest.approx(0.0108 - 0.0005, abs=2e-4)
    assert parameters["compression2"] == pytest.approx(0.01 * 1.84 / 3.8 - 0.000167, abs=2e-4)
    assert parameters["compression_out"] == pytest.approx(0.0234 - 0.001, abs=2e-4)
    assert parameters["peak_out"] == pytest.approx(parameters["gain_out"] * 1.17)


def test_stage_peaks_from_the_dc_bench_log():
    log = "stage_peak1_ua = 1.08\nstage_peak2_ua = 1.84\nstage_peak3_ua = 1.17\n"
    assert model.stage_peaks(log) == {1: 1.08, 2: 1.84, 3: 1.17}
    with pytest.raises(ModelError):
        model.stage_peaks("stage_peak1_ua = 1.08\nstage_peak2_ua = 1.84\n")
    with pytest.raises(ModelError):
        model.stage_peaks(log.replace("1.17", "-0.2"))


def test_model_card_refuses_an_unknown_or_missing_parameter():
    parameters = {name: 1.0 for name in model.module_parameters()}
    model.model_card(parameters)
    with pytest.raises(ModelError, match="unknown parameters gain_outt"):
        model.model_card({**parameters, "gain_outt": 9.0})
    del parameters["r_out"]
    with pytest.raises(ModelError, match="missing parameters r_out"):
        model.model_card(parameters)


def test_simulate_fails_on_a_refused_parameter(tmp_path, monkeypatch):
    def fake_run(text):
        def run_batch(deck, folder, log, timeout):
            Path(log).write_text(text)
        return run_batch

    monkeypatch.setattr(model, "run_batch", fake_run("unrecognized parameter (gain_outt) - ignored\n"))
    with pytest.raises(ModelError, match="gain_outt"):
        model.simulate(tmp_path, "card", "* deck\n")
    monkeypatch.setattr(model, "run_batch", fake_run("Parameter r_out is out of bounds!\n"))
    with pytest.raises(ModelError, match="r_out"):
        model.simulate(tmp_path, "card", "* deck\n")

import math

import pytest

from cocshaper import model
from cocshaper.model import ModelError

TAU = 1e-6
CHARGE = 100e-15
R_OUT = 1e6

# 100 fC as a 1.5 ns trapezoid centred on 1.001 us
STIMULUS = """\
Idet in 0 PWL(0 0 1u 0 1.0005u 66.6667u 1.0015u 66.6667u 1.002u 0)
.control
set num_threads=1
save v(out)
tran 1n 6u 0 2n
meas tran top max v(out) from=1u to=6u
let slope = deriv(v(out))
meas tran tpeak when slope=0 fall=1 from=2u to=5u
let peak = (top - 0.1)*1000
let peaking = (tpeak - 1.001u)*1e6
echo "kat_peak_mv = $&peak"
echo "kat_peaking_us = $&peaking"
.endc
.end
"""


def ideal_chain():
    """Three unity-gain 1/(1 + s tau) stages, no compression, the input, mirror, load and
    holder poles out of the way, and 1 MOhm at out (1 mV per nA)."""
    parameters = {"g_in": 1.0, "v_in": 0.25, "gain_out": 1.0, "tau_mirror": 0.0,
                  "compression_out": 0.0, "peak_out": 1.0, "r_out": R_OUT, "c_out": 0.0,
                  "v_baseline": 0.1, "f_holder": 1e-3}
    for index in (1, 2, 3):
        parameters.update({f"gain{index}": 1.0, f"a1_{index}": TAU, f"a2_{index}": 0.0,
                           f"a3_{index}": 0.0, f"compression{index}": 0.0, f"peak{index}": 1.0})
    return parameters


def deck(osdi, card):
    return "\n".join(["* cocshaper model known answer", ".control", f"pre_osdi {osdi}", ".endc",
                      card, "Nshaper in out 0 shaper", STIMULUS])


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def test_three_ideal_integrators_peak_at_two_tau(osdi, tmp_path):
    log = model.simulate(tmp_path, "known_answer", deck(osdi, model.model_card(ideal_chain())))

    # (1/(1 + s tau))^3 answers Q with Q t^2/(2 tau^3) exp(-t/tau), which peaks at
    # t = 2 tau with 2 exp(-2) Q/tau: 27.07 nA, so 27.07 mV across 1 MOhm
    expected_mv = 2 * math.exp(-2) * CHARGE / TAU * R_OUT * 1e3
    assert model.parse_figure(log, "kat_peaking_us") == pytest.approx(2 * TAU * 1e6, abs=0.01)
    assert model.parse_figure(log, "kat_peak_mv") == pytest.approx(expected_mv, rel=0.002)


def test_unknown_parameter_fails_the_run(osdi, tmp_path):
    card = model.model_card(ideal_chain()) + " gain_outt=9"
    with pytest.raises(ModelError, match="gain_outt"):
        model.simulate(tmp_path, "unknown", deck(osdi, card))


@pytest.mark.parametrize("left_out", ["gain_out", "r_out", "a1_2", "c_out", "compression3",
                                      "v_baseline"])
def test_missing_parameter_fails_the_run(osdi, tmp_path, left_out):
    card = " ".join(field for field in model.model_card(ideal_chain()).split()
                    if not field.startswith(left_out + "="))
    assert card != model.model_card(ideal_chain())
    with pytest.raises(ModelError, match="out of bounds"):
        model.simulate(tmp_path, "missing", deck(osdi, card))

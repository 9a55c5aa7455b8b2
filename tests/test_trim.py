import shutil
import sys
import threading
import time
from pathlib import Path

import pytest

from cocshaper import trim
from cocshaper.trim import TrimError, check_register, choose_code, fit, parse_figure

CASES = Path(__file__).parent / "cases"
US = 1e-6

# Reference curve t = 0.2 us + 16 us/(4 + code). It crosses 1.00 us exactly
# at code 16, and gives 1.5333 us at code 8 and 0.7714 us at code 24.
A_REF = 0.2 * US
B_REF = 16.0 * US
T8 = (0.2 + 16 / 12) * US
T24 = (0.2 + 16 / 28) * US


def reference_us(code):
    return (A_REF + B_REF / (4 + code)) / US


def register_lines(code):
    return (f"reset_code = 16\nloaded_code = {code}\ntrim_level_error_mv = 0\n"
            f"readback_code = {code}\n")


def fake_simulator(curve_us, calls=None, charge_calls=None, walk_us=None):
    """Peaking time curve_us(code) at 100 fC, moved by walk_us[charge] at other charges."""
    def simulate(code, charge_fc=100):
        if charge_fc == 100:
            if calls is not None:
                calls.append(code)
        elif charge_calls is not None:
            charge_calls.append((code, charge_fc))
        value = curve_us(code) + (walk_us or {}).get(charge_fc, 0.0)
        return (f"No. of Data Rows : 2043\npeaking_us = {value:.6e}\n"
                + register_lines(code))
    return simulate


def run_main(capsys, simulate, corner="tt"):
    status = trim.main(simulate=simulate, environ={"SIGNOFF_CORNER": corner})
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.splitlines()


def figures(lines):
    pairs = [line.split(" = ") for line in lines]
    return {name: float(value) for name, value in pairs}


# Fit

def test_fit_recovers_reference_curve():
    a, b = fit([(8, T8), (24, T24)])
    assert a == pytest.approx(A_REF, rel=1e-12)
    assert b == pytest.approx(B_REF, rel=1e-12)


def test_fit_same_in_both_orders():
    forward = fit([(8, T8), (24, T24)])
    backward = fit([(24, T24), (8, T8)])
    assert backward == pytest.approx(forward, rel=1e-12)
    assert choose_code(*forward) == choose_code(*backward) == 16


def test_fit_rejects_swapped_times():
    # Peaking time rising with code means b < 0.
    with pytest.raises(ValueError):
        fit([(8, 0.8 * US), (24, 1.4 * US)])


@pytest.mark.parametrize("points", [
    [(8, 1.4 * US), (8, 0.8 * US)],
    [(8, float("nan")), (24, 0.8 * US)],
    [(8, 1.4 * US), (24, float("inf"))],
    [(8, 0.0), (24, 0.8 * US)],
    [(8, 1.4 * US), (24, -0.8 * US)],
    [(8, 1.0 * US), (24, 1.0 * US)],
    [(8, 1.4 * US)],
])
def test_fit_rejects_bad_points(points):
    with pytest.raises(ValueError):
        fit(points)


# Code choice

def test_choose_code_reference_curve():
    assert choose_code(A_REF, B_REF) == 16


def test_choose_code_between_codes():
    # 16/(4 + code) = 0.75 at code 17.33. t(17) = 0.9619 us and
    # t(18) = 0.9273 us, so code 17 is 0.0119 us off against 0.0227 us.
    assert choose_code(A_REF, B_REF, target=0.95 * US) == 17


def test_choose_code_catches_factor_of_two_in_b():
    # 32/(4 + code) = 0.8 at code 36, past the top, and 8/(4 + code) = 0.8 at code 6.
    assert choose_code(A_REF, 2 * B_REF) == 31
    assert choose_code(A_REF, B_REF / 2) == 6


def test_choose_code_clamps_low():
    # Already 0.7 us at code 0, so every code is too fast.
    assert choose_code(0.2 * US, 2.0 * US) == 0


def test_choose_code_clamps_high():
    # Still 1.91 us at code 31.
    assert choose_code(0.2 * US, 60.0 * US) == 31


def test_choose_code_tie_goes_to_lower_code():
    # With a = 0 and b = 760/39 us, t(15) = 40/39 us and t(16) = 38/39 us,
    # both exactly 1/39 us away from 1.00 us.
    b = 760 / 39 * US
    assert choose_code(0.0, b) == 15
    assert choose_code(0.0, b, target=1.001 * US) == 15
    assert choose_code(0.0, b, target=0.999 * US) == 16


# Log parsing

def test_parse_figure_reads_ngspice_log():
    text = (CASES / "peaking_ok.log").read_text()
    assert parse_figure(text, "peaking_us") == pytest.approx(1.002153)
    assert parse_figure(text, "tpeak") == pytest.approx(1.002153e-6)


@pytest.mark.parametrize("case", [
    "peaking_nan.log", "peaking_garbled.log", "peaking_missing.log", "peaking_twice.log",
])
def test_parse_figure_rejects_bad_log(case):
    with pytest.raises(ValueError):
        parse_figure((CASES / case).read_text(), "peaking_us")


@pytest.mark.parametrize("line", [
    "peaking_us = ", "peaking_us = inf", "peaking_us = 1.0 at= 2e-06", "peaking_us == 1.0",
])
def test_parse_figure_rejects_bad_value(line):
    with pytest.raises(ValueError):
        parse_figure(line + "\n", "peaking_us")


def test_parse_figure_ignores_longer_names():
    text = "peaking_us_max = 3.0\npeaking_us = 1.5\n"
    assert parse_figure(text, "peaking_us") == 1.5


# Procedure with a fake simulator

def test_procedure_at_tt(capsys):
    calls = []
    status, out, err = run_main(capsys, fake_simulator(reference_us, calls))

    assert status == 0
    assert err == []
    names = [line.split(" = ")[0] for line in out]
    assert names == [
        "code8_peaking_us", "code24_peaking_us",
        "code0_peaking_us", "code16_peaking_us", "code31_peaking_us",
        "span_fast_pct", "span_slow_pct", "trim_code", "peaking_us",
        "charge_peaking_us", "charge_peaking_us", "charge_walk_pct",
    ]
    values = figures(out)
    assert values["code8_peaking_us"] == pytest.approx(T8 / US)
    assert values["code24_peaking_us"] == pytest.approx(T24 / US)
    assert values["code0_peaking_us"] == pytest.approx(4.2)
    assert values["code16_peaking_us"] == pytest.approx(1.0)
    assert values["code31_peaking_us"] == pytest.approx(0.2 + 16 / 35)
    # t31/t16 = 0.657143 and t0/t16 = 4.2
    assert values["span_fast_pct"] == pytest.approx(-34.2857, abs=1e-3)
    assert values["span_slow_pct"] == pytest.approx(320.0, abs=1e-3)
    assert out[-5] == "trim_code = 16"
    assert values["peaking_us"] == pytest.approx(1.0)

    # Code 16 is both the span point and the chosen code, so it runs once.
    assert sorted(calls) == [0, 8, 16, 24, 31]


def test_procedure_at_other_corner_verifies_chosen_code(capsys):
    # Slow corner curve 0.3 us + 16 us/(4 + code): 16/(4 + code) = 0.7
    # at code 18.86, and t(19) = 0.9957 us beats t(18) = 1.0273 us. Code 19 is
    # fast, so code 18 is measured too and loses.
    def slow_us(code):
        return 0.3 + 16 / (4 + code)

    calls = []
    status, out, err = run_main(capsys, fake_simulator(slow_us, calls), corner="ss_cold")

    assert status == 0
    assert err == []
    assert [line.split(" = ")[0] for line in out] == [
        "code8_peaking_us", "code24_peaking_us", "trim_code", "peaking_us",
        "charge_peaking_us", "charge_peaking_us", "charge_walk_pct",
    ]
    assert out[2] == "trim_code = 19"
    assert figures(out)["peaking_us"] == pytest.approx(slow_us(19))
    assert sorted(calls) == [8, 18, 19, 24]


# Curves outside the fit's family, t = a + b/(N0 + code) with N0 other than 4

def test_procedure_steps_to_the_faster_neighbour():
    # N0 = 8: t = 0.2 + 20/(8 + code) us is exactly 1.000 us at code 17. The fit with
    # N0 = 4 picks code 16, which measures 1.0333 us.
    def curve(code):
        return 0.2 + 20 / (8 + code)

    calls = []
    a, b = fit([(code, curve(code) * US) for code in (8, 24)])
    assert choose_code(a, b) == 16

    values = dict(trim.run_trim(fake_simulator(curve, calls), "ss_cold"))
    assert values["trim_code"] == 17
    assert values["peaking_us"] == pytest.approx(1.0)
    assert sorted(calls) == [8, 16, 17, 24]


def test_procedure_steps_to_the_slower_neighbour(capsys):
    # N0 = 1: t = 0.2 + 12/(1 + code) us is exactly 1.000 us at code 14. The fit picks
    # code 15, which measures 0.9500 us; code 13 (1.0571 us) is not measured.
    def curve(code):
        return 0.2 + 12 / (1 + code)

    calls = []
    status, out, err = run_main(capsys, fake_simulator(curve, calls))
    assert status == 0
    assert err == []
    assert out[-5:-3] == ["trim_code = 14", "peaking_us = 1"]
    assert sorted(calls) == [0, 8, 14, 15, 16, 24, 31]


def test_procedure_walks_more_than_one_code():
    # the chosen code reads 1.5 us, its neighbours follow the reference curve
    def curve(code):
        return 1.5 if code == 16 else reference_us(code)

    values = dict(trim.run_trim(fake_simulator(curve), "ff_hot", target=0.93 * US))
    # t(18) = 0.9273 us is the nearest to 0.93 us; 17 and 19 read 0.9619 and 0.8957 us
    assert values["trim_code"] == 18


def test_target_is_an_argument(capsys):
    # t = 0.1 + 8/(4 + code) us is 0.500 us at code 16
    def curve(code):
        return 0.1 + 8 / (4 + code)

    status = trim.main(simulate=fake_simulator(curve), environ={"SIGNOFF_CORNER": "ss_cold"},
                       argv=["--target-us", "0.5"])
    out = capsys.readouterr().out.splitlines()
    assert status == 0
    assert out[-5:-3] == ["trim_code = 16", "peaking_us = 0.5"]


@pytest.mark.parametrize("target", ["0", "-1", "nan", "inf"])
def test_target_must_be_a_positive_time(capsys, target):
    status = trim.main(simulate=fake_simulator(reference_us), environ={"SIGNOFF_CORNER": "tt"},
                       argv=["--target-us", target])
    assert status == 1
    assert "target" in capsys.readouterr().err


# Judgement of the trimmed code

def test_procedure_fails_when_clamped_at_code_31(capsys):
    # t = 0.2 + 60/(4 + code) us is still 1.914 us at code 31
    calls = []
    status, out, err = run_main(capsys, fake_simulator(lambda code: 0.2 + 60 / (4 + code), calls),
                                corner="ss_cold")
    assert status == 1
    assert out[-5] == "trim_code = 31"
    assert figures(out[-4:-3])["peaking_us"] == pytest.approx(0.2 + 60 / 35, rel=1e-6)
    assert len(err) == 1
    assert "code 31" in err[0] and "out of range" in err[0]
    assert sorted(calls) == [8, 24, 31]


def test_procedure_fails_when_clamped_at_code_0(capsys):
    # t = 0.2 + 2/(4 + code) us is already 0.700 us at code 0
    status, out, err = run_main(capsys, fake_simulator(lambda code: 0.2 + 2 / (4 + code)),
                                corner="ff_hot")
    assert status == 1
    assert out[-5] == "trim_code = 0"
    assert len(err) == 1
    assert "code 0" in err[0] and "out of range" in err[0]


def test_procedure_fails_when_the_best_code_misses_by_more_than_3_percent(capsys):
    # a step of 0.11 us between codes 16 and 17, so no code lands within 3 %
    def curve(code):
        return 1.05 + 0.001 * (16 - code) if code <= 16 else 0.94 - 0.001 * (code - 17)

    status, out, err = run_main(capsys, fake_simulator(curve), corner="ss_cold")
    assert status == 1
    assert out[-5:-3] == ["trim_code = 16", "peaking_us = 1.05"]
    assert len(err) == 1
    assert "+5.00 %" in err[0] and "3 %" in err[0]


def test_procedure_fails_when_the_chosen_code_measures_far_off(capsys):
    # The fit points follow the reference curve, but codes 15 to 17 read 1.5 us, so
    # code 16 is chosen and its faster neighbour is no better.
    def curve(code):
        return 1.5 if 15 <= code <= 17 else reference_us(code)

    calls = []
    status, out, err = run_main(capsys, fake_simulator(curve, calls), corner="ss_cold")
    assert status == 1
    assert out[-5:-3] == ["trim_code = 16", "peaking_us = 1.5"]
    assert len(err) == 1
    assert "+50.00 %" in err[0]
    assert sorted(calls) == [8, 16, 17, 24]


@pytest.mark.parametrize("time_us, passes", [(1.0299, True), (0.9701, True),
                                              (1.0301, False), (0.9699, False)])
def test_judge_at_the_tolerance(time_us, passes):
    if passes:
        trim.judge(16, time_us * US, 1.0 * US)
    else:
        with pytest.raises(TrimError):
            trim.judge(16, time_us * US, 1.0 * US)


def test_judge_passes_code_31_when_it_is_fast():
    # code 31 at 0.99 us is the best code on the fast side, not a clamp
    trim.judge(31, 0.99 * US, 1.0 * US)
    trim.judge(0, 1.01 * US, 1.0 * US)


def test_procedure_runs_at_most_four_at_once(capsys):
    lock = threading.Lock()
    running = []
    peak = []

    def simulate(code, charge_fc=100):
        with lock:
            running.append(code)
            peak.append(len(running))
        time.sleep(0.05)
        with lock:
            running.remove(code)
        return f"peaking_us = {reference_us(code):.6e}\n" + register_lines(code)

    status, _, _ = run_main(capsys, simulate)
    assert status == 0
    assert max(peak) == 4


@pytest.mark.parametrize("case", [
    "peaking_nan.log", "peaking_garbled.log", "peaking_missing.log", "peaking_twice.log",
])
@pytest.mark.parametrize("bad_code, bad_charge, where", [
    (8, 100, "code 8"), (24, 100, "code 24"), (16, 100, "code 16"), (31, 100, "code 31"),
    (16, 5, "code 16, 5 fC"), (16, 500, "code 16, 500 fC"),
])
def test_procedure_fails_on_bad_measurement(capsys, case, bad_code, bad_charge, where):
    bad_text = (CASES / case).read_text()

    def simulate(code, charge_fc=100):
        if (code, charge_fc) == (bad_code, bad_charge):
            return bad_text + register_lines(code)
        return f"peaking_us = {reference_us(code):.6e}\n" + register_lines(code)

    status, out, err = run_main(capsys, simulate)
    assert status == 1
    assert out == []
    assert len(err) == 1
    assert f"{where}:" in err[0]


def test_procedure_fails_on_missing_measurement(capsys):
    def simulate(code, charge_fc=100):
        if code == 19:
            raise TrimError("code 19: ngspice exited with 1")
        return f"peaking_us = {0.3 + 16 / (4 + code):.6e}\n" + register_lines(code)

    status, out, err = run_main(capsys, simulate, corner="ff_hot")
    assert status == 1
    assert out == []
    assert len(err) == 1


def test_procedure_fails_when_time_rises_with_code(capsys):
    status, out, err = run_main(capsys, fake_simulator(lambda code: 0.5 + 0.05 * code))
    assert status == 1
    assert out == []
    assert len(err) == 1


def test_procedure_fails_on_non_positive_time(capsys):
    status, out, err = run_main(capsys, fake_simulator(lambda code: 0.0 if code == 31 else 1.0))
    assert status == 1
    assert len(err) == 1


# Both ends of the charge range at the trimmed code

def test_charge_runs_at_the_trimmed_code(capsys):
    # ss_cold curve 0.3 us + 16 us/(4 + code) trims to code 19 (see above); 5 fC is
    # 30 ns slower and 500 fC 60 ns faster than 100 fC there
    def slow_us(code):
        return 0.3 + 16 / (4 + code)

    charge_calls = []
    simulate = fake_simulator(slow_us, charge_calls=charge_calls,
                              walk_us={5: 0.030, 500: -0.060})
    status, out, err = run_main(capsys, simulate, corner="ss_cold")

    assert status == 0, err
    assert sorted(charge_calls) == [(19, 5), (19, 500)]
    names = [line.split(" = ")[0] for line in out[-3:]]
    assert names == ["charge_peaking_us", "charge_peaking_us", "charge_walk_pct"]
    low, high, walk = (float(line.split(" = ")[1]) for line in out[-3:])
    assert low == pytest.approx(slow_us(19) + 0.030, rel=1e-6)
    assert high == pytest.approx(slow_us(19) - 0.060, rel=1e-6)
    assert walk == pytest.approx(-9.0 / slow_us(19), rel=1e-5)


def test_charge_runs_keep_their_order_when_500fc_is_slower(capsys):
    simulate = fake_simulator(reference_us, walk_us={5: -0.020, 500: 0.050})
    status, out, err = run_main(capsys, simulate, corner="ff_hot")

    assert status == 0, err
    assert out[-3:] == ["charge_peaking_us = 0.98", "charge_peaking_us = 1.05",
                        "charge_walk_pct = 7"]


def test_charge_runs_follow_the_neighbour_step():
    # the fit picks code 16, the step moves to 17 (see above), and the charges follow
    def curve(code):
        return 0.2 + 20 / (8 + code)

    charge_calls = []
    values = trim.run_trim(fake_simulator(curve, charge_calls=charge_calls), "ss_cold")
    assert dict(values)["trim_code"] == 17
    assert sorted(charge_calls) == [(17, 5), (17, 500)]


def test_procedure_fails_when_a_charge_run_fails(capsys):
    def simulate(code, charge_fc=100):
        if charge_fc == 500:
            raise TrimError("code 16, 500 fC: ngspice exited with 1")
        return f"peaking_us = {reference_us(code):.6e}\n" + register_lines(code)

    status, out, err = run_main(capsys, simulate)
    assert status == 1
    assert out == []
    assert "500 fC" in err[0]


def test_charge_run_checks_the_register(capsys):
    def simulate(code, charge_fc=100):
        loaded = code + 1 if charge_fc == 5 else code
        return f"peaking_us = {reference_us(code):.6e}\n" + register_lines(loaded)

    status, out, err = run_main(capsys, simulate, corner="ss_cold")
    assert status == 1
    assert "5 fC" in err[0]


# Register checks

def test_check_register_reads_ngspice_log():
    # tail of the code 8 run at tt, with the pins driven by the register
    check_register((CASES / "trim_register_ok.log").read_text(), 8)


@pytest.mark.parametrize("line, value", [
    ("reset_code", "31"), ("reset_code", "0"), ("loaded_code", "16"), ("loaded_code", "9"),
    ("readback_code", "0"), ("readback_code", "4"), ("trim_level_error_mv", "1.5"),
    ("trim_level_error_mv", "-0.1"), ("trim_level_error_mv", "nan"),
])
def test_check_register_rejects_wrong_value(line, value):
    lines = register_lines(8).splitlines()
    text = "\n".join(f"{line} = {value}" if entry.startswith(line + " ") else entry
                     for entry in lines)
    with pytest.raises(ValueError):
        check_register(text, 8)


@pytest.mark.parametrize("missing", ["reset_code", "loaded_code", "readback_code",
                                     "trim_level_error_mv"])
def test_check_register_rejects_missing_line(missing):
    text = "\n".join(entry for entry in register_lines(8).splitlines()
                     if not entry.startswith(missing + " "))
    with pytest.raises(ValueError):
        check_register(text, 8)


def test_procedure_fails_when_register_keeps_reset_code(capsys):
    def simulate(code, charge_fc=100):
        return f"peaking_us = {reference_us(16):.6e}\n" + register_lines(16)

    status, out, err = run_main(capsys, simulate)
    assert status == 1
    assert out == []
    assert "loaded_code = 16, expected" in err[0]


def test_procedure_needs_corner(capsys):
    status = trim.main(simulate=fake_simulator(reference_us), environ={})
    assert status == 1
    assert len(capsys.readouterr().err.splitlines()) == 1


# ngspice runner, with a stand-in ngspice on PATH

FAKE_NGSPICE = """\
import sys, time
deck = open(sys.argv[2]).read()
code = int(deck.split(".param trimcode = ")[1].split()[0])
if {fail}:
    print("Error: no such vector")
    sys.exit(1)
time.sleep({delay})
print("peaking_us = %.6e" % (0.2 + 16 / (4 + code)))
print("reset_code = 16")
print("loaded_code = %d" % code)
print("readback_code = %d" % code)
print("trim_level_error_mv = 0")
"""


def install_fake_ngspice(tmp_path, monkeypatch, fail=False, delay=0.0):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE.format(fail=fail, delay=delay))
    script.chmod(0o755)
    tools = {Path(shutil.which(tool)).parent for tool in ("sh", "iverilog")}
    monkeypatch.setenv("PATH", ":".join([str(bin_dir)] + sorted(map(str, tools))))


def signoff_environ(tmp_path, corner="ss_cold"):
    return {
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path / "work"),
        "SIGNOFF_CORNER": corner,
    }


def test_runner_writes_decks_and_logs(tmp_path, monkeypatch, capsys):
    install_fake_ngspice(tmp_path, monkeypatch)
    status = trim.main(environ=signoff_environ(tmp_path))
    out, err = capsys.readouterr()

    assert status == 0, err
    assert out.splitlines()[-5:] == ["trim_code = 16", "peaking_us = 1",
                                     "charge_peaking_us = 1", "charge_peaking_us = 1",
                                     "charge_walk_pct = 0"]

    work = tmp_path / "work"
    root = Path(trim.__file__).resolve().parents[2]
    assert (work / "trim_code08.spice").read_text() == (
        "* cocshaper trim point, code 8, 100 fC\n"
        f".include {tmp_path}/header.spice\n"
        f".include {tmp_path}/cells.spice\n"
        f".include {root}/spice/cocshaper.spice\n"
        ".param trimcode = 8\n"
        ".param charge = 100f\n"
        f'.model trim_register d_cosim simulation="ivlng" sim_args=["{work}/trim_reg.vvp"]\n'
        f".include {root}/benches/include/pulse_tb.spice\n"
        ".end\n"
    )
    assert sorted(path.name for path in work.iterdir()) == [
        "trim_code08.log", "trim_code08.spice",
        "trim_code16.log", "trim_code16.spice",
        "trim_code16_500fc.log", "trim_code16_500fc.spice",
        "trim_code16_5fc.log", "trim_code16_5fc.spice",
        "trim_code24.log", "trim_code24.spice",
        "trim_reg.compile.log", "trim_reg.vvp",
    ]
    assert "peaking_us = 1.533333e+00" in (work / "trim_code08.log").read_text()
    assert ".param charge = 5f\n" in (work / "trim_code16_5fc.spice").read_text()
    assert ".param charge = 500f\n" in (work / "trim_code16_500fc.spice").read_text()


def test_runner_fails_on_ngspice_error(tmp_path, monkeypatch, capsys):
    install_fake_ngspice(tmp_path, monkeypatch, fail=True)
    status = trim.main(environ=signoff_environ(tmp_path))
    out, err = capsys.readouterr()
    assert status == 1
    assert out == ""
    assert "exited with 1" in err
    assert len(err.splitlines()) == 1


def test_runner_fails_on_timeout(tmp_path, monkeypatch, capsys):
    install_fake_ngspice(tmp_path, monkeypatch, delay=5.0)
    monkeypatch.setattr(trim, "TIMEOUT_S", 0.5)
    status = trim.main(environ=signoff_environ(tmp_path))
    out, err = capsys.readouterr()
    assert status == 1
    assert out == ""
    assert "timed out" in err


def test_runner_fails_without_icarus(tmp_path, monkeypatch, capsys):
    install_fake_ngspice(tmp_path, monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    status = trim.main(environ=signoff_environ(tmp_path))
    out, err = capsys.readouterr()
    assert status == 1
    assert out == ""
    assert "iverilog not found" in err


def test_runner_needs_environment(capsys):
    status = trim.main(environ={"SIGNOFF_CORNER": "tt"})
    assert status == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err

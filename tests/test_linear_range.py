import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cocshaper import linear_range as module
from cocshaper.linear_range import LinearRangeError, linear_range, read_sweep

CASES = Path(__file__).parent / "cases"

IDLE_V = 0.64
IDLE_A = 0.2e-6
STEP_V = 0.25e-3
POINTS = 241

# For i = I*tanh(x/V) the chord slope from idle is I*tanh(u)/(V*u) with
# u = x/V, against I/V at idle. It is 2 % low where tanh(u) = 0.98*u, which is
# u = 0.247941461872791, and the excursion there is I*tanh(u) = 0.98*I*u.
U_2PCT = 0.247941461872791


def tanh_sweep(amplitude, scale, count=POINTS):
    """Bench-like sweep, z falling from idle and the fb current rising."""
    v = IDLE_V - STEP_V * np.arange(count)
    i = IDLE_A + amplitude * np.tanh((IDLE_V - v) / scale)
    return v, i


def write_sweep(path, v, i):
    path.write_text("".join(f" {x:.12e}  {y:.12e} \n" for x, y in zip(v, i)))


def test_root_is_the_2pct_point():
    assert math.tanh(U_2PCT) / U_2PCT == pytest.approx(0.98, abs=1e-14)


# Pure function

def test_tanh_closed_form():
    v, i = tanh_sweep(3e-6, 0.12)
    expected = 0.98 * 3e-6 * U_2PCT
    assert linear_range(v, i) == pytest.approx(expected, rel=3e-3)


def test_falling_current_gives_negative_excursion():
    v, i = tanh_sweep(3e-6, 0.12)
    assert linear_range(v, 2 * IDLE_A - i) == pytest.approx(-linear_range(v, i), rel=1e-9)


def test_rising_sweep_gives_same_range():
    v, i = tanh_sweep(3e-6, 0.12)
    assert linear_range(2 * IDLE_V - v, i) == pytest.approx(linear_range(v, i), rel=1e-9)


def test_fraction_moves_the_point():
    v, i = tanh_sweep(3e-6, 0.12)
    assert linear_range(v, i, fraction=0.01) < linear_range(v, i) < linear_range(v, i, fraction=0.05)


def test_linear_sweep_never_compresses():
    v = IDLE_V - STEP_V * np.arange(POINTS)
    i = IDLE_A + 70e-6 * (IDLE_V - v)
    with pytest.raises(LinearRangeError, match="whole sweep"):
        linear_range(v, i)


# Both curves share 25 uS at idle, so the one with the smaller tanh scale
# compresses sooner.
@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_faster_compression_gives_smaller_range(order):
    curves = {"fast": (1.5e-6, 0.06), "slow": (3e-6, 0.12)}
    ranges = {name: linear_range(*tanh_sweep(*curves[name])) for name in order}
    assert ranges["fast"] < ranges["slow"]
    assert ranges["fast"] == pytest.approx(0.98 * 1.5e-6 * U_2PCT, rel=1e-2)


@pytest.mark.parametrize("change", [
    "short", "nan_v", "inf_i", "step_back", "flat_v", "lengths", "zero_slope",
])
def test_bad_sweep_fails(change):
    v, i = tanh_sweep(3e-6, 0.12)
    if change == "short":
        v, i = v[:4], i[:4]
    elif change == "nan_v":
        v[10] = float("nan")
    elif change == "inf_i":
        i[100] = float("inf")
    elif change == "step_back":
        v[50] = v[48]
    elif change == "flat_v":
        v[50] = v[49]
    elif change == "lengths":
        i = i[:-1]
    elif change == "zero_slope":
        i = np.full_like(v, IDLE_A)
    with pytest.raises(ValueError):
        linear_range(v, i)


# File reading

def test_read_sweep_round_trip(tmp_path):
    v, i = tanh_sweep(3e-6, 0.12)
    write_sweep(tmp_path / "sweep.dat", v, i)
    read_v, read_i = read_sweep(tmp_path / "sweep.dat")
    assert read_v == pytest.approx(list(v), rel=1e-11)
    assert read_i == pytest.approx(list(i), rel=1e-11)


@pytest.mark.parametrize("case", ["linear_range_garbled.dat", "linear_range_short.dat", "missing.dat"])
def test_bad_file_fails(case):
    with pytest.raises(ValueError):
        linear_range(*read_sweep(CASES / case))


def test_empty_file_fails(tmp_path):
    (tmp_path / "sweep.dat").write_text("\n")
    with pytest.raises(LinearRangeError, match="no points"):
        read_sweep(tmp_path / "sweep.dat")


# Command line

def fill_folder(folder, amplitudes):
    for (_, filename, _), amplitude in zip(module.STAGES, amplitudes):
        write_sweep(folder / filename, *tanh_sweep(amplitude, 0.12))


def run_main(capsys, folder):
    status = module.main([str(folder)])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.splitlines()


def test_main_prints_figures(tmp_path, capsys):
    fill_folder(tmp_path, [10e-6, 10e-6, 10e-6])
    status, out, err = run_main(capsys, tmp_path)
    excursion = 1e6 * linear_range(*tanh_sweep(10e-6, 0.12))
    assert status == 0
    assert err == []
    assert out == [
        f"{name} linear_range_ua = {excursion:.3f} peak_ua = {peak:.2f} ratio = {excursion / peak:.2f}"
        for name, _, peak in module.STAGES
    ]


def test_main_warns_on_small_ratio(tmp_path, capsys):
    # 2 uA of tanh amplitude leaves about 0.49 uA of range, 1.2 times the 0.40 uA peak
    fill_folder(tmp_path, [10e-6, 2e-6, 10e-6])
    status, out, err = run_main(capsys, tmp_path)
    assert status == 0
    assert err == []
    assert len(out) == 4
    assert out[1].startswith("cdta_second linear_range_ua = ")
    assert out[2].startswith("warning: cdta_second ")


@pytest.mark.parametrize("case", [None, "linear_range_garbled.dat", "linear_range_short.dat"])
def test_main_fails_on_bad_file(tmp_path, capsys, case):
    fill_folder(tmp_path, [10e-6, 10e-6, 10e-6])
    target = tmp_path / module.STAGES[1][1]
    target.unlink()
    if case is not None:
        shutil.copy(CASES / case, target)
    status, out, err = run_main(capsys, tmp_path)
    assert status == 1
    assert [line.split()[0] for line in out] == ["cdta_input", "cdta_third"]
    assert len(err) == 1
    assert "cdta_second" in err[0]


def test_main_needs_a_folder(capsys):
    assert module.main([]) == 2
    assert "usage" in capsys.readouterr().err

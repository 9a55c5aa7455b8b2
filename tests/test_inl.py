import shutil
from pathlib import Path

import pytest

from cocshaper import inl
from cocshaper.inl import InlError, deviations, inl_percent, read_points

CASES = Path(__file__).parent / "cases"
CHARGES_FC = [5, 10, 20, 50, 100, 200, 300, 400, 500]

# A bump d at charge xk on the line 0.8 mV/fC (400 mV at 500 fC) leaves a
# least-squares residual r = d*(1 - 1/9 - (xk - xm)^2/Sxx) at xk and moves the
# fitted full scale by d*(1/9 + (xk - xm)*(500 - xm)/Sxx), with xm = 1585/9 fC
# and Sxx = 2465000/9 fC^2. For d = +2 mV at 100 fC that is r = 85559/49300 mV
# (1.73548 mV) and full scale 19722081/49300 mV (400.0422 mV), so
# INL = 100*85559/19722081 = 0.4338234 %. For d = -2 mV the full scale is
# 19717919/49300 mV and INL = 100*85559/19717919 = 0.4339150 %.
INL_BUMP_UP = 100 * 85559 / 19722081
INL_BUMP_DOWN = 100 * 85559 / 19717919


def line_with(bumps, slope=0.8):
    return [(charge, slope * charge + bumps.get(charge, 0.0)) for charge in CHARGES_FC]


# Pure function

def test_straight_line_has_no_inl():
    inl_pct, _ = inl_percent(line_with({}))
    assert inl_pct == pytest.approx(0.0, abs=1e-9)


def test_bump_up():
    inl_pct, worst = inl_percent(line_with({100: 2.0}))
    assert inl_pct == pytest.approx(INL_BUMP_UP, rel=1e-6)
    assert worst == 100


def test_bump_down():
    inl_pct, worst = inl_percent(line_with({100: -2.0}))
    assert inl_pct == pytest.approx(INL_BUMP_DOWN, rel=1e-6)
    assert worst == 100


def test_deviations_keep_sign_and_order():
    charges, shares = deviations(list(reversed(line_with({100: 2.0}))))
    assert list(charges) == CHARGES_FC
    assert shares[CHARGES_FC.index(100)] == pytest.approx(INL_BUMP_UP, rel=1e-6)
    assert sum(shares) == pytest.approx(0.0, abs=1e-9)
    _, shares = deviations(line_with({100: -2.0}))
    assert shares[CHARGES_FC.index(100)] == pytest.approx(-INL_BUMP_DOWN, rel=1e-6)


@pytest.mark.parametrize("bumps, worst_charge", [
    ({5: 3.0, 500: 1.0}, 5),
    ({5: 1.0, 500: 3.0}, 500),
])
def test_worst_point_at_either_end(bumps, worst_charge):
    points = line_with(bumps)
    forward = inl_percent(points)
    backward = inl_percent(list(reversed(points)))
    assert forward[1] == worst_charge
    assert backward == pytest.approx(forward)


@pytest.mark.parametrize("points", [
    [(5, 4.0), (500, 400.0)],
    [],
    [(5, 4.0), (100, 80.0), (100, 81.0), (500, 400.0)],
    [(5, 4.0), (100, float("nan")), (500, 400.0)],
    [(5, 4.0), (float("inf"), 80.0), (500, 400.0)],
    [(charge, -peak) for charge, peak in line_with({})],
    [(charge, 0.0) for charge in CHARGES_FC],
])
def test_bad_points_fail(points):
    with pytest.raises(InlError):
        inl_percent(points)


# Log reading

def test_read_points_from_log():
    points = read_points((CASES / "inl_bump.log").read_text())
    assert [charge for charge, _ in points] == CHARGES_FC
    assert inl_percent(points) == pytest.approx((INL_BUMP_UP, 100), rel=1e-6)


@pytest.mark.parametrize("line", [
    "linpoint 20 1.6.0", "linpoint 20", "linpoint 20 16 extra", "linpoint",
    "linpoints 20 16", "linpoint 20 nan", "linpoint abc 16",
])
def test_garbled_line_fails(line):
    with pytest.raises(InlError):
        inl_percent(read_points(f"linpoint 5 4\n{line}\nlinpoint 50 40\nlinpoint 500 400\n"))


def test_garbled_log_fails():
    with pytest.raises(InlError):
        read_points((CASES / "inl_garbled.log").read_text())


# Command line

def run_main(capsys, workdir, case=None):
    if case is not None:
        shutil.copy(CASES / case, workdir / "run.log")
    status = inl.main(environ={"SIGNOFF_DIR": str(workdir)})
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.splitlines()


def test_main_prints_figures(tmp_path, capsys):
    status, out, err = run_main(capsys, tmp_path, "inl_bump.log")
    assert status == 0
    assert err == []
    assert out == [f"inl_pct = {INL_BUMP_UP:.6g}", "inl_worst_fc = 100"]


@pytest.mark.parametrize("case", [None, "inl_garbled.log", "inl_short.log", "peaking_ok.log"])
def test_main_fails(tmp_path, capsys, case):
    status, out, err = run_main(capsys, tmp_path, case)
    assert status == 1
    assert out == []
    assert len(err) == 1


def test_main_needs_signoff_dir(capsys):
    assert inl.main(environ={}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err

import math
import os
import shutil
from pathlib import Path

import pytest

from cocshaper import offset_sensitivity as module
from cocshaper.offset_sensitivity import (
    Device, Entry, OffsetError, contribution, insert_series_source, mismatch_coefficients,
    parse_device, parse_devices, ranked, read_baseline, root_sum_square, sigma_vt,
    spice_number)

CASES = Path(__file__).parent / "cases"
KIT = {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}


def cell_text():
    return (CASES / "offset_cell.spice").read_text()


# SPICE values

@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("0.13u", 0.13e-6), ("130n", 130e-9), ("2um", 2e-6), ("1m", 1e-3),
    ("1meg", 1e6), ("1e-6", 1e-6), ("4", 4.0), (".5U", 0.5e-6),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u2", "{wid}", "2x3", "1.2.3u"])
def test_spice_number_rejects(text):
    with pytest.raises(OffsetError):
        spice_number(text)


# Device lines

def test_parse_devices_takes_xm_mos_lines_only():
    devices = parse_devices("offset_cell", cell_text())
    assert devices == [
        Device("offset_cell", "XMB", "sg13_lv_nmos", pytest.approx(2), pytest.approx(8), 4),
        Device("offset_cell", "XM1", "sg13_lv_nmos", pytest.approx(40), pytest.approx(2), 1),
        Device("offset_cell", "XM2", "sg13_lv_pmos", pytest.approx(0.25), pytest.approx(8), 9),
        Device("offset_cell", "XMT", "sg13_lv_nmos", pytest.approx(4), pytest.approx(4), 2),
    ]


def test_missing_m_is_one():
    device = parse_device("cell", "XM9 d g s b sg13_lv_pmos w=1u l=2u")
    assert device.m == 1


@pytest.mark.parametrize("line", [
    "XM9 d g s sg13_lv_nmos w=1u l=2u m=1",
    "XM9 d g s b sg13_lv_nmos l=2u m=1",
    "XM9 d g s b sg13_lv_nmos w=1u m=1",
    "XM9 d g s b sg13_lv_nmos w=abc l=2u m=1",
    "XM9 d g s b sg13_lv_nmos w={wid} l=2u m=1",
    "XM9 d g s b sg13_lv_nmos w=1u l=2u m=0",
    "XM9 d g s b sg13_lv_nmos w=1u l=-2u m=1",
    "XM9 d g s b sg13_lv_nmos w=1u l=2u m",
])
def test_garbled_device_line_fails(line):
    with pytest.raises(OffsetError, match="XM9|expected"):
        parse_device("cell", line)


def test_garbled_line_in_netlist_fails():
    text = cell_text().replace("XMT tail ib vss vss", "XMT tail ib vss")
    with pytest.raises(OffsetError, match="offset_cell"):
        parse_devices("offset_cell", text)


def test_device_defined_twice_fails():
    text = cell_text().replace("XMT tail", "XM1 tail")
    with pytest.raises(OffsetError, match="XM1 defined more than once"):
        parse_devices("offset_cell", text)


# Mismatch model and sigma

def test_coefficients_follow_the_file():
    text = (CASES / "offset_mismatch.lib").read_text()
    assert mismatch_coefficients(text) == pytest.approx(
        {"sg13_lv_nmos": 5.0, "sg13_lv_pmos": 3.0}, rel=1e-12)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_coefficients_of_the_kit():
    path = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
            / "sg13g2_moslv_mismatch.lib")
    assert mismatch_coefficients(path.read_text()) == pytest.approx(KIT, rel=1e-12)


def test_missing_mismatch_parameter_fails():
    text = (CASES / "offset_mismatch_missing.lib").read_text()
    with pytest.raises(OffsetError, match="sg13g2_lv_pmos_delvto_mm not found"):
        mismatch_coefficients(text)


def test_mismatch_parameter_given_twice_fails():
    text = (CASES / "offset_mismatch.lib").read_text()
    text += ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n"
    with pytest.raises(OffsetError, match="2 times"):
        mismatch_coefficients(text)


# W = 2 um, L = 8 um and m = 4 give 64 um2, so sigma is exactly A/8. Dropping m
# doubles it, and W and L swapped leave it alone, so m is the part under test.
def test_sigma_of_a_known_nmos_line():
    device = parse_device("bias", "XMB ib ib vss vss sg13_lv_nmos w=2u l=8u ng=1 m=4")
    assert sigma_vt(KIT[device.kind], device.w, device.l, device.m) == pytest.approx(0.4875, rel=1e-12)


def test_sigma_of_a_known_pmos_line():
    device = parse_device("copy", "XMFW out o vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=4")
    entry = contribution(device, 1.0, KIT)
    assert entry.sigma_mv == pytest.approx(2.2 / math.sqrt(8), rel=1e-12)


def test_fingers_do_not_change_sigma():
    device = parse_device("pair", "XM1 n1 z s1 vss sg13_lv_nmos w=40u l=2u ng=8 m=1")
    assert sigma_vt(KIT[device.kind], device.w, device.l, device.m) == pytest.approx(
        3.9 / math.sqrt(80), rel=1e-12)


def test_sigma_scales_with_m():
    assert sigma_vt(3.9, 2, 8, 1) == pytest.approx(2 * sigma_vt(3.9, 2, 8, 4), rel=1e-12)
    assert sigma_vt(3.9, 2, 8, 9) == pytest.approx(sigma_vt(3.9, 2, 8, 1) / 3, rel=1e-12)


# Combining and ranking

def entry(name, value):
    return Entry("stage", name, value, 1.0, abs(value))


def test_root_sum_square():
    entries = [entry("XMA", 3.0), entry("XMB", 4.0), entry("XMC", 12.0)]
    assert root_sum_square(entries) == pytest.approx(13.0, rel=1e-12)


def test_root_sum_square_ignores_sign_of_sensitivity():
    device = Device("cell", "XMA", "sg13_lv_nmos", 2.0, 8.0, 4)
    plus = contribution(device, 6.0, KIT)
    minus = contribution(device, -8.0, KIT)
    assert minus.contribution_mv == pytest.approx(8 * 0.4875, rel=1e-12)
    assert root_sum_square([plus, minus]) == pytest.approx(10 * 0.4875, rel=1e-12)


def test_root_sum_square_of_nothing_is_zero():
    assert root_sum_square([]) == 0.0


@pytest.mark.parametrize("reverse", [False, True])
def test_ranking_puts_the_largest_first(reverse):
    entries = [entry("XMA", 0.5), entry("XMB", -7.0), entry("XMC", 2.0)]
    if reverse:
        entries.reverse()
    assert [item.device for item in ranked(entries)] == ["XMB", "XMC", "XMA"]


def test_report_lists_the_largest():
    entries = [entry(f"XM{index}", float(index)) for index in range(1, 21)]
    lines = module.format_report(0.144, entries, listed=15)
    rows = [line.split() for line in lines if line.startswith("stage ")]
    assert [row[1] for row in rows] == [f"XM{index}" for index in range(20, 5, -1)]
    assert lines[1] == f"offset_rss_mv = {math.sqrt(sum(i * i for i in range(1, 21))):.3f}"
    assert lines[-1].startswith("note: threshold mismatch only")


# Series source

def test_insertion_rewrites_one_line():
    before = cell_text().splitlines()
    after = insert_series_source(cell_text(), "XM1").splitlines()
    index = before.index("XM1 n1 in tail vss sg13_lv_nmos w=40u l=2u ng=8 m=1")

    assert len(after) == len(before) + 1
    assert after[:index] == before[:index]
    assert after[index] == "XM1 n1 sens_XM1 tail vss sg13_lv_nmos w=40u l=2u ng=8 m=1"
    assert after[index + 1] == "Vsens_XM1 sens_XM1 in 1m"
    assert after[index + 2:] == before[index + 1:]


def test_insertion_keeps_a_diode_drain():
    after = insert_series_source(cell_text(), "XMB").splitlines()
    assert "XMB ib sens_XMB vss vss sg13_lv_nmos w=2u l=8u ng=1 m=4" in after
    assert "Vsens_XMB sens_XMB ib 1m" in after


def test_insertion_goes_after_a_continuation():
    before = cell_text().splitlines()
    after = insert_series_source(cell_text(), "XM2").splitlines()
    index = before.index("XM2 out n1 vdd vdd sg13_lv_pmos w=0.25u")
    assert after[index] == "XM2 out sens_XM2 vdd vdd sg13_lv_pmos w=0.25u"
    assert after[index + 1] == before[index + 1]
    assert after[index + 2] == "Vsens_XM2 sens_XM2 n1 1m"
    assert after[index + 3:] == before[index + 2:]
    assert parse_devices("offset_cell", "\n".join(after)) == parse_devices("offset_cell", cell_text())


def test_insertion_of_an_unknown_device_fails():
    with pytest.raises(OffsetError, match="0 times"):
        insert_series_source(cell_text(), "XM7")


def test_insertion_onto_a_taken_net_fails():
    text = cell_text().replace("XR1 n1 vss", "XR1 sens_XM1 vss")
    with pytest.raises(OffsetError, match="already"):
        insert_series_source(text, "XM1")


# Run logs

LOG_OK = (
    "Note: Starting dynamic gmin stepping\n"
    "Circuit: * cocshaper baseline offset: reference\n"
    "OSDI(debug) n.xdut.x1.xrf.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax\n"
    "No. of Data Rows : 1\n"
    "baseline_v = 1.440249488786e-01\n"
    "Note: Simulation executed from .control section\n"
)


def test_read_baseline():
    assert read_baseline(LOG_OK) == pytest.approx(0.1440249488786, rel=1e-12)


@pytest.mark.parametrize("log", [
    LOG_OK.replace("baseline_v = 1.440249488786e-01\n", ""),
    LOG_OK.replace("No. of Data Rows : 1\n", "Error: no such vector v(out)\n"),
    LOG_OK.replace("No. of Data Rows : 1\n", "op simulation(s) aborted\n"),
    LOG_OK + "baseline_v = 1.440249488786e-01\n",
    LOG_OK.replace("1.440249488786e-01", "nan"),
    LOG_OK.replace("1.440249488786e-01", ""),
])
def test_bad_log_fails(log):
    with pytest.raises(OffsetError):
        read_baseline(log)


# Command line, with ngspice replaced

@pytest.fixture
def project(tmp_path, monkeypatch):
    models = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    shutil.copy(CASES / "offset_mismatch.lib", models / "sg13g2_moslv_mismatch.lib")
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    shutil.copy(CASES / "offset_cell.spice", netlists / "offset_cell.spice")

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(module, "CELLS", ("offset_cell",))
    monkeypatch.setattr(module, "NETLIST_DIR", netlists)
    monkeypatch.setattr(module, "OUTPUT_DIR", tmp_path / "runs")
    return models


# Each device moves the baseline by its own amount, and XMT's run can be made to fail.
SHIFTS_MV = {"reference": 0.0, "offset_cell.XMB": 2.0, "offset_cell.XM1": -10.0,
             "offset_cell.XM2": 1.0, "offset_cell.XMT": 0.5}


def fake_run(fail=None):
    def run_point(folder, deck, spiceinit):
        if folder.name == "reference":
            assert "Vsens" not in deck
        else:
            assert str(folder / "offset_cell.spice") in deck
            assert "Vsens_" in (folder / "offset_cell.spice").read_text()
        if folder.name == fail:
            raise OffsetError(f"ngspice exited with 1, see {folder / 'run.log'}")
        return 0.150 + 1e-3 * SHIFTS_MV[folder.name]
    return run_point


def test_main_prints_the_ranking(project, monkeypatch, capsys):
    monkeypatch.setattr(module, "run_point", fake_run())
    assert module.main([]) == 0
    out = capsys.readouterr().out.splitlines()

    sigmas = {"XMB": 5 / 8, "XM1": 5 / math.sqrt(80), "XM2": 3 / math.sqrt(18), "XMT": 5 / math.sqrt(32)}
    shares = {name: abs(SHIFTS_MV[f"offset_cell.{name}"]) * sigma for name, sigma in sigmas.items()}
    assert out[0] == "baseline_mv = 150.000 at code 16, 4 devices"
    assert out[1] == f"offset_rss_mv = {math.sqrt(sum(v * v for v in shares.values())):.3f}"
    rows = [line.split() for line in out if line.startswith("offset_cell ")]
    assert [row[1] for row in rows] == ["XM1", "XMB", "XM2", "XMT"]
    assert float(rows[0][2]) == pytest.approx(-10.0, abs=1e-4)
    assert float(rows[0][3]) == pytest.approx(sigmas["XM1"], abs=1e-3)


@pytest.mark.parametrize("fail", ["reference", "offset_cell.XMT"])
def test_main_fails_on_a_failed_run(project, monkeypatch, capsys, fail):
    monkeypatch.setattr(module, "run_point", fake_run(fail))
    assert module.main([]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "ngspice exited with 1" in err


def test_main_fails_on_a_missing_mismatch_parameter(project, monkeypatch, capsys):
    shutil.copy(CASES / "offset_mismatch_missing.lib", project / "sg13g2_moslv_mismatch.lib")
    monkeypatch.setattr(module, "run_point", fake_run())
    assert module.main([]) == 1
    assert "sg13g2_lv_pmos_delvto_mm not found" in capsys.readouterr().err


def test_main_needs_pdk_root(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert module.main([]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_main_takes_no_arguments(capsys):
    assert module.main(["extra"]) == 2
    assert "usage" in capsys.readouterr().err

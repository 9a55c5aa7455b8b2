from pathlib import Path

import pytest

from cocshaper import logic
from cocshaper.logic import LogicError, parse_count, read_bench

CASES = Path(__file__).parent / "cases"
MAIN_SCENARIOS = logic.BENCHES[0][3]
RESET_SCENARIOS = logic.BENCHES[1][3]


def case(name):
    return (CASES / name).read_text()


# Parsing

def test_reads_failures_of_load_edge_fault():
    # vvp output of the testbench on the register that shifts on the load edge
    assert read_bench(case("logic_load_edge_shifts.log"), "failures", MAIN_SCENARIOS) == 8944


def test_reads_unknown_outputs_of_unreset_trim():
    # vvp output of the reset test on a register whose trim is left out of reset
    text = case("logic_reset_trim_unreset.log")
    assert read_bench(text, "unknown_outputs", RESET_SCENARIOS) == 45
    assert parse_count(text, "reset_samples") == 16


def test_scenario_counts_are_read_by_name():
    text = case("logic_load_edge_shifts.log")
    assert parse_count(text, "readbacks") == 1134
    assert parse_count(text, "back_to_back_loads") == 584
    assert parse_count(text, "cycles") == 24993


@pytest.mark.parametrize("name", [
    "logic_cut_short.log", "logic_garbled.log", "logic_twice.log", "logic_no_readback.log",
])
def test_rejects_bad_log(name):
    with pytest.raises(ValueError):
        read_bench(case(name), "failures", MAIN_SCENARIOS)


@pytest.mark.parametrize("line", [
    "failures = ", "failures = -1", "failures = 2.0", "failures = x", "failures == 0",
    "failures = 0 of 12",
])
def test_rejects_bad_count(line):
    with pytest.raises(ValueError):
        parse_count(line + "\n", "failures")


def test_ignores_longer_names():
    assert parse_count("failures_seen = 3\nfailures = 7\n", "failures") == 7


# Procedure with a stand-in for the simulator

def fake_runner(texts):
    def runner(source, top, workdir):
        return texts[top]
    return runner


def run_main(capsys, runner, tmp_path):
    status = logic.main(runner=runner, environ={"SIGNOFF_DIR": str(tmp_path / "work")})
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.splitlines()


def test_main_prints_both_figures_once(capsys, tmp_path):
    texts = {"trim_reg_tb": case("logic_load_edge_shifts.log"),
             "trim_reg_reset_tb": case("logic_reset_trim_unreset.log")}
    status, out, err = run_main(capsys, fake_runner(texts), tmp_path)
    assert status == 0
    assert err == []
    assert out == ["failures = 8944", "unknown_outputs = 45"]


@pytest.mark.parametrize("bad", ["logic_cut_short.log", "logic_garbled.log"])
@pytest.mark.parametrize("top", ["trim_reg_tb", "trim_reg_reset_tb"])
def test_main_fails_on_bad_log(capsys, tmp_path, bad, top):
    texts = {"trim_reg_tb": case("logic_load_edge_shifts.log"),
             "trim_reg_reset_tb": case("logic_reset_trim_unreset.log")}
    texts[top] = case(bad)
    status, out, err = run_main(capsys, fake_runner(texts), tmp_path)
    assert status == 1
    assert out == []
    assert len(err) == 1
    assert top in err[0]


def test_main_fails_when_a_tool_fails(capsys, tmp_path):
    def runner(source, top, workdir):
        raise LogicError("iverilog exited with 2, see compile.log")
    status, out, err = run_main(capsys, runner, tmp_path)
    assert status == 1
    assert out == []
    assert "exited with 2" in err[0]


def test_main_fails_without_icarus(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    status, out, err = run_main(capsys, logic.run_bench, tmp_path)
    assert status == 1
    assert out == []
    assert "iverilog not found" in err[0]

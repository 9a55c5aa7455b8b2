"""cells/netlist.sh: drawn schematics into plain subcircuits, and the faults it must catch."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLISTER = ROOT / "cells" / "netlist.sh"
CASES = ROOT / "tests" / "cases"
CELLS = sorted((ROOT / "cells").glob("*.sch"))

# ports of each leaf cell as the channel instantiates them
PORTS = {
    "bias_dac": "iref trim4 trim3 trim2 trim1 trim0 it1 it2 it3 ib1 ib2 ib3 ibo ibl vdd vss",
    "cdta_input": "in sense z fb out it ib vdd vss",
    "cdta_second": "inp z fb out it ib vdd vss",
    "cdta_third": "inp z fb out it ib vdd vss",
    "output_stage": "in out ibo vdd vss",
    "baseline_holder": "out corr ibl vdd vss",
}


def netlist(schematic, out):
    assert shutil.which("xschem"), "xschem is not on PATH"
    return subprocess.run([str(NETLISTER), "-o", str(out), str(schematic)],
                          capture_output=True, text=True)


def devices(text):
    return sorted(line for line in text.splitlines() if re.match(r"^[A-Za-z]", line))


def test_every_cell_is_drawn():
    assert sorted(path.stem for path in CELLS) == sorted(PORTS)


@pytest.mark.parametrize("schematic", CELLS, ids=lambda path: path.stem)
def test_cell_netlists_with_its_ports(schematic, tmp_path):
    result = netlist(schematic, tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / f"{schematic.stem}.spice").read_text()
    assert f".subckt {schematic.stem} {PORTS[schematic.stem]}\n" in text
    assert re.search(r"^\.ends$", text, re.M)
    assert not re.search(r"^\.end$", text, re.M)
    assert "IS MISSING" not in text


def test_known_cell_gives_its_devices(tmp_path):
    result = netlist(CASES / "diode_load.sch", tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "diode_load.spice").read_text()
    assert ".subckt diode_load top vss\n" in text
    assert devices(text) == [
        "XM1 mid mid vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1",
        "XR1 top mid vss rppd w=0.5u l=10u m=1 b=0",
    ]


def test_missing_symbol_fails(tmp_path):
    result = netlist(CASES / "missing_symbol.sch", tmp_path)
    assert result.returncode != 0
    assert "symbols missing" in result.stderr
    assert not (tmp_path / "missing_symbol.spice").exists()
    assert (tmp_path / "missing_symbol.rejected.spice").exists()


def test_missing_schematic_fails(tmp_path):
    result = netlist(tmp_path / "absent.sch", tmp_path)
    assert result.returncode != 0
    assert "no schematic" in result.stderr


def test_schematic_without_devices_fails(tmp_path):
    result = netlist(CASES / "empty_cell.sch", tmp_path)
    assert result.returncode != 0
    assert "no devices" in result.stderr


def test_netlist_loads_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert netlist(CASES / "diode_load.sch", tmp_path).returncode == 0
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "models").symlink_to(models / "models")
    deck = shutil.copy(CASES / "diode_load_op.cir", tmp_path / "load.cir")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    current = float(re.search(r"^i\(vtop\) = (\S+)", result.stdout, re.M).group(1))
    # 1.2 V across 2.6 kOhm of rppd and a diode: tens of uA, drawn from the source
    assert -1e-3 < current < -1e-6

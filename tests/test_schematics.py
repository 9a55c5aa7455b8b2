"""Generated leaf cell schematics netlist back to their device lists."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "cells" / "gen_schematics.py"
NETLISTER = ROOT / "cells" / "netlist.sh"
EXAMPLE = ROOT / "tests" / "cases" / "example_stage.spice"
WIRE = ROOT / "tests" / "cases" / "wire_driver.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"


def run(*command, cwd=ROOT):
    # the kit xschemrc puts netlists under $PWD/simulations, so PWD follows cwd
    environment = dict(os.environ, PWD=str(cwd))
    return subprocess.run([str(part) for part in command], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def generate(source, out):
    return run("python3", GENERATOR, "--out", out, source)


def netlist(schematic, source, out):
    return run(NETLISTER, "-o", out, "-s", source, schematic)


def devices(path, skip_title):
    """Device statements of a SPICE file as (name, nets and model, parameters)."""
    statements = []
    lines = path.read_text().splitlines()[1 if skip_title else 0:]
    for line in lines:
        line = line.split(";")[0].rstrip()
        if line.startswith("+"):
            statements[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            statements.append(line)
    result = {}
    for statement in statements:
        tokens = statement.lower().split()
        if tokens[0].startswith("."):
            continue
        positional = [token for token in tokens if "=" not in token]
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        result[positional[0]] = (positional[1:], parameters)
    return result


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert KIT.is_dir(), "PDK_ROOT does not hold ihp-sg13g2"
    work = tmp_path_factory.mktemp("example")
    generated = generate(EXAMPLE, work)
    assert generated.returncode == 0, generated.stderr
    netlisted = netlist(work / "example_stage.sch", EXAMPLE, work / "netlist")
    assert netlisted.returncode == 0, netlisted.stderr
    return work


@pytest.fixture(scope="module")
def wire(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert KIT.is_dir(), "PDK_ROOT does not hold ihp-sg13g2"
    work = tmp_path_factory.mktemp("wire")
    generated = generate(WIRE, work)
    assert generated.returncode == 0, generated.stderr
    netlisted = netlist(work / "wire_driver.sch", WIRE, work / "netlist")
    assert netlisted.returncode == 0, netlisted.stderr
    return work


def test_schematic_netlists_to_source_devices(example):
    built = example / "netlist" / "example_stage.spice"
    text = built.read_text()
    assert "IS MISSING" not in text
    assert re.search(r"^\.subckt example_stage inp inn out ib vdd vss$", text, re.M)
    assert re.search(r"^\.ends$", text, re.M)
    assert not re.search(r"^\.end$", text, re.M)

    expected = devices(EXAMPLE, skip_title=True)
    assert devices(built, skip_title=False) == expected
    models = {nets[-1] for nets, _ in expected.values()}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def test_schematic_carries_notes_and_origin(example):
    text = (example / "example_stage.sch").read_text()
    assert text.startswith("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n")
    assert "from tests/cases/example_stage.spice" in text
    assert "T {input pair, weak inversion}" in text
    assert "T {matched to XM1}" in text
    assert "T {bias and load}" in text
    assert "body=vss" in text


def test_xschem_saves_the_schematic_unchanged(example):
    schematic = example / "example_stage.sch"
    resaved = example / "resaved.sch"
    run("xschem", "-q", "-x",
        "--rcfile", KIT / "libs.tech" / "xschem" / "xschemrc",
        "--tcl", "set undo_type memory",
        "--command", f"xschem saveas {resaved}; exit", schematic, cwd=example)
    assert resaved.read_text() == schematic.read_text()


def test_netlist_loads_in_ngspice(example, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    models = KIT / "libs.tech" / "ngspice"
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    deck = tmp_path / "load.cir"
    deck.write_text(f"""example_stage load check
.lib {models}/models/cornerMOSlv.lib mos_tt
.lib {models}/models/cornerRES.lib res_typ
.lib {models}/models/cornerCAP.lib cap_typ
.include {example}/netlist/example_stage.spice
Vdd vdd 0 1.2
Vinp inp 0 0.6
Vinn inn 0 0.6
Ibias vdd ib 1u
Xdut inp inn out ib vdd 0 example_stage
.control
op
print v(out) v(ib)
.endc
.end
""")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^v\(out\) = ", result.stdout, re.M), result.stdout


def test_unknown_device_kind_fails(tmp_path):
    source = tmp_path / "odd_cell.spice"
    source.write_text("""* cell with a bipolar
.subckt odd_cell a b
*.pininfo a:I b:O
XQ1 b a 0 0 npn13G2 Nx=1
.ends
""")
    result = generate(source, tmp_path)
    assert result.returncode != 0
    assert "unknown device kind 'npn13G2'" in result.stderr
    assert not (tmp_path / "odd_cell.sch").exists()


def test_missing_symbol_fails(example, tmp_path):
    schematic = tmp_path / "example_stage.sch"
    text = (example / "example_stage.sch").read_text()
    schematic.write_text(text.replace("sg13g2_pr/rppd.sym", "sg13g2_pr/rppd_gone.sym"))
    result = netlist(schematic, EXAMPLE, tmp_path / "netlist")
    assert result.returncode != 0
    assert "IS MISSING" in result.stderr
    assert not (tmp_path / "netlist" / "example_stage.spice").exists()


def test_check_rejects_is_missing(example, tmp_path):
    raw = tmp_path / "raw.spice"
    good = (example / "netlist" / "example_stage.spice").read_text()
    raw.write_text(good.replace(".subckt", "**.subckt").replace(".ends", "**.ends")
                   .replace("XC1 out vss cap_cmim w=20u l=20u m=2",
                            "*  C1 -  cap_cmim  IS MISSING !!!!"))
    result = run(NETLISTER, "--check", raw, EXAMPLE)
    assert result.returncode != 0
    assert "IS MISSING" in result.stderr


def test_check_rejects_changed_parameter(example, tmp_path):
    raw = tmp_path / "raw.spice"
    good = (example / "netlist" / "example_stage.spice").read_text()
    raw.write_text(good.replace(".subckt", "**.subckt").replace(".ends", "**.ends")
                   .replace("w=10u l=4u ng=2 m=2", "w=10u l=4u ng=2 m=1"))
    result = run(NETLISTER, "--check", raw, EXAMPLE)
    assert result.returncode != 0
    assert "xm3" in result.stderr


def test_wire_load_netlists_as_ideal_capacitor(wire):
    built = wire / "netlist" / "wire_driver.spice"
    text = built.read_text()
    assert re.search(r"^CW1 o vss 10f m=1$", text, re.M)
    assert re.search(r"^CW2 a vss 2.5f m=2$", text, re.M)

    # the value moves into the model position
    expected = devices(WIRE, skip_title=True)
    for nets, parameters in expected.values():
        if nets[-1] == "capa":
            nets[-1] = parameters.pop("value")
    assert devices(built, skip_title=False) == expected


def test_wire_load_schematic_uses_xschem_capacitor(wire):
    text = (wire / "wire_driver.sch").read_text()
    assert re.search(r"^C \{devices/capa.sym\} \S+ \S+ 0 0 \{name=CW1\nvalue=10f\nm=1\n\}$", text, re.M)
    assert "T {wire estimate, o node}" in text


def wire_raw_netlist(wire, path, changed=None):
    text = (wire / "netlist" / "wire_driver.spice").read_text()
    text = text.replace(".subckt", "**.subckt").replace(".ends", "**.ends")
    if changed:
        assert "CW1 o vss 10f m=1\n" in text
        text = text.replace("CW1 o vss 10f m=1\n", changed + "\n")
    path.write_text(text)
    return path


def test_check_accepts_wire_load(wire, tmp_path):
    raw = wire_raw_netlist(wire, tmp_path / "raw.spice")
    result = run(NETLISTER, "--check", raw, WIRE)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("changed", [
    "CW1 o vss 12f m=1",
    "CW1 o vss 10p m=1",
    "CW1 o vdd 10f m=1",
    "CW1 vss o 10f m=1",
    "CW1 o vss 10f m=2",
    "CW1 o vss 10f",
    "CW1 o vss capa value=10f m=1",
])
def test_check_rejects_changed_wire_load(wire, tmp_path, changed):
    raw = wire_raw_netlist(wire, tmp_path / "raw.spice", changed)
    result = run(NETLISTER, "--check", raw, WIRE)
    assert result.returncode != 0
    assert "cw1" in result.stderr


@pytest.mark.parametrize("line, message", [
    ("XW1 o vss capa value=10f m=1", "capa device name XW1 must start with C"),
    ("CW1 o vss cap_cmim w=1u l=1u m=1", "cap_cmim device name CW1 must start with X"),
    ("CW1 o vss capa value=10fF m=1", "value '10fF' must be a number"),
    ("CW1 o vss capa value=10f", "CW1 must give m"),
    ("CW1 o vss 10f m=1", "unknown device kind '10f' for CW1"),
    ("XCW1 o vss cap_cmim w=1u l=1u m=1\nCW1 o vss capa value=10f m=1", "share the instance name CW1"),
])
def test_wire_load_source_rules(tmp_path, line, message):
    source = tmp_path / "wire_odd.spice"
    source.write_text(f"""* wire load with a mistake
.subckt wire_odd o vss
*.pininfo o:B vss:B
{line}
.ends
""")
    result = generate(source, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "wire_odd.sch").exists()

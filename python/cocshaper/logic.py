"""Icarus testbenches of the trim register, as a sign-off bench."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parents[2]
RTL = Path("rtl") / "trim_reg.sv"
TIMEOUT_S = 300

# testbench, its top module, the figure it gives and the scenario counts it must report
BENCHES = (
    ("benches/logic/trim_reg_tb.sv", "trim_reg_tb", "failures",
     ("cycles", "checks", "full_loads", "partial_loads", "back_to_back_loads",
      "resets_mid_shift", "resets_clocked", "readbacks", "idle_runs")),
    ("benches/logic/trim_reg_reset_tb.sv", "trim_reg_reset_tb", "unknown_outputs",
     ("reset_samples",)),
)


class LogicError(Exception):
    pass


# vvp output

def parse_count(text, name):
    """Return the count printed on the single line 'name = N'."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise ValueError(f"{name} not found")
    if len(values) > 1:
        raise ValueError(f"{name} printed {len(values)} times")
    raw = values[0]
    if not re.fullmatch(r"\d+", raw):
        raise ValueError(f"{name} is not a count: {raw!r}")
    return int(raw)


def read_bench(text, figure, scenarios):
    """Return the figure's count; every scenario must have run at least once."""
    value = parse_count(text, figure)
    for scenario in scenarios:
        if parse_count(text, scenario) == 0:
            raise ValueError(f"{scenario} = 0, the scenario never ran")
    return value


# Tools

def run_tool(command, log, cwd):
    if shutil.which(command[0]) is None:
        raise LogicError(f"{command[0]} not found")
    with open(log, "w") as log_file:
        try:
            result = subprocess.run(
                command, cwd=cwd, stdin=subprocess.DEVNULL, stdout=log_file,
                stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise LogicError(f"{command[0]} timed out after {TIMEOUT_S} s, see {log}") from None
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def run_bench(source, top, workdir, root=PROJECT_ROOT):
    """Compile one testbench with the register and return what vvp printed."""
    image = workdir / f"{top}.vvp"
    run_tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
              str(root / source), str(root / RTL)],
             workdir / f"{top}.compile.log", root)
    return run_tool(["vvp", "-n", str(image)], workdir / f"{top}.log", workdir)


def run_all(workdir, runner=run_bench):
    figures = []
    for source, top, figure, scenarios in BENCHES:
        text = runner(source, top, workdir)
        try:
            figures.append((figure, read_bench(text, figure, scenarios)))
        except ValueError as error:
            raise LogicError(f"{top}: {error}") from None
    return figures


def main(runner=run_bench, environ=None):
    environ = os.environ if environ is None else environ
    try:
        if environ.get("SIGNOFF_DIR"):
            workdir = Path(environ["SIGNOFF_DIR"]).resolve()
            workdir.mkdir(parents=True, exist_ok=True)
        else:
            workdir = Path(tempfile.mkdtemp(prefix="cocshaper_logic_"))
        figures = run_all(workdir, runner)
    except (LogicError, OSError) as error:
        reason = " ".join(str(error).split())
        print(f"cocshaper.logic: {reason}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

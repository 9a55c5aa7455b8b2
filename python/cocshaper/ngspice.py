"""One batch run of ngspice with its output in a log file, and the figures it prints."""

import math
import re
import subprocess


class RunError(Exception):
    pass


def run_batch(deck, folder, log, timeout, environment=None):
    """Run `ngspice -b deck` in folder; raise RunError unless it exits 0."""
    with open(log, "w") as log_file:
        try:
            result = subprocess.run(
                ["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                stdin=subprocess.DEVNULL, stdout=log_file, stderr=subprocess.STDOUT,
                timeout=timeout)
        except subprocess.TimeoutExpired:
            raise RunError(f"ngspice timed out after {timeout} s, see {log}") from None
        except OSError as error:
            raise RunError(f"cannot start ngspice ({error})") from None
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}, see {log}")


def parse_figure(text, name):
    """Return the number printed on the single line 'name = number'."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=(.*)$", re.IGNORECASE)
    values = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise ValueError(f"{name} not found")
    if len(values) > 1:
        raise ValueError(f"{name} printed {len(values)} times")

    raw = values[0]
    try:
        value = float(raw)
    except ValueError:
        raise ValueError(f"{name} is not a number: {raw!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {raw!r}")
    return value

"""One batch run of ngspice with its output in a log file."""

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

"""Runs one ngspice deck in batch mode for the measurement tests."""
import re
import subprocess

from sizing.ngspice_output import SimulationFailed


def run_ngspice(folder, name, deck, errors_fail=False):
    """Writes deck to folder/name, runs it, and returns the log; a non-zero exit raises SimulationFailed.

    With errors_fail, a line that starts with 'Error' fails the run too (ngspice goes on after a
    control-language error and exits 0)."""
    path = folder / name
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=60)
    log = result.stdout + result.stderr
    if result.returncode != 0 or (errors_fail and re.search(r"^Error", log, re.MULTILINE)):
        raise SimulationFailed(f"ngspice exited {result.returncode}: {result.stdout[-300:]}{result.stderr[-300:]}")
    return log

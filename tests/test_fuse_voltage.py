"""The fuse-voltage deck's search for the highest voltage on any of the 64 fuses, run in ngspice on
sources with known peaks."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from deck_blocks import control_block  # noqa: E402
from ngspice_run import run_ngspice  # noqa: E402
from sizing.ngspice_output import SimulationFailed, parse_figures  # noqa: E402


def highest(tmp_path, peaks, missing=None):
    """Fuse k ramps to peaks[k] V at 1 us and back; the fuse named missing has no node."""
    lines = []
    for bit in range(64):
        node = "elsewhere" if bit == missing else f"fuse{bit}"
        lines += [f"Vfuse{bit} {node} 0 pwl(0 0 1u {peaks.get(bit, 0.2)} 2u 0)", f"Rfuse{bit} {node} 0 1k"]
    deck = "\n".join(["fuse voltage measurement test"] + lines + [
        ".control", "tran 10n 2u", control_block("fuse_voltage.sp", "HIGHEST VOLTAGE ON ANY FUSE"),
        'echo "vfuse_max_v = $&vfuse_max"', ".endc", ".end", ""])
    return parse_figures(run_ngspice(tmp_path, "fuse_voltage.sp", deck, errors_fail=True), ["vfuse_max_v"])["vfuse_max_v"]


def test_highest_fuse_at_either_end(tmp_path):
    assert highest(tmp_path, {0: 0.61, 63: 0.3}) == pytest.approx(0.61, abs=1e-3)
    assert highest(tmp_path, {0: 0.3, 63: 0.61}) == pytest.approx(0.61, abs=1e-3)


def test_highest_of_a_middle_fuse_twice_as_high(tmp_path):
    assert highest(tmp_path, {37: 1.2}) == pytest.approx(1.2, abs=1e-3)


def test_fuse_without_its_node_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        highest(tmp_path, {5: 0.5}, missing=20)

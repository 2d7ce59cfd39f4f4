"""Tools that the measurement tests and the benches run; a missing one fails here instead of skipping."""
import os
import pathlib
import shutil


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_kit_is_installed():
    root = os.environ.get("PDK_ROOT", "")
    assert root and (pathlib.Path(root) / "sky130A").is_dir(), "PDK_ROOT does not hold sky130A"

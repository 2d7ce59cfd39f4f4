"""The preamp gain measurement, run in ngspice around linear stand-ins with a known gain."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from deck_blocks import control_block  # noqa: E402
from ngspice_run import run_ngspice  # noqa: E402
from sizing.ngspice_output import SimulationFailed, parse_figures  # noqa: E402

NAMES = ["gain_low", "gain_normal", "gain_high"]


def measure(tmp_path, amplifier):
    deck = f"""gain measurement test
Vinp inp 0 0.23
Vinn inn 0 0.23
{amplifier}
.control
{control_block("preamp_gain.sp", "GAIN AT THE THREE SENSE LEVELS")}
.endc
.end
"""
    return parse_figures(run_ngspice(tmp_path, "gain.sp", deck), NAMES)


LINEAR = """Ep outp mid inp inn 2.5
En outn mid inp inn -2.5
Vmid mid 0 0.5
Rp outp 0 1Meg
Rn outn 0 1Meg"""


def test_known_gain(tmp_path):
    figures = measure(tmp_path, LINEAR)
    for name in NAMES:
        assert figures[name] == pytest.approx(5.0, rel=1e-3)


def test_gain_that_depends_on_the_level(tmp_path):
    # gain 4 + 10 x common level: 4.8, 6.3 and 8.7 at 0.08, 0.23 and 0.47 V
    amplifier = """Bp outp 0 v = 0.5 + (2 + 5 * (v(inp) + v(inn)) / 2) * (v(inp) - v(inn))
Bn outn 0 v = 0.5 - (2 + 5 * (v(inp) + v(inn)) / 2) * (v(inp) - v(inn))"""
    figures = measure(tmp_path, amplifier)
    assert figures["gain_low"] == pytest.approx(4.8, rel=1e-2)
    assert figures["gain_normal"] == pytest.approx(6.3, rel=1e-2)
    assert figures["gain_high"] == pytest.approx(8.7, rel=1e-2)


def test_swapped_outputs_give_a_negative_gain(tmp_path):
    swapped = LINEAR.replace("Ep outp", "Ep swap_p").replace("En outn", "En outp").replace("swap_p", "outn") \
        .replace("Rp outp", "Rp outn_x").replace("Rn outn", "Rn outp_x").replace("outn_x", "outn").replace("outp_x", "outp")
    figures = measure(tmp_path, swapped)
    for name in NAMES:
        assert figures[name] == pytest.approx(-5.0, rel=1e-3)


def test_missing_output_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        measure(tmp_path, LINEAR.replace("En outn", "En other").replace("Rn outn", "Rn other"))

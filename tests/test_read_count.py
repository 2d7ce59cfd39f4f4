"""The read decks' count of correct bits, run in ngspice on a DOUT waveform with a known answer."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from deck_blocks import control_block  # noqa: E402
from ngspice_run import run_ngspice  # noqa: E402
from sizing.ngspice_output import SimulationFailed, parse_figures  # noqa: E402

STROBES = [100e-9, 200e-9, 300e-9, 400e-9]
PERIOD = 100e-9


def dout_pwl(levels):
    """levels: (time, volts) pairs in time order."""
    return "pwl(" + " ".join(f"{t:.4g} {v}" for t, v in levels) + ")"


def run_count(tmp_path, dout, expected, node="dout", deck="read.sp"):
    deck = f"""read count test
Vdout {node} 0 {dout}
Rload {node} 0 1k
.csparam supply=1.8
.control
tran 0.1n 500n
let correct = 0
let first_strobe = {STROBES[0]:g}
let period = {PERIOD:g}
compose expect values {" ".join(str(bit) for bit in expected)}
{control_block(deck, "READ COUNT")}
echo "correct_bits = $&correct"
.endc
.end
"""
    return parse_figures(run_ngspice(tmp_path, "count.sp", deck), ["correct_bits"])["correct_bits"]


# DOUT for expected 1 0 1 1, right after every edge and late in every CLK-low phase
GOOD = [(0, 0), (105e-9, 0), (106e-9, 1.8), (205e-9, 1.8), (206e-9, 0), (305e-9, 0), (306e-9, 1.8), (500e-9, 1.8)]


def test_every_read_right(tmp_path):
    assert run_count(tmp_path, dout_pwl(GOOD), [1, 0, 1, 1]) == 4


def test_checkerboard_counts_as_the_read_deck(tmp_path):
    assert control_block("checkerboard.sp", "READ COUNT") == control_block("read.sp", "READ COUNT")
    assert run_count(tmp_path, dout_pwl(GOOD), [1, 1, 1, 1], deck="checkerboard.sp") == 3


def test_one_wrong_bit(tmp_path):
    assert run_count(tmp_path, dout_pwl(GOOD), [1, 1, 1, 1]) == 3


def test_every_bit_inverted(tmp_path):
    assert run_count(tmp_path, dout_pwl(GOOD), [0, 1, 0, 0]) == 0


def test_dout_lost_late_in_clk_low_is_a_miss(tmp_path):
    # read 2 is right 20 ns after its edge but falls before the late sample at 397 ns
    late_drop = [(0, 0), (105e-9, 0), (106e-9, 1.8), (205e-9, 1.8), (206e-9, 0), (305e-9, 0), (306e-9, 1.8),
                 (380e-9, 1.8), (381e-9, 0), (405e-9, 0), (406e-9, 1.8), (500e-9, 1.8)]
    assert run_count(tmp_path, dout_pwl(late_drop), [1, 0, 1, 1]) == 3


def test_dout_late_after_the_edge_is_a_miss(tmp_path):
    # read 0 settles 30 ns after its edge, after the 20 ns sample
    slow = [(0, 0), (130e-9, 0), (131e-9, 1.8), (205e-9, 1.8), (206e-9, 0), (305e-9, 0), (306e-9, 1.8), (500e-9, 1.8)]
    assert run_count(tmp_path, dout_pwl(slow), [1, 0, 1, 1]) == 3


def test_mid_rail_dout_is_a_miss(tmp_path):
    half = [(0, 0.9), (500e-9, 0.9)]
    assert run_count(tmp_path, dout_pwl(half), [1, 0, 1, 1]) == 0


def test_missing_dout_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        run_count(tmp_path, dout_pwl(GOOD), [1, 0, 1, 1], node="other")

"""The access bench's wake-up and clock-to-DOUT measurements, run in ngspice on waveforms with known answers."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from deck_blocks import control_block  # noqa: E402
from ngspice_run import run_ngspice  # noqa: E402
from sizing.ngspice_output import SimulationFailed, parse_figures  # noqa: E402


def run(tmp_path, circuit, control, names):
    deck = f"""access measurement test
{circuit}
.csparam supply=1.8
.control
{control}
.endc
.end
"""
    log = run_ngspice(tmp_path, "measure.sp", deck)
    return parse_figures(log, names)


# WAKE-UP
def wake_up(tmp_path, node_wave):
    circuit = f"Vsnr snr 0 {node_wave}\nRsnr snr 0 1k"
    control = "\n".join(["tran 1n 1.2u 0 1n", "compose strobe values 1.01e-06 1.21e-06",
                         "let index_all = vector(length(time))",
                         control_block("access.sp", "WAKE-UP").replace("v(xdut.snr)", "v(snr)")])
    return run(tmp_path, circuit, control, ["t_en_ns"])["t_en_ns"]


def test_wake_up_of_a_linear_ramp(tmp_path):
    # 0 to 0.4 V from 10 ns to 410 ns: within 1% of 0.4 V from 406 ns, 396 ns after RDEN
    assert wake_up(tmp_path, "pwl(0 0 10n 0 410n 0.4)") == pytest.approx(396, abs=2)


def test_wake_up_of_a_ramp_twice_as_long(tmp_path):
    assert wake_up(tmp_path, "pwl(0 0 10n 0 810n 0.4)") == pytest.approx(792, abs=2)


def test_wake_up_ignores_a_later_move_after_the_first_strobe(tmp_path):
    assert wake_up(tmp_path, "pwl(0 0 10n 0 410n 0.4 1.05u 0.4 1.06u 0.2)") == pytest.approx(396, abs=2)


def test_node_still_moving_at_the_first_strobe_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        wake_up(tmp_path, "pwl(0 0 10n 0 1.0u 0.4)")


def test_node_that_never_rises_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        wake_up(tmp_path, "pwl(0 0 1.2u 0)")


# CLOCK TO DOUT
STROBES = [100e-9, 200e-9, 300e-9]


def clock_to_dout(tmp_path, delays, expected=(1, 0, 1), dout_levels=(1, 0, 1), deck="access.sp"):
    """CLK rises (200 ps edge) at each strobe; DOUT moves to dout_levels[k] delays[k] after strobe k."""
    clock = ["0 0"]
    for strobe in STROBES:
        clock += [f"{strobe:g} 0", f"{strobe + 0.2e-9:g} 1.8", f"{strobe + 50e-9:g} 1.8", f"{strobe + 50.2e-9:g} 0"]
    dout, level = ["0 0"], 0
    for strobe, delay, new in zip(STROBES, delays, dout_levels):
        time = strobe + 0.1e-9 + delay
        dout += [f"{time:g} {level * 1.8}", f"{time + 0.1e-9:g} {new * 1.8}"]
        level = new
    circuit = f"Vclk clk 0 pwl({' '.join(clock)})\nVdout dout 0 pwl({' '.join(dout)})"
    control = "\n".join([
        "tran 0.05n 400n 0 0.05n",
        f"compose strobe values {' '.join(f'{s:g}' for s in STROBES)}",
        f"compose expect values {' '.join(str(e) for e in expected)}",
        "compose targets values 1 2",
        "let index_all = vector(length(time))",
        "let window = 40n",
        control_block(deck, "CLOCK TO DOUT"),
        'echo "t_cq_ns = $&t_cq_ns"'])
    return run(tmp_path, circuit, control, ["t_cq_ns"])["t_cq_ns"]


@pytest.mark.parametrize("deck", ["access.sp", "sense_latch_alone.sp"])
def test_worst_clock_to_dout_in_both_orders(tmp_path, deck):
    assert clock_to_dout(tmp_path, [1e-9, 3e-9, 7e-9], deck=deck) == pytest.approx(7, abs=0.2)
    assert clock_to_dout(tmp_path, [1e-9, 7e-9, 3e-9], deck=deck) == pytest.approx(7, abs=0.2)


def test_first_read_is_not_a_target(tmp_path):
    assert clock_to_dout(tmp_path, [20e-9, 2e-9, 2e-9]) == pytest.approx(2, abs=0.2)


def test_dout_that_never_arrives_fails(tmp_path):
    # read 2 should be 1 but DOUT stays 0
    with pytest.raises(SimulationFailed):
        clock_to_dout(tmp_path, [1e-9, 3e-9, 7e-9], dout_levels=(1, 0, 0))


# LEAST ACCESS OVER CLOCK PLACEMENTS
def least_access(tmp_path, placements):
    """placements: (setup in s, clock-to-DOUT in ns) in the order the bench tries them."""
    lines = ["op", "let best_access = 1e9", "let best_as = 0", "let best_cq = 0"]
    for setup, t_cq in placements:
        lines += [f"let probe = {setup:g}", f"let t_cq_ns = {t_cq:g}", control_block("access.sp", "LEAST ACCESS")]
    lines += ['echo "t_access_ns = $&best_access"', 'echo "t_as_ns = $&best_as"', 'echo "t_cq_ns = $&best_cq"']
    figures = run(tmp_path, "V1 a 0 1\nR1 a 0 1k", "\n".join(lines), ["t_access_ns", "t_as_ns", "t_cq_ns"])
    return figures["t_access_ns"], figures["t_as_ns"], figures["t_cq_ns"]


def test_least_access_is_neither_the_least_setup_nor_the_least_clock_to_dout(tmp_path):
    # the least setup gives 22 ns, the least clock-to-DOUT 16 ns, the middle placement 14 ns
    placements = [(2e-9, 20), (5e-9, 9), (12e-9, 4)]
    assert least_access(tmp_path, placements) == pytest.approx((14, 5, 9), abs=1e-6)
    assert least_access(tmp_path, placements[::-1]) == pytest.approx((14, 5, 9), abs=1e-6)


def test_least_access_of_a_twice_as_slow_latch(tmp_path):
    assert least_access(tmp_path, [(2e-9, 40), (5e-9, 18), (12e-9, 8)]) == pytest.approx((20, 12, 8), abs=1e-6)


def test_least_access_without_a_clock_to_dout_fails(tmp_path):
    lines = ["op", "let best_access = 1e9", "let best_as = 0", "let best_cq = 0", "let probe = 2e-9",
             control_block("access.sp", "LEAST ACCESS"), 'echo "t_access_ns = $&best_access"']
    with pytest.raises(SimulationFailed):
        run(tmp_path, "V1 a 0 1\nR1 a 0 1k", "\n".join(lines), ["t_access_ns"])

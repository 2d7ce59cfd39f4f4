"""The column break-before-make measurement of bench/column_bbm.sp, run in ngspice on select waveforms with known gaps."""
import pathlib

import pytest

from ngspice_run import run_ngspice
from sizing.ngspice_output import SimulationFailed, parse_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANGES = [(20e-9, 0, 1), (60e-9, 1, 0), (100e-9, 0, 9), (140e-9, 9, 0)]   # as the bench drives A0 and A3
EDGE = 0.1e-9


def control_block():
    text = (ROOT / "bench" / "column_bbm.sp").read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def select_waves(gaps, skip=None):
    """Each change turns the old column off 1 ns after it and the new one on gaps[k] later (negative: earlier)."""
    events = {0: [], 1: [], 9: []}
    for (time, old, new), gap in zip(CHANGES, gaps):
        events[old].append((time + 1e-9, 0))
        events[new].append((time + 1e-9 + gap, 1))
    waves = {}
    for column, moves in events.items():
        level = 1 if column == 0 else 0
        if column == skip:
            moves, level = [], 0
        points = [f"0 {level * 1.8}"]
        for time, new in sorted(moves):
            points += [f"{time:g} {level * 1.8}", f"{time + EDGE:g} {new * 1.8}"]
            level = new
        waves[column] = points
    return waves


def measure(tmp_path, gaps, skip=None):
    lines = [".subckt fake_mux probe"]
    for column, points in select_waves(gaps, skip).items():
        lines.append(f"Vsel{column} sel{column} 0 pwl({' '.join(points)})")
        inverse = " ".join(f"{p.split()[0]} {1.8 - float(p.split()[1]):g}" for p in points)
        lines.append(f"Vselb{column} sel{column}_b 0 pwl({inverse})")
    lines += ["Rprobe probe 0 1k", ".ends fake_mux"]
    deck = "break-before-make measurement test\n" + "\n".join(lines) + "\nXcolumn probe fake_mux\n"
    deck += ".csparam supply=1.8\n" + control_block() + "\n.end\n"
    log = run_ngspice(tmp_path, "bbm.sp", deck)
    return parse_figures(log, ["bbm_ns"])["bbm_ns"]


def test_least_gap_over_the_changes_in_both_orders(tmp_path):
    assert measure(tmp_path, [2e-9, 0.5e-9, 3e-9, 1e-9]) == pytest.approx(0.5, abs=0.1)
    assert measure(tmp_path, [1e-9, 3e-9, 0.5e-9, 2e-9]) == pytest.approx(0.5, abs=0.1)


def test_gaps_twice_as_long(tmp_path):
    assert measure(tmp_path, [4e-9, 1e-9, 6e-9, 2e-9]) == pytest.approx(1.0, abs=0.1)


def test_make_before_break_is_negative(tmp_path):
    assert measure(tmp_path, [2e-9, -1e-9, 3e-9, 1e-9]) == pytest.approx(-1.0, abs=0.1)


def test_column_never_selected_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        measure(tmp_path, [2e-9, 0.5e-9, 3e-9, 1e-9], skip=9)

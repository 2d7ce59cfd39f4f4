import pytest

from sizing.ngspice_output import SimulationFailed, parse_figures

LOG = """Circuit: efuse_read normal trip
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 127
trip_ohm = 1996.09
t_access_ns = 8.2224
"""


def test_known_figures_are_read():
    figures = parse_figures(LOG, ["trip_ohm", "t_access_ns"])
    assert figures == {"trip_ohm": pytest.approx(1996.09), "t_access_ns": pytest.approx(8.2224)}


def test_unwanted_names_are_ignored():
    assert parse_figures(LOG, ["trip_ohm"]) == {"trip_ohm": pytest.approx(1996.09)}


def test_missing_figure_fails():
    with pytest.raises(SimulationFailed, match="missing"):
        parse_figures(LOG, ["trip_ohm", "t_cq_ns"])


@pytest.mark.parametrize("text", ["1.2.3", "nan", "inf", "abc"])
def test_garbled_figure_fails(text):
    with pytest.raises(SimulationFailed):
        parse_figures(f"trip_ohm = {text}\n", ["trip_ohm"])


@pytest.mark.parametrize("mark", ["search did not bracket: 1000 Ohm reads blown",
                                  "Error: RHS \"v(dout)[at]\" invalid",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: singular matrix"])
def test_failure_mark_fails_even_with_figures(mark):
    with pytest.raises(SimulationFailed):
        parse_figures(LOG + mark + "\n", ["trip_ohm"])


def test_empty_log_fails():
    with pytest.raises(SimulationFailed):
        parse_figures("", ["trip_ohm"])

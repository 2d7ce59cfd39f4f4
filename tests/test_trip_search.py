"""The trip benches' search on the fuse resistance, run in ngspice on a stand-in with a known trip."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from deck_blocks import control_block  # noqa: E402
from ngspice_run import run_ngspice  # noqa: E402
from sizing.ngspice_output import SimulationFailed, parse_figures  # noqa: E402


TRIP_DECKS = ["trip_normal.sp", "trip_low.sp", "trip_high.sp"]


def search(tmp_path, dout, low=1600, high=10000, halvings=11, node="dout", before="", deck="trip_high.sp"):
    """The deck's search with a 1 mA source into rfuse; DOUT is the given B-source expression of
    v(fuse). before: control lines ahead of the search."""
    deck = f"""trip search test
Ifuse 0 fuse 1m
Rfuse fuse 0 1000
Bdout {node} 0 V = {dout}
.csparam supply=1.8
.control
{before}
let low = {low}
let high = {high}
let halvings = {halvings}
{control_block(deck, "TRIP SEARCH")}
echo "trip_ohm = $&trip_ohm"
.endc
.end
"""
    log = run_ngspice(tmp_path, "search.sp", deck)
    return parse_figures(log, ["trip_ohm"])["trip_ohm"], log


@pytest.mark.parametrize("deck", TRIP_DECKS)
def test_known_trip_within_one_step(tmp_path, deck):
    # blown above 3.4567 V at 1 mA: trip at 3456.7 Ohm; the step is 8400 / 2^11 = 4.1 Ohm
    trip, _ = search(tmp_path, "v(fuse) > 3.4567 ? 1.8 : 0", deck=deck)
    assert trip == pytest.approx(3456.7, abs=4.2)


def test_every_trip_deck_searches_alike():
    searches = {deck: control_block(deck, "TRIP SEARCH") for deck in TRIP_DECKS}
    assert len(set(searches.values())) == 1


def test_trip_twice_as_high(tmp_path):
    trip, _ = search(tmp_path, "v(fuse) > 6.9134 ? 1.8 : 0")
    assert trip == pytest.approx(6913.4, abs=4.2)


def test_margin_low_range_keeps_one_ohm(tmp_path):
    trip, _ = search(tmp_path, "v(fuse) > 0.6123 ? 1.8 : 0", low=200, high=1250, halvings=10)
    assert trip == pytest.approx(612.3, abs=1.1)


def test_trip_below_the_range_prints_the_low_edge(tmp_path):
    trip, log = search(tmp_path, "v(fuse) > 0.5 ? 1.8 : 0")
    assert trip == 1600
    assert "trip below the search range" in log


def test_trip_above_the_range_prints_the_high_edge(tmp_path):
    trip, log = search(tmp_path, "v(fuse) > 20 ? 1.8 : 0")
    assert trip == 10000
    assert "trip above the search range" in log


def test_inverted_reads_fail(tmp_path):
    with pytest.raises(SimulationFailed):
        search(tmp_path, "v(fuse) < 3.4567 ? 1.8 : 0")


def test_missing_dout_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        search(tmp_path, "v(fuse) > 3.4567 ? 1.8 : 0", node="elsewhere")


def test_runs_that_end_early_fail(tmp_path):
    # a breakpoint halts every tran at 5 ns, as an aborted run stops short of the stop time
    with pytest.raises(SimulationFailed) as failure:
        search(tmp_path, "v(fuse) > 3.4567 ? 1.8 : 0", before="stop when time > 5n")
    assert "search not measured: 13 tran runs ended before" in str(failure.value)

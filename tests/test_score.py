import math

import pytest

from sizing.score import Constraint, Objective, figure_of_merit, penalty

TRIP = Constraint("trip_ohm", limit=60, weight=1 / 200, absolute=2000)
ACCESS = Constraint("t_access_ns", limit=20, weight=1 / 20)
OBJECTIVE = Objective("t_access_ns", weight=1 / 40)


def test_candidate_meeting_every_constraint_scores_its_objective_only():
    figures = {"trip_ohm": 2030, "t_access_ns": 12}
    assert figure_of_merit(figures, OBJECTIVE, [TRIP, ACCESS]) == pytest.approx(12 / 40)


def test_each_violation_adds_its_weighted_excess():
    # trip 100 Ohm past its 60 Ohm window: 100 / 200 = 0.5
    figures = {"trip_ohm": 2160, "t_access_ns": 12}
    assert figure_of_merit(figures, OBJECTIVE, [TRIP, ACCESS]) == pytest.approx(0.3 + 0.5)
    # a trip below 2 kOhm counts the same as one above
    figures = {"trip_ohm": 1840, "t_access_ns": 12}
    assert figure_of_merit(figures, OBJECTIVE, [TRIP, ACCESS]) == pytest.approx(0.3 + 0.5)
    # access 4 ns past 20 ns: 4 / 20 = 0.2, on top of the objective 24 / 40
    figures = {"trip_ohm": 2000, "t_access_ns": 24}
    assert figure_of_merit(figures, OBJECTIVE, [TRIP, ACCESS]) == pytest.approx(0.6 + 0.2)


def test_violation_past_the_clip_counts_one():
    figures = {"trip_ohm": 5000, "t_access_ns": 12}
    assert figure_of_merit(figures, OBJECTIVE, [TRIP, ACCESS]) == pytest.approx(0.3 + 1.0)
    assert penalty(1 / 200, 1e6) == 1.0
    assert penalty(1 / 200, -50) == 0.0


def test_weights_in_both_orders():
    heavy_trip = Constraint("trip_ohm", limit=60, weight=1 / 100, absolute=2000)
    light_access = Constraint("t_access_ns", limit=20, weight=1 / 40)
    figures = {"trip_ohm": 2100, "t_access_ns": 28}       # 40 Ohm and 8 ns over
    first = figure_of_merit(figures, OBJECTIVE, [heavy_trip, light_access])
    second = figure_of_merit(figures, OBJECTIVE, [light_access, heavy_trip])
    assert first == pytest.approx(28 / 40 + 0.4 + 0.2)
    assert second == pytest.approx(first)
    swapped = [Constraint("trip_ohm", limit=60, weight=1 / 400, absolute=2000),
               Constraint("t_access_ns", limit=20, weight=1 / 10)]
    assert figure_of_merit(figures, OBJECTIVE, swapped) == pytest.approx(28 / 40 + 0.1 + 0.8)


def test_missing_figure_fails():
    with pytest.raises(KeyError):
        figure_of_merit({"t_access_ns": 12}, OBJECTIVE, [TRIP, ACCESS])


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_figure_fails(value):
    with pytest.raises(ValueError):
        figure_of_merit({"trip_ohm": value, "t_access_ns": 12}, OBJECTIVE, [TRIP, ACCESS])

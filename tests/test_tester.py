import numpy as np
import pytest

from sapcam import tester
from sapcam.tcam import ENTRIES


def sweep(levels_mv, trips_mv, swapped=False):
    """MATCH of every row at each level: a match below the row's trip."""
    levels = np.array(levels_mv, float)
    bits = np.array([[int((level < trip) != swapped) for trip in trips_mv] for level in levels])
    return levels, bits


def test_trip_lies_midway_between_the_last_match_and_the_first_miss():
    levels, bits = sweep(range(-6, 27), [7.3])
    assert tester.trip(levels, bits[:, 0]) == (7.5, 1)


def test_trip_does_not_depend_on_the_order_of_the_searches():
    levels, bits = sweep(range(-6, 27), [-2.6])
    order = np.arange(len(levels))[::-1]
    assert tester.trip(levels[order], bits[order, 0]) == (-2.5, 1)


def test_a_row_that_never_trips_has_no_trip():
    levels, bits = sweep(range(-6, 27), [40.0])
    assert tester.trip(levels, bits[:, 0])[0] is None


def test_report_removes_the_mean_trip():
    trips = [10.2 + row for row in range(ENTRIES)]
    table = {name: sweep(np.arange(-6, 40, 0.5), trips) for name in tester.SWEEPS}
    found, offsets, problems = tester.report(table)
    assert problems == []
    assert found["trained"][0] == pytest.approx(10.25)
    assert offsets["trained"][0] == pytest.approx(-7.5)
    assert offsets["trained"][-1] == pytest.approx(7.5)


def test_swapped_decisions_are_reported():
    trips = [5.0] * ENTRIES
    table = {name: sweep(range(-6, 27), trips, swapped=(name == "untrained")) for name in tester.SWEEPS}
    _, offsets, problems = tester.report(table)
    assert len(problems) == ENTRIES
    assert all("untrained" in problem for problem in problems)
    assert np.isnan(offsets["untrained"]).all()


def test_a_row_that_flips_twice_is_a_problem():
    levels, bits = sweep(range(-6, 27), [5.0] * ENTRIES)
    bits[20, 3] = 1
    table = {name: (levels, bits) for name in tester.SWEEPS}
    _, _, problems = tester.report(table)
    assert any("row 3 changes its decision 3 times" in problem for problem in problems)


def test_a_missing_sweep_fails():
    table = {"trained": sweep(range(-6, 27), [5.0] * ENTRIES)}
    with pytest.raises(ValueError):
        tester.report(table)


def test_a_run_without_match_pins_fails():
    vectors = {"time": np.linspace(0, 1e-6, 100), "v(vdd)": np.full(100, 1.8)}
    description = {"period_ns": 8.0, "first_edge_ns": 16.0, "sample_before_edge_ns": 0.3,
                   "searches": [{"edge": 10, "level_mv": 0, "sweep": "trained"}]}
    with pytest.raises(ValueError):
        tester.decisions(vectors, description)


def test_plan_puts_the_second_training_inside_the_second_sweep():
    schedule, levels, sweeps, _ = tester.plan()
    across = sorted(edge for edge, name in sweeps.items() if name == "across_training")
    second = schedule.trainings[1]
    assert across[0] < second < across[-1]
    assert len(across) == len(tester.TRAINED_LEVELS_MV)

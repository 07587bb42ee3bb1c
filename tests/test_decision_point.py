import math
from pathlib import Path

import pytest

from sapcam import decision_point

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "decision_point_run.log"


def printed(**changes):
    values = {"trip_trained_mv": "-1.250000e+00", "trip_untrained_mv": "1.475000e+01", "kick_mv": "3.812000e+01",
              "ref_at_sen_v": "1.431000e+00", "vbs_min_v": "-2.100000e-02", "vbs_max_v": "1.630000e-01"}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None) + "\n"


# STATISTICS
def test_mean_and_sample_sigma_known_answer():
    mean, sigma = decision_point.statistics([10.0, 14.0])
    assert mean == pytest.approx(12.0)
    assert sigma == pytest.approx(2 * math.sqrt(2))


def test_sigma_is_not_the_variance_or_the_population_sigma():
    mean, sigma = decision_point.statistics([-2.0, 0.0, 2.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(2.0)


def test_one_sample_has_no_sigma():
    with pytest.raises(ValueError):
        decision_point.statistics([1.0])


# PARSING
def test_a_run_log_gives_every_figure():
    figures = decision_point.figures_of(CASE.read_text())
    assert set(figures) == set(decision_point.FIGURES)
    assert all(math.isfinite(value) for value in figures.values())


def test_figures_are_read_as_printed():
    figures = decision_point.figures_of("Circuit: title\n" + printed())
    assert figures["trip_trained_mv"] == pytest.approx(-1.25)
    assert figures["trip_untrained_mv"] == pytest.approx(14.75)
    assert figures["vbs_min_v"] == pytest.approx(-0.021)


@pytest.mark.parametrize("name", decision_point.FIGURES)
def test_a_missing_figure_fails(name):
    with pytest.raises(decision_point.RunError):
        decision_point.figures_of(printed(**{name: None}))


@pytest.mark.parametrize("garbled", ["", "nan", "inf", "1.2.3", "-", "1.0e", "12 mV"])
def test_a_garbled_figure_fails(garbled):
    with pytest.raises(decision_point.RunError):
        decision_point.figures_of(printed(trip_trained_mv=garbled))


def test_a_figure_printed_twice_fails():
    with pytest.raises(decision_point.RunError):
        decision_point.figures_of(printed() + "trip_untrained_mv = 2.0\n")


def test_a_failed_run_prints_nothing_to_read():
    text = "decision point: search 0 found no miss inside the tester's range\n"
    with pytest.raises(decision_point.RunError):
        decision_point.figures_of(text)


# DECK
def test_seed_turns_mismatch_on_and_sets_the_seed():
    corner = decision_point.CORNERS[0]
    text = decision_point.deck(ROOT, corner, Path("/slice.spice"), seed=7)
    lines = text.splitlines()
    assert lines[0].startswith("Sapcam decision-point bench")
    assert ".param MC_MM_SWITCH=1" in lines and ".param MC_MM_SWITCH=0" not in lines
    assert ".option seed=7" in lines
    assert ".include /slice.spice" in lines and "$ROOT" not in text


def test_nominal_run_has_no_mismatch():
    text = decision_point.deck(ROOT, decision_point.CORNERS[1], Path("/slice.spice"))
    lines = text.splitlines()
    assert ".param MC_MM_SWITCH=0" in lines and not any(line.startswith(".option seed") for line in lines)
    assert ".param vdd=1.62" in lines and ".temp -40" in lines

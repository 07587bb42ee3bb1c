"""Known answers for the offset bench's trip check."""

import pytest

from sapcam import trip_check
from sapcam.trip_check import Strobe, TripError


def match(level):
    return Strobe(level, False, True)


def miss(level):
    return Strobe(level, True, False)


def balanced(level):
    return Strobe(level, False, False)


def log(searches, passed=True):
    lines = ["Circuit: offset bench"]
    for search, strobes in enumerate(searches):
        for index, strobe in enumerate(strobes):
            lines.append(f"trip strobe: {search} {index} {strobe.level_mv:.6e} {int(strobe.out_low)} {int(strobe.outb_low)}")
    if passed:
        lines.append(trip_check.PASSED)
    return "\n".join(lines) + "\n"


# A search converging on +2 mV from below and one converging on -8 mV from above.
ON = [match(-5.0), miss(60.0), miss(30.0), miss(14.0), miss(6.0), match(1.0), miss(3.0), match(1.5), miss(2.5)]
OFF = [miss(0.0), match(-64.0), match(-32.0), match(-16.0), miss(-8.0), match(-12.0), match(-10.0), match(-9.0),
       miss(-8.5)]


def test_midway_between_highest_match_and_lowest_miss():
    assert trip_check.trip(ON) == pytest.approx(2.0)
    assert trip_check.trip(OFF) == pytest.approx(-8.75)


def test_order_of_strobes_does_not_matter():
    assert trip_check.trip(list(reversed(ON))) == pytest.approx(2.0)
    assert trip_check.trip(list(reversed(OFF))) == pytest.approx(-8.75)


def test_swapped_sides_give_no_figure():
    swapped = [Strobe(s.level_mv, s.outb_low, s.out_low) for s in ON]
    with pytest.raises(TripError, match="match at .* above a miss"):
        trip_check.trip(swapped)


def test_unresolved_strobes_give_their_mean():
    strobes = [match(-5.0), miss(52.0), miss(30.0), miss(12.0), miss(3.0), balanced(-1.0), balanced(-0.5),
               match(-1.5), balanced(-0.9)]
    assert trip_check.trip(strobes) == pytest.approx(-0.8)


def test_unresolved_strobe_bounds_a_search_without_a_miss():
    # Seed 24 at ss_cold, untrained: levels read from the waves of a run of the CI deck (2026-12-26 16:52), rounded.
    strobes = [balanced(-7.19), match(-64.49), match(-41.63), match(-23.66), match(-14.52), match(-9.88),
               balanced(-7.62), match(-9.46), match(-8.05)]
    assert trip_check.trip(strobes) == pytest.approx(-7.405)


def test_inversion_within_half_a_step_is_not_ordered():
    # Seed 14 at ss_cold, trained, from the same run: an unresolved strobe 0.033 mV below a match.
    strobes = [match(-5.157), miss(51.772), miss(30.417), miss(12.463), miss(3.314), balanced(-1.302),
               balanced(-0.530), match(-1.269), balanced(-0.877)]
    assert trip_check.trip(strobes) == pytest.approx((-1.302 - 0.530 - 0.877) / 3)


def test_inversion_beyond_half_a_step_gives_no_figure():
    below = [match(-5.0), miss(20.0), balanced(-1.6), match(-1.3)]
    with pytest.raises(TripError, match="unresolved strobe at -1.600 mV below a match"):
        trip_check.trip(below)
    above = [match(-5.0), miss(1.0), balanced(1.3)]
    with pytest.raises(TripError, match="unresolved strobe at 1.300 mV above a miss"):
        trip_check.trip(above)
    crossed = [match(2.0), miss(1.6)]
    with pytest.raises(TripError, match="match at 2.000 mV above a miss"):
        trip_check.trip(crossed)


def test_trip_outside_the_range_gives_no_figure():
    with pytest.raises(TripError, match="no miss"):
        trip_check.trip([match(level) for level in (-64.0, 0.0, 64.0)])
    with pytest.raises(TripError, match="no match"):
        trip_check.trip([miss(level) for level in (-64.0, 0.0, 64.0)])


def test_a_latch_that_never_decides_one_way_gives_no_figure():
    never_misses = [[match(-5.0)] + [balanced(level) for level in range(8)], [balanced(level) for level in range(9)]]
    with pytest.raises(TripError, match="definite miss"):
        trip_check.trips(never_misses)
    never_matches = [[miss(-5.0)] + [balanced(level) for level in range(8)], [balanced(level) for level in range(9)]]
    with pytest.raises(TripError, match="definite match"):
        trip_check.trips(never_matches)


def test_check_prints_both_trips_in_order():
    assert trip_check.check(log([ON, OFF])) == ["vos_on_mv = 2.0000", "vos_off_mv = -8.7500"]
    assert trip_check.check(log([OFF, ON])) == ["vos_on_mv = -8.7500", "vos_off_mv = 2.0000"]


def test_failed_deck_checks_give_no_figure():
    with pytest.raises(TripError, match="deck's own checks"):
        trip_check.check(log([ON, OFF], passed=False))


def test_missing_and_garbled_strobes_fail():
    text = log([ON, OFF])
    lines = text.splitlines()
    missing = "\n".join(line for line in lines if not line.startswith("trip strobe: 1 8 "))
    with pytest.raises(TripError, match="not printed"):
        trip_check.check(missing)
    garbled = text.replace("trip strobe: 0 3 ", "trip strobe: 0 3 x", 1)
    with pytest.raises(TripError, match="unparsed"):
        trip_check.check(garbled)
    twice = text + lines[1] + "\n"
    with pytest.raises(TripError, match="twice"):
        trip_check.check(twice)
    flag = text.replace(lines[1], lines[1][:-3] + "0.5 1", 1)
    with pytest.raises(TripError, match="neither 0 nor 1"):
        trip_check.check(flag)


def test_main_fails_without_a_log(tmp_path, capsys):
    assert trip_check.main(["--log", str(tmp_path / "absent.log")]) == 1
    assert "trip check:" in capsys.readouterr().out
    good = tmp_path / "run.log"
    good.write_text(log([ON, OFF]))
    assert trip_check.main(["--log", str(good)]) == 0
    assert "vos_on_mv = 2.0000" in capsys.readouterr().out

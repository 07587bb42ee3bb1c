import numpy as np
import pytest

from sapcam import sense_check

VDD = 1.8
PERIOD = 8e-9
EDGES = [2, 3]
FIGURES = ("ml_diff_mv", "match_margin_mv", "miss_margin_mv", "kick_mv", "kick_share_pct", "decision_drift_mv",
           "decision_drift_share_pct", "sen_rise_ps")

# Each search: lines fall linearly to their levels at the strobe and take a step over the next 100 ps; REF then
# droops from 200 to 600 ps after the strobe. Outputs cross VDD/2 300 ps after the strobe, the slow row 100 ps later.
DEFAULT = {"match": 1.78, "miss": 1.50, "ref": 1.64, "ref_kick": -0.010, "line_kick": -0.004, "droop": -0.008,
           "sen_delay": 2.5e-9, "sen_rise": 60e-12, "sen_fall": 200e-12, "decide": 300e-12, "slow_row": 11,
           "slow_side": "out", "slow": 400e-12}


def ramp(time, at, width, rising):
    """Full swing centred at `at`, 10% to 90% in `width`."""
    share = np.clip((time - at) / (width / 0.8) + 0.5, 0, 1)
    return VDD * (share if rising else 1 - share)


def build(*searches):
    searches = [dict(DEFAULT, **changes) for changes in (searches or ({}, {}))]
    time = np.arange(0, PERIOD * (EDGES[-1] + 1) + 1e-9, 5e-12)
    starts = [PERIOD * edge for edge in EDGES]

    def line(level_name, kick_name, droop=False):
        points = [(0.0, VDD)]
        for start, search in zip(starts, searches):
            strobe = start + search["sen_delay"]
            level = search[level_name] + search[kick_name]
            points += [(start, VDD), (strobe, search[level_name]), (strobe + 100e-12, level)]
            if droop:
                points += [(strobe + 200e-12, level), (strobe + 600e-12, level + search["droop"])]
                level += search["droop"]
            points += [(start + 4e-9, level), (start + 4.2e-9, VDD)]
        return np.interp(time, *zip(*points))

    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    sen = np.zeros_like(time)
    for start, search in zip(starts, searches):
        strobe = start + search["sen_delay"]
        sen += ramp(time, strobe, search["sen_rise"], True) - ramp(time, strobe + 1.2e-9, search["sen_fall"], True)
    vectors["v(xmacro.sen)"] = sen
    vectors["v(xmacro.ref)"] = line("ref", "ref_kick", droop=True)
    for row in range(16):
        vectors[f"v(xmacro.ml{row})"] = line("match" if row < 8 else "miss", "line_kick")
        for side in ("out", "outb"):
            wave = np.full_like(time, VDD)
            for start, search in zip(starts, searches):
                if side != ("outb" if row < 8 else "out"):
                    continue
                slow = row == search["slow_row"] and side == search["slow_side"]
                fall = start + search["sen_delay"] + (search["slow"] if slow else search["decide"])
                wave -= ramp(time, fall, 40e-12, True) - ramp(time, start + 4.1e-9, 40e-12, True)
            vectors[f"v(xmacro.{side}{row})"] = wave
    description = {"period_ns": 8.0, "first_edge_ns": 0.0,
                   "operations": [{"edge": 1, "kind": "write", "value": 0, "mask": 0, "note": ""}]
                   + [{"edge": edge, "kind": "search", "value": 0, "mask": 0, "note": ""} for edge in EDGES],
                   "match_after_cycle": [0, 0, 0x00FF, 0x00FF]}
    return vectors, description


def test_known_figures_of_each_search():
    vectors, description = build()
    result = sense_check.levels(vectors, description)
    assert [search["edge"] for search in result["searches"]] == EDGES
    for search, edge in zip(result["searches"], EDGES):
        assert search["strobe_ns"] == pytest.approx(8 * edge + 2.5, abs=0.002)
        assert search["ref_v"] == pytest.approx(1.64, abs=0.0005)
        assert search["decided_ns"] == pytest.approx(8 * edge + 2.9, abs=0.002)
    assert result["ml_diff_mv"] == pytest.approx(280, abs=0.5)
    assert result["match_margin_mv"] == pytest.approx(140, abs=0.5)
    assert result["miss_margin_mv"] == pytest.approx(140, abs=0.5)
    assert result["kick_mv"] == pytest.approx(-6, abs=0.2)
    assert result["kick_share_pct"] == pytest.approx(6 / 140 * 100, abs=0.2)
    # the kick difference of -6 mV and half the droop by the slow row's decision
    assert result["decision_drift_mv"] == pytest.approx(-10, abs=0.2)
    assert result["sen_rise_ps"] == pytest.approx(60, abs=1)


def test_worst_row_is_taken_in_either_order():
    for low_row in (0, 7):
        vectors, description = build()
        key = f"v(xmacro.ml{low_row})"
        vectors[key] = vectors[key] - 0.05
        result = sense_check.levels(vectors, description)
        assert result["match_margin_mv"] == pytest.approx(90, abs=0.5)
    for high_row in (8, 15):
        vectors, description = build()
        key = f"v(xmacro.ml{high_row})"
        vectors[key] = vectors[key] + 0.03
        result = sense_check.levels(vectors, description)
        assert result["miss_margin_mv"] == pytest.approx(110, abs=0.5)


@pytest.mark.parametrize("worse", [0, 1])
def test_worst_search_is_taken_first_or_last(worse):
    changes = [{}, {}]
    changes[worse] = {"match": 1.70, "miss": 1.55, "sen_rise": 150e-12}
    result = sense_check.levels(*build(*changes))
    assert result["ml_diff_mv"] == pytest.approx(150, abs=0.5)
    assert result["match_margin_mv"] == pytest.approx(60, abs=0.5)
    assert result["miss_margin_mv"] == pytest.approx(90, abs=0.5)
    assert result["sen_rise_ps"] == pytest.approx(150, abs=1)
    other = result["searches"][1 - worse]
    assert other["match_margin_mv"] == pytest.approx(140, abs=0.5)
    assert other["sen_rise_ps"] == pytest.approx(60, abs=1)


@pytest.mark.parametrize("worse", [0, 1])
def test_largest_kick_and_drift_keep_their_sign(worse):
    # one search with a larger negative kick, the other with a rising reference and a larger positive drift
    changes = [{}, {}]
    changes[worse] = {"ref_kick": -0.020}
    changes[1 - worse] = {"ref_kick": 0.002, "droop": 0.030}
    result = sense_check.levels(*build(*changes))
    assert result["kick_mv"] == pytest.approx(-16, abs=0.2)
    assert result["decision_drift_mv"] == pytest.approx(6 + 15, abs=0.2)
    changes[1 - worse] = {"ref_kick": 0.002}
    result = sense_check.levels(*build(*changes))
    assert result["decision_drift_mv"] == pytest.approx(-16 - 4, abs=0.2)


@pytest.mark.parametrize("worse", [0, 1])
def test_kick_share_takes_the_worst_search_against_its_own_margin(worse):
    # the larger kick beside the wider margin, the smaller kick beside the narrow one
    changes = [{}, {}]
    changes[worse] = {"ref_kick": -0.020}
    changes[1 - worse] = {"ref_kick": 0.002, "match": 1.70}
    result = sense_check.levels(*build(*changes))
    assert result["searches"][worse]["kick_share_pct"] == pytest.approx(16 / 140 * 100, abs=0.2)
    assert result["searches"][1 - worse]["kick_share_pct"] == pytest.approx(6 / 60 * 100, abs=0.3)
    assert result["kick_share_pct"] == pytest.approx(16 / 140 * 100, abs=0.2)


def test_common_kick_cancels_in_the_drift():
    result = sense_check.levels(*build({"ref_kick": -0.030, "line_kick": -0.030, "droop": 0.0}, {}))
    assert result["searches"][0]["decision_drift_mv"] == pytest.approx(0, abs=0.2)
    assert result["searches"][0]["kick_mv"] == pytest.approx(0, abs=0.2)


def test_a_falling_match_line_drifts_up_against_the_reference():
    vectors, description = build({"droop": 0.0}, {"droop": 0.0})
    time = vectors["time"]
    fall = np.clip((time - 18.7e-9) / 400e-12, 0, 1) * np.clip((20e-9 - time) / 10e-12, 0, 1)
    vectors["v(xmacro.ml0)"] = vectors["v(xmacro.ml0)"] - 0.160 * fall
    result = sense_check.levels(vectors, description)
    # one of eight matching lines 80 mV lower by the decision at 18.9 ns
    assert result["searches"][0]["decision_drift_mv"] == pytest.approx(-6 + 10, abs=0.3)
    assert result["searches"][1]["decision_drift_mv"] == pytest.approx(-6, abs=0.2)


@pytest.mark.parametrize("row,side", [(0, "outb"), (15, "out")])
def test_decision_waits_for_the_slowest_output(row, side):
    result = sense_check.levels(*build({}, {"slow_row": row, "slow_side": side, "slow": 600e-12}))
    assert result["searches"][1]["decided_ns"] == pytest.approx(24 + 3.1, abs=0.002)
    assert result["searches"][1]["decision_drift_mv"] == pytest.approx(-6 - 8, abs=0.2)
    assert result["searches"][0]["decided_ns"] == pytest.approx(16 + 2.9, abs=0.002)


def test_sen_fall_is_not_read_as_its_rise():
    result = sense_check.levels(*build({"sen_rise": 40e-12, "sen_fall": 300e-12}, {"sen_rise": 40e-12}))
    assert result["sen_rise_ps"] == pytest.approx(40, abs=1)


def test_row_whose_outputs_never_fall_fails():
    for search_start in (16e-9, 24e-9):
        vectors, description = build()
        time = vectors["time"]
        inside = (time >= search_start) & (time <= search_start + 4.2e-9)
        for side in ("out", "outb"):
            vectors[f"v(xmacro.{side}3)"] = np.where(inside, VDD, vectors[f"v(xmacro.{side}3)"])
        with pytest.raises(ValueError, match="row 3"):
            sense_check.levels(vectors, description)


def test_missing_output_vector_fails():
    vectors, description = build()
    del vectors["v(xmacro.outb5)"]
    with pytest.raises(KeyError):
        sense_check.levels(vectors, description)


def test_reference_below_a_miss_gives_a_negative_margin():
    result = sense_check.levels(*build({"ref": 1.45}, {}))
    assert result["miss_margin_mv"] == pytest.approx(-50, abs=0.5)


@pytest.mark.parametrize("edge", EDGES)
def test_missing_strobe_in_any_search_fails(edge):
    vectors, description = build()
    time = vectors["time"]
    inside = (time > PERIOD * edge) & (time < PERIOD * edge + 4e-9)
    vectors["v(xmacro.sen)"] = np.where(inside, 0.0, vectors["v(xmacro.sen)"])
    with pytest.raises(ValueError, match="SEN"):
        sense_check.levels(vectors, description)


def test_strobe_that_stops_short_of_90_percent_fails():
    vectors, description = build()
    vectors["v(xmacro.sen)"] = np.minimum(vectors["v(xmacro.sen)"], 0.85 * VDD)
    with pytest.raises(ValueError, match="90%"):
        sense_check.levels(vectors, description)


def test_all_match_search_is_refused():
    vectors, description = build()
    description["match_after_cycle"][3] = 0xFFFF
    with pytest.raises(ValueError):
        sense_check.levels(vectors, description)


def test_pattern_without_a_search_is_refused():
    vectors, description = build()
    description["operations"] = description["operations"][:1]
    with pytest.raises(ValueError):
        sense_check.levels(vectors, description)


def test_run_ending_inside_the_kick_window_fails():
    vectors, description = build()
    keep = vectors["time"] < 26.6e-9
    vectors = {name: wave[keep] for name, wave in vectors.items()}
    with pytest.raises(ValueError):
        sense_check.levels(vectors, description)


def test_kick_ignores_the_bend_of_missing_lines():
    vectors, description = build()
    time = vectors["time"]
    for row in range(8, 16):
        vectors[f"v(xmacro.ml{row})"] = vectors[f"v(xmacro.ml{row})"] + 0.02 * np.clip((time - 18.5e-9) / 100e-12, 0, 1)
    result = sense_check.levels(vectors, description)
    assert result["searches"][0]["kick_mv"] == pytest.approx(-6, abs=0.2)


@pytest.mark.parametrize("worse", [0, 1])
def test_drift_share_of_the_smaller_margin(worse):
    # default drift -10 mV (kicks -6, half the droop by the slow row's decision) against margins of 140 mV;
    # the worse search has a 70 mV miss margin and drifts -6 - 7 mV
    changes = [{}, {}]
    changes[worse] = {"ref": 1.57, "droop": -0.014}
    result = sense_check.levels(*build(*changes))
    assert result["searches"][1 - worse]["decision_drift_share_pct"] == pytest.approx(100 * 10 / 140, abs=0.2)
    assert result["searches"][worse]["decision_drift_share_pct"] == pytest.approx(100 * 13 / 70, abs=0.3)
    assert result["decision_drift_share_pct"] == pytest.approx(100 * 13 / 70, abs=0.3)


def test_drift_share_is_void_when_a_margin_is_not_positive():
    result = sense_check.levels(*build({"ref": 1.45}, {}))
    assert result["decision_drift_share_pct"] == float("inf")


def test_losing_output_dipping_late_does_not_delay_the_decision():
    vectors, description = build()
    time = vectors["time"]
    # the losing output of row 2 dips through VDD/2 700 ps after the second strobe, after its winner fell
    dip = np.exp(-((time - (24e-9 + 2.5e-9 + 700e-12)) / 50e-12) ** 2)
    vectors["v(xmacro.out2)"] = vectors["v(xmacro.out2)"] - 1.2 * dip
    result = sense_check.levels(vectors, description)
    assert result["searches"][1]["decided_ns"] == pytest.approx(24 + 2.5 + 0.4, abs=0.002)

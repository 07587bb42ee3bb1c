import numpy as np
import pytest

from sapcam import sense_check

VDD = 1.8


def build(match_level=1.78, miss_level=1.50, ref_level=1.64, ref_kick=-0.010, line_kick=-0.004, sen_at=18.5e-9):
    """Lines fall linearly to their levels at the strobe, hold, and take a step over the next 100 ps."""
    time = np.arange(0, 25e-9, 5e-12)
    start = 16e-9

    def line(level, step):
        slope = (level - VDD) / (sen_at - start)
        wave = np.where(time < start, VDD, VDD + slope * (np.minimum(time, sen_at) - start))
        wave = wave + step * np.clip((time - sen_at) / 100e-12, 0, 1)
        return wave

    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    vectors["v(xmacro.sen)"] = VDD * np.clip((time - sen_at) / 40e-12 + 0.5, 0, 1)
    vectors["v(xmacro.ref)"] = line(ref_level, ref_kick)
    for row in range(16):
        level = match_level if row < 8 else miss_level
        vectors[f"v(xmacro.ml{row})"] = line(level, line_kick)
    description = {"period_ns": 8.0, "first_edge_ns": 0.0,
                   "operations": [{"edge": 2, "kind": "search", "value": 0, "mask": 0, "note": ""}],
                   "match_after_cycle": [0, 0, 0x00FF]}
    return vectors, description


def test_known_margins_and_kick():
    vectors, description = build()
    result = sense_check.levels(vectors, description)
    assert result["strobe_ns"] == pytest.approx(18.5, abs=0.002)
    assert result["ml_diff_mv"] == pytest.approx(280, abs=0.5)
    assert result["match_margin_mv"] == pytest.approx(140, abs=0.5)
    assert result["miss_margin_mv"] == pytest.approx(140, abs=0.5)
    assert result["kick_mv"] == pytest.approx(-6, abs=0.2)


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


def test_reference_below_a_miss_gives_a_negative_margin():
    vectors, description = build(ref_level=1.45)
    result = sense_check.levels(vectors, description)
    assert result["miss_margin_mv"] == pytest.approx(-50, abs=0.5)


def test_missing_strobe_fails():
    vectors, description = build()
    vectors["v(xmacro.sen)"] = np.zeros_like(vectors["time"])
    with pytest.raises(ValueError):
        sense_check.levels(vectors, description)


def test_all_match_pattern_is_refused():
    vectors, description = build()
    description["match_after_cycle"][2] = 0xFFFF
    with pytest.raises(ValueError):
        sense_check.levels(vectors, description)


def test_run_ending_inside_the_kick_window_fails():
    vectors, description = build()
    keep = vectors["time"] < 18.6e-9
    vectors = {name: wave[keep] for name, wave in vectors.items()}
    with pytest.raises(ValueError):
        sense_check.levels(vectors, description)


def test_kick_ignores_the_bend_of_missing_lines():
    vectors, description = build()
    time = vectors["time"]
    for row in range(8, 16):
        vectors[f"v(xmacro.ml{row})"] = vectors[f"v(xmacro.ml{row})"] + 0.02 * np.clip((time - 18.5e-9) / 100e-12, 0, 1)
    result = sense_check.levels(vectors, description)
    assert result["kick_mv"] == pytest.approx(-6, abs=0.2)

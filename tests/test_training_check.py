import numpy as np
import pytest

from sapcam import training_check

DESCRIPTION = {"period_ns": 8.0, "first_edge_ns": 16.0, "trainings": [5, 55], "training_cycles": 42}


def vectors(first, second):
    """Bodies step from their first-training level to their second at the second training's start."""
    time = np.arange(0, 16e-9 + 8e-9 * 100, 1e-9)
    switch = 16e-9 + 8e-9 * 60
    data = {"time": time}
    for row in range(16):
        for side, index in (("body_ref", 0), ("body_ml", 1)):
            data[f"v(xmacro.xsense{row}.{side})"] = np.where(time < switch, first[row][index], second[row][index])
    return data


def test_known_levels_and_change():
    first = [(0.100, 0.020)] * 16
    second = [(0.100, 0.020)] * 16
    second[9] = (0.100, 0.045)
    ends = training_check.bodies(vectors(first, second), DESCRIPTION)
    assert ends[0][9] == pytest.approx((0.100, 0.020))
    assert ends[1][9] == pytest.approx((0.100, 0.045))
    worst, moved = training_check.settling(ends)
    assert worst == pytest.approx(25.0) and moved == [9]


def test_change_counts_in_either_direction():
    first = [(0.100, 0.020)] * 16
    second = [(0.100, 0.020)] * 16
    second[3] = (0.080, 0.020)
    worst, moved = training_check.settling(training_check.bodies(vectors(first, second), DESCRIPTION))
    assert worst == pytest.approx(20.0) and moved == [3]
    worst, moved = training_check.settling(training_check.bodies(vectors(second, first), DESCRIPTION))
    assert worst == pytest.approx(20.0) and moved == [3]


def test_one_training_is_refused():
    with pytest.raises(ValueError):
        training_check.settling([[(0.1, 0.0)] * 16])


def test_missing_body_fails():
    data = vectors([(0.1, 0.0)] * 16, [(0.1, 0.0)] * 16)
    del data["v(xmacro.xsense4.body_ml)"]
    with pytest.raises(KeyError):
        training_check.bodies(data, DESCRIPTION)

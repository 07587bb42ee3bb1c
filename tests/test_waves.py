import numpy as np
import pytest

from sapcam import waves


def ramp():
    time = np.linspace(0, 10e-9, 1001)
    signal = np.clip((time - 2e-9) / 2e-9, 0, 1) - np.clip((time - 6e-9) / 2e-9, 0, 1)
    return time, signal


def test_rising_and_falling_edges_are_told_apart():
    time, signal = ramp()
    assert waves.crossing(time, signal, 0.5, True, 0, 10e-9) == pytest.approx(3e-9, abs=1e-12)
    assert waves.crossing(time, signal, 0.5, False, 0, 10e-9) == pytest.approx(7e-9, abs=1e-12)
    assert waves.crossing(time, signal, 0.9, True, 0, 10e-9) == pytest.approx(3.8e-9, abs=1e-12)


def test_window_limits_the_search():
    time, signal = ramp()
    assert waves.crossing(time, signal, 0.5, True, 4e-9, 10e-9) is None
    with pytest.raises(ValueError):
        waves.crossing(time, signal, 0.5, True, 5e-9, 4e-9)


def test_crosses_and_sample():
    time, signal = ramp()
    assert waves.crosses(time, signal, 0.5, 0, 5e-9)
    assert not waves.crosses(time, signal, 0.5, 4e-9, 5e-9)
    assert waves.sample(time, signal, 3e-9) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        waves.sample(time, signal, 11e-9)


def test_crosses_reads_a_window_between_two_points():
    time = np.array([0.0, 1e-9, 2e-9])
    signal = np.array([0.0, 0.0, 1.0])
    assert waves.crosses(time, signal, 0.5, 1.4e-9, 1.8e-9)
    assert not waves.crosses(time, signal, 0.5, 1.1e-9, 1.4e-9)
    assert not waves.crosses(time, signal[::-1] * 0 + 0.2, 0.5, 1.1e-9, 1.4e-9)


def test_crosses_refuses_a_window_outside_the_run():
    time, signal = ramp()
    with pytest.raises(ValueError):
        waves.crosses(time, signal, 0.5, 9e-9, 11e-9)
    with pytest.raises(ValueError):
        waves.crosses(time, signal, 0.5, 5e-9, 5e-9)

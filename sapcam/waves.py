"""Threshold crossings and samples of simulated waveforms."""

import numpy as np


def sample(time, signal, at):
    if at < time[0] or at > time[-1]:
        raise ValueError(f"sample at {at:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, signal))


def crossing(time, signal, level, rising, start, stop):
    """First time in [start, stop] at which the signal crosses the level in the given direction, or None."""
    if stop <= start:
        raise ValueError("empty window")
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    if index.size == 0:
        return None
    first = max(index[0] - 1, 0)
    last = min(index[-1] + 1, len(time) - 1)
    t = time[first:last + 1]
    v = signal[first:last + 1] - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    for hit in hits:
        when = t[hit] + (t[hit + 1] - t[hit]) * (-v[hit]) / (v[hit + 1] - v[hit])
        if start <= when <= stop:
            return float(when)
    return None


def crosses(time, signal, level, start, stop):
    """True if the signal lies on both sides of the level within [start, stop].

    The window's ends are interpolated, so a window shorter than the time step is still read.
    """
    if stop <= start:
        raise ValueError("empty window")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    window = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return bool(window.min() < level < window.max())

"""Error-and-noise model of the matchline sense path."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.special import logsumexp
from scipy.stats import norm

BOLTZMANN = 1.380649e-23
ROWS = 16
STEPS_PER_PHASE = 20

# KIT MISMATCH
# Threshold matching constant of nfet_01v8 and the width and length terms of its delvto, from the sky130A
# kit's continuous device models (section "Matching constants", and the sky130_fd_pr__nfet_01v8 subcircuit).
NFET_VTH_MATCHING_V_UM = 3.356e-3


def nfet_vth_sigma(width_um, length_um):
    """One device's threshold sigma: A / sqrt(W L), times the kit's width and length terms."""
    shape = ((0.008 * 8 / length_um + 0.992) * (0.035 * 7 / width_um + 0.965)
             * (0.001 * 56 / (width_um * length_um) + 0.999))
    return NFET_VTH_MATCHING_V_UM / math.sqrt(width_um * length_um) * shape


def pair_offset_sigma(width_um, length_um):
    """Untrained offset of a matched pair: sqrt(2) times one device's sigma."""
    return math.sqrt(2.0) * nfet_vth_sigma(width_um, length_um)


def ktc_sigma(capacitance, temp_c):
    """kT/C noise voltage left on a capacitor when its switch opens."""
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


@dataclass
class Line:
    """A precharged line: capacitance and net pull-down current, both on a voltage grid."""
    volts: np.ndarray
    capacitance: np.ndarray     # F
    current: np.ndarray         # A out of the line; negative where the keeper wins

    def __post_init__(self):
        self.volts = np.asarray(self.volts, float)
        self.capacitance = np.asarray(self.capacitance, float)
        self.current = np.asarray(self.current, float)
        if not (len(self.volts) == len(self.capacitance) == len(self.current)) or len(self.volts) < 2:
            raise ValueError("line tables must have the same length, at least 2")
        if np.any(np.diff(self.volts) <= 0):
            raise ValueError("line voltages must rise")
        if not (np.all(np.isfinite(self.capacitance)) and np.all(np.isfinite(self.current))):
            raise ValueError("line tables hold a value that is not a number")
        if np.any(self.capacitance <= 0):
            raise ValueError("line capacitance must be positive")


@dataclass
class PullDown:
    """A compare stack's current against line and search-line voltage, and the search line's rising edge.

    Edge times are counted from the search line's 50% crossing, which is where the strobe delay starts.
    """
    line_volts: np.ndarray
    search_volts: np.ndarray
    current: np.ndarray         # A, one row for each search-line voltage
    time: np.ndarray
    search: np.ndarray

    def __post_init__(self):
        for name in ("line_volts", "search_volts", "current", "time", "search"):
            setattr(self, name, np.asarray(getattr(self, name), float))
            if not np.all(np.isfinite(getattr(self, name))):
                raise ValueError(f"pull-down {name} holds a value that is not a number")
        if self.current.shape != (len(self.search_volts), len(self.line_volts)):
            raise ValueError("pull-down table does not match its voltage grids")
        if np.any(np.diff(self.time) <= 0) or len(self.time) != len(self.search) or len(self.time) < 2:
            raise ValueError("search-line edge must have rising times, one voltage each")
        self._table = RegularGridInterpolator((self.search_volts, self.line_volts), self.current)

    def at(self, line_volts, time):
        search = np.clip(np.interp(time, self.time, self.search), self.search_volts[0], self.search_volts[-1])
        line = np.clip(line_volts, self.line_volts[0], self.line_volts[-1])
        return float(self._table((search, line)))


def discharge(line, start_volts, duration, pulldown=None):
    """Line voltage a time after the search-line edge: C(V) dV/dt = -I(V) - I_stack(V, V_SL(t)).

    With a pull-down the run starts at the first point of the search-line edge, before its 50% crossing.
    """
    if duration < 0:
        raise ValueError("negative duration")
    start = 0.0 if pulldown is None else min(0.0, float(pulldown.time[0]))
    if duration == start:
        return float(start_volts)

    def slope(t, v):
        c = np.interp(v[0], line.volts, line.capacitance)
        i = np.interp(v[0], line.volts, line.current)
        if pulldown is not None:
            i += pulldown.at(v[0], t)
        return [-i / c]

    span = duration - start
    solution = solve_ivp(slope, (start, duration), [start_volts], max_step=span / 400, rtol=1e-8, atol=1e-9)
    if not solution.success:
        raise RuntimeError(f"line discharge did not integrate: {solution.message}")
    return float(solution.y[0, -1])


@dataclass
class Offset:
    """Input-referred error terms of a trained CLSA, all in volts."""
    step: float                 # gate-referred trim step; the training leaves |residual| below one step
    droop: float                # differential body droop over one training period, gate-referred
    untrained_sigma: float      # pair offset before training
    ktc_sigma: float            # kT/C on both body capacitors, gate-referred
    noise_sigma: float          # CLSA input noise, an estimate from .noise
    mean: float = 0.0           # trained trip (REF - ML at balance), the lean that the training's end leaves
    kick: float = 0.0           # REF - ML step after SEN, counted whole against the side that it moves toward

    def __post_init__(self):
        for name in ("step", "untrained_sigma"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        for name in ("droop", "ktc_sigma", "noise_sigma"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be finite and not negative")
        for name in ("mean", "kick"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be finite")

    @property
    def random_sigma(self):
        return math.hypot(self.ktc_sigma, self.noise_sigma)

    @property
    def shift(self):
        """Systematic input at the decision: the latch balances with REF this far above ML."""
        return self.mean - self.kick

    @property
    def trim_range(self):
        return STEPS_PER_PHASE * self.step


def residual_distribution(offset, points=401):
    """Residual offset after training, as (values, natural-log weights).

    A row inside the trim range ends uniform on [-step, step]. A row whose untrained offset v lies beyond the
    range keeps v minus the range, which the Gaussian tail of the untrained offset weights.
    """
    outside = 2 * norm.sf(offset.trim_range / offset.untrained_sigma)
    inner = np.linspace(-offset.step, offset.step, points)
    inner_weights = np.full(points, math.log1p(-outside) - math.log(points)) if outside < 1 else np.full(points, -np.inf)
    spill = np.linspace(0, 10 * offset.untrained_sigma, points)[1:]
    width = spill[1] - spill[0]
    tail = norm.logpdf((offset.trim_range + spill) / offset.untrained_sigma) - math.log(offset.untrained_sigma)
    tail_weights = tail + math.log(width)
    values = np.concatenate([inner, spill, -spill])
    weights = np.concatenate([inner_weights, tail_weights, tail_weights])
    return values, weights


def log_error_rate(margin, offset, bias=0.0):
    """Natural log of the chance that a line with this margin to REF is read on the wrong side.

    The CLSA errs when margin - bias - droop - residual - noise < 0, with the systematic bias and the droop
    taken against the margin and the noise Gaussian (kT/C and CLSA noise).
    """
    values, weights = residual_distribution(offset)
    sigma = offset.random_sigma
    headroom = margin - bias - offset.droop - values
    if sigma > 0:
        tails = norm.logsf(headroom / sigma)
    else:
        tails = np.where(headroom < 0, 0.0, -np.inf)
    return float(logsumexp(weights + tails))


def log_macro_rate(log_row_rate, rows=ROWS):
    """Natural log of 1 - (1 - p)^rows, for a search in which every row could err alike."""
    if log_row_rate > -700:
        p = math.exp(log_row_rate)
        if p >= 1:
            return 0.0
        return math.log(-math.expm1(rows * math.log1p(-p)))
    return math.log(rows) + log_row_rate


@dataclass
class Prediction:
    match_v: float
    miss_v: float
    ref_v: float
    log_miss_row: float
    log_false_match_row: float

    @property
    def ml_diff(self):
        return self.match_v - self.miss_v

    @property
    def match_margin(self):
        return self.match_v - self.ref_v

    @property
    def miss_margin(self):
        return self.ref_v - self.miss_v

    @property
    def log_miss_macro(self):
        return log_macro_rate(self.log_miss_row)

    @property
    def log_false_match_macro(self):
        return log_macro_rate(self.log_false_match_row)


def predict(vdd, strobe_time, match_line, miss_line, reference_line, offset, miss_stack=None, reference_stack=None,
            line_kick=0.0, reference_kick=0.0):
    """Strobe levels of a full match, a one-bit miss and REF, then the two error rates.

    Each line starts at VDD plus the kick that its precharge device gives it when it lets go.
    """
    match_v = discharge(match_line, vdd + line_kick, strobe_time)
    miss_v = discharge(miss_line, vdd + line_kick, strobe_time, miss_stack)
    ref_v = discharge(reference_line, vdd + reference_kick, strobe_time, reference_stack)
    # A matching row errs below REF; a missing row errs above it. A positive shift needs REF further above
    # ML to read a miss, so it counts against the miss margin and for the match margin.
    return Prediction(match_v, miss_v, ref_v,
                      log_error_rate(match_v - ref_v, offset, -offset.shift),
                      log_error_rate(ref_v - miss_v, offset, offset.shift))


def log10(natural):
    return natural / math.log(10)

# ============================================================================
# measure.py          Division, phase and wake measurement
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _prepare(t, **signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError(
            f"time axis needs at least 2 points, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time axis contains NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time axis is not strictly increasing")

    arrays = [t]
    for name, x in signals.items():
        x = np.asarray(x, dtype=float)
        if x.shape != t.shape:
            raise MeasureError(
                f"{name} has shape {x.shape}, time axis has {t.shape}")
        if not np.all(np.isfinite(x)):
            raise MeasureError(f"{name} contains NaN or inf")
        arrays.append(x)
    return arrays


def _span(t_from, t_to):
    start = "start" if t_from is None else f"{t_from * 1e9:.3f} ns"
    stop = "end" if t_to is None else f"{t_to * 1e9:.3f} ns"
    return f"[{start}, {stop}]"


def _inside(values, t_from, t_to):
    keep = np.ones(values.shape, dtype=bool)
    if t_from is not None:
        keep &= values >= t_from
    if t_to is not None:
        keep &= values <= t_to
    return keep


# ----------------------------------------------------------------------------
# Angles
# ----------------------------------------------------------------------------
def _wrap180(angle):
    return angle - 360.0 * math.ceil((angle - 180.0) / 360.0)


def _mean_angle(angles):
    vector = np.mean(np.exp(1j * np.radians(angles)))
    return _wrap180(math.degrees(math.atan2(vector.imag, vector.real)))


def _lags(rise_i, rise_q):
    # Q lag of every complete I period, NaN where Q never rises again
    start, stop = rise_i[:-1], rise_i[1:]
    if rise_q.size == 0:
        return np.full(start.shape, np.nan)

    index = np.searchsorted(rise_q, start, side="left")
    found = index < rise_q.size
    following = rise_q[np.minimum(index, rise_q.size - 1)]
    lag = np.mod(360.0 * (following - start) / (stop - start), 360.0)
    return np.where(found, lag, np.nan)


def _drift(rise_in, rise_i, first, step):
    # I phase at every step-th input edge from rise_i[first] to the last I edge
    begin = np.searchsorted(rise_in, rise_i[first], side="left")
    samples = rise_in[begin::step]
    samples = samples[samples < rise_i[-1]]
    if samples.size < 2:
        return math.inf

    previous = np.searchsorted(rise_i, samples, side="right") - 1
    period = rise_i[previous + 1] - rise_i[previous]
    phase = 360.0 * (samples - rise_i[previous]) / period
    phase = np.unwrap(phase, period=360.0)
    return float(phase.max() - phase.min())


# ----------------------------------------------------------------------------
# Edges, frequency, swing
# ----------------------------------------------------------------------------
def crossings(t, x, level=0.0, rising=True, t_from=None, t_to=None,
              hyst=0.02):
    """Times where x crosses level in one direction, linearly interpolated.

    The whole record is searched and the result is then limited to
    [t_from, t_to].
    """
    t, x = _prepare(t, x=x)
    level = float(level)
    if not (math.isfinite(level) and hyst >= 0):
        raise MeasureError(f"bad level {level} or hysteresis {hyst}")

    # falling edges
    if not rising:
        x, level = -x, -level

    # An edge counts only after x has been below level - hyst, to skip chatter
    below = np.cumsum(x < level - hyst)
    edge = np.flatnonzero((x[:-1] < level) & (x[1:] >= level)) + 1
    before = np.concatenate(([0], below[edge[:-1]]))
    edge = edge[below[edge - 1] > before]

    # interpolation
    x0, x1 = x[edge - 1], x[edge]
    t0, t1 = t[edge - 1], t[edge]
    times = t0 + (level - x0) * (t1 - t0) / (x1 - x0)
    return times[_inside(times, t_from, t_to)]


def _rate(times, name, t_from, t_to):
    if times.size < 3:
        raise MeasureError(
            f"{name}: {times.size} rising crossings found in "
            f"{_span(t_from, t_to)}, at least 3 are needed")
    return float((times.size - 1) / (times[-1] - times[0]))


def frequency(t, x, t_from=None, t_to=None, level=0.0, hyst=0.02):
    """Mean frequency from the first to the last rising crossing."""
    times = crossings(t, x, level, True, t_from, t_to, hyst=hyst)
    return _rate(times, "signal", t_from, t_to)


def swing(t, x, t_from, t_to):
    """Peak-to-peak value of x over [t_from, t_to]."""
    t, x = _prepare(t, x=x)
    values = x[_inside(t, t_from, t_to)]
    if values.size < 2:
        raise MeasureError(
            f"{values.size} samples in {_span(t_from, t_to)}, "
            f"at least 2 are needed for a swing")
    return float(values.max() - values.min())


# ----------------------------------------------------------------------------
# Division
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Division:
    """Division figures in seconds, hertz, volts and degrees."""

    divides:   bool
    wake_s:    float
    ratio:     float
    f_in_hz:   float
    f_out_hz:  float
    swing_i_v: float
    swing_q_v: float
    swing_v:   float
    lag_deg:   float
    error_deg: float
    drift_deg: float


def _swing_each(t, x, start, stop):
    low = np.searchsorted(t, start, side="left")
    high = np.searchsorted(t, stop, side="right")
    return np.array([np.ptp(x[a:b]) if b > a else 0.0
                     for a, b in zip(low, high)])


def judge(t, vin, vi, vq, t_pd, periods=8, ratio=4, period_tol=0.005,
          drift_max_deg=5.0, swing_min=0.3, quad_tol_deg=20.0, hyst=0.02):
    """Judge division of vin by ratio into the quadrature pair vi, vq.

    Output periods run between rising crossings of vi after t_pd. A period
    is good when its length is ratio input periods within period_tol, both
    outputs swing at least swing_min inside it and Q lags I by 90 degrees
    within quad_tol_deg. Lock is judged from the I phase at every ratio-th
    input edge, which must stay within drift_max_deg.

    MeasureError is raised only when the run cannot be measured: fewer than
    periods + 1 rising crossings of vi after t_pd, or fewer than that many
    rising crossings of vin between the first and last I crossing. A run
    that toggles enough but never divides is a result, not an error, and
    returns divides=False with wake_s equal to t[-1] - t_pd.

    The summary figures cover the last `periods` complete periods. lag_deg
    and error_deg are NaN when vq does not rise in one of those periods,
    and drift_deg is inf when fewer than two phase samples fit the window.
    """
    t, vin, vi, vq = _prepare(t, vin=vin, vi=vi, vq=vq)
    if not t[0] <= t_pd < t[-1]:
        raise MeasureError(
            f"t_pd = {t_pd * 1e9:.3f} ns lies outside the record "
            f"{_span(t[0], t[-1])}")
    if int(periods) != periods or periods < 2:
        raise MeasureError(
            f"periods must be a whole number >= 2, got {periods}")
    if int(ratio) != ratio or ratio < 1:
        raise MeasureError(f"ratio must be a whole number >= 1, got {ratio}")
    periods, step = int(periods), int(ratio)

    # edges
    rise_i = crossings(t, vi, t_from=t_pd, hyst=hyst)
    if rise_i.size < periods + 1:
        raise MeasureError(
            f"vi: {rise_i.size} rising crossings after t_pd = "
            f"{t_pd * 1e9:.3f} ns, {periods + 1} are needed")
    rise_in = crossings(t, vin, hyst=hyst)
    covered = rise_in[_inside(rise_in, rise_i[0], rise_i[-1])]
    if covered.size < periods + 1:
        raise MeasureError(
            f"vin: {covered.size} rising crossings in "
            f"{_span(rise_i[0], rise_i[-1])}, {periods + 1} are needed")
    rise_q = crossings(t, vq, hyst=hyst)

    # period length against the input edges inside each period
    start, stop = rise_i[:-1], rise_i[1:]
    first = np.searchsorted(rise_in, start, side="left")
    last = np.searchsorted(rise_in, stop, side="right") - 1
    count = last - first
    spread = (rise_in[np.clip(last, 0, rise_in.size - 1)]
              - rise_in[np.clip(first, 0, rise_in.size - 1)])
    input_period = np.where(count >= 1, spread / np.maximum(count, 1), np.nan)
    length_ok = np.abs((stop - start) / (ratio * input_period) - 1.0) \
        <= period_tol

    # swing and quadrature
    swing_i = _swing_each(t, vi, start, stop)
    swing_q = _swing_each(t, vq, start, stop)
    lags = _lags(rise_i, rise_q)
    good = (length_ok & (swing_i >= swing_min) & (swing_q >= swing_min)
            & (np.abs(lags - 90.0) <= quad_tol_deg))

    # wake
    total = good.size
    good_onward = np.logical_and.accumulate(good[::-1])[::-1]
    wake = t[-1] - t_pd
    for index in range(total - periods + 1):
        if good_onward[index] and \
                _drift(rise_in, rise_i, index, step) < drift_max_deg:
            wake = rise_i[index] - t_pd
            break

    # final window
    final = total - periods
    t_from, t_to = rise_i[final], rise_i[-1]
    drift = _drift(rise_in, rise_i, final, step)
    f_out = periods / (t_to - t_from)
    f_in = _rate(rise_in[_inside(rise_in, t_from, t_to)], "vin", t_from, t_to)
    swing_i_v = swing(t, vi, t_from, t_to)
    swing_q_v = swing(t, vq, t_from, t_to)
    window_lags = lags[final:]
    lag = math.nan if np.isnan(window_lags).any() else _mean_angle(window_lags)

    return Division(
        divides=bool(good[final:].all() and drift < drift_max_deg),
        wake_s=float(wake),
        ratio=float(f_in / f_out),
        f_in_hz=f_in,
        f_out_hz=float(f_out),
        swing_i_v=swing_i_v,
        swing_q_v=swing_q_v,
        swing_v=min(swing_i_v, swing_q_v),
        lag_deg=lag,
        error_deg=lag - 90.0,
        drift_deg=drift,
    )


# ----------------------------------------------------------------------------
# Supply pushing
# ----------------------------------------------------------------------------
def pushing(low, middle, high):
    """Larger of the two supply steps' frequency moves, in % of middle."""
    values = [float(value) for value in (low, middle, high)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"frequencies must be finite and positive, got {values}")
    low, middle, high = values
    return max(abs(middle - low), abs(high - middle)) / middle * 100


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
def worst(values, sense):
    """Smallest of the values for sense "min", largest for sense "max"."""
    if sense not in ("min", "max"):
        raise MeasureError(f"unknown sense {sense!r}, use 'min' or 'max'")
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to take the worst of")
    if any(math.isnan(value) for value in values):
        raise MeasureError(f"NaN among values {values}")
    return min(values) if sense == "min" else max(values)

# ============================================================================
# jitter.py           Jitter estimate from output noise and edge slope
# ============================================================================
import math

import numpy as np

from . import measure
from .errors import MeasureError


def rms_noise(frequency, density, f_low, f_high):
    """RMS value of a noise density (per root hertz) over [f_low, f_high].

    The power density is integrated by the trapezoidal rule between the
    points of the sweep, so the band edges must be sweep points or lie
    inside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or density.shape != frequency.shape:
        raise MeasureError(f"noise sweep needs matching axes of 2 points or more, "
                           f"got {frequency.shape} and {density.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("noise sweep contains NaN or inf")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("noise sweep must rise in frequency and have no negative density")
    if not (frequency[0] <= f_low < f_high <= frequency[-1]):
        raise MeasureError(f"band {f_low:.3g} to {f_high:.3g} Hz is not inside the sweep, "
                           f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")

    # band edges are interpolated in log-log, as the sweep is logarithmic
    inside = (frequency > f_low) & (frequency < f_high)
    edges = np.exp(np.interp(np.log([f_low, f_high]), np.log(frequency),
                             np.log(np.maximum(density, 1e-300))))
    f = np.concatenate(([f_low], frequency[inside], [f_high]))
    power = np.concatenate(([edges[0]], density[inside], [edges[1]])) ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(f))))


def edge_slope(t, x, t_from=None, t_to=None):
    """Mean magnitude of dx/dt at the zero crossings of x, both directions."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    slopes = []
    for rising in (True, False):
        times = measure.crossings(t, x, 0.0, rising, t_from, t_to)
        if times.size < 2:
            direction = "rising" if rising else "falling"
            raise MeasureError(f"{times.size} {direction} zero crossings, at least 2 are needed")
        after = np.clip(np.searchsorted(t, times), 1, t.size - 1)
        slopes.append(np.abs((x[after] - x[after - 1]) / (t[after] - t[after - 1])))
    return float(np.mean(np.concatenate(slopes)))


def floor_dbc(sigma_t, f_out):
    """Phase-noise floor of white edge jitter, one edge sampled per period.

    sigma_phi = 2 pi f_out sigma_t spread evenly from 0 to f_out / 2 gives
    L = sigma_phi**2 / f_out.
    """
    if not (sigma_t > 0 and f_out > 0 and math.isfinite(sigma_t) and math.isfinite(f_out)):
        raise MeasureError(f"jitter {sigma_t} s and frequency {f_out} Hz must be positive")
    return 10 * math.log10((2 * math.pi * f_out * sigma_t) ** 2 / f_out)

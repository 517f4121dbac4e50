# ============================================================================
# test_jitter.py      Noise integration, edge slope and phase-noise floor
# ============================================================================
import math

import numpy as np
import pytest

from todiv import MeasureError, jitter


# ----------------------------------------------------------------------------
# Noise integration
# ----------------------------------------------------------------------------
def sweep(points_per_decade=20):
    return np.logspace(6, 11, 5 * points_per_decade + 1)


def test_flat_density_gives_density_times_root_bandwidth():
    frequency = sweep()
    density = np.full_like(frequency, 10e-9)
    assert jitter.rms_noise(frequency, density, 10e6, 10e9) == pytest.approx(
        10e-9 * math.sqrt(10e9 - 10e6), rel=1e-6)


def test_single_pole_noise_gives_its_noise_bandwidth():
    # white noise through one pole at 1 GHz: power bandwidth pi/2 times the pole
    frequency = sweep(200)
    density = 10e-9 / np.sqrt(1 + (frequency / 1e9) ** 2)
    expected = 10e-9 * math.sqrt(1e9 * (math.atan(100) - math.atan(0.01)))
    assert jitter.rms_noise(frequency, density, 10e6, 100e9) == pytest.approx(expected, rel=2e-3)


def test_band_edges_between_sweep_points_are_interpolated():
    frequency = sweep()
    density = np.full_like(frequency, 1e-9)
    assert jitter.rms_noise(frequency, density, 1.3e7, 2.7e8) == pytest.approx(
        1e-9 * math.sqrt(2.7e8 - 1.3e7), rel=1e-6)


@pytest.mark.parametrize("band", [(1e5, 1e9), (1e7, 1e12), (1e9, 1e8)])
def test_band_outside_the_sweep_fails(band):
    frequency = sweep()
    with pytest.raises(MeasureError, match="not inside the sweep"):
        jitter.rms_noise(frequency, np.ones_like(frequency), *band)


def test_garbled_sweep_fails():
    frequency = sweep()
    density = np.ones_like(frequency)
    density[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        jitter.rms_noise(frequency, density, 1e7, 1e9)
    with pytest.raises(MeasureError, match="matching axes"):
        jitter.rms_noise(frequency, density[:-1], 1e7, 1e9)


# ----------------------------------------------------------------------------
# Edge slope
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("amplitude", [0.3, 0.6])
def test_sine_slope_is_two_pi_f_times_amplitude(amplitude):
    t = np.arange(0.0, 20e-9, 1e-12)
    x = amplitude * np.sin(2 * np.pi * 612.5e6 * t + 0.3)
    assert jitter.edge_slope(t, x) == pytest.approx(2 * np.pi * 612.5e6 * amplitude, rel=1e-3)


def test_slope_averages_rising_and_falling_edges():
    # triangle with rises of 2 V/ns and falls of 1 V/ns
    t = np.arange(0.0, 30e-9, 1e-12)
    phase = (t % 3e-9) / 3e-9
    x = np.where(phase < 1 / 3, -1 + 6 * phase, 1 - 3 * (phase - 1 / 3))
    assert jitter.edge_slope(t, x, t_from=2e-9) == pytest.approx(1.5e9, rel=1e-3)


def test_signal_without_edges_fails():
    t = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(MeasureError, match="zero crossings"):
        jitter.edge_slope(t, 0.4 + 0.1 * np.sin(2 * np.pi * 1e9 * t))


# ----------------------------------------------------------------------------
# Phase-noise floor
# ----------------------------------------------------------------------------
def test_floor_of_one_picosecond_at_612_mhz():
    assert jitter.floor_dbc(1e-12, 612.5e6) == pytest.approx(-136.165, abs=0.01)


def test_floor_rises_20_db_per_decade_of_jitter():
    assert jitter.floor_dbc(10e-12, 612.5e6) - jitter.floor_dbc(1e-12, 612.5e6) == pytest.approx(20.0)


@pytest.mark.parametrize("sigma_t, f_out", [(0.0, 612.5e6), (1e-12, -1.0), (np.nan, 612.5e6)])
def test_floor_rejects_bad_input(sigma_t, f_out):
    with pytest.raises(MeasureError, match="must be positive"):
        jitter.floor_dbc(sigma_t, f_out)

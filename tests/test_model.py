# ============================================================================
# test_model.py        Ring model runs with known answers
# ============================================================================
import math
from dataclasses import replace

import pytest

from todiv import MeasureError, lock, measure, model

LATCH = model.Latch(tau_s=150e-12, gain=6.0, swing_v=0.7, exponent=0.5, swing_exponent=1.0,
                    steer_v=0.2, tail_a=0.5e-3, bias_tau_s=2e-9)
CLOCK = model.ClockPath({0.3e9: 1.5, 8e9: 1.5})


@pytest.fixture(scope="module")
def binary():
    if not model.BINARY.is_file():
        pytest.fail(f"{model.BINARY} is missing; make pytest builds it with make model")
    return model.BINARY


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def test_clock_path_interpolates_on_log_axes():
    path = model.ClockPath({1e9: 1.0, 4e9: 4.0})
    assert path(2e9) == pytest.approx(2.0)
    assert path(1e9) == pytest.approx(1.0)


@pytest.mark.parametrize("gains", [{1e9: 1.0}, {1e9: 1.0, 2e9: -0.5}, {1e9: 1.0, 2e9: float("nan")}])
def test_clock_path_rejects_bad_tables(gains):
    with pytest.raises(MeasureError):
        model.ClockPath(gains)


def test_clock_path_does_not_extrapolate():
    with pytest.raises(MeasureError, match="outside"):
        model.ClockPath({1e9: 1.0, 4e9: 4.0})(5e9)


@pytest.mark.parametrize("field, value", [("tau_s", 0.0), ("gain", -1.0), ("exponent", 2.5),
                                          ("swing_v", float("nan")), ("swing_exponent", 0.0),
                                          ("conductance_ratio", 0.0)])
def test_latch_rejects_bad_parameters(field, value):
    with pytest.raises(MeasureError):
        replace(LATCH, **{field: value}).check()


def test_noise_is_the_seeded_current_across_both_loads():
    assert LATCH.noise_rms_v(1e-6) == pytest.approx(2 * 1e-6 * 0.7 / 0.5e-3)


def test_noise_follows_the_harness(tmp_path):
    step, current = model.bench_noise()
    assert step > 0 and current > 0
    harness = tmp_path / "harness.spice"
    harness.write_text(".subckt todiv_harness a b\n+ fin=2.45e9 inoise=0.45u tnoise=50p\n.ends\n")
    assert model.bench_noise(harness) == pytest.approx((50e-12, 0.45e-6))


@pytest.mark.parametrize("header", ["+ fin=2.45e9 inoise=0.45u", "+ inoise=0.45x tnoise=50p",
                                    "+ inoise=-1u tnoise=50p"])
def test_noise_needs_both_defaults(tmp_path, header):
    harness = tmp_path / "harness.spice"
    harness.write_text(f".subckt todiv_harness a b\n{header}\n.ends\n")
    with pytest.raises(MeasureError):
        model.bench_noise(harness)


def test_missing_binary_fails(tmp_path):
    with pytest.raises(MeasureError, match="make model"):
        model.run(tmp_path, "x", LATCH, 1e9, 0.0, 10e-9, 5e-9, 0.2e-9,
                  binary=tmp_path / "none")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def test_free_running_frequency_scales_with_tau(binary, tmp_path):
    slow = model.free_running(tmp_path, LATCH, name="slow")
    fast = model.free_running(tmp_path, replace(LATCH, tau_s=LATCH.tau_s / 2), name="fast")
    assert fast / slow == pytest.approx(2.0, rel=0.01)
    # A linear four-stage ring with 45 degrees a stage runs at 1/(2 pi tau);
    # saturation moves it, but by far less than a factor of 2.
    assert 0.7 < slow * 2 * math.pi * LATCH.tau_s < 1.5


def test_fit_tau_reaches_the_target(binary, tmp_path):
    fitted = model.fit_tau(tmp_path, LATCH, 971e6)
    assert model.free_running(tmp_path, fitted, name="again") == pytest.approx(971e6, rel=0.01)


def test_seeded_start_repeats(binary, tmp_path):
    first = model.run(tmp_path, "first", LATCH, 1e9, 0.0, 10e-9, 9e-9, 0.2e-9)
    second = model.run(tmp_path, "second", LATCH, 1e9, 0.0, 10e-9, 9e-9, 0.2e-9)
    assert abs(first.vi).max() > 0.1
    assert (first.vi == second.vi).all() and (first.vq == second.vq).all()


def test_divides_inside_the_window_and_not_far_above(binary, tmp_path):
    fitted = model.fit_tau(tmp_path, LATCH, 971e6)
    record = model.trial(tmp_path, fitted, CLOCK, 2.45, "inside")
    division = measure.judge(record.t, record.vin, record.vi, record.vq, lock.T_INPUT,
                             periods=lock.PERIODS)
    assert division.divides and division.ratio == pytest.approx(4.0, abs=0.001)
    record = model.trial(tmp_path, fitted, CLOCK, 7.0, "above")
    assert not lock.locked(7.0, record)


def test_quiet_ring_frequency_ignores_the_swing(binary, tmp_path):
    # tanh keeps its shape when input and swing scale together, so the quiet
    # ring's frequency does not depend on how far the swing falls with the
    # share, only its amplitude does.
    base = model.free_running(tmp_path, LATCH, name="base")
    steep = model.free_running(tmp_path, replace(LATCH, swing_exponent=1.4), name="steep")
    assert steep == pytest.approx(base, rel=1e-3)


def test_lower_gain_narrows_the_window(binary, tmp_path):
    fitted = model.fit_tau(tmp_path, LATCH, 971e6)
    grid = [1.0 + 0.25 * k for k in range(21)]
    plain = model.window(tmp_path, fitted, CLOCK, "plain", grid, rounds=1, workers=2)
    weak = model.window(tmp_path, replace(fitted, gain=LATCH.gain * 0.8), CLOCK, "weak", grid,
                        rounds=1, workers=2)
    assert weak[0] > plain[0] * 1.03 and weak[1] < plain[1] * 0.97


def test_stiffer_hold_and_slower_read_narrow_the_window(binary, tmp_path):
    # A load that loses conductance as the read current flows through it
    # slows the reading latch and, after the fit to the same quiet frequency,
    # speeds the decay of the holding one, which pulls in both edges.
    grid = [1.0 + 0.25 * k for k in range(21)]
    reference = model.fit_tau(tmp_path, LATCH, 971e6, name="plain")
    plain = model.window(tmp_path, reference, CLOCK, "plain", grid, rounds=1, workers=2)
    loaded = replace(LATCH, conductance_ratio=0.73)
    fitted = model.fit_tau(tmp_path, loaded, 971e6, name="loaded")
    assert fitted.tau_s < reference.tau_s
    narrow = model.window(tmp_path, fitted, CLOCK, "loaded", grid, rounds=1, workers=2)
    assert narrow[0] > plain[0] and narrow[1] < plain[1]

# ============================================================================
# test_measure.py     Division, phase and wake tests on synthetic waves
# ============================================================================
import numpy as np
import pytest

from todiv import MeasureError, measure

# ----------------------------------------------------------------------------
# Synthetic waves
# ----------------------------------------------------------------------------
STEP    = 2e-12
STOP    = 50e-9
F_IN    = 2.45e9
F_OUT   = F_IN / 4
T_OUT   = 1 / F_OUT
T_PD    = 2e-9
START   = T_PD + 0.3e-9
SWING   = 0.6
RUN     = STOP - T_PD


def time_axis():
    return np.arange(0.0, STOP + STEP / 2, STEP)


def drive(t):
    return 0.4 * np.sin(2 * np.pi * F_IN * t)


def cml(phase, swing=SWING):
    return 0.5 * swing * np.tanh(3 * np.sin(phase)) / np.tanh(3)


def pair(t, phase, swing=SWING):
    # outputs rest at zero while pd is high
    running = t >= START
    i = np.where(running, cml(phase, swing), 0.0)
    q = np.where(running, cml(phase - np.pi / 2, swing), 0.0)
    return i, q


def locked(t, divisor=4, swing=SWING):
    return pair(t, 2 * np.pi * F_IN / divisor * (t - START), swing)


def judge(t, i, q, **options):
    return measure.judge(t, drive(t), i, q, T_PD, **options)


# ----------------------------------------------------------------------------
# Crossings and frequency
# ----------------------------------------------------------------------------
def test_crossings_rising_and_falling_edges():
    t = time_axis()
    x = drive(t)

    rising = measure.crossings(t, x)
    falling = measure.crossings(t, x, rising=False)

    count = np.arange(1, rising.size + 1)
    np.testing.assert_allclose(rising, count / F_IN, rtol=0, atol=1e-15)
    np.testing.assert_allclose(falling[:5], (np.arange(5) + 0.5) / F_IN,
                               rtol=0, atol=1e-15)


def test_crossings_window_and_level():
    t = time_axis()
    x = drive(t)

    inside = measure.crossings(t, x, t_from=10e-9, t_to=12e-9)
    high = measure.crossings(t, x, level=0.2, t_from=10e-9, t_to=12e-9)

    assert inside.size == 5
    assert np.all((inside >= 10e-9) & (inside <= 12e-9))
    phase = np.arcsin(0.2 / 0.4) / (2 * np.pi * F_IN)
    np.testing.assert_allclose(high - inside, phase, rtol=0, atol=2e-14)


def test_crossings_ignore_chatter():
    t = np.arange(12) * 1e-12
    x = np.array([-0.3, -0.1, -0.005, 0.005, -0.005, 0.005,
                  0.2, 0.3, 0.2, -0.1, -0.3, 0.3])

    assert measure.crossings(t, x).size == 2
    assert measure.crossings(t, x, hyst=0.0).size == 3


def test_frequency_of_input():
    t = time_axis()

    assert measure.frequency(t, drive(t)) == pytest.approx(F_IN, rel=1e-7)
    assert measure.frequency(t, drive(t), 5e-9, 15e-9) == \
        pytest.approx(F_IN, rel=1e-7)


def test_frequency_needs_three_crossings():
    t = time_axis()

    with pytest.raises(MeasureError, match="2 rising crossings"):
        measure.frequency(t, drive(t), 10e-9, 10.7e-9)


def test_signal_with_nan_is_rejected():
    t = time_axis()
    x = drive(t)
    x[100] = np.nan

    with pytest.raises(MeasureError, match="NaN"):
        measure.crossings(t, x)


def test_swing():
    t = time_axis()
    i, _ = locked(t)

    assert measure.swing(t, i, 10e-9, 20e-9) == pytest.approx(SWING, abs=1e-3)


# ----------------------------------------------------------------------------
# Division
# ----------------------------------------------------------------------------
def test_locked_pair_divides():
    t = time_axis()
    i, q = locked(t)

    result = judge(t, i, q)

    assert result.divides
    assert result.ratio == pytest.approx(4.0, abs=1e-3)
    assert result.f_in_hz == pytest.approx(F_IN, rel=1e-6)
    assert result.f_out_hz == pytest.approx(F_OUT, rel=1e-6)
    assert result.lag_deg == pytest.approx(90.0, abs=0.5)
    assert result.error_deg == pytest.approx(0.0, abs=0.5)
    assert result.swing_v == pytest.approx(SWING, abs=0.01)
    assert result.drift_deg < 0.1
    assert result.wake_s == pytest.approx(START - T_PD + T_OUT, abs=5e-12)


def test_phase_on_input_edge_has_no_drift():
    # I edges wobble by 0.3 ps around input edges, so the phase straddles 0/360
    t = time_axis()
    edge = np.ceil(START * F_IN) / F_IN
    wobble = 2 * np.pi * F_OUT * 0.3e-12 * np.sin(2 * np.pi * 37e6 * t)
    i, q = pair(t, 2 * np.pi * F_OUT * (t - edge) + wobble)

    result = judge(t, i, q)

    assert result.drift_deg < 0.5
    assert result.divides


def test_ring_off_quarter_rate_does_not_divide():
    t = time_axis()
    i, q = pair(t, 2 * np.pi * F_OUT * (1 - 0.003) * (t - START))

    result = judge(t, i, q)

    assert not result.divides
    assert result.drift_deg > 5.0
    assert result.ratio == pytest.approx(4 / (1 - 0.003), abs=1e-3)
    assert result.error_deg == pytest.approx(0.0, abs=0.5)
    assert result.swing_v == pytest.approx(SWING, abs=0.01)
    assert result.wake_s == pytest.approx(RUN, abs=1e-15)


def test_late_lock_reports_wake():
    t = time_axis()
    lock = T_PD + 29e-9
    ring = 0.9 * F_OUT
    phase = np.where(t < lock,
                     2 * np.pi * ring * (t - START),
                     2 * np.pi * (ring * (lock - START) + F_OUT * (t - lock)))
    i, q = pair(t, phase)

    result = judge(t, i, q)

    assert result.divides
    assert abs(result.wake_s - 29e-9) < T_OUT
    assert result.ratio == pytest.approx(4.0, abs=1e-3)


def test_wandering_phase_never_locks():
    t = time_axis()
    wander = 0.8 * np.sin(2 * np.pi * 25e6 * t)
    i, q = pair(t, 2 * np.pi * F_OUT * (t - START) + wander)

    result = judge(t, i, q)

    assert not result.divides
    assert result.wake_s == pytest.approx(RUN, abs=1e-15)
    assert result.wake_s > 0


@pytest.mark.parametrize("small", ["i", "q", "both"])
def test_small_swing_never_divides(small):
    t = time_axis()
    i, q = locked(t)
    i_small, q_small = locked(t, swing=0.1)
    if small in ("i", "both"):
        i = i_small
    if small in ("q", "both"):
        q = q_small

    result = judge(t, i, q)

    assert not result.divides
    assert result.swing_v == pytest.approx(0.1, abs=0.005)
    assert result.wake_s == pytest.approx(RUN, abs=1e-15)


@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_quadrature_error_has_its_sign(offset):
    t = time_axis()
    phase = 2 * np.pi * F_OUT * (t - START)
    running = t >= START
    i = np.where(running, cml(phase), 0.0)
    q = np.where(running, cml(phase - np.radians(90.0 + offset)), 0.0)

    result = judge(t, i, q)

    assert result.divides
    assert result.lag_deg == pytest.approx(90.0 + offset, abs=0.2)
    assert result.error_deg == pytest.approx(offset, abs=0.2)


@pytest.mark.parametrize("swap", ["exchanged", "inverted"])
def test_q_leading_i_fails_on_quadrature(swap):
    t = time_axis()
    i, q = locked(t)
    if swap == "exchanged":
        i, q = q, i
    else:
        q = -q

    result = judge(t, i, q)

    assert not result.divides
    assert result.lag_deg == pytest.approx(-90.0, abs=0.5)
    assert result.error_deg == pytest.approx(-180.0, abs=0.5)
    assert result.ratio == pytest.approx(4.0, abs=1e-3)
    assert result.wake_s == pytest.approx(RUN, abs=1e-15)


@pytest.mark.parametrize("divisor", [2, 8])
def test_wrong_division_ratio_fails(divisor):
    t = time_axis()
    i, q = locked(t, divisor)

    result = judge(t, i, q)

    assert not result.divides
    assert result.ratio == pytest.approx(divisor, abs=1e-3)
    assert result.wake_s == pytest.approx(RUN, abs=1e-15)


def test_judge_rejects_dead_outputs():
    t = time_axis()
    still = np.zeros_like(t)

    with pytest.raises(MeasureError, match="0 rising crossings"):
        judge(t, still, still)


def test_judge_rejects_short_run():
    t = time_axis()
    i, q = locked(t)

    with pytest.raises(MeasureError, match="vi"):
        measure.judge(t, drive(t), i, q, STOP - 5 * T_OUT)


def test_judge_rejects_dead_input():
    t = time_axis()
    i, q = locked(t)

    with pytest.raises(MeasureError, match="vin"):
        measure.judge(t, np.zeros_like(t), i, q, T_PD)


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[0.52, 0.41, 0.47], [0.47, 0.41, 0.52]])
def test_worst_swing_is_smallest(values):
    assert measure.worst(values, "min") == 0.41
    assert measure.worst(values[::-1], "min") == 0.41


@pytest.mark.parametrize("values", [[3e-9, 9e-9, 5e-9], [5e-9, 9e-9, 3e-9]])
def test_worst_wake_is_largest(values):
    assert measure.worst(values, "max") == 9e-9
    assert measure.worst(values[::-1], "max") == 9e-9


@pytest.mark.parametrize("values, sense, word", [
    ([],                "min",     "no values"),
    ([0.4, np.nan],     "min",     "NaN"),
    ([0.4, 0.5],        "largest", "sense"),
])
def test_worst_rejects_bad_input(values, sense, word):
    with pytest.raises(MeasureError, match=word):
        measure.worst(values, sense)


# ----------------------------------------------------------------------------
# Supply pushing
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("low, high", [(900e6, 1040e6), (960e6, 1100e6)])
def test_pushing_takes_the_larger_step(low, high):
    # 1000 MHz in the middle, one step of 100 MHz and one of 40 MHz
    assert measure.pushing(low, 1000e6, high) == pytest.approx(10.0)


def test_pushing_of_a_falling_frequency_is_positive():
    assert measure.pushing(1050e6, 1000e6, 970e6) == pytest.approx(5.0)


@pytest.mark.parametrize("values", [(0.0, 1e9, 1.1e9), (0.9e9, np.nan, 1.1e9)])
def test_pushing_rejects_missing_frequency(values):
    with pytest.raises(MeasureError, match="finite and positive"):
        measure.pushing(*values)

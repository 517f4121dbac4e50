# ============================================================================
# test_blocks.py      Block-bench helpers on known curves
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from todiv import MeasureError, blocks

# ----------------------------------------------------------------------------
# Gain and swing
# ----------------------------------------------------------------------------
SWEEP = np.linspace(-0.02, 0.02, 21)


def test_slope_reads_linear_term():
    y = 1.0 - 2.5 * SWEEP + 40 * SWEEP ** 2 + 300 * SWEEP ** 3

    assert blocks.slope_at_zero(SWEEP, y) == pytest.approx(-2.5, rel=1e-6)


def test_slope_of_tanh_is_small_signal_gain():
    y = 0.5 * np.tanh(5.2 * SWEEP / 0.5)

    assert blocks.slope_at_zero(SWEEP, y) == pytest.approx(5.2, rel=0.01)


def test_slope_needs_sweep_across_zero():
    with pytest.raises(MeasureError, match="does not cross 0"):
        blocks.slope_at_zero(SWEEP + 0.05, 3 * SWEEP)


def test_slope_rejects_garbled_input():
    y = 3 * SWEEP
    y[4] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        blocks.slope_at_zero(SWEEP, y)
    with pytest.raises(MeasureError, match="at least 5"):
        blocks.slope_at_zero(SWEEP[:3], y[:3])
    with pytest.raises(MeasureError, match="differ in length"):
        blocks.slope_at_zero(SWEEP, 3 * SWEEP[:-1])


def test_end_swing_averages_both_ends():
    x = np.array([-0.4, 0.0, 0.4])
    y = np.array([-1.10, 0.0, 1.16])

    assert blocks.end_swing(x, y) == pytest.approx(1.13)


def test_end_swing_needs_a_sign_change():
    with pytest.raises(MeasureError, match="change sign"):
        blocks.end_swing(np.array([-0.4, 0.4]), np.array([0.2, 0.9]))


# ----------------------------------------------------------------------------
# Steering
# ----------------------------------------------------------------------------
VK = np.linspace(-1.2, 1.2, 121)


def share(steer, vk=VK):
    return 0.5 * (1 + np.tanh(math.atanh(0.8) * vk / steer))


def test_steer_of_model_curve():
    assert blocks.steer_voltage(VK, share(0.21)) == pytest.approx(0.21, rel=0.01)


def test_steer_rejects_swapped_clock():
    with pytest.raises(MeasureError, match="not past"):
        blocks.steer_voltage(VK, share(0.21)[::-1])


def test_steer_rejects_short_sweep():
    with pytest.raises(MeasureError, match="not past"):
        blocks.steer_voltage(VK / 10, share(0.21, VK / 10))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
T      = np.arange(0.0, 40e-9, 10e-12)
START  = 0.2e-9
TAU    = 0.5e-9
FINAL  = 0.8


def approach(tau=TAU):
    return np.where(T < START, 0.0, FINAL * (1 - np.exp(-(T - START) / tau)))


def test_settle_time_of_known_exponential():
    t99, final = blocks.settle_time(T, approach(), START, final_span=10e-9)

    assert t99 == pytest.approx(TAU * math.log(100), abs=20e-12)
    assert final == pytest.approx(FINAL, rel=1e-4)


def test_settle_time_of_ringing_line_takes_its_last_exit():
    # A damped ring leaves the 1 % band for the last time a little before
    # 4.6 decay constants, where its envelope enters the band.
    ring = np.where(T < START, 0.0,
                    FINAL * (1 - np.exp(-(T - START) / TAU) * np.cos(2 * np.pi * 1e9 * (T - START))))
    t99, _ = blocks.settle_time(T, ring, START, final_span=10e-9)

    assert 3.5 * TAU < t99 <= TAU * math.log(100) + 20e-12


def test_averaging_keeps_the_final_value_under_ripple():
    ripple = 0.02 * np.sin(2 * np.pi * 0.6125e9 * T)
    t, v = blocks.moving_average(T, approach(1e-9) + ripple, 1 / 0.6125e9)

    assert np.mean(v[t >= t[-1] - 10e-9]) == pytest.approx(FINAL, abs=1e-3)


def test_settle_time_without_step_fails():
    with pytest.raises(MeasureError, match="no step"):
        blocks.settle_time(T, np.full(T.size, FINAL), START, final_span=10e-9)


def test_settle_time_of_growing_error_fails():
    v = np.where(T < START, 0.0, 1e-3 * np.exp((T - START) / 5e-9))
    with pytest.raises(MeasureError):
        blocks.settle_time(T, v, START, final_span=10e-9)


def test_settle_time_needs_final_span():
    with pytest.raises(MeasureError, match="final span"):
        blocks.settle_time(T, approach(), 35e-9, final_span=10e-9)


# ----------------------------------------------------------------------------
# Clocked swing and clock gain
# ----------------------------------------------------------------------------
def test_period_peaks_of_sine():
    t = np.arange(0.0, 20e-9, 2e-12)
    v = 0.27 * np.sin(2 * np.pi * 2.45e9 * t)

    assert blocks.period_peaks(t, v, 1 / 2.45e9, 8e-9) == pytest.approx(0.27, rel=0.01)


def test_period_peaks_needs_long_record():
    t = np.arange(0.0, 1e-9, 2e-12)
    with pytest.raises(MeasureError, match="span"):
        blocks.period_peaks(t, np.sin(t * 1e10), 1 / 2.45e9, 8e-9)


def test_gain_at_interpolates_magnitude():
    frequency = np.logspace(9, 9.7, 50)
    gain = (3.5 - 0.25 * frequency / 1e9) * np.exp(-1j * frequency / 1e9)

    result = blocks.gain_at(frequency, gain, [2.45e9])
    assert result[2.45e9] == pytest.approx(3.5 - 0.25 * 2.45, rel=1e-3)


def test_gain_at_outside_sweep_fails():
    frequency = np.logspace(9, 9.5, 20)
    with pytest.raises(MeasureError, match="outside"):
        blocks.gain_at(frequency, np.ones(20), [4e9])


# ----------------------------------------------------------------------------
# Logs and netlists
# ----------------------------------------------------------------------------
def test_printed_reads_values_in_order(tmp_path):
    log = tmp_path / "values.txt"
    log.write_text("half = 1.4380900513e+00\nnoise\nhalf = 1.6e+00\n")

    assert blocks.printed(log, "half", 2) == [1.43809005130, 1.6]


def test_printed_counts_lines(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("half = 1.4e+00\n")
    with pytest.raises(MeasureError, match="1 lines"):
        blocks.printed(log, "half", 8)


def test_printed_rejects_garbled_or_missing_log(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("half = nan?\n")
    with pytest.raises(MeasureError, match="not a number"):
        blocks.printed(log, "half", 1)
    with pytest.raises(MeasureError, match="cannot be read"):
        blocks.printed(tmp_path / "none.log", "half", 1)


@pytest.mark.parametrize("text, added", [
    (".SUBCKT todiv_latch inp inn outp outn src bk2 bk1 bk0 vdd vss\n", False),
    (".subckt todiv_core ckp ckn vbn\n* todiv_latch\n", True),
])
def test_latch_included_only_when_missing(tmp_path, monkeypatch, text, added):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    lines = blocks._netlist_includes(latch=True)
    assert any("todiv_latch.spice" in line for line in lines) == added


def test_includes_need_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        blocks._netlist_includes(latch=False)


# ----------------------------------------------------------------------------
# Clock fundamental and node conductance
# ----------------------------------------------------------------------------
CASES = Path(__file__).parent / "cases"


def test_fundamental_ignores_offset_harmonics_and_quarter_rate():
    f = 2.0e9
    t = np.linspace(0, 12e-9, 60001)
    v = (0.3 + 0.6 * np.sin(2 * np.pi * f * t + 0.4) + 0.1 * np.sin(2 * np.pi * 3 * f * t)
         + 0.05 * np.sin(2 * np.pi * f / 4 * t))
    amplitude = blocks.fundamental(t, v, f, 4e-9, 8)
    assert abs(amplitude) == pytest.approx(0.6, rel=1e-3)


def test_fundamental_needs_the_whole_span():
    t = np.linspace(0, 5e-9, 1001)
    with pytest.raises(MeasureError, match="does not hold"):
        blocks.fundamental(t, np.sin(2 * np.pi * 1e9 * t), 1e9, 2e-9, 4)
    with pytest.raises(MeasureError, match="periods"):
        blocks.fundamental(t, np.sin(2 * np.pi * 1e9 * t), 1e9, 2e-9, 0)


def test_node_conductance_is_half_the_pair_admittance():
    # 1 A across the pair drives 2 x 1693 ohm, so each node is 590.6 uS
    assert blocks.node_conductance(CASES / "ac_node.txt") == pytest.approx(590.6e-6, rel=1e-3)


def test_node_conductance_must_be_positive():
    with pytest.raises(MeasureError, match="not positive"):
        blocks.node_conductance(CASES / "ac_node_negative.txt")

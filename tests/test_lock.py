# ============================================================================
# test_lock.py        Locking-edge search on a known window
# ============================================================================
import pytest

from todiv import MeasureError, lock

LOW, HIGH = 1.37, 3.46


def window(low=LOW, high=HIGH):
    calls = []

    def verdicts(ghzs):
        calls.append(list(ghzs))
        return [low <= ghz <= high for ghz in ghzs]
    return verdicts, calls


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
def test_search_brackets_both_edges():
    verdicts, calls = window()
    lower, upper = lock.search(verdicts, (0.8, 2.45), (2.45, 4.4), points=3, rounds=3)
    assert lower[0] < LOW <= lower[1]
    assert upper[0] <= HIGH < upper[1]
    assert lower[1] - lower[0] == pytest.approx(1.65 / 64)
    assert upper[1] - upper[0] == pytest.approx(1.95 / 64)
    assert len(calls) == 3 and len(calls[0]) == 7

    figures = lock.range_figures(lower, upper, (0.8, 2.45), (2.45, 4.4))
    assert figures["f_low_ghz"] == lower[1]
    assert figures["f_high_ghz"] == upper[0]
    assert figures["range_pct"] == pytest.approx(
        (upper[0] - lower[1]) / ((upper[0] + lower[1]) / 2) * 100)


def test_search_tries_inner_ends_of_narrow_brackets():
    verdicts, calls = window()
    lower, upper = lock.search(verdicts, (1.30, 1.45), (3.30, 3.60), points=3, rounds=2)
    assert {1.45, 3.30} <= set(calls[0]) and len(calls[0]) == 8
    assert lower[0] < LOW <= lower[1] and upper[0] <= HIGH < upper[1]


def test_search_fails_when_an_inner_end_does_not_divide():
    verdicts, _ = window(low=1.50)
    with pytest.raises(MeasureError, match="not bracketed"):
        lock.search(verdicts, (1.30, 1.45), (3.30, 3.60), points=3, rounds=2)


def test_search_fails_when_no_trial_fails_beyond_an_edge():
    verdicts, _ = window(low=0.5)
    lower, upper = lock.search(verdicts, (1.30, 1.45), (3.30, 3.60), points=3, rounds=2)
    with pytest.raises(MeasureError, match="not bracketed"):
        lock.range_figures(lower, upper, (1.30, 1.45), (3.30, 3.60))


def test_search_rejects_disordered_brackets():
    verdicts, _ = window()
    with pytest.raises(MeasureError, match="in order"):
        lock.search(verdicts, (2.45, 0.8), (2.45, 4.4), points=3, rounds=1)


# ----------------------------------------------------------------------------
# Moving brackets
# ----------------------------------------------------------------------------
def simulated(calls):
    return [ghz for call in calls for ghz in call]


def test_moving_search_keeps_brackets_that_hold_the_edges():
    verdicts, calls = window()
    figures = lock.moving_search(verdicts, (1.30, 1.45), (3.30, 3.60), points=3, rounds=2,
                                 moves=4)
    assert len(calls) == 2
    assert figures["f_low_ghz"] >= LOW and figures["f_high_ghz"] <= HIGH


def test_moving_search_moves_a_bracket_inward():
    # the transistors stop dividing well under the model's upper edge
    verdicts, calls = window(high=2.9)
    figures = lock.moving_search(verdicts, (1.30, 1.45), (3.30, 3.60), points=3, rounds=2,
                                 moves=4)
    assert 2.9 - 0.02 < figures["f_high_ghz"] <= 2.9
    assert LOW <= figures["f_low_ghz"] < LOW + 0.01
    trials = simulated(calls)
    assert len(trials) == len(set(trials))


def test_moving_search_moves_a_bracket_outward():
    verdicts, _ = window(low=1.10)
    figures = lock.moving_search(verdicts, (1.30, 1.45), (3.30, 3.60), points=3, rounds=2,
                                 moves=4)
    assert 1.10 <= figures["f_low_ghz"] < 1.12
    assert HIGH - 0.02 < figures["f_high_ghz"] <= HIGH


def test_moving_search_gives_up_after_its_moves():
    verdicts, _ = window(high=1.60)
    with pytest.raises(MeasureError, match="not bracketed"):
        lock.moving_search(verdicts, (1.30, 1.45), (3.30, 3.60), points=3, rounds=2, moves=1)


# ----------------------------------------------------------------------------
# Edge error
# ----------------------------------------------------------------------------
def test_edge_error_takes_the_worse_edge_in_both_orders():
    assert lock.edge_error_pct((1.40, 3.46 * 1.04), (1.37, 3.46)) == pytest.approx(4.0)
    assert lock.edge_error_pct((1.37 * 0.96, 3.50), (1.37, 3.46)) == pytest.approx(4.0)


def test_edge_error_is_relative_to_the_transistors():
    assert lock.edge_error_pct((2.0, 4.0), (1.0, 4.0)) == pytest.approx(100.0)
    assert lock.edge_error_pct((1.0, 4.0), (2.0, 4.0)) == pytest.approx(50.0)


def test_edge_error_fails_on_missing_edges():
    with pytest.raises(MeasureError):
        lock.edge_error_pct((1.4,), (1.37, 3.46))
    with pytest.raises(MeasureError):
        lock.edge_error_pct((float("nan"), 3.4), (1.37, 3.46))

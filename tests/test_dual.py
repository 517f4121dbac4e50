# ============================================================================
# test_dual.py        Divide-by-4/5 judge and stage timing tests
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from todiv import MeasureError, WaveformError, dual, wave

CASES = Path(__file__).parent / "cases"

# ----------------------------------------------------------------------------
# Synthetic waves
# ----------------------------------------------------------------------------
STEP      = 2e-12
F_IN      = 2.45e9
T_IN      = 1 / F_IN
T_OUT     = 4 * T_IN
FIRST     = 1e-9
EDGE      = 15e-12
SWING     = 0.6
MC_HIGH   = 1.8
MC_DELAY  = 300e-12
THRESHOLD = 0.9
SEED      = 6
LEAD      = [3, 3]
T_FROM    = FIRST + 4.5 * T_IN


def commands_of(seed=SEED, frames=4):
    return [5 if bit else 4 for bit in dual.swallow_pattern(seed, frames)]


def step(t, at):
    return 0.5 * (1 + np.tanh((t - at) / EDGE))


def rise_times(lengths):
    # two short periods before T_FROM must be left out of every judgement
    periods = LEAD + list(lengths)
    return FIRST + T_IN * np.concatenate(([0.0], np.cumsum(periods)))


def outd(t, rises):
    falls = np.append(0.5 * (rises[:-1] + rises[1:]), rises[-1] + 2 * T_IN)
    high = sum(step(t, rise) - step(t, fall) for rise, fall in zip(rises, falls))
    return SWING * (high - 0.5)


def control(t, rises, commands):
    # mc for the next period is set after each rising edge of outd
    levels = [1.0 if command == 5 else 0.0 for command in [4] * len(LEAD) + commands]
    mc = np.full(t.shape, levels[0])
    for rise, now, following in zip(rises, levels, levels[1:]):
        mc += (following - now) * step(t, rise + MC_DELAY)
    return MC_HIGH * mc


def record(lengths, commands):
    rises = rise_times(lengths)
    t = np.arange(0.0, rises[-1] + 1e-9, STEP)
    vin = 0.4 * np.sin(2 * np.pi * F_IN * t)
    return t, vin, outd(t, rises), control(t, rises, list(commands))


def judge(t, vin, vd, mc, t_from=T_FROM, **options):
    return dual.judge_modulus(t, vin, vd, mc, t_from, THRESHOLD, **options)


# ----------------------------------------------------------------------------
# Correct division
# ----------------------------------------------------------------------------
def test_seeded_pattern_divides():
    commands = commands_of()

    result = judge(*record(commands, commands))

    assert result.wrong == 0
    assert result.divides
    assert result.commands == tuple(commands)
    np.testing.assert_allclose(result.lengths, commands, rtol=0, atol=1e-3)
    assert 4 < result.ratio < 5
    assert result.ratio == pytest.approx(np.mean(commands), abs=1e-3)
    assert result.swing_v == pytest.approx(SWING, abs=0.01)
    assert result.row_swing_v == result.swing_v


@pytest.mark.parametrize("stretch, wrong", [(0.003, 0), (0.01, 1)])
def test_period_tolerance(stretch, wrong):
    commands = commands_of()
    lengths = list(commands)
    lengths[5] *= 1 + stretch

    result = judge(*record(lengths, commands))

    assert result.lengths[5] == pytest.approx(lengths[5], abs=1e-3)
    assert result.wrong == wrong


# ----------------------------------------------------------------------------
# Wrong periods
# ----------------------------------------------------------------------------
def test_six_where_five_commanded():
    commands = commands_of()
    lengths = list(commands)
    wrong = commands.index(5)
    lengths[wrong] = 6

    result = judge(*record(lengths, commands))

    assert result.wrong == 1
    assert not result.divides
    assert result.good().index(False) == wrong
    assert result.swing_v == pytest.approx(SWING, abs=0.01)
    assert result.row_swing_v == 0.0


@pytest.mark.parametrize("commanded, made", [(4, 5), (5, 4)])
def test_swapped_modulus(commanded, made):
    commands = commands_of()
    lengths = list(commands)
    wrong = commands.index(commanded)
    lengths[wrong] = made

    result = judge(*record(lengths, commands))

    assert result.wrong == 1
    assert result.commands[wrong] == commanded
    assert result.lengths[wrong] == pytest.approx(made, abs=1e-3)


def test_glitch_splits_a_period():
    commands = commands_of()
    t, vin, vd, mc = record(commands, commands)
    start = rise_times(commands)[len(LEAD) + 6] + T_IN
    vd = vd - 0.4 * (step(t, start) - step(t, start + 80e-12))

    result = judge(t, vin, vd, mc)

    assert len(result.lengths) == len(commands) + 1
    assert result.wrong == 2
    assert result.row_swing_v == 0.0


@pytest.mark.parametrize("first", [0, 3])
def test_missing_edge(first):
    commands = commands_of()
    merged = commands[first] + commands[first + 1]
    lengths = commands[:first] + [merged] + commands[first + 2:]
    sent = commands[:first + 1] + commands[first + 2:]

    result = judge(*record(lengths, sent))

    assert merged in (9, 10)
    assert result.lengths[first] == pytest.approx(merged, abs=1e-3)
    assert result.wrong == 1


def test_small_swing_in_one_period():
    commands = commands_of()
    t, vin, vd, mc = record(commands, commands)
    rises = rise_times(commands)
    start, stop = rises[len(LEAD) + 8], rises[len(LEAD) + 9]
    vd = np.where((t >= start) & (t <= stop), vd * 0.25 / SWING, vd)

    result = judge(t, vin, vd, mc)

    assert result.wrong == 1
    assert result.good().index(False) == 8
    assert result.swing_v == pytest.approx(0.25, abs=0.01)
    assert result.row_swing_v == 0.0


# ----------------------------------------------------------------------------
# Records that cannot be judged
# ----------------------------------------------------------------------------
def test_too_few_periods():
    commands = commands_of()
    t_from = rise_times(commands)[-6] - T_IN

    with pytest.raises(MeasureError, match="6 rising crossings"):
        judge(*record(commands, commands), t_from=t_from)


@pytest.mark.parametrize("fault, words", [
    ("nan",       "vd contains NaN"),
    ("length",    "mc has shape"),
    ("backwards", "not strictly increasing"),
])
def test_malformed_inputs(fault, words):
    commands = commands_of()
    t, vin, vd, mc = record(commands, commands)
    if fault == "nan":
        vd[500] = np.nan
    elif fault == "length":
        mc = mc[:-1]
    else:
        t[[500, 501]] = t[[501, 500]]

    with pytest.raises(MeasureError, match=words):
        judge(t, vin, vd, mc)


def test_garbled_file():
    with pytest.raises(WaveformError) as caught:
        wave.load(CASES / "dual_garbled.txt")

    message = str(caught.value)
    for word in ["dual_garbled.txt", "line 3", "v(xh.mc)", "'abc'"]:
        assert word in message


# ----------------------------------------------------------------------------
# Counter pattern
# ----------------------------------------------------------------------------
def test_swallow_pattern_follows_seed():
    assert dual.swallow_pattern(SEED, 8) == dual.swallow_pattern(SEED, 8)
    assert dual.swallow_pattern(SEED, 8) != dual.swallow_pattern(SEED + 1, 8)


@pytest.mark.parametrize("size", [1, 4, 6])
def test_swallow_pattern_frames(size):
    pattern = dual.swallow_pattern(SEED, 60, size)

    frames = [pattern[start:start + size] for start in range(0, len(pattern), size)]
    swallows = [sum(frame) for frame in frames]
    assert len(frames) == 60
    for frame, swallow in zip(frames, swallows):
        assert frame == [1] * swallow + [0] * (size - swallow)
    assert set(swallows) == set(range(size + 1))


@pytest.mark.parametrize("frames, size", [(0, 4), (-1, 4), (4, 0)])
def test_swallow_pattern_rejects(frames, size):
    with pytest.raises(MeasureError, match="at least 1"):
        dual.swallow_pattern(SEED, frames, size)


def test_state_table_walks_pattern():
    pattern = dual.swallow_pattern(SEED, 3)

    rows = [line.split() for line in dual.state_table(pattern).splitlines()
            if not line.startswith("*")]
    moves = {}
    for state, output, level, arrow, following in rows:
        assert arrow == "->"
        moves[state, level] = (output, following)
    assert len(moves) == 2 * len(pattern)

    state = "0"
    walked = []
    for _ in pattern:
        output, following = moves[state, "0"]
        assert moves[state, "1"] == (output, following)
        walked.append(int(output.rstrip("s")))
        state = following
    assert walked == pattern
    assert state == "0"


# ----------------------------------------------------------------------------
# Stage timing
# ----------------------------------------------------------------------------
BIT_A = np.array([0, 1, 1, 0])
BIT_B = np.array([0, 0, 1, 1])
MOVE  = 60e-12
CLEAR = 150e-12


def phases(t):
    angle = 2 * np.pi * F_IN / 4 * (t - FIRST)
    return (0.3 * np.tanh(3 * np.sin(angle)),
            0.3 * np.tanh(3 * np.sin(angle - np.pi / 2)))


def stage(t, times, states, clear=CLEAR):
    # states[0] holds before times[0], states[k + 1] from times[k]
    index = np.searchsorted(times, t, side="right")
    state = np.asarray(states)[index]
    last = np.asarray(times)[np.maximum(index - 1, 0)]
    pending = (index > 0) & (t - last < clear)
    a, b = BIT_A[state] == 1, BIT_B[state] == 1

    # The register inputs differ from the state while u is high in states
    # 0 and 1 and while it is low in states 2 and 3.
    s = a ^ b
    u = pending ^ (state >= 2)
    return [np.where(bit, 0.5, -0.5) for bit in (a, b, s, u)]


def test_advances_timing():
    states = [0, 1, 2, 3, 0, 1]
    times = [FIRST + states[k + 1] * T_IN + (2 + 3 * k) * T_OUT + MOVE
             for k in range(len(states) - 1)]
    t = np.arange(0.0, times[-1] + 2e-9, STEP)
    vi, vq = phases(t)

    found = dual.advances(t, vi, vq, *stage(t, times, states), t_from=0.0)
    later = dual.advances(t, vi, vq, *stage(t, times, states), t_from=times[0] + 1e-9)

    assert len(found) == len(times)
    assert len(later) == len(times) - 1
    for advance, time in zip(found, times):
        assert advance.time_s == pytest.approx(time, abs=STEP)
        assert advance.move_s == pytest.approx(MOVE, abs=3e-12)
        assert advance.clear_s == pytest.approx(MOVE + CLEAR, abs=3e-12)


def test_advances_clear_stops_at_early_edge():
    times = [FIRST + T_IN + 2 * T_OUT + MOVE]
    t = np.arange(0.0, times[-1] + 2e-9, STEP)
    vi, vq = phases(t)

    found = dual.advances(t, vi, vq, *stage(t, times, [0, 1], clear=2 * T_IN), t_from=0.0)

    assert len(found) == 1
    assert found[0].clear_s == pytest.approx(T_IN, abs=3e-12)


def test_advances_reject_double_step():
    times = [FIRST + 2 * T_IN + 2 * T_OUT + MOVE]
    t = np.arange(0.0, times[-1] + 2e-9, STEP)
    vi, vq = phases(t)

    with pytest.raises(MeasureError, match="from 0 to 2"):
        dual.advances(t, vi, vq, *stage(t, times, [0, 2]), t_from=0.0)


# ----------------------------------------------------------------------------
# Reset release against the tail bias
# ----------------------------------------------------------------------------
def bias_and_reset(tail_ns, release_ns, vdd=1.8, stop_ns=40.0):
    t = np.arange(0.0, stop_ns * 1e-9, 10e-12)
    vbd = 0.8 * (1 - np.exp(-np.maximum(t - 1e-9, 0) / (tail_ns * 1e-9 / np.log(10))))
    rst = vdd * (step(t, 1.2e-9) - step(t, release_ns * 1e-9))
    return t, vbd, rst


def test_reset_after_tails_known_delay():
    # 90% of the bias is reached tail_ns after it starts at 1 ns
    t, vbd, rst = bias_and_reset(tail_ns=8.0, release_ns=15.0)
    delay = dual.reset_after_tails(t, vbd, rst, 0.2e-9, 1.8)
    assert delay == pytest.approx(15.0e-9 - 9.0e-9, abs=0.05e-9)


@pytest.mark.parametrize("tail_ns, release_ns", [(8.0, 5.0), (3.0, 20.0)])
def test_reset_after_tails_sign_follows_order(tail_ns, release_ns):
    t, vbd, rst = bias_and_reset(tail_ns, release_ns)
    delay = dual.reset_after_tails(t, vbd, rst, 0.2e-9, 1.8)
    assert np.sign(delay) == np.sign(release_ns - (1.0 + tail_ns))


def test_reset_that_never_falls_fails():
    t, vbd, _ = bias_and_reset(tail_ns=8.0, release_ns=15.0)
    with pytest.raises(MeasureError, match="never fell"):
        dual.reset_after_tails(t, vbd, np.full(t.shape, 1.8), 0.2e-9, 1.8)


def test_bias_that_never_rises_fails():
    t, _, rst = bias_and_reset(tail_ns=8.0, release_ns=15.0)
    with pytest.raises(MeasureError, match="never came up"):
        dual.reset_after_tails(t, np.zeros(t.shape), rst, 0.2e-9, 1.8)

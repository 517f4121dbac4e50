# ============================================================================
# dual.py          Divide-by-4/5 judge, counter pattern and stage timing
# ============================================================================
import random
from dataclasses import dataclass

import numpy as np

from . import measure
from .errors import MeasureError

# Phase order of the stage: P0 = I, P1 = Q, P2 = -I, P3 = -Q. The state
# (a, b) = 00, 10, 11, 01 selects P0 to P3.
STATES = {(False, False): 0, (True, False): 1, (True, True): 2, (False, True): 3}


# ----------------------------------------------------------------------------
# Periods against their commands
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Modulus:
    """Judged outd periods, in input periods, with their commands and swings."""

    lengths:   tuple
    commands:  tuple
    swings:    tuple
    f_in_hz:   float
    swing_min: float = 0.3
    tolerance: float = 0.005

    def good(self):
        return tuple(abs(length / command - 1.0) <= self.tolerance and swing >= self.swing_min
                     for length, command, swing in zip(self.lengths, self.commands, self.swings))

    @property
    def wrong(self):
        return self.good().count(False)

    @property
    def divides(self):
        return self.wrong == 0

    @property
    def ratio(self):
        """Input over output frequency across the judged periods."""
        return float(np.mean(self.lengths))

    @property
    def swing_v(self):
        return float(min(self.swings))

    @property
    def row_swing_v(self):
        """Swing as dual_corners reads it, 0 where any period is wrong."""
        return self.swing_v if self.divides else 0.0


def commands_at(t, mc, times, threshold):
    """Modulus that mc commands at each time: 5 where mc is high, else 4."""
    t, mc = measure._prepare(t, mc=mc)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("an mc sample time lies outside the record")
    levels = np.interp(times, t, mc)
    return tuple(5 if level > threshold else 4 for level in levels)


def judge_modulus(t, vin, vd, mc, t_from, threshold, periods_min=8,
                  swing_min=0.3, hyst=0.02):
    """Judge every outd period that starts at or after t_from.

    Each period runs between rising crossings of vd and must last the
    modulus that mc commands at its first edge, 4 or 5 input periods within
    0.5%, and swing at least swing_min peak to peak. MeasureError is raised
    when fewer than periods_min periods can be judged.
    """
    t, vin, vd, mc = measure._prepare(t, vin=vin, vd=vd, mc=mc)
    rises = measure.crossings(t, vd, t_from=t_from, hyst=hyst)
    if rises.size < periods_min + 1:
        raise MeasureError(
            f"outd: {rises.size} rising crossings after {t_from * 1e9:.3f} ns, "
            f"{periods_min + 1} are needed")
    f_in = measure.frequency(t, vin, t_from=rises[0], t_to=rises[-1], hyst=hyst)

    lengths = np.diff(rises) * f_in
    commands = commands_at(t, mc, rises[:-1], threshold)
    low = np.searchsorted(t, rises[:-1], side="left")
    high = np.searchsorted(t, rises[1:], side="right")
    swings = tuple(float(np.ptp(vd[a:b])) for a, b in zip(low, high))
    return Modulus(lengths=tuple(float(length) for length in lengths), commands=commands,
                   swings=swings, f_in_hz=f_in, swing_min=swing_min)


# ----------------------------------------------------------------------------
# Pulse-swallow pattern of the bench's counter
# ----------------------------------------------------------------------------
def swallow_pattern(seed, frames, size=4):
    """mc for each output period: frames of `size` periods, the first S of
    each high, with S drawn from 0 to size by a seeded generator."""
    if frames < 1 or size < 1:
        raise MeasureError(f"frames and size must be at least 1, got {frames} and {size}")
    draw = random.Random(seed)
    pattern = []
    for _ in range(frames):
        swallow = draw.randint(0, size)
        pattern += [1] * swallow + [0] * (size - swallow)
    return pattern


def state_table(pattern):
    """d_state file of a counter that steps through the pattern and repeats."""
    lines = ["* counter states: mc for each output period"]
    for state, bit in enumerate(pattern):
        following = (state + 1) % len(pattern)
        for level in (0, 1):
            lines.append(f"{state} {bit}s {level} -> {following}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Move and request clear of the stage
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Advance:
    """One move of the state, in seconds from the crossing of the next phase."""

    time_s:  float
    move_s:  float
    clear_s: float


def advances(t, vi, vq, a, b, s, u, t_from):
    """Every advance of the state after t_from, timed from the rising
    crossing of the phase that it selects.

    The move ends where the changing state bit crosses zero. The clear ends
    at the last instant before the early edge, one input period after that
    crossing, at which the register inputs (s ? a : u, s ? u : b) still
    differ from the state.
    """
    t, vi, vq, a, b, s, u = measure._prepare(t, vi=vi, vq=vq, a=a, b=b, s=s, u=u)
    phases = (vi, vq, -vi, -vq)
    bit_a, bit_b, bit_s, bit_u = a > 0, b > 0, s > 0, u > 0
    state = np.array([STATES[(x, y)] for x, y in zip(bit_a, bit_b)])
    hold_a = np.where(bit_s, bit_a, bit_u)
    hold_b = np.where(bit_s, bit_u, bit_b)
    pending = (hold_a != bit_a) | (hold_b != bit_b)

    found = []
    for index in np.flatnonzero(np.diff(state) != 0) + 1:
        if t[index] < t_from:
            continue
        old, new = state[index - 1], state[index]
        if new != (old + 1) % 4:
            raise MeasureError(
                f"the state stepped from {old} to {new} at {t[index] * 1e9:.3f} ns")
        crossings = measure.crossings(t, phases[new], t_to=t[index])
        if crossings.size < 2:
            raise MeasureError(f"no crossing of phase {new} before {t[index] * 1e9:.3f} ns")
        start = crossings[-1]
        period = float(np.mean(np.diff(crossings[-2:])) / 4)
        window = np.flatnonzero((t >= t[index]) & (t <= start + period))
        late = window[pending[window]]
        clear = t[late[-1]] if late.size else t[index]
        found.append(Advance(time_s=float(t[index]), move_s=float(t[index] - start),
                             clear_s=float(clear - start)))
    return found


# ----------------------------------------------------------------------------
# Reset release against the stage's bias
# ----------------------------------------------------------------------------
def reset_after_tails(t, vbd, rst, t_on, vdd, share=0.9, settled_ns=5.0):
    """Time from the tail bias reaching `share` of its final value after t_on
    to the reset line falling through vdd/2. The final value is the mean of
    the last settled_ns of the record."""
    t, vbd, rst = measure._prepare(t, vbd=vbd, rst=rst)
    final = float(np.mean(vbd[t >= t[-1] - settled_ns * 1e-9]))
    if final <= 0:
        raise MeasureError(f"the tail bias ends at {final:.3f} V, so the tails never came up")
    up = np.flatnonzero((t >= t_on) & (vbd >= share * final))
    if up.size == 0:
        raise MeasureError("the tail bias never reached its final value")
    released = measure.crossings(t, rst, level=vdd / 2, rising=False, t_from=t_on)
    if released.size == 0:
        raise MeasureError(f"the reset line never fell after {t_on * 1e9:.3f} ns")
    return float(released[0] - t[up[0]])

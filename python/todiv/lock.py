# ============================================================================
# lock.py          Locking trial timing and edge search
# ============================================================================
import math

from . import measure
from .bench import Run, note, simulate_all
from .errors import MeasureError

CODE    = 4
T_PD    = 0.2e-9
T_INPUT = 12e-9
ACQUIRE = 25e-9
PERIODS = 60


# ----------------------------------------------------------------------------
# One trial: bias settled, then the input, then 60 output periods judged
# ----------------------------------------------------------------------------
def trial_tstop(ghz):
    return T_INPUT + ACQUIRE + (PERIODS + 2) * 4 / (ghz * 1e9)


def trial_run(ghz, code=CODE):
    return Run(name=f"lock_{ghz:.4f}", tstop=trial_tstop(ghz), fin=ghz * 1e9,
               tin=T_INPUT, tpd=T_PD, codes=[(0.0, code)])


def locked(ghz, record, label=""):
    try:
        division = measure.judge(record.t, record.vin, record.vi, record.vq,
                                 T_INPUT, periods=PERIODS)
    except MeasureError as error:
        note(f"{label}{ghz:.4f} GHz: not measurable ({error})")
        return False
    note(f"{label}{ghz:.4f} GHz: divides {division.divides}, ratio {division.ratio:.4f}, "
         f"drift {division.drift_deg:.2f} deg, swing {division.swing_v * 1e3:.0f} mV")
    return division.divides


def transistor_verdicts(folder, vdd, workers, label=""):
    """A verdicts function for search that runs whole-IP trials at once."""
    def verdicts(ghzs):
        records = simulate_all(folder, [trial_run(ghz) for ghz in ghzs], vdd, workers=workers)
        return [locked(ghz, record, label) for ghz, record in zip(ghzs, records)]
    return verdicts


# ----------------------------------------------------------------------------
# Edge search
# ----------------------------------------------------------------------------
def search(verdicts, lower, upper, points, rounds, label=""):
    """Bracket both locking edges by rounds of trials inside the brackets.

    verdicts(list of GHz) returns one bool a frequency, True where it
    divides. lower and upper are (failing, dividing) and (dividing, failing)
    guesses. Their inner ends are tried in the first round and must divide.
    Their outer ends are never simulated, so an edge only counts once a
    trial failed beyond it. Returns the lower and upper brackets.
    """
    lower, upper = list(lower), list(upper)
    if not lower[0] < lower[1] <= upper[0] < upper[1]:
        raise MeasureError(f"{label}brackets {lower} and {upper} are not in order")
    for round_index in range(rounds):
        trials = []
        for bracket in (lower, upper):
            span = bracket[1] - bracket[0]
            trials += [bracket[0] + span * (k + 1) / (points + 1) for k in range(points)]
        inner = sorted({lower[1], upper[0]})
        if round_index == 0:
            trials += inner
        verdict = dict(zip(trials, verdicts(trials)))
        failed = [ghz for ghz in inner if round_index == 0 and not verdict[ghz]]
        if failed:
            raise MeasureError(f"{label}no division at {', '.join(f'{g:.4f}' for g in failed)} "
                               "GHz inside the brackets, so the edges are not bracketed")

        below = trials[:points]
        inside = [ghz for ghz in below if verdict[ghz]] + [lower[1]]
        outside = [ghz for ghz in below if not verdict[ghz] and ghz < min(inside)]
        lower = [max([lower[0]] + outside), min(inside)]
        above = trials[points:2 * points]
        inside = [ghz for ghz in above if verdict[ghz]] + [upper[0]]
        outside = [ghz for ghz in above if not verdict[ghz] and ghz > max(inside)]
        upper = [max(inside), min([upper[1]] + outside)]
        note(f"{label}round {round_index + 1}: lower edge in {lower[0]:.4f} to "
             f"{lower[1]:.4f} GHz, upper edge in {upper[0]:.4f} to {upper[1]:.4f} GHz")
    return lower, upper


def range_figures(lower, upper, guess_lower, guess_upper, failed=None):
    """Edges, range and resolution of a finished search, in GHz and %.

    failed, where given, holds every frequency that was simulated and did
    not divide, and an edge counts only where its outer bound is one of them.
    """
    if failed is not None:
        unbeaten = lower[0] not in failed or upper[1] not in failed
    else:
        unbeaten = lower[0] == guess_lower[0] or upper[1] == guess_upper[1]
    if unbeaten:
        raise MeasureError(f"no trial failed beyond an edge inside {guess_lower[0]} to "
                           f"{guess_upper[1]} GHz, so the locking range is not bracketed")
    f_low, f_high = lower[1], upper[0]
    centre = (f_low + f_high) / 2
    return {
        "f_low_ghz":      f_low,
        "f_high_ghz":     f_high,
        "range_pct":      (f_high - f_low) / centre * 100,
        "resolution_pct": max(lower[1] - lower[0], upper[1] - upper[0]) / centre * 100,
    }


def moving_search(trials, lower, upper, points, rounds, moves, label=""):
    """Search both edges, moving a bracket that does not hold its edge.

    A bracket whose inner end does not divide moves inward, and one whose
    outer end no failing trial has beaten moves outward, each by its own
    width, at most moves times. Every frequency is simulated once. Returns
    the figures of range_figures.
    """
    known = {}

    def verdicts(ghzs):
        new = [ghz for ghz in ghzs if ghz not in known]
        if new:
            known.update(zip(new, trials(new)))
        return [known[ghz] for ghz in ghzs]

    lower, upper = tuple(lower), tuple(upper)
    for move in range(moves + 1):
        try:
            found_lower, found_upper = search(verdicts, lower, upper, points=points,
                                              rounds=rounds, label=label)
        except MeasureError:
            lower_inside = known.get(lower[1]) is False
            upper_inside = known.get(upper[0]) is False
            if move == moves or not (lower_inside or upper_inside):
                raise
            if lower_inside:
                lower = (lower[1], lower[1] * lower[1] / lower[0])
            if upper_inside:
                upper = (upper[0] * upper[0] / upper[1], upper[0])
            note(f"{label}no division at an inner end, brackets moved to {lower[0]:.4f} to "
                 f"{lower[1]:.4f} and {upper[0]:.4f} to {upper[1]:.4f} GHz")
            continue

        failed = {ghz for ghz, divides in known.items() if not divides}
        lower_outside = found_lower[0] not in failed
        upper_outside = found_upper[1] not in failed
        if move == moves or not (lower_outside or upper_outside):
            return range_figures(found_lower, found_upper, lower, upper, failed=failed)
        lower = (lower[0] * lower[0] / lower[1], found_lower[1]) if lower_outside \
            else tuple(found_lower)
        upper = (found_upper[0], upper[1] * upper[1] / upper[0]) if upper_outside \
            else tuple(found_upper)
        note(f"{label}no failure beyond an edge, brackets moved to {lower[0]:.4f} to "
             f"{lower[1]:.4f} and {upper[0]:.4f} to {upper[1]:.4f} GHz")


def edge_error_pct(model, transistors):
    """Worse of the two edges' errors of model against transistors, in %."""
    errors = [abs(m / t - 1) * 100 for m, t in zip(model, transistors)]
    if len(errors) != 2 or any(math.isnan(e) for e in errors):
        raise MeasureError(f"edges {model} and {transistors} cannot be compared")
    return max(errors)

#!/usr/bin/env python3
# ============================================================================
# modulus.py          Divide-by-4/5 mode at one corner under a counter
# ============================================================================
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from todiv import MeasureError, dual, measure, wave  # noqa: E402
from todiv.band import ranked_codes  # noqa: E402
from todiv.bench import (SAVED, Run, corner_vdd, environment, figure, guarded,  # noqa: E402
                         note, run_ngspice, write_deck)
from todiv.quiet import quiet_sweep  # noqa: E402

T_PD     = 0.2e-9
JUDGE_NS = 30.0
FRAMES   = 16
SEED     = 10

# A whole sign-off runs this bench at five corners beside the band runs, so
# its three runs go one after another.
WORKERS  = 1

STAGE = ["ap", "an", "bp", "bn", "sp", "sn", "up", "un"]
SAVED_DUAL = (SAVED + ["v(outdp)", "v(outdn)", "v(xh.mc)", "v(xh.xdut.xdual.vbd)", "v(xh.xdut.xdual.rst)"]
              + [f"v(xh.xdut.xdual.{node})" for node in STAGE])

# (name, input in GHz, den rise in ns or 0 for den high from the start, run in ns)
RUNS = (("low", 2.30, 0.0, 52.2), ("high", 2.60, 0.0, 52.2), ("den", 2.45, 20.0, 72.2))


# ----------------------------------------------------------------------------
# One run under the counter
# ----------------------------------------------------------------------------
def trim_final_repeat(path):
    """Drop a last row that repeats the time of the row before it.

    With the counter's event-driven parts in the deck, ngspice evaluates the
    stop time twice and writes both rows, which differ by about 1e-10 V.
    """
    lines = path.read_text().splitlines()
    if len(lines) >= 3 and lines[-1].split()[:1] == lines[-2].split()[:1]:
        path.write_text("\n".join(lines[:-1]) + "\n")


def judged(folder, code, vdd, spec, counter):
    name, ghz, den_ns, run_ns = spec
    run = Run(name=f"code{code}_{name}", tstop=run_ns * 1e-9, fin=ghz * 1e9, tpd=T_PD,
              codes=[(0.0, code)], saved=SAVED_DUAL, den_at=den_ns * 1e-9, counter=counter)
    deck, path = write_deck(folder, run, vdd)
    run_ngspice(deck, path)
    trim_final_repeat(path)
    data = wave.load(path, SAVED_DUAL)

    def pair(node):
        return data[f"v({node}p)"] - data[f"v({node}n)"]

    def stage(node):
        return data[f"v(xh.xdut.xdual.{node}p)"] - data[f"v(xh.xdut.xdual.{node}n)"]

    t = data["time"]
    t_on = max(T_PD, den_ns * 1e-9)
    t_from = t_on + JUDGE_NS * 1e-9
    vin = data["v(vinp)"] - data["v(vinn)"]
    # A stage whose reset never releases, or whose output cannot be judged,
    # fails the run rather than the bench.
    try:
        reset = dual.reset_after_tails(t, data["v(xh.xdut.xdual.vbd)"], data["v(xh.xdut.xdual.rst)"],
                                       t_on, vdd)
        result = dual.judge_modulus(t, vin, pair("outd"), data["v(xh.mc)"], t_from, vdd / 2)
    except MeasureError as error:
        note(f"code {code} at {ghz:.2f} GHz ({name}): does not divide ({error})")
        return None, [], None
    moves = dual.advances(t, pair("outi"), pair("outq"), stage("a"), stage("b"),
                          stage("s"), stage("u"), t_from) if result.divides else []
    shown = " ".join(f"{length:.3f}/{command}" for length, command in zip(result.lengths, result.commands))
    note(f"code {code} at {ghz:.2f} GHz ({name}): {len(result.lengths)} periods, "
         f"{result.wrong} wrong, swing {result.swing_v * 1e3:.0f} mV, reset released "
         f"{reset * 1e9:.2f} ns after the tails are up, periods {shown}")
    return result, [(move, 1 / result.f_in_hz) for move in moves], reset


# ----------------------------------------------------------------------------
# Code choice as in the band bench, then the three runs
# ----------------------------------------------------------------------------
def write_counter(folder):
    counter = folder / "counter.txt"
    counter.write_text(dual.state_table(dual.swallow_pattern(SEED, FRAMES)))
    return counter


def search():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = corner_vdd()
    counter = write_counter(folder)
    free = quiet_sweep(folder, vdd)
    best = None
    for code in ranked_codes(free)[:2]:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            outcome = list(pool.map(lambda spec: judged(folder, code, vdd, spec, str(counter)), RUNS))
        swings = [result.row_swing_v if result else 0.0 for result, _, _ in outcome]
        if best is None or min(swings) > min(best[1]):
            best = (code, swings, outcome)
        if min(swings) > 0:
            break
        note(f"code {code} failed at least one run, trying its neighbour")

    code, swings, outcome = best
    figure("swing_mv", measure.worst(swings, "min") * 1e3)
    figure("code", code)
    figure("free_mhz", free[code] / 1e6)
    resets = [reset for _, _, reset in outcome if reset is not None]
    if resets:
        figure("reset_after_tails_ns", min(resets) * 1e9)
    timing = [item for _, items, _ in outcome for item in items]
    if timing:
        figure("move_t", max(move.move_s / period for move, period in timing))
        figure("clear_t", max(move.clear_s / period for move, period in timing))
    else:
        note("no advance was judged, so no move or clear is printed")


if __name__ == "__main__":
    sys.exit(guarded("modulus", search))

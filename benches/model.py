#!/usr/bin/env python3
# ============================================================================
# model.py          Ring model from block benches, against the transistors
# ============================================================================
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from todiv import MeasureError, blocks, lock, model  # noqa: E402
from todiv.bench import corner_vdd, environment, figure, guarded, note  # noqa: E402
from todiv.quiet import quiet_sweep  # noqa: E402

GRID_GHZ   = tuple(float(f) for f in np.geomspace(0.6, 7.0, 28))
MODEL_ROUNDS = 3
# The transistor search starts from brackets this far either side of the
# model's edges, which holds every case that model_agreement can pass.
# Where the transistors' edge lies outside a bracket, the bracket moves
# outward or inward by its own width, a bounded number of times, so that a
# corner far from the model still gets a transistor figure.
BRACKET    = 0.08
POINTS     = 3
ROUNDS     = 2
MOVES      = 4


# ----------------------------------------------------------------------------
# Block benches at the corner
# ----------------------------------------------------------------------------
def block_figures(folder, vdd):
    jobs = {
        "latch":  lambda: blocks.latch_figures(folder / "latch", vdd),
        "settle": lambda: blocks.settle_figures(folder / "settle", vdd),
        "clock":  lambda: blocks.clock_gain(folder / "clock", vdd,
                                            [ghz * 1e9 for ghz in GRID_GHZ]),
        "quiet":  lambda: quiet_sweep(folder / "quiet", vdd),
    }
    for name in jobs:
        (folder / name).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def latch_of(figures, code):
    latch = figures["latch"]
    read = latch[f"gain_read_code{code}"]
    half = latch[f"gain_half_code{code}"]
    swing = latch[f"swing_read_code{code}"]

    # the sense pair is off while its latch holds, so the node carries its loads alone
    hold = latch[f"conductance_hold_code{code}_us"]
    return model.Latch(
        tau_s=1e-10,
        gain=read,
        swing_v=swing,
        exponent=math.log2(read / half),
        swing_exponent=math.log2(swing / latch[f"swing_half_code{code}"]),
        steer_v=latch["steer_v"],
        tail_a=latch["tail_ua"] * 1e-6,
        bias_tau_s=figures["settle"]["tau_vbn_ns"] * 1e-9,
        conductance_ratio=latch[f"load_read_code{code}_us"] / hold,
    )


# ----------------------------------------------------------------------------
# Model sweep of every code
# ----------------------------------------------------------------------------
def model_window(folder, figures, clock, code):
    if code not in figures["quiet"]:
        raise MeasureError(f"code {code} did not free-run, so its time constant is unknown")
    latch = model.fit_tau(folder, latch_of(figures, code), figures["quiet"][code],
                          name=f"fit{code}")
    note(f"model code {code}: tau {latch.tau_s * 1e12:.1f} ps with no tail, "
         f"load conductance reading {latch.conductance_ratio:.3f} of its value with no tail, "
         f"gain {latch.gain:.2f}, "
         f"exponent {latch.exponent:.2f}, swing {latch.swing_v * 1e3:.0f} mV, "
         f"swing exponent {latch.swing_exponent:.2f}, "
         f"free-running {figures['quiet'][code] / 1e6:.1f} MHz")
    return model.window(folder, latch, clock, f"code{code}", GRID_GHZ,
                        rounds=MODEL_ROUNDS, points=POINTS)


# ----------------------------------------------------------------------------
# Transistor edges on code 4
# ----------------------------------------------------------------------------
def transistor_edges(folder, vdd, model_low, model_high):
    lower_guess = (model_low * (1 - BRACKET), model_low * (1 + BRACKET))
    upper_guess = (model_high * (1 - BRACKET), model_high * (1 + BRACKET))
    trials = lock.transistor_verdicts(folder, vdd, 2 * POINTS + 2, "transistors: ")
    return lock.moving_search(trials, lower_guess, upper_guess, points=POINTS, rounds=ROUNDS,
                              moves=MOVES, label="transistors: ")


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = corner_vdd()
    figures = block_figures(folder, vdd)
    for name, value in sorted(figures["latch"].items()):
        note(f"latch {name} = {value:.4g}")
    for name, value in sorted(figures["settle"].items()):
        note(f"bias {name} = {value:.4g}")
    for hz, gain in sorted(figures["clock"].items()):
        note(f"clock path at {hz / 1e9:.2f} GHz: {gain:.3f}")

    # Code 4 goes first, and the transistor search runs beside the sweep
    # of the other codes.
    clock = model.ClockPath(figures["clock"])
    windows = {lock.CODE: model_window(folder, figures, clock, lock.CODE)}
    if windows[lock.CODE] is None:
        raise MeasureError(f"the model does not lock on code {lock.CODE}")
    model_low, model_high = windows[lock.CODE]
    with ThreadPoolExecutor(max_workers=1) as pool:
        search = pool.submit(transistor_edges, folder, vdd, model_low, model_high)
        # Another code's failure is tabulated, because only code 4 feeds a row.
        for code in range(8):
            if code != lock.CODE:
                try:
                    windows[code] = model_window(folder, figures, clock, code)
                except MeasureError as error:
                    note(f"model code {code}: no window ({error})")
                    windows[code] = None
        for code in range(8):
            edges = windows[code]
            if edges is None:
                note(f"model code {code}: locks nowhere from {GRID_GHZ[0]:.2f} to "
                     f"{GRID_GHZ[-1]:.2f} GHz")
            else:
                centre = (edges[0] + edges[1]) / 2
                note(f"model code {code}: locks from {edges[0]:.3f} to {edges[1]:.3f} GHz, "
                     f"{(edges[1] - edges[0]) / centre * 100:.1f}% of its centre")

        # The summary is written before the transistor edges are known and
        # again after, so that make model-corners can tabulate a corner
        # whose search fails.
        summary = {
            "corner":      environment("SIGNOFF_CORNER"),
            "free_mhz":    {code: hz / 1e6 for code, hz in figures["quiet"].items()},
            "model_ghz":   {code: windows[code] for code in range(8)},
            "transistors": None,
            "blocks":      {name: figures[name] for name in ("latch", "settle")},
            "clock_gain":  {f"{hz / 1e9:.4f}": gain for hz, gain in sorted(figures["clock"].items())},
        }
        record = folder / "model_windows.json"
        record.write_text(json.dumps(summary, indent=1) + "\n")
        found = search.result()
    error = lock.edge_error_pct((model_low, model_high), (found["f_low_ghz"], found["f_high_ghz"]))
    summary["transistors"] = [found["f_low_ghz"], found["f_high_ghz"]]
    summary["resolution_pct"] = found["resolution_pct"]
    summary["edge_error_pct"] = error
    record.write_text(json.dumps(summary, indent=1) + "\n")
    figure("model_low_ghz", model_low)
    figure("model_high_ghz", model_high)
    figure("f_low_ghz", found["f_low_ghz"])
    figure("f_high_ghz", found["f_high_ghz"])
    figure("resolution_pct", found["resolution_pct"])
    figure("edge_error_pct", error)


def main():
    return guarded("model", run)


if __name__ == "__main__":
    sys.exit(main())

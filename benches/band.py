#!/usr/bin/env python3
# ============================================================================
# band.py          Band-code search and division at one corner
# ============================================================================
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from todiv import MeasureError, measure  # noqa: E402
from todiv.bench import Run, corner_vdd, environment, figure, guarded, note, simulate_all  # noqa: E402
from todiv.quiet import quiet_sweep  # noqa: E402

# The quiet ring shares each tail between two latches, while under the clock
# the reading latch takes all of it and runs slower. A code that free-runs
# near 925 MHz therefore locks around 2.45 GHz, not 3.6 GHz (design notes).
TARGET_MHZ = 925.0

T_PD       = 0.2e-9
INPUTS_GHZ = (2.30, 2.45, 2.60)
RUN_NS     = 52.2

# A whole sign-off keeps eight bench runs going at once, and this bench runs
# at ten corner and amplitude points of them, so its three inputs run one
# after another rather than adding processes on top of the eight.
WORKERS = 1


# ----------------------------------------------------------------------------
# Code ranking from the quiet sweep
# ----------------------------------------------------------------------------
def ranked_codes(free):
    running = [code for code in free if free[code] > 0]
    if not running:
        raise MeasureError("the quiet ring did not run on any code")
    return sorted(running, key=lambda code: abs(math.log(free[code] / (TARGET_MHZ * 1e6))))


# ----------------------------------------------------------------------------
# Division at the three inputs
# ----------------------------------------------------------------------------
def divide(folder, vdd, code, vin_pp):
    runs = [Run(name=f"code{code}_{ghz:.2f}", tstop=RUN_NS * 1e-9, fin=ghz * 1e9,
                vin_pp=vin_pp, tpd=T_PD, codes=[(0.0, code)]) for ghz in INPUTS_GHZ]
    results = []
    for ghz, record in zip(INPUTS_GHZ, simulate_all(folder, runs, vdd, workers=WORKERS)):
        try:
            division = measure.judge(record.t, record.vin, record.vi, record.vq, T_PD)
            swing = division.swing_v if division.divides else 0.0
            wake = division.wake_s
            note(f"code {code} at {ghz:.2f} GHz: divides {division.divides}, "
                 f"wake {wake * 1e9:.2f} ns, swing {division.swing_v * 1e3:.0f} mV, "
                 f"ratio {division.ratio:.4f}, error {division.error_deg:.2f} deg")
        except MeasureError as error:
            swing, wake = 0.0, record.t[-1] - T_PD
            note(f"code {code} at {ghz:.2f} GHz: does not divide ({error})")
        results.append((swing, wake))
    return results


def score(results):
    dividing = sum(1 for swing, _ in results if swing > 0)
    return (dividing, -max(wake for _, wake in results))


def search(quiet):
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = corner_vdd()
    vin_pp = float(os.environ.get("SIGNOFF_VIN_PP", "0.4"))
    free = quiet_sweep(folder, vdd)
    if quiet:
        for code in range(8):
            if code not in free:
                raise MeasureError(f"code {code} did not free-run")
            figure(f"free_mhz_code{code}", free[code] / 1e6)
        return

    ranked = ranked_codes(free)
    best = None
    for code in ranked[:2]:
        results = divide(folder, vdd, code, vin_pp)
        if best is None or score(results) > score(best[1]):
            best = (code, results)
        if all(swing > 0 for swing, _ in results):
            break
        note(f"code {code} failed at least one input, trying its neighbour")

    code, results = best
    figure("swing_mv", measure.worst([swing for swing, _ in results], "min") * 1e3)
    figure("wake_ns", measure.worst([wake for _, wake in results], "max") * 1e9)
    figure("code", code)
    figure("free_mhz", free[code] / 1e6)


def main():
    parser = argparse.ArgumentParser(description="band-code search at one corner")
    parser.add_argument("--quiet", action="store_true", help="quiet sweep only")
    arguments = parser.parse_args()
    return guarded("band", search, arguments.quiet)


if __name__ == "__main__":
    sys.exit(main())

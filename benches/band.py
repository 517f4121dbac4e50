#!/usr/bin/env python3
# ============================================================================
# band.py          Band-code search and division at one corner
# ============================================================================
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from todiv import MeasureError, measure  # noqa: E402
from todiv.band import divide, ranked_codes  # noqa: E402
from todiv.bench import corner_vdd, environment, figure, guarded, note  # noqa: E402
from todiv.quiet import quiet_sweep  # noqa: E402

# A whole sign-off keeps eight bench runs going at once, and this bench runs
# at ten corner and amplitude points of them, so its three inputs run one
# after another rather than adding processes on top of the eight.
WORKERS = 1


# ----------------------------------------------------------------------------
# Code choice from the quiet sweep and the three inputs
# ----------------------------------------------------------------------------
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
        results = [(verdict.row_swing_v, verdict.wake_s)
                   for verdict in divide(folder, vdd, code, vin_pp, workers=WORKERS)]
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

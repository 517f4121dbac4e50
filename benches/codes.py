#!/usr/bin/env python3
# ============================================================================
# codes.py          Division on every band code at one corner
# ============================================================================
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from todiv.band import INPUTS_GHZ, TARGET_MHZ, division_runs, ranked_codes, verdict  # noqa: E402
from todiv.bench import corner_vdd, environment, figure, guarded, note, simulate  # noqa: E402
from todiv.quiet import quiet_sweep  # noqa: E402

AMPLITUDES_MV = (400, 200)
WORKERS       = 2


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = corner_vdd()
    cases = [(millivolts, code, ghz) for millivolts in AMPLITUDES_MV
             for code in range(8) for ghz in INPUTS_GHZ]
    runs = [item for millivolts in AMPLITUDES_MV for code in range(8)
            for item in division_runs(code, millivolts / 1e3, tag=f"_{millivolts}mv")]

    # The quiet sweep goes first, so that it runs beside the first division
    # runs rather than after the last.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        quiet = pool.submit(quiet_sweep, folder, vdd)
        records = list(pool.map(lambda item: simulate(folder, item, vdd), runs))
        free = quiet.result()

    # verdicts
    results = []
    for (millivolts, code, ghz), record in zip(cases, records):
        judged = verdict(record, code, ghz, label=f"{millivolts} mV, ")
        results.append({
            "code":      code,
            "vin_mv":    millivolts,
            "input_ghz": ghz,
            "divides":   judged.divides,
            "swing_mv":  None if judged.swing_v is None else round(judged.swing_v * 1e3, 2),
            "wake_ns":   round(judged.wake_s * 1e9, 3),
        })

    # whole band per code and amplitude
    serving = {}
    for millivolts in AMPLITUDES_MV:
        serving[millivolts] = [code for code in range(8)
                               if all(result["divides"] for result in results
                                      if result["code"] == code and result["vin_mv"] == millivolts)]
        note(f"{millivolts} mV: codes dividing 2.30, 2.45 and 2.60 GHz: "
             f"{', '.join(str(code) for code in serving[millivolts]) or 'none'}")

    ranked = ranked_codes(free)
    nearest = ranked[0]
    offset_pct = (free[nearest] / (TARGET_MHZ * 1e6) - 1) * 100
    note(f"code nearest {TARGET_MHZ:.0f} MHz: {nearest} at {free[nearest] / 1e6:.1f} MHz "
         f"({offset_pct:+.1f}%), then {ranked[1] if len(ranked) > 1 else 'none'}")

    record = {
        "corner":     environment("SIGNOFF_CORNER"),
        "vdd":        vdd,
        "target_mhz": TARGET_MHZ,
        "quiet_mhz":  {str(code): round(free[code] / 1e6, 2) if code in free else None
                       for code in range(8)},
        "ranked":     ranked,
        "runs":       results,
    }
    (folder / "codes.json").write_text(json.dumps(record, indent=1) + "\n")

    figure("codes_400mv", len(serving[400]))
    figure("codes_200mv", len(serving[200]))
    figure("nearest_code", nearest)
    figure("nearest_free_mhz", free[nearest] / 1e6)
    figure("nearest_offset_pct", offset_pct)


def main():
    return guarded("codes", run)


if __name__ == "__main__":
    sys.exit(main())

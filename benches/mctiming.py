#!/usr/bin/env python3
# ============================================================================
# mctiming.py          Window of the counter's delay after outd rises
# ============================================================================
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from todiv import MeasureError, dual, wave  # noqa: E402
from todiv.band import ranked_codes  # noqa: E402
from todiv.bench import Run, corner_vdd, environment, figure, guarded, note, run_ngspice, write_deck  # noqa: E402
from todiv.quiet import quiet_sweep  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from modulus import SAVED_DUAL, T_PD, trim_final_repeat, write_counter  # noqa: E402

GHZ      = 2.60
JUDGE_NS = 30.0
RUN_NS   = 52.2

# The counter's own delay after its comparator switches, in ns. The
# comparator's 50 mV threshold and 50 ps, and the driver's 50 ps edge into
# the pin's 1 kohm, come on top of it at the pin.
DELAYS_NS = (0.05, 0.2, 0.6, 1.0, 1.2, 1.3, 1.4)
WORKERS   = 4


def divides(folder, code, vdd, delay_ns, counter):
    run = Run(name=f"delay{delay_ns:.2f}", tstop=RUN_NS * 1e-9, fin=GHZ * 1e9, tpd=T_PD,
              codes=[(0.0, code)], saved=SAVED_DUAL, den_at=0.0, counter=counter,
              counter_delay=delay_ns * 1e-9)
    deck, path = write_deck(folder, run, vdd)
    run_ngspice(deck, path)
    trim_final_repeat(path)
    data = wave.load(path, SAVED_DUAL)
    vin = data["v(vinp)"] - data["v(vinn)"]
    vd = data["v(outdp)"] - data["v(outdn)"]
    try:
        result = dual.judge_modulus(data["time"], vin, vd, data["v(xh.mc)"],
                                    T_PD + JUDGE_NS * 1e-9, vdd / 2)
    except MeasureError as error:
        note(f"counter delay {delay_ns:.2f} ns: does not divide ({error})")
        return False
    note(f"counter delay {delay_ns:.2f} ns: {len(result.lengths)} periods, {result.wrong} wrong")
    return result.divides


def sweep():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = corner_vdd()
    counter = write_counter(folder)
    free = quiet_sweep(folder, vdd)
    code = ranked_codes(free)[0]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        verdicts = list(pool.map(lambda delay: divides(folder, code, vdd, delay, str(counter)), DELAYS_NS))
    good = [delay for delay, ok in zip(DELAYS_NS, verdicts) if ok]
    if not good:
        raise MeasureError("no counter delay divided")
    figure("code", code)
    figure("delay_min_ns", min(good))
    figure("delay_max_ns", max(good))
    figure("failed_delays", len(DELAYS_NS) - len(good))


if __name__ == "__main__":
    sys.exit(guarded("mctiming", sweep))

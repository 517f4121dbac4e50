#!/usr/bin/env python3
# ============================================================================
# post.py          Figures of the whole-IP and drawn-core decks
# ============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from todiv import MeasureError, dual, jitter, measure, wave  # noqa: E402
from todiv.bench import CORE_SAVED, SAVED, Record, corner_vdd, environment, figure, guarded, note, read_record  # noqa: E402

T_PD = 0.2e-9


# ----------------------------------------------------------------------------
# Division at 2.45 GHz
# ----------------------------------------------------------------------------
def divided(folder, columns=SAVED):
    record = read_record(folder / "wave.txt", columns)
    try:
        division = measure.judge(record.t, record.vin, record.vi, record.vq, T_PD)
    except MeasureError as error:
        note(f"division not measurable: {error}")
        return record, None
    note(f"divides {division.divides}, wake {division.wake_s * 1e9:.2f} ns, "
         f"f_out {division.f_out_hz / 1e6:.2f} MHz, swing I {division.swing_i_v * 1e3:.0f} mV, "
         f"Q {division.swing_q_v * 1e3:.0f} mV, drift {division.drift_deg:.2f} deg")
    return record, division


def static_ratio(record):
    # A ring that never toggles has no output period in the run, so the ratio
    # is printed as its lower bound: input periods over the whole run.
    rises = measure.crossings(record.t, record.vi, t_from=T_PD)
    f_in = measure.frequency(record.t, record.vin, t_from=T_PD)
    if rises.size >= 2:
        f_out = (rises.size - 1) / (rises[-1] - rises[0])
        note(f"only {rises.size} I edges after pd falls, ratio from all of them")
        return f_in / f_out
    note(f"{rises.size} I edges after pd falls: the ratio is at least the "
         f"input periods in the run")
    return f_in * (record.t[-1] - T_PD)


def typical(folder):
    record, division = divided(folder)
    ratio = division.ratio if division else static_ratio(record)
    figure("ratio", ratio)

    if record.idd is None:
        raise MeasureError("the supply current i(vdd) was not saved")
    window = record.t >= record.t[-1] - 10e-9
    figure("power_mw", float(np.mean(record.idd[window])) * corner_vdd() * 1e3)


def core(folder):
    record, division = divided(folder, CORE_SAVED)
    figure("ratio", division.ratio if division else static_ratio(record))
    if division:
        swing = division.swing_v
    else:
        start = record.t[-1] - 10e-9
        swing = min(measure.swing(record.t, record.vi, start, record.t[-1]),
                    measure.swing(record.t, record.vq, start, record.t[-1]))
    figure("swing_mv", swing * 1e3)


def quadrature(folder):
    _, division = divided(folder)
    if division is None or not np.isfinite(division.error_deg):
        raise MeasureError("no quadrature error: the outputs do not toggle in quadrature")
    figure("error_deg", division.error_deg)


# ----------------------------------------------------------------------------
# Divide-by-4/5 mode with mc held high
# ----------------------------------------------------------------------------
JUDGE_S = 30e-9
STAGE = "v(xh.xdut.xdual.{}{})"


def dual_mode(folder):
    data = wave.load(folder / "wave.txt")
    missing = [name for name in ("v(outdp)", "v(outdn)", "v(xh.mc)", "i(vdd)") if name not in data]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not saved")

    def pair(template, node):
        return data[template.format(node, "p")] - data[template.format(node, "n")]

    t = data["time"]
    vin = data["v(vinp)"] - data["v(vinn)"]
    vdd = corner_vdd()
    vd = pair("v({}{})", "outd")
    window = t >= t[-1] - 10e-9
    power = -float(np.mean(data["i(vdd)"][window])) * vdd * 1e3
    try:
        result = dual.judge_modulus(t, vin, vd, data["v(xh.mc)"], T_PD + JUDGE_S, vdd / 2)
    except MeasureError as error:
        # An output that stops toggling has no judged period, so the ratio is
        # printed from every outd edge after pd falls, or as its lower bound.
        note(f"the divided output cannot be judged: {error}")
        figure("ratio", static_ratio(Record(t=t, vin=vin, vi=vd, vq=vd)))
        figure("power_mw", power)
        return
    note(f"{len(result.lengths)} periods from {JUDGE_S * 1e9:.0f} ns after pd release, {result.wrong} wrong, "
         f"swing {result.swing_v * 1e3:.0f} mV")
    figure("ratio", result.ratio)
    figure("power_mw", power)
    figure("period_error_ps", max(abs(length - command) for length, command
                                  in zip(result.lengths, result.commands)) / result.f_in_hz * 1e12)

    if not result.divides:
        note("a period differs from its command, so no move or clear is printed")
        return
    moves = dual.advances(t, pair("v({}{})", "outi"), pair("v({}{})", "outq"),
                          *(pair(STAGE, node) for node in "absu"), T_PD + JUDGE_S)
    if not moves:
        note("mc is held high, yet the state never advanced, so no move or clear is printed")
        return
    period = 1 / result.f_in_hz
    figure("move_t", max(move.move_s for move in moves) / period)
    figure("clear_t", max(move.clear_s for move in moves) / period)


# ----------------------------------------------------------------------------
# Pushing of the quiet ring
# ----------------------------------------------------------------------------
def pushing(folder):
    frequencies = {}
    for step in ("low", "mid", "high"):
        record = read_record(folder / f"wave_{step}.txt")
        frequencies[step] = measure.frequency(record.t, record.vi, t_from=20e-9)
        note(f"vdd {step}: free-running {frequencies[step] / 1e6:.2f} MHz")
    figure("pushing_pct", measure.pushing(frequencies["low"], frequencies["mid"], frequencies["high"]))
    figure("free_mhz", frequencies["mid"] / 1e6)


# ----------------------------------------------------------------------------
# Power of each block on its own supply
# ----------------------------------------------------------------------------
BLOCKS = (("bias", "vbias"), ("inbuf", "vin"), ("core", "vcore"),
          ("outbuf_i", "vouti"), ("outbuf_q", "voutq"), ("dual", "vdual"))


def blockpower(folder):
    record, division = divided(folder)
    figure("ratio", division.ratio if division else static_ratio(record))

    data = wave.load(folder / "wave.txt")
    window = data["time"] >= data["time"][-1] - 10e-9
    total = 0.0
    for block, source in BLOCKS:
        column = next((name for name in (f"i({source})", f"{source}#branch") if name in data), None)
        if column is None:
            raise MeasureError(f"the supply current of {block}, i({source}), was not saved")
        power = -float(np.mean(data[column][window])) * corner_vdd() * 1e3
        figure(f"{block}_mw", power)
        total += power
    figure("total_mw", total)


# ----------------------------------------------------------------------------
# Jitter estimate from .noise
# ----------------------------------------------------------------------------
NOISE_BAND_HZ = (10e6, 100e9)
RING = ["v(xh.xdut.ringip)", "v(xh.xdut.ringin)"]


def jitter_estimate(folder):
    record, division = divided(folder)
    if division is None or not division.divides:
        raise MeasureError("the IP does not divide, so its edges cannot be judged")
    data = wave.load(folder / "wave.txt", RING)
    start = record.t[-1] - 10e-9
    edges = {"latch": data[RING[0]] - data[RING[1]], "output": record.vi}

    # The noise copy balances the latch, so the noise of each edge is the
    # whole band's, and the band starts at 10 MHz to leave out the flicker
    # that wanders over many output periods.
    for name, signal in edges.items():
        spectrum = wave.load(folder / f"noise_{name}.txt", ["onoise_spectrum"], scale="frequency")
        sigma_v = jitter.rms_noise(spectrum["frequency"], spectrum["onoise_spectrum"], *NOISE_BAND_HZ)
        slope = jitter.edge_slope(record.t, signal, t_from=start)
        sigma_t = sigma_v / slope
        note(f"{name}: {sigma_v * 1e6:.1f} uV rms from {NOISE_BAND_HZ[0] / 1e6:.0f} MHz to "
             f"{NOISE_BAND_HZ[1] / 1e9:.0f} GHz, edge slope {slope * 1e-9:.3f} V/ns")
        figure(f"jitter_{name}_fs", sigma_t * 1e15)
        figure(f"floor_{name}_dbc", jitter.floor_dbc(sigma_t, division.f_out_hz))


BENCHES = {"typical": typical, "core": core, "quadrature": quadrature, "pushing": pushing, "dual": dual_mode,
           "blockpower": blockpower, "jitter": jitter_estimate}


def main():
    parser = argparse.ArgumentParser(description="figures of a Todiv deck bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()
    bench = BENCHES[arguments.bench]
    return guarded(f"post {arguments.bench}", lambda: bench(Path(environment("SIGNOFF_DIR"))))


if __name__ == "__main__":
    sys.exit(main())

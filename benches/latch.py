#!/usr/bin/env python3
# ============================================================================
# latch.py          Latch slice and clock-line figures for the ring model
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from todiv import blocks  # noqa: E402
from todiv.bench import corner_vdd, environment, figure, guarded  # noqa: E402

CLOCK_MHZ = (1000, 1400, 2450, 3000, 3500, 4000)


def measure_all():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = corner_vdd()

    for name, value in blocks.latch_figures(folder, vdd).items():
        figure(name, value)

    freqs = [mhz * 1e6 for mhz in CLOCK_MHZ]
    gains = blocks.clock_gain(folder, vdd, freqs)
    for mhz in CLOCK_MHZ:
        figure(f"clock_gain_{mhz}mhz", gains[mhz * 1e6])

    # the same path in a transient of the whole IP, at 400 mV p-p
    waves = blocks.clock_wave(folder / "wave", vdd, freqs)
    for mhz in CLOCK_MHZ:
        figure(f"clock_wave_{mhz}mhz", waves[mhz * 1e6])


def main():
    return guarded("latch", measure_all)


if __name__ == "__main__":
    sys.exit(main())

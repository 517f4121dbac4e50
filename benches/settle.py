#!/usr/bin/env python3
# ============================================================================
# settle.py          Bias-line settling after power-down is released
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from todiv import blocks  # noqa: E402
from todiv.bench import corner_vdd, environment, figure, guarded  # noqa: E402


def measure_all():
    folder = Path(environment("SIGNOFF_DIR"))
    for name, value in blocks.settle_figures(folder, corner_vdd()).items():
        figure(name, value)


def main():
    return guarded("settle", measure_all)


if __name__ == "__main__":
    sys.exit(main())

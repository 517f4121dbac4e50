#!/usr/bin/env python3
# ============================================================================
# lockrange.py          Locking-range search on code 4
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from todiv import lock  # noqa: E402
from todiv.bench import corner_vdd, environment, figure, guarded  # noqa: E402

LOWER_GHZ = (0.8, 2.45)
UPPER_GHZ = (2.45, 4.4)
POINTS    = 2
ROUNDS    = 3


def transistor_edges(folder, vdd, label=""):
    """Code 4's edges on the transistors, from LOWER_GHZ and UPPER_GHZ."""
    # Every round tries POINTS frequencies inside both brackets at once.
    # Trials near the lower edge run for over 200 ns, and the model bench
    # searches the same edges beside this one, so the search stops after
    # three rounds of two trials an edge, with each edge known to about 3%
    # of the centre frequency, to stay inside the CI time. The row's limit
    # is 25%, and the model bench finds the edges to about 1.5%.
    verdicts = lock.transistor_verdicts(folder, vdd, 2 * POINTS + 1, label)
    lower, upper = lock.search(verdicts, LOWER_GHZ, UPPER_GHZ, points=POINTS, rounds=ROUNDS,
                               label=label)
    return lock.range_figures(lower, upper, LOWER_GHZ, UPPER_GHZ)


def search():
    figures = transistor_edges(Path(environment("SIGNOFF_DIR")), corner_vdd())
    for name in ("range_pct", "f_low_ghz", "f_high_ghz", "resolution_pct"):
        figure(name, figures[name])


def main():
    return guarded("lockrange", search)


if __name__ == "__main__":
    sys.exit(main())

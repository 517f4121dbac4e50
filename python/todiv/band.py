# ============================================================================
# band.py          Band-code ranking and division at the band's inputs
# ============================================================================
import math
from dataclasses import dataclass

from . import measure
from .bench import Run, note, simulate_all
from .errors import MeasureError

# The quiet ring shares each tail between two latches, while under the clock
# the reading latch takes all of it and runs slower. A code that free-runs
# near 925 MHz therefore locks around 2.45 GHz, not 3.6 GHz (design notes).
TARGET_MHZ = 925.0

T_PD       = 0.2e-9
INPUTS_GHZ = (2.30, 2.45, 2.60)
RUN_NS     = 52.2


# ----------------------------------------------------------------------------
# Code ranking from the quiet sweep
# ----------------------------------------------------------------------------
def ranked_codes(free):
    """Free-running codes, nearest TARGET_MHZ first on a log scale."""
    running = [code for code in free if free[code] > 0]
    if not running:
        raise MeasureError("the quiet ring did not run on any code")
    return sorted(running, key=lambda code: abs(math.log(free[code] / (TARGET_MHZ * 1e6))))


# ----------------------------------------------------------------------------
# Division at the three inputs
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Verdict:
    divides: bool
    swing_v: object
    wake_s:  float

    @property
    def row_swing_v(self):
        """Swing as the divide rows read it, 0 where the run does not divide."""
        return self.swing_v if self.divides else 0.0


def division_runs(code, vin_pp, tag=""):
    return [Run(name=f"code{code}_{ghz:.2f}{tag}", tstop=RUN_NS * 1e-9, fin=ghz * 1e9,
                vin_pp=vin_pp, tpd=T_PD, codes=[(0.0, code)]) for ghz in INPUTS_GHZ]


def verdict(record, code, ghz, label=""):
    """Judge one run from pd release. A run that cannot be measured does not
    divide, and its wake is the length of the run."""
    try:
        division = measure.judge(record.t, record.vin, record.vi, record.vq, T_PD)
    except MeasureError as error:
        note(f"{label}code {code} at {ghz:.2f} GHz: does not divide ({error})")
        return Verdict(divides=False, swing_v=None, wake_s=float(record.t[-1] - T_PD))
    note(f"{label}code {code} at {ghz:.2f} GHz: divides {division.divides}, "
         f"wake {division.wake_s * 1e9:.2f} ns, swing {division.swing_v * 1e3:.0f} mV, "
         f"ratio {division.ratio:.4f}, error {division.error_deg:.2f} deg")
    return Verdict(divides=division.divides, swing_v=division.swing_v, wake_s=division.wake_s)


def divide(folder, vdd, code, vin_pp, workers=3):
    records = simulate_all(folder, division_runs(code, vin_pp), vdd, workers=workers)
    return [verdict(record, code, ghz) for ghz, record in zip(INPUTS_GHZ, records)]

# ============================================================================
# quiet.py          Quiet free-running sweep of the eight codes
# ============================================================================
from . import measure
from .bench import Run, note, simulate

T_PD      = 0.2e-9
FIRST_NS  = 22.0
STEP_NS   = 12.0
SETTLE_NS = 3.0


def quiet_sweep(folder, vdd):
    """Free-running frequency of each code from one run stepping all eight."""
    starts = [0.0] + [(FIRST_NS + STEP_NS * (code - 1)) * 1e-9 for code in range(1, 8)]
    run = Run(name="quiet", tstop=(FIRST_NS + STEP_NS * 7) * 1e-9, vin_pp=0.0,
              tpd=T_PD, codes=list(zip(starts, range(8))))
    record = simulate(folder, run, vdd)

    free = {}
    for code in range(8):
        stop = starts[code + 1] if code < 7 else run.tstop
        begin = max(starts[code] + SETTLE_NS * 1e-9, stop - (STEP_NS - SETTLE_NS) * 1e-9)
        rises = measure.crossings(record.t, record.vi, t_from=begin, t_to=stop)
        if rises.size >= 2:
            free[code] = (rises.size - 1) / (rises[-1] - rises[0])
            note(f"quiet code {code}: {free[code] / 1e6:.1f} MHz from {rises.size} edges")
        else:
            note(f"quiet code {code}: {rises.size} edges, not free-running")
    return free

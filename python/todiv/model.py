# ============================================================================
# model.py          Runs of the Verilator ring model
# ============================================================================
import functools
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import lock, measure, netlist
from .bench import ROOT, Record, note
from .errors import MeasureError

BINARY = ROOT / "build" / "model" / "todiv_model"

STEP         = 0.5e-12
RECORD_STEP  = 4e-12
HARNESS      = ROOT / "benches" / "harness.spice"
VCO_AMP_V    = 0.2
SEED         = 1


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Latch:
    """One code's latch as the model sees it, in seconds, volts and amperes."""

    tau_s:      float
    gain:       float
    swing_v:    float
    exponent:       float
    swing_exponent: float
    steer_v:    float
    tail_a:     float
    bias_tau_s: float
    conductance_ratio: float = 1.0

    def check(self):
        for name in ("tau_s", "gain", "swing_v", "steer_v", "tail_a", "bias_tau_s"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"model parameter {name} = {value} is not positive")
        for name in ("exponent", "swing_exponent", "conductance_ratio"):
            value = getattr(self, name)
            if not (math.isfinite(value) and 0 < value <= 2):
                raise MeasureError(f"model parameter {name} = {value} is outside 0 to 2")

    def noise_rms_v(self, current_a):
        # the seeded current of the transistor benches across the pair's two
        # loads, each swing_v / tail_a
        return 2 * current_a * self.swing_v / self.tail_a


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    """A SPICE number with an optional scale suffix, such as 0.45u."""
    text = text.strip().lower()
    scale = SUFFIX.get(text[-1:], 1.0) if text else 1.0
    body = text[:-1] if text[-1:] in SUFFIX else text
    try:
        return float(body) * scale
    except ValueError:
        raise MeasureError(f"{text!r} is not a SPICE number") from None


@functools.lru_cache(maxsize=None)
def bench_noise(path=HARNESS):
    """Step and current of the seeded latch noise of the transistor trials."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path} cannot be read ({error})") from None
    header = netlist.subcircuit(text, "todiv_harness", str(path))[0]
    defaults = dict(field.split("=", 1) for field in header.split() if "=" in field)
    missing = [name for name in ("tnoise", "inoise") if name not in defaults]
    if missing:
        raise MeasureError(f"{path}: todiv_harness sets no default {' or '.join(missing)}")
    step, current = spice_number(defaults["tnoise"]), spice_number(defaults["inoise"])
    if not (step > 0 and current > 0):
        raise MeasureError(f"{path}: noise step {step} s and current {current} A")
    return step, current


class ClockPath:
    """Differential clock at the clock-pair gates over the VCO's, against f."""

    def __init__(self, gains):
        if len(gains) < 2:
            raise MeasureError("the clock path needs at least two frequencies")
        points = sorted(gains.items())
        self.freqs = np.array([f for f, _ in points], dtype=float)
        self.gains = np.array([g for _, g in points], dtype=float)
        if not np.all(np.isfinite(self.gains)) or np.any(self.gains <= 0):
            raise MeasureError(f"clock path gains {self.gains} are not all positive")

    def __call__(self, hz):
        if not self.freqs[0] <= hz <= self.freqs[-1]:
            raise MeasureError(f"{hz / 1e9:.3f} GHz lies outside the clock path's "
                               f"{self.freqs[0] / 1e9:.3f} to {self.freqs[-1] / 1e9:.3f} GHz")
        return float(np.exp(np.interp(np.log(hz), np.log(self.freqs), np.log(self.gains))))


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
def run(folder, name, latch, fin, clock_amp_v, tstop, tin, tpd, record_from=0.0,
        binary=BINARY):
    latch.check()
    binary = Path(binary)
    if not binary.is_file():
        raise MeasureError(f"{binary} is missing; build it with make model")
    out = Path(folder) / f"{name}.txt"
    if out.exists():
        out.unlink()
    noise_step, noise_a = bench_noise()
    settings = {
        "fin_hz": fin, "clock_amp_v": clock_amp_v, "tin_s": tin, "tpd_s": tpd,
        "tstop_s": tstop, "step_s": STEP, "tau_s": latch.tau_s, "gain": latch.gain,
        "swing_v": latch.swing_v, "exponent": latch.exponent,
        "swing_exponent": latch.swing_exponent,
        "conductance_ratio": latch.conductance_ratio, "steer_v": latch.steer_v,
        "bias_tau_s": latch.bias_tau_s, "noise_rms_v": latch.noise_rms_v(noise_a),
        "noise_step_s": noise_step, "record_from_s": record_from,
        "record_step_s": RECORD_STEP,
    }
    arguments = [str(binary)] + [f"+{key}={value:.9g}" for key, value in settings.items()]
    arguments += [f"+seed={SEED}", f"+out={out}"]
    status = subprocess.run(arguments, capture_output=True, text=True)
    if status.returncode != 0 or not out.is_file():
        raise MeasureError(f"model run {name} failed: {status.stdout[-300:]}{status.stderr[-300:]}")
    header, _, body = out.read_text().partition("\n")
    if header.split() != ["time", "vin", "vi", "vq"]:
        raise MeasureError(f"model run {name} wrote the header {header!r}")
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError as error:
        raise MeasureError(f"model run {name} wrote a value that is not a number ({error})") from None
    if values.size % 4 or values.size < 40:
        raise MeasureError(f"model run {name} wrote {values.size} values, not rows of 4")
    data = values.reshape(-1, 4)
    return Record(t=data[:, 0], vin=data[:, 1], vi=data[:, 2], vq=data[:, 3])


# ----------------------------------------------------------------------------
# Free-running frequency and its time constant
# ----------------------------------------------------------------------------
FREE_STOP = 40e-9
FREE_FROM = 20e-9


def free_running(folder, latch, name="free"):
    record = run(folder, name, latch, fin=1e9, clock_amp_v=0.0, tstop=FREE_STOP,
                 tin=FREE_STOP - 1e-12, tpd=lock.T_PD, record_from=FREE_FROM / 2)
    return measure.frequency(record.t, record.vi, t_from=FREE_FROM, t_to=FREE_STOP)


def fit_tau(folder, latch, f_free, name="fit"):
    # The quiet ring is autonomous, so its frequency scales exactly with
    # 1/tau; the seeded perturbation only starts it.
    first = replace(latch, tau_s=1 / (2 * math.pi * f_free))
    f_first = free_running(folder, first, name=f"{name}_first")
    fitted = replace(latch, tau_s=first.tau_s * f_first / f_free)
    f_check = free_running(folder, fitted, name=f"{name}_check")
    if abs(f_check / f_free - 1) > 0.01:
        raise MeasureError(f"{name}: the fitted model free-runs at {f_check / 1e6:.1f} MHz "
                           f"against {f_free / 1e6:.1f} MHz")
    return fitted


# ----------------------------------------------------------------------------
# Locking trials and edges
# ----------------------------------------------------------------------------
def trial(folder, latch, clock, ghz, name):
    fin = ghz * 1e9
    return run(folder, name, latch, fin=fin, clock_amp_v=clock(fin) * VCO_AMP_V,
               tstop=lock.trial_tstop(ghz), tin=lock.T_INPUT, tpd=lock.T_PD,
               record_from=lock.T_INPUT - 1e-9)


def verdicts(folder, latch, clock, label, workers):
    def one(ghz):
        record = trial(folder, latch, clock, ghz, f"{label}_{ghz:.4f}")
        return lock.locked(ghz, record, label=f"model {label}: ")

    def all_of(ghzs):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(one, ghzs))
    return all_of


def window(folder, latch, clock, label, grid, rounds=3, points=3, workers=4):
    """Locking window of one code: a grid sweep, then a bracket search."""
    judge = verdicts(folder, latch, clock, label, workers)
    dividing = judge(list(grid))
    runs, best = [], None
    for index, ok in enumerate(dividing):
        if ok and (index == 0 or not dividing[index - 1]):
            runs.append([index, index])
        elif ok:
            runs[-1][1] = index
    for first, last in runs:
        if best is None or last - first > best[1] - best[0]:
            best = (first, last)
    if best is None:
        note(f"model {label}: divides at no grid point")
        return None
    first, last = best
    if first == 0 or last == len(grid) - 1:
        raise MeasureError(f"model {label}: the window reaches the end of the grid")
    lower_guess = (grid[first - 1], grid[first])
    upper_guess = (grid[last], grid[last + 1])
    lower, upper = lock.search(judge, lower_guess, upper_guess, points=points, rounds=rounds,
                               label=f"model {label}: ")
    return lower[1], upper[0]

# ============================================================================
# bench.py          Whole-IP deck writer and runner for benches
# ============================================================================
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import wave
from .errors import MeasureError, WaveformError

ROOT = Path(__file__).resolve().parents[2]

SAVED = ["v(vinp)", "v(vinn)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]

# Clock sources and latch outputs of the drawn-core deck
CORE_SAVED = ["v(clkp)", "v(clkn)", "v(ip)", "v(in)", "v(qp)", "v(qn)"]


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench through signoff")
    return value


def corner_vdd():
    try:
        return float(environment("SIGNOFF_VDD"))
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {error}") from None


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def guarded(name, body, *arguments):
    # A measurement that cannot be made ends the bench with exit status 1,
    # so signoff counts the run as failed rather than reading no figure.
    try:
        body(*arguments)
    except (MeasureError, WaveformError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
@dataclass
class Record:
    t: object
    vin: object
    vi: object
    vq: object
    idd: object = None


def read_record(path, columns=SAVED):
    """Read input, I and Q pairs saved in this order under the names given."""
    if len(columns) != 6:
        raise MeasureError(f"{len(columns)} column names given, 6 are needed")
    data = wave.load(path)
    for name in columns:
        if name not in data:
            raise MeasureError(f"{path}: column {name} is missing")
    inp, inn, ip, in_, qp, qn = (data[name] for name in columns)
    record = Record(t=data["time"], vin=inp - inn, vi=ip - in_, vq=qp - qn)
    for name in ("i(vdd)", "vdd#branch"):
        if name in data:
            record.idd = -data[name]
    return record


# ----------------------------------------------------------------------------
# Command-bench decks
# ----------------------------------------------------------------------------
@dataclass
class Run:
    name: str
    tstop: float
    fin: float = 2.45e9
    vin_pp: float = 0.4
    tin: float = 0.0
    tpd: float = 0.2e-9
    codes: list = field(default_factory=lambda: [(0.0, 4)])
    tstep: float = 10e-12
    saved: list = field(default_factory=lambda: list(SAVED))
    den_at: float = None
    counter: str = None
    counter_delay: float = 200e-12


def _pin(times_codes, bit, vdd, edge=50e-12):
    points = []
    for index, (start, code) in enumerate(times_codes):
        level = vdd if (code >> bit) & 1 else 0.0
        if index == 0:
            points.append((0.0, level))
        else:
            points.append((start, points[-1][1]))
            points.append((start + edge, level))
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def _dual_pins(run, edge=50e-12):
    """den from den_at on, and mc from a pulse-swallow counter clocked by outd.

    The counter is the next stage of a synthesizer: a comparator on outd
    clocks a state machine that steps through the counter's states, and a
    driver sets mc about 300 ps after each rising edge of outd.
    """
    lines = []
    if run.den_at is not None:
        if run.den_at <= 0:
            lines.append("Vde  densrc 0 {vdd}")
        else:
            lines.append(f"Vde  densrc 0 pwl(0 0 {run.den_at:.6g} 0 {run.den_at + edge:.6g} {{vdd}})")
    if run.counter:
        lines += [
            "Bcmp dcmp 0 V = V(outdp) - V(outdn)",
            "acmp [dcmp] [dclk] todiv_cmp",
            ".model todiv_cmp adc_bridge(in_low=-0.05 in_high=0.05 rise_delay=50p fall_delay=50p)",
            "alow dlow todiv_low",
            ".model todiv_low d_pulldown(load=1e-15)",
            "acnt [dlow] dclk dlow [dmc] todiv_cnt",
            f".model todiv_cnt d_state(clk_delay={run.counter_delay:.6g} reset_delay=200p "
            f'state_file="{run.counter}" reset_state=0)',
            "adrv [dmc] [mcsrc] todiv_drv",
            ".model todiv_drv dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        ]
    return lines


def write_deck(folder, run, vdd):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(folder)
    deck = folder / f"{run.name}.sp"
    data = folder / f"{run.name}.txt"
    edge = 50e-12
    lines = [
        f"* {run.name}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'todiv.spice'}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        "Vdd  vdd  0 {vdd}",
        "Vddl vddl 0 {vdd}",
        "Vddr vddr 0 {vdd}",
        f"Vpd  pdsrc 0 pwl(0 {{vdd}} {run.tpd:.6g} {{vdd}} {run.tpd + edge:.6g} 0)",
    ]
    for bit in (2, 1, 0):
        lines.append(f"Vb{bit}  b{bit}src 0 {_pin(run.codes, bit, vdd)}")
    lines += _dual_pins(run)
    lines += [
        f"Xh vdd vddl vddr 0 pdsrc b2src b1src b0src {'mcsrc' if run.counter else '0'} "
        f"{'densrc' if run.den_at is not None else '0'} vinp vinn outip outin outqp outqn outdp outdn todiv_harness"
        f" fin={run.fin:.9g} vin_pp={run.vin_pp:.6g} tin={run.tin:.6g}",
        ".save " + " ".join(run.saved),
        f".tran {run.tstep:.6g} {run.tstop:.6g}",
        ".control",
        "option num_threads=1", "option klu",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} " + " ".join(run.saved),
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    return deck, data


def run_ngspice(deck, data):
    deck, data = Path(deck), Path(data)
    if data.exists():
        data.unlink()
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck)], stdout=out,
                                stderr=subprocess.STDOUT, cwd=deck.parent)
    if status.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck}, see {log}")
    if not data.exists():
        raise MeasureError(f"ngspice wrote no data for {deck}, see {log}")


def simulate(folder, run, vdd):
    deck, data = write_deck(folder, run, vdd)
    run_ngspice(deck, data)
    return read_record(data)


def simulate_all(folder, runs, vdd, workers=3):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda run: simulate(folder, run, vdd), runs))

#!/usr/bin/env python3
# ============================================================================
# gatetuned.py          Supply pushing of gate tuning against the bank
# ============================================================================
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from todiv import MeasureError, measure  # noqa: E402
from todiv.bench import ROOT, SAVED, corner_vdd, environment, figure, guarded, note, read_record, run_ngspice  # noqa: E402
from todiv.netlist import renamed, replace_nets, subcircuit  # noqa: E402

CODE       = 4
STEP       = 0.1
T_STOP     = 40e-9
T_MEASURE  = 20e-9
TUNE_START = (0.45, 0.60)
TUNE_RANGE = (0.0, 1.2)
TOLERANCE  = 0.002
TRIES      = 6
WORKERS    = 2

BANK_NETS  = ("bk2", "bk1", "bk0")
TUNE_NET   = "tune"
STEPS      = {"low": -STEP, "mid": 0.0, "high": STEP}


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------
def bank_core(core):
    """The schematic core under a name of its own, beside the extracted one."""
    return renamed(core, "todiv_core_bank")


def gated_core(core, source):
    """The schematic core with every latch on the gate-tuned load."""
    lines = renamed(core, "todiv_core_gated")
    lines[0] = " ".join(replace_nets(lines[0].split(), BANK_NETS, [TUNE_NET], source))
    latches = 0
    for k, line in enumerate(lines[1:-1], start=1):
        fields = line.split()
        if fields[-1].lower() != "todiv_latch":
            continue
        fields = replace_nets(fields, BANK_NETS, [TUNE_NET], source)
        lines[k] = " ".join(fields[:-1] + ["todiv_latch_gated"])
        latches += 1
    if latches != 4:
        raise MeasureError(f"{source}: {latches} todiv_latch instances in todiv_core, 4 expected")
    left = [line.split()[0] for line in lines if set(BANK_NETS) & set(line.lower().split())]
    if left:
        raise MeasureError(f"{source}: bank nets still reach {', '.join(left)} in the gated core")
    return lines


def top_copy(top, core_name, tuned, source):
    """Copy of todiv that places core_name, and the tuning source if tuned."""
    lines = list(top)
    found = [k for k, line in enumerate(lines)
             if line.split()[0].lower().startswith("x") and line.split()[-1].lower() == "todiv_core"]
    if len(found) != 1:
        raise MeasureError(f"{source}: todiv places todiv_core {len(found)} times, expected once")
    fields = lines[found[0]].split()
    if tuned:
        fields = replace_nets(fields, BANK_NETS, [TUNE_NET], source)
    lines[found[0]] = " ".join(fields[:-1] + [core_name])
    if tuned:
        # The tuning voltage is referred to vss and held while vdd steps,
        # as a tuning DAC would hold it. 2 kohm stands for the DAC output.
        lines[-1:-1] = ["Vtune tunesource vss {vtune}",
                        f"XRtune tunesource {TUNE_NET} vss sky130_fd_pr__res_high_po w=1 l=5"]
    return lines


def write_cells(folder):
    core_path = ROOT / "spice" / "todiv_core.spice"
    top_path = ROOT / "spice" / "todiv.spice"
    core = subcircuit(core_path.read_text(), "todiv_core", str(core_path))
    top = subcircuit(top_path.read_text(), "todiv", str(top_path))

    # The harness places todiv by name, so each copy keeps that name and the
    # decks leave spice/todiv.spice out.
    bank = folder / "bank_cells.spice"
    bank.write_text("\n".join(
        [f".include {ROOT / 'spice' / 'todiv_latch.spice'}"] + bank_core(core) + [""]
        + top_copy(top, "todiv_core_bank", False, str(top_path))) + "\n")
    gated = folder / "gated_cells.spice"
    gated.write_text("\n".join(
        [f".include {ROOT / 'benches' / 'gatetuned_latch.spice'}"] + gated_core(core, str(core_path)) + [""]
        + top_copy(top, "todiv_core_gated", True, str(top_path))) + "\n")
    return {"bank": bank, "gated": gated}


# ----------------------------------------------------------------------------
# Quiet runs
# ----------------------------------------------------------------------------
def write_deck(folder, name, cells, step, vtune):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    supply = f"{{vdd + {step:.3f}}}"
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    lines = [
        f"* gatetuned {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        f".param vtune={vtune:.6f}",
        f"Vdd  vdd  0 {supply}",
        "Vddl vddl 0 {vdd}",
        "Vddr vddr 0 {vdd}",
        f"Vpd  pdsrc 0 pwl(0 {supply} 0.2n {supply} 0.25n 0)",
    ]
    for bit in (2, 1, 0):
        lines.append(f"Vb{bit}  b{bit}src 0 {supply if (CODE >> bit) & 1 else 0}")
    # The quiet ring keeps the 10 ps noise steps of benches/pushing.sp.
    lines += [
        "Xh vdd vddl vddr 0 pdsrc b2src b1src b0src 0 0 vinp vinn outip outin outqp outqn outdp outdn todiv_harness"
        " fin=2.45e9 vin_pp=0 inoise=1.0u tnoise=10p",
        ".save " + " ".join(SAVED),
        f".tran 10p {T_STOP:.6g}",
        ".control",
        "option num_threads=1", "option klu",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    return deck, data


def free_running(folder, cells, variant, level, vtune=0.0):
    name = f"{variant}_{level}" if variant == "bank" else f"{variant}_{level}_{vtune:.4f}"
    deck, data = write_deck(folder, name, cells[variant], STEPS[level], vtune)
    run_ngspice(deck, data)
    record = read_record(data)
    return measure.frequency(record.t, record.vi, t_from=T_MEASURE)


# ----------------------------------------------------------------------------
# Gate-voltage search
# ----------------------------------------------------------------------------
def secant(frequency_at, target, start=TUNE_START, bounds=TUNE_RANGE, tolerance=TOLERANCE, tries=TRIES):
    """Tuning voltage whose frequency is target, and every (voltage, frequency) tried.

    frequency_at maps a list of voltages to their frequencies, so the two
    starting points can run at once.
    """
    tried = list(zip(start, frequency_at(list(start))))
    while len(tried) < tries:
        best = min(tried, key=lambda point: abs(point[1] - target))
        if abs(best[1] - target) <= tolerance * target:
            break
        (v0, f0), (v1, f1) = tried[-2:]
        if f1 == f0:
            raise MeasureError(f"frequency does not move between {v0:.4f} and {v1:.4f} V")
        voltage = v1 - (f1 - target) * (v1 - v0) / (f1 - f0)
        voltage = min(max(voltage, bounds[0]), bounds[1])
        if voltage == v1:
            break
        tried.append((voltage, frequency_at([voltage])[0]))
    voltage, frequency = min(tried, key=lambda point: abs(point[1] - target))
    if not math.isfinite(frequency) or abs(frequency - target) > tolerance * target:
        raise MeasureError(
            f"no tuning voltage within {tolerance * 100:.1f}% of {target / 1e6:.2f} MHz "
            f"after {len(tried)} tries, nearest {voltage:.4f} V at {frequency / 1e6:.2f} MHz")
    return voltage, tried


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = corner_vdd()
    cells = write_cells(folder)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        bank = {level: pool.submit(free_running, folder, cells, "bank", level)
                for level in ("mid", "low", "high")}
        target = bank["mid"].result()
        note(f"bank, code {CODE}: {target / 1e6:.2f} MHz at {vdd:.2f} V, the target of the gate search")

        def frequency_at(voltages):
            runs = [pool.submit(free_running, folder, cells, "gated", "mid", v) for v in voltages]
            frequencies = [job.result() for job in runs]
            for voltage, frequency in zip(voltages, frequencies):
                note(f"gated, vtune {voltage:.4f} V: {frequency / 1e6:.2f} MHz")
            return frequencies

        vtune, tried = secant(frequency_at, target)
        gated_mid = dict(tried)[vtune]
        gated = {level: pool.submit(free_running, folder, cells, "gated", level, vtune)
                 for level in ("low", "high")}
        bank = {level: job.result() for level, job in bank.items()}
        gated = {level: job.result() for level, job in gated.items()}
        gated["mid"] = gated_mid

    for variant, frequencies in (("bank", bank), ("gated", gated)):
        note(f"{variant}: " + ", ".join(f"{vdd + STEPS[level]:.2f} V {frequencies[level] / 1e6:.2f} MHz"
                                         for level in ("low", "mid", "high")))
    figure("pushing_bank_pct", measure.pushing(bank["low"], bank["mid"], bank["high"]))
    figure("pushing_gated_pct", measure.pushing(gated["low"], gated["mid"], gated["high"]))
    figure("vtune_v", vtune)
    for variant, frequencies in (("bank", bank), ("gated", gated)):
        for level in ("low", "mid", "high"):
            figure(f"free_{variant}_{level}_mhz", frequencies[level] / 1e6)


def main():
    return guarded("gatetuned", run)


if __name__ == "__main__":
    sys.exit(main())

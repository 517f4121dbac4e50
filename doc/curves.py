#!/usr/bin/env python3
# ============================================================================
# curves.py          Datasheet curves from named runs
# ============================================================================
import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from todiv import wave  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURE  = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
WAKE    = re.compile(r"^# code (\d) at (\d\.\d\d) GHz: divides True, wake ([\d.]+) ns", re.MULTILINE)


class CurveError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def model_records(folder):
    records = {}
    for corner in CORNERS:
        path = folder / f"{corner}.json"
        if path.is_file():
            records[corner] = json.loads(path.read_text())
    if not records:
        raise CurveError(f"no model bench record in {folder}")
    return records


def printed(path):
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text())}


def slowest_wake(run):
    found = []
    # The band runs of the stretch row sit in folders named with vin_pp.
    for log in sorted(run.glob("spec/band/*/command.log")):
        if "vin_pp" in log.parent.name:
            continue
        for code, ghz, wake in WAKE.findall(log.read_text()):
            found.append((float(wake), log.parent, int(code), ghz))
    if not found:
        raise CurveError(f"no band bench log with a wake in {run}/spec/band")
    wake, folder, code, ghz = max(found)
    return wake, folder, code, ghz


def quadrature_samples(run):
    values = []
    for log in sorted(run.glob("spec/quadrature/**/post.log")):
        values += [float(value) for value in re.findall(r"^error_deg = (\S+)$", log.read_text(),
                                                        re.MULTILINE)]
    if len(values) < 2:
        raise CurveError(f"{len(values)} quadrature samples found in {run}/spec/quadrature")
    return values


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
def free_running(plt, records, label, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        if corner in records:
            free = records[corner]["free_mhz"]
            codes = sorted(int(code) for code in free)
            axes.plot(codes, [free[str(code)] for code in codes], marker="o", label=corner)
    axes.axhline(925, color="grey", linestyle=":", label="band target")
    axes.set_xlabel("band code")
    axes.set_ylabel("quiet free-running frequency (MHz)")
    axes.set_title(f"Free-running frequency, extracted core\n{label}", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def windows(plt, records, label, out):
    figure, axes = plt.subplots(figsize=(7.8, 3.8))
    width = 0.14
    for index, corner in enumerate(CORNERS):
        record = records.get(corner)
        if record is None:
            continue
        offset = (index - 2) * width
        for code in range(8):
            edges = record["model_ghz"].get(str(code))
            if edges:
                axes.plot([code + offset] * 2, edges, color=f"C{index}", linewidth=3,
                          label=corner if code == 0 else None)
        if record.get("transistors"):
            axes.plot([4 + offset] * 2, record["transistors"], color="black", linewidth=1,
                      marker="_", markersize=9, label="transistors, code 4" if index == 0 else None)
    axes.axhspan(2.3, 2.6, color="grey", alpha=0.2, label="2.3 to 2.6 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("input frequency (GHz)")
    axes.set_title(f"Locking windows, model (bars) and transistors (code 4)\n{label}", fontsize=9)
    axes.legend(fontsize=7, bbox_to_anchor=(1.01, 1.0), loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def wake(plt, run, label, out):
    wake_ns, folder, code, ghz = slowest_wake(run)
    data = wave.load(folder / f"code{code}_{ghz}.txt")
    t = data["time"] * 1e9
    figure, axes = plt.subplots(figsize=(6.5, 3.2))
    axes.plot(t, data["v(outip)"] - data["v(outin)"], linewidth=0.7, label="I")
    axes.plot(t, data["v(outqp)"] - data["v(outqn)"], linewidth=0.7, label="Q")
    axes.axvline(0.2 + wake_ns, color="black", linestyle="--", label=f"wake {wake_ns:.1f} ns")
    axes.set_xlabel("time from the start of the run (ns), pd falls at 0.2 ns")
    axes.set_ylabel("output (V, differential)")
    axes.set_title(f"Wake at {folder.name}, code {code}, {ghz} GHz, extracted core\n{label}",
                   fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def quadrature(plt, run, label, out):
    values = quadrature_samples(run)
    figure, axes = plt.subplots(figsize=(5.0, 3.2))
    axes.hist(values, bins=12, color="C0", edgecolor="white")
    axes.axvline(-4, color="red", linestyle=":")
    axes.axvline(4, color="red", linestyle=":", label="limit of mean -/+ 3 sigma")
    axes.set_xlabel("quadrature error (degrees)")
    axes.set_ylabel("samples")
    axes.set_title(f"Quadrature error, {len(values)} mismatch samples, tt, extracted core\n{label}",
                   fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def pushing(plt, log, label, out):
    figures = printed(log)
    figure, axes = plt.subplots(figsize=(5.0, 3.2))
    supplies = (1.7, 1.8, 1.9)
    for variant, name in (("bank", "PMOS bank at full overdrive"), ("gated", "one gate-tuned PMOS")):
        try:
            frequencies = [figures[f"free_{variant}_{level}_mhz"] for level in ("low", "mid", "high")]
        except KeyError as error:
            raise CurveError(f"{log} does not print {error}") from None
        axes.plot(supplies, frequencies, marker="o",
                  label=f"{name}, {figures[f'pushing_{variant}_pct']:.1f}% per 100 mV")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("quiet free-running frequency (MHz)")
    axes.set_title(f"Supply pushing, code 4, tt, schematic core\n{label}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves; every PNG is generated")
    parser.add_argument("--model", type=Path, required=True, help="make model-corners records")
    parser.add_argument("--model-label", required=True)
    parser.add_argument("--run", type=Path, required=True, help="folder of a whole signoff run")
    parser.add_argument("--run-label", required=True)
    parser.add_argument("--gatetuned", type=Path, required=True, help="gatetuned bench log")
    parser.add_argument("--gatetuned-label", required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("curves: matplotlib is missing; make curves installs it", file=sys.stderr)
        return 1

    try:
        arguments.out.mkdir(parents=True, exist_ok=True)
        records = model_records(arguments.model)
        free_running(plt, records, arguments.model_label, arguments.out / "free_running.png")
        windows(plt, records, arguments.model_label, arguments.out / "lock_windows.png")
        wake(plt, arguments.run, arguments.run_label, arguments.out / "wake.png")
        quadrature(plt, arguments.run, arguments.run_label, arguments.out / "quadrature.png")
        pushing(plt, arguments.gatetuned, arguments.gatetuned_label, arguments.out / "pushing.png")
    except (CurveError, OSError, ValueError, KeyError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

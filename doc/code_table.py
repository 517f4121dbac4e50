#!/usr/bin/env python3
# ============================================================================
# code_table.py          Division on every band code and corner
# ============================================================================
import argparse
import json
import math
import sys
from pathlib import Path

CORNERS    = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
AMPLITUDES = (400, 200)
INPUTS     = (2.30, 2.45, 2.60)
TARGET_MHZ = 925.0


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{what} is not a finite number: {value!r}")
    return float(value)


def check(record, corner):
    """Index a corner's record by (code, amplitude, input), or say what is wrong."""
    if not isinstance(record, dict):
        raise RecordError("the record is not a JSON object")
    for key in ("corner", "quiet_mhz", "ranked", "runs"):
        if key not in record:
            raise RecordError(f"key {key} is missing")
    if record["corner"] != corner:
        raise RecordError(f"the record is of corner {record['corner']!r}")

    quiet = record["quiet_mhz"]
    if not isinstance(quiet, dict) or sorted(quiet) != [str(code) for code in range(8)]:
        raise RecordError("quiet_mhz must hold codes 0 to 7")
    for code, value in quiet.items():
        if value is not None:
            number(value, f"quiet_mhz of code {code}")
    ranked = record["ranked"]
    if (not isinstance(ranked, list) or not ranked
            or any(code not in range(8) or quiet[str(code)] is None for code in ranked)):
        raise RecordError(f"ranked is not a list of free-running codes: {ranked!r}")

    if not isinstance(record["runs"], list):
        raise RecordError("runs is not a list")
    runs = {}
    for run in record["runs"]:
        try:
            key = (run["code"], run["vin_mv"], round(number(run["input_ghz"], "input_ghz"), 2))
            divides = run["divides"]
            wake = number(run["wake_ns"], "wake_ns")
        except (KeyError, TypeError) as error:
            raise RecordError(f"a run lacks code, vin_mv, input_ghz, divides or wake_ns ({error})")
        if not isinstance(divides, bool):
            raise RecordError(f"divides is not true or false: {divides!r}")
        if key in runs:
            raise RecordError(f"run {key} appears twice")
        runs[key] = (divides, wake)
    expected = {(code, amplitude, ghz) for code in range(8)
                for amplitude in AMPLITUDES for ghz in INPUTS}
    if set(runs) != expected:
        missing = sorted(expected - set(runs))
        raise RecordError(f"{len(runs)} runs, expected {len(expected)}"
                          + (f", first missing {missing[0]}" if missing else ""))
    return {"quiet": quiet, "ranked": ranked, "runs": runs}


def load(folder):
    records = {}
    for corner in CORNERS:
        path = folder / f"{corner}.json"
        if not path.is_file():
            continue
        try:
            records[corner] = check(json.loads(path.read_text()), corner)
        except json.JSONDecodeError as error:
            raise RecordError(f"{path} is not JSON ({error})")
        except RecordError as error:
            raise RecordError(f"{path}: {error}")
    return records


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def serving(record, amplitude):
    return [code for code in range(8)
            if all(record["runs"][(code, amplitude, ghz)][0] for ghz in INPUTS)]


def band_cell(record, code, amplitude):
    verdicts = [record["runs"][(code, amplitude, ghz)] for ghz in INPUTS]
    failing = [f"{ghz:.2f}" for ghz, (divides, _) in zip(INPUTS, verdicts) if not divides]
    if not failing:
        return f"{max(wake for _, wake in verdicts):.1f}"
    if len(failing) == len(INPUTS):
        return "fails all"
    return "fails " + ", ".join(failing)


def codes_text(codes):
    return ", ".join(str(code) for code in codes) or "none"


def simple_table(header, rows):
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def table(records, run):
    header = ["Code"] + list(CORNERS)
    failed = "run failed"

    quiet_rows = []
    for code in range(8):
        row = [str(code)]
        for corner in CORNERS:
            record = records.get(corner)
            value = None if record is None else record["quiet"][str(code)]
            row.append(failed if record is None else
                       "not running" if value is None else f"{value:.0f}")
        quiet_rows.append(row)

    band_rows = {}
    for amplitude in AMPLITUDES:
        band_rows[amplitude] = [
            [str(code)] + [failed if corner not in records
                           else band_cell(records[corner], code, amplitude)
                           for corner in CORNERS]
            for code in range(8)]

    summary = []
    every = {amplitude: set(range(8)) for amplitude in AMPLITUDES}
    for corner in CORNERS:
        record = records.get(corner)
        if record is None:
            summary.append([corner] + [failed] * 4)
            continue
        nearest = record["ranked"][0]
        following = record["ranked"][1] if len(record["ranked"]) > 1 else "none"
        free = record["quiet"][str(nearest)]
        row = [corner, f"{nearest}, then {following}", f"{free:.0f} ({(free / TARGET_MHZ - 1) * 100:+.1f}%)"]
        for amplitude in AMPLITUDES:
            codes = serving(record, amplitude)
            every[amplitude] &= set(codes)
            row.append(codes_text(codes))
        summary.append(row)
    if len(records) == len(CORNERS):
        summary.append(["every corner", "", ""] + [codes_text(sorted(every[amplitude]))
                                                    for amplitude in AMPLITUDES])
    else:
        summary.append(["every corner", "", ""] + ["incomplete"] * len(AMPLITUDES))

    lines = [
        ".. Generated by doc/code_table.py from the codes bench runs of",
        f".. make codes at commit {run}. Do not edit.",
        "",
        "The table below gives the quiet free-running frequency of every code at",
        f"every corner in MHz, with the input off and pd low, from ``make codes`` at {run}.",
        "",
    ]
    lines += simple_table(header, quiet_rows)
    for amplitude in AMPLITUDES:
        lines += [
            "",
            f"The table below gives, for a {amplitude} mV p-p differential input, the",
            "longest wake time in ns over 2.30, 2.45 and 2.60 GHz where the code divides",
            "all three, and the inputs that it fails otherwise.",
            "",
        ]
        lines += simple_table(header, band_rows[amplitude])
    lines += [
        "",
        "The table below gives, at each corner, the two codes whose quiet frequency",
        "is nearest 925 MHz on a log scale, the nearer one's quiet frequency and",
        "offset, and the codes that divide all three inputs at each amplitude.",
        "",
    ]
    lines += simple_table(["Corner", "Nearest codes", "Quiet frequency (MHz)",
                         "Whole band, 400 mV", "Whole band, 200 mV"], summary)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="tabulate the codes bench's records")
    parser.add_argument("folder", type=Path, help="folder of CORNER.json records")
    parser.add_argument("--run", required=True, help="the commit that made the records")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    if not arguments.folder.is_dir():
        print(f"code_table: {arguments.folder} is not a folder", file=sys.stderr)
        return 1
    try:
        records = load(arguments.folder)
    except RecordError as error:
        print(f"code_table: {error}", file=sys.stderr)
        return 1
    if not records:
        print(f"code_table: no corner record in {arguments.folder}", file=sys.stderr)
        return 1
    arguments.out.write_text(table(records, arguments.run))
    missing = [corner for corner in CORNERS if corner not in records]
    if missing:
        print(f"code_table: no record of {', '.join(missing)}, tabulated as failed",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

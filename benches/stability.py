#!/usr/bin/env python3
# ============================================================================
# stability.py          Phase margin of the bias feedback loops
# ============================================================================
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from todiv import MeasureError, loop  # noqa: E402
from todiv.netlist import renamed, subcircuit  # noqa: E402
from todiv.bench import ROOT, environment, figure, guarded, note, run_ngspice  # noqa: E402

BIAS  = "todiv_bias"
TOP   = "todiv"
PROBE = "loopgate"
SWEEP = "dec 40 1e3 1e11"


@dataclass
class Loop:
    name: str
    device: str
    net: str
    output: str


# Each loop is broken at the gate of its output device, between the gate
# (the loop's input side) and the net that drives it. An extraction names
# its devices anew, so there the device is the one whose gate is on the
# loop's net and whose drain or source is on its output.
LOOPS = (
    Loop("vck",  "XMckout",  "clockgate", "vck"),
    Loop("vbin", "XMbinout", "bingate",   "vbin"),
    Loop("vbn",  "XMtail",   "vbn",       "tailreplica"),
)


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------
def probed_bias(body, case, source):
    """Copy of the bias cell with the loop's gate on the probe."""
    name = f"{BIAS}_{case.name}"
    lines = renamed(body, name)

    if any(PROBE in line.lower().split() for line in lines):
        raise MeasureError(f"{source}: {BIAS} already has a net named {PROBE}")

    # instance: name drain gate source bulk model
    found = [k for k, line in enumerate(lines) if line.split()[0].lower() == case.device.lower()]
    if not found:
        found = [k for k, line in enumerate(lines[1:-1], 1)
                 if len(line.split()) >= 6 and line.split()[0].lower().startswith("x")
                 and line.split()[2].lower() == case.net
                 and case.output in (line.split()[1].lower(), line.split()[3].lower())]
    if not found:
        raise MeasureError(f"{source}: device {case.device} of the {case.name} loop not found in {BIAS}, "
                           f"nor a device with its gate on {case.net} and its drain on {case.output}")
    if len(found) > 1:
        raise MeasureError(f"{source}: device {case.device} appears {len(found)} times in {BIAS}")
    fields = lines[found[0]].split()
    if len(fields) < 6:
        raise MeasureError(f"{source}: {case.device} is not a four-terminal device")
    if fields[2].lower() != case.net:
        raise MeasureError(
            f"{source}: gate of {case.device} is on {fields[2]}, the {case.name} loop needs net {case.net}")
    fields[2] = PROBE
    lines[found[0]] = " ".join(fields)

    probe = [f"Vloop {PROBE} {case.net} dc 0 ac {{loop_v}}",
             f"Iloop 0 {PROBE} dc 0 ac {{loop_i}}"]
    return name, lines[:-1] + probe + lines[-1:]


def probed_top(body, bias_name, source):
    """Copy of the top level that places the probed bias cell."""
    lines = list(body)
    found = [k for k, line in enumerate(lines)
             if line.split()[0].lower().startswith("x") and line.split()[-1].lower() == BIAS]
    if len(found) != 1:
        raise MeasureError(f"{source}: {TOP} places {BIAS} {len(found)} times, expected once")
    fields = lines[found[0]].split()
    lines[found[0]] = " ".join(fields[:-1] + [bias_name])
    return lines, fields[0].lower()


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def write_deck(folder, case, cells, run, v_ac, i_ac):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # The harness places todiv by name, so the probed copy keeps that name
    # and the deck leaves spice/todiv.spice out.
    probed = folder / f"{case.name}_cells.spice"
    bias_name, bias = probed_bias(cells.bias, case, netlist)
    top, instance = probed_top(cells.top, bias_name, "spice/todiv.spice")
    probed.write_text("\n".join(bias + [""] + top) + "\n")

    node = f"v(xh.xdut.{instance}.{PROBE})"
    current = f"v.xh.xdut.{instance}.vloop#branch"
    deck = folder / f"{case.name}_{run}.sp"
    data = folder / f"{case.name}_{run}.txt"
    lines = [
        f"* {case.name} loop, {run} injection",
        f".include {header}",
        f".include {netlist}",
        f".include {probed}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        f".param loop_v={v_ac} loop_i={i_ac}",
        "",
        "* supplies",
        "Vdd  vdd  0 {vdd}",
        "Vddl vddl 0 {vdd}",
        "Vddr vddr 0 {vdd}",
        "",
        "* pd low, code 4, input quiet at its common mode",
        "Vpd  pdsrc 0 0",
        "Vb2  b2src 0 {vdd}",
        "Vb1  b1src 0 0",
        "Vb0  b0src 0 0",
        "Xh vdd vddl vddr 0 pdsrc b2src b1src b0src 0 0 vinp vinn outip outin outqp outqn outdp outdn todiv_harness vin_pp=0",
        "",
        ".control",
        "option num_threads=1", "option klu",
        f"ac {SWEEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {node} {current}",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    return deck, data, node, current


def simulate(folder, case, cells, run, v_ac, i_ac):
    deck, data, node, current = write_deck(folder, case, cells, run, v_ac, i_ac)
    run_ngspice(deck, data)
    record = loop.load_ac(data, [node, current])
    return record["frequency"], record[node], record[current]


# ----------------------------------------------------------------------------
# Loops
# ----------------------------------------------------------------------------
@dataclass
class Cells:
    bias: list
    top: list


def measure_loop(folder, case, cells):
    runs = [("voltage", 1, 0), ("current", 0, 1)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        (frequency, v_voltage, i_voltage), (other, v_current, i_current) = pool.map(
            lambda run: simulate(folder, case, cells, *run), runs)
    if frequency.shape != other.shape or not (frequency == other).all():
        raise MeasureError(f"{case.name} loop: the two injection runs have different frequency axes")

    try:
        gain = loop.tian(v_voltage, i_voltage, v_current, i_current)
        result = loop.margin(frequency, gain)
    except MeasureError as error:
        raise MeasureError(f"{case.name} loop: {error}") from None
    note(f"{case.name} loop: {result.phase_deg:.1f} deg at {result.unity_hz / 1e6:.1f} MHz, "
         f"{result.low_gain_db:.1f} dB at {frequency[0]:.0f} Hz, "
         f"{result.crossings} unity crossing{'s' if result.crossings > 1 else ''}")
    return result


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: cannot be read ({error})") from None
    top = (ROOT / "spice" / "todiv.spice").read_text()
    cells = Cells(bias=subcircuit(text, BIAS, netlist),
                  top=subcircuit(top, TOP, "spice/todiv.spice"))

    margins = {case.name: measure_loop(folder, case, cells) for case in LOOPS}
    name, worst = loop.worst(margins)
    note(f"worst: {name} loop")
    figure("phase_margin_deg", worst.phase_deg)


def main():
    return guarded("stability", run)


if __name__ == "__main__":
    sys.exit(main())

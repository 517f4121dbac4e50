# ============================================================================
# blocks.py           Block benches for the ring model
# ============================================================================
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import loop, wave
from .bench import ROOT, Run, environment, run_ngspice, write_deck
from .errors import MeasureError

CODES        = range(8)
READ_CLOCK   = 1.2      # V across the clock source, 0.6 V at the gates
STEER_SHARE  = 0.9
GAIN_SPAN    = 0.02     # V either side of a balanced input
FULL_INPUT   = 0.4      # V differential, sense pair fully switched
CAP_FREQ     = 1e9
CAP_CODES    = (4, 7)
CLOCK_FREQ   = 2.45e9
CLOCK_AMP    = 0.48     # V per side at the source, 0.31 V at the gates as in the IP at tt
INPUT_AMP    = 0.2      # V per side
INPUT_EDGE   = 50e-12
CLOCK_TSTOP  = 20e-9
CLOCK_HOLD   = 8e-9     # last part of the clocked run that is judged
SLICE_WORKERS = 4      # ngspice runs of the slice at once, one a code
SETTLE_TPD   = 0.2e-9
SETTLE_STOP  = 40e-9
SETTLE_FINAL = 10e-9    # last part of the record that gives the final value
CONDUCTANCE_FREQ = 1e6  # low enough that the node capacitance does not count
WAVE_START   = 4e-9     # clock lines and ring running from the biased start
WAVE_SPAN    = 2e-9     # least time transformed, in whole groups of 4 periods
WAVE_POINTS  = 64       # grid points an input period for the transform
WAVE_VIN_PP  = 0.4      # V differential, as in the harness and the model
WAVE_WORKERS = 2

BANK = {0: "w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        1: "w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16",
        2: "w=2 l=0.35 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74"}


# ----------------------------------------------------------------------------
# Measurement helpers
# ----------------------------------------------------------------------------
def _checked(name, *arrays, points=2):
    result = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.ndim != 1 or array.size < points:
            raise MeasureError(f"{name}: needs at least {points} points, got shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: a value is not finite")
        result.append(array)
    if len({array.size for array in result}) != 1:
        raise MeasureError(f"{name}: arrays differ in length")
    return result


def slope_at_zero(x, y):
    """Slope of y against x at x = 0 from a cubic fit of a sweep across 0."""
    x, y = _checked("slope", x, y, points=5)
    if not (x.min() < 0 < x.max()):
        raise MeasureError(f"slope: sweep {x.min():.3g} to {x.max():.3g} does not cross 0")
    return float(np.polyfit(x, y, 3)[2])


def end_swing(x, y):
    """Mean magnitude of y at both ends of a sweep across 0."""
    x, y = _checked("swing", x, y, points=2)
    if not (x[0] < 0 < x[-1]):
        raise MeasureError(f"swing: sweep {x[0]:.3g} to {x[-1]:.3g} does not cross 0")
    if y[0] * y[-1] >= 0:
        raise MeasureError(f"swing: output {y[0]:.3g} and {y[-1]:.3g} do not change sign")
    return float((abs(y[0]) + abs(y[-1])) / 2)


def _crossing(x, y, level):
    above = y >= level
    edges = np.flatnonzero(above[1:] != above[:-1])
    if edges.size != 1:
        raise MeasureError(f"steer: share crosses {level:.3g} {edges.size} times, once is needed")
    k = edges[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def steer_voltage(vk, share, level=STEER_SHARE):
    """Clock differential that steers level of the tail into one latch.

    share is the first latch's part of the tail against the clock
    differential vk. Both sides of the sweep are read and averaged.
    """
    vk, share = _checked("steer", vk, share, points=3)
    if share[0] > 1 - level or share[-1] < level:
        raise MeasureError(f"steer: share runs {share[0]:.3g} to {share[-1]:.3g}, "
                           f"not past {1 - level:.3g} and {level:.3g}")
    upper = _crossing(vk, share, level)
    lower = _crossing(vk, share, 1 - level)
    if not lower < 0 < upper:
        raise MeasureError(f"steer: crossings at {lower:.3g} and {upper:.3g} V do not bracket 0")
    return (upper - lower) / 2


def moving_average(t, v, window):
    """Mean of v over a window centred on each point of a uniform grid."""
    t, v = _checked("average", t, v)
    step = window / 50
    grid = np.arange(t[0], t[-1], step)
    resampled = np.interp(grid, t, v)
    count = max(int(round(window / step)), 1)
    if count >= grid.size:
        raise MeasureError(f"average: window {window:.3g} s is longer than the record")
    # running sum, so that the cost does not grow with the window
    total = np.concatenate(([0.0], np.cumsum(resampled)))
    centres = grid[:grid.size - count + 1] + (count - 1) * step / 2
    return centres, (total[count:] - total[:-count]) / count


def settle_time(t, v, start, final_span, limit=0.01):
    """Time from start after which v stays within limit of its final step.

    The final value is the mean of v over the last final_span seconds.
    Returns the time and the final value.
    """
    t, v = _checked("settling", t, v, points=10)
    if not start < t[-1] - final_span:
        raise MeasureError(f"settling: start {start:.3g} s leaves no final span in the record")
    final = float(np.mean(v[t >= t[-1] - final_span]))
    initial = float(v[min(np.searchsorted(t, start), t.size - 1)])
    step = final - initial
    if abs(step) < 1e-6:
        raise MeasureError("settling: no step between the start and the final value")
    inside = (t >= start) & (t < t[-1] - final_span)
    index = np.flatnonzero(inside & (np.abs(v - final) > limit * abs(step)))
    if index.size == 0:
        raise MeasureError(f"settling: error never exceeds {limit:.3g} of the step")
    if index[-1] + 1 >= t.size or not inside[index[-1] + 1]:
        raise MeasureError(f"settling: still outside {limit:.3g} of the step "
                           "where the final value is taken")
    return float(t[index[-1] + 1] - start), final



def period_peaks(t, v, period, span):
    """Median over the last span seconds of each period's peak |v|."""
    t, v = _checked("peaks", t, v, points=10)
    count = int(span / period)
    if count < 2 or t[-1] - t[0] < count * period:
        raise MeasureError(f"peaks: record of {t[-1] - t[0]:.3g} s holds no {span:.3g} s span")
    peaks = []
    for k in range(count):
        stop = t[-1] - k * period
        inside = (t > stop - period) & (t <= stop)
        if not np.any(inside):
            raise MeasureError(f"peaks: no sample in clock period {k}")
        peaks.append(np.max(np.abs(v[inside])))
    return float(np.median(peaks))


def fundamental(t, v, frequency, start, periods):
    """Complex amplitude of v at frequency over whole periods from start."""
    t, v = _checked("fundamental", t, v, points=10)
    if periods < 1 or frequency <= 0:
        raise MeasureError(f"fundamental: {periods} periods at {frequency:.4g} Hz")
    stop = start + periods / frequency
    if t[0] > start or t[-1] < stop - 1e-3 / frequency:
        raise MeasureError(f"fundamental: record {t[0]:.4g} to {t[-1]:.4g} s does not hold "
                           f"{start:.4g} to {stop:.4g} s")
    grid = start + np.arange(periods * WAVE_POINTS) / (WAVE_POINTS * frequency)
    values = np.interp(grid, t, v)
    return complex(2 * np.mean(values * np.exp(-2j * math.pi * frequency * grid)))


def gain_at(frequency, gain, targets):
    """Gain magnitude interpolated on log frequency at each target frequency."""
    frequency, magnitude = _checked("gain", frequency, np.abs(gain))
    result = {}
    for target in targets:
        if not frequency[0] <= target <= frequency[-1]:
            raise MeasureError(f"gain: {target:.4g} Hz lies outside "
                               f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
        result[target] = float(np.interp(math.log(target), np.log(frequency), magnitude))
    return result


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
def _netlist_includes(latch):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    lines = [f".include {header}", f".include {netlist}"]

    # The whole-IP netlist holds the flat extracted core, which has no
    # latch subcircuit, while the schematic netlist includes it.
    if latch:
        try:
            text = Path(netlist).read_text()
        except OSError as error:
            raise MeasureError(f"netlist {netlist} cannot be read ({error})") from None
        if not re.search(r"^\s*\.subckt\s+todiv_latch\b", text, re.IGNORECASE | re.MULTILINE):
            lines.append(f".include {ROOT / 'spice' / 'todiv_latch.spice'}")
    return lines


def _bias(code):
    lines = [
        "* supplies",
        "Vdd  vdd  0 {vdd}",
        "Vddr vddr 0 {vdd}",
        "",
        "* bias, pd low, band pins through 1 kohm",
        "Iref vddr iref 50u",
        "Vpd  pdsrc 0 dc 0",
    ]
    for bit in (2, 1, 0):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"Vb{bit}  b{bit}src 0 dc {level}")
    lines += [
        "XRpd pdsrc pd    0 sky130_fd_pr__res_high_po w=1 l=1.9 $ 1 kohm pin drive",
        "XRb2 b2src band2 0 sky130_fd_pr__res_high_po w=1 l=1.9 $ as XRpd",
        "XRb1 b1src band1 0 sky130_fd_pr__res_high_po w=1 l=1.9 $ as XRpd",
        "XRb0 b0src band0 0 sky130_fd_pr__res_high_po w=1 l=1.9 $ as XRpd",
        "Xbias iref pd band2 band1 band0 vbn vck vbin bk2 bk1 bk0 vdd 0 todiv_bias",
        "",
        "* clock lines biased from vck as in todiv_inbuf",
        "XRbp ckp vck 0 sky130_fd_pr__res_high_po w=1 l=5 $ 2 kohm, as XRbp",
        "XRbn ckn vck 0 sky130_fd_pr__res_high_po w=1 l=5 $ as XRbp",
    ]
    return lines


NFET  = "sky130_fd_pr__nfet_01v8"
CLOCK = f"{NFET} w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74"
TAIL  = f"{NFET} w=50 l=0.15 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08"
LONG  = f"{NFET} w=1 l=2.85 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
SHORT = f"{NFET} w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"

# latch 1's sense devices, whose output conductance reading adds to the loads
SENSE_P = "@m.x1.xmsp.msky130_fd_pr__nfet_01v8"
SENSE_N = "@m.x1.xmsn.msky130_fd_pr__nfet_01v8"


def _slice():
    lines = [
        "",
        "* ring cut open before latch 1, latches 3 and 4 load latch 2 as in the core",
        "X1 inp inn l1p l1n s1 bk2 bk1 bk0 vdd 0 todiv_latch",
        "X2 l1p l1n l2p l2n s2 bk2 bk1 bk0 vdd 0 todiv_latch",
        "X3 l2p l2n l3p l3n s3 bk2 bk1 bk0 vdd 0 todiv_latch",
        "X4 l3p l3n l4p l4n s4 bk2 bk1 bk0 vdd 0 todiv_latch",
        "",
        "* clock pairs and tail mirrors, copies of todiv_core",
        f"XKa1 s1 ckp taila 0 {CLOCK} $ as XKa1 of the core",
        f"XKa2 s2 ckn taila 0 {CLOCK} $ as XKa1",
        f"XKb3 s3 ckp tailb 0 {CLOCK} $ as XKa1",
        f"XKb4 s4 ckn tailb 0 {CLOCK} $ as XKa1",
        f"XTa taila vbn 0 0 {TAIL} $ as XTa of the core",
        f"XTb tailb vbn 0 0 {TAIL} $ as XTa",
        "",
        "* output-buffer inputs, the core's dummy loads on every latch",
        "* The core carries them on latches 2 and 4 and the buffers hang on 1 and",
        "* 3, so every latch output sees the same load here.",
    ]
    for k in (1, 2, 3, 4):
        lines += [
            f"XD{k}p  vdd  l{k}p dum{k} 0 {LONG} $ as XD2p of the core",
            f"XD{k}n  vdd  l{k}n dum{k} 0 {LONG} $ as XD2p",
            f"XD{k}t  dum{k} vbn 0 0 {SHORT} $ as XD2t",
            f"XD{k}cp 0 l{k}p 0 0 {SHORT} $ as XD2cp",
            f"XD{k}cn 0 l{k}n 0 0 {SHORT} $ as XD2cp",
        ]
    return lines


def _code_pins(vdd, code):
    return [f"alter vb{bit} dc = {vdd if (code >> bit) & 1 else 0:.6g}" for bit in (2, 1, 0)]


def _finish(deck, lines):
    deck.write_text("\n".join(lines) + "\n.end\n")


# ----------------------------------------------------------------------------
# Latch slice
# ----------------------------------------------------------------------------
def _dc_sources():
    return [
        "",
        "* clock differential through 2 kohm per side, half of it at the gates",
        "Vclk ckpsrc cknsrc dc 0",
        "XRsp ckpsrc ckp 0 sky130_fd_pr__res_high_po w=1 l=5 $ as XRbp",
        "XRsn cknsrc ckn 0 sky130_fd_pr__res_high_po w=1 l=5 $ as XRbp",
        "",
        "* latch 1 input, a differential source around a common mode",
        "Vcm  incm 0 dc {vdd - 0.3}",
        "XRcp incm inpsrc 0 sky130_fd_pr__res_high_po w=1 l=5 $ 2 kohm, about a latch output",
        "XRcn incm innsrc 0 sky130_fd_pr__res_high_po w=1 l=5 $ as XRcp",
        "Vin  inpsrc innsrc dc 0",
        "XRip inpsrc inp 0 sky130_fd_pr__res_high_po w=1 l=5 $ as XRcp",
        "XRin innsrc inn 0 sky130_fd_pr__res_high_po w=1 l=5 $ as XRcp",
    ]


def _latch_dc_deck(folder, vdd, code):
    deck = folder / f"latch_dc{code}.sp"
    id1 = "@m.xka1.msky130_fd_pr__nfet_01v8[id]"
    id2 = "@m.xka2.msky130_fd_pr__nfet_01v8[id]"
    lines = [f"* Todiv latch slice, DC sweeps and node capacitance, code {code}"]
    lines += _netlist_includes(latch=True)
    lines += _bias(0)
    lines += _dc_sources()
    lines += [
        "",
        "* differential test current for the node capacitance",
        "Iinj l1p l1n dc 0 ac 1",
        "",
        "* one side's bank, copied with its drain held at latch 1's output",
    ]
    for bit in (2, 1, 0):
        lines += [
            f"Vbank{bit} bank{bit} 0 dc {{vdd - 0.3}} ac 1",
            f"XBank{bit} bank{bit} bk{bit} vdd vdd sky130_fd_pr__pfet_01v8 {BANK[bit]} $ as XLp{bit}",
        ]
    lines += _slice()

    # Each code's input common mode is latch 1's own output common mode in
    # the same clock state, found by two passes, so that the sense pair sits
    # where a ring latch of that code drives it.
    control = [
        "",
        ".control",
        "option num_threads=1", "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(l1p) v(l1n) v(ckp) v(ckn) {id1} {id2}",
    ]
    control += _code_pins(vdd, code)
    settle_cm = ["op", "let cm = (v(l1p) + v(l1n)) / 2", "alter vcm dc = cm"] * 2 + ["op"]
    control += ["alter vin dc = 0", "alter vclk dc = 0"] + settle_cm
    control += ["let half = (v(l1p) + v(l1n)) / 2",
                f"let gsp = {SENSE_P}[gds]",
                f"let gsn = {SENSE_N}[gds]",
                f"print gsp gsn > {folder / f'gdshalf{code}.txt'}",
                f"ac lin 3 {CONDUCTANCE_FREQ:.6g} {2 * CONDUCTANCE_FREQ:.6g}",
                f"wrdata {folder / f'ghalf{code}.txt'} v(l1p) v(l1n)"]
    control += [f"alter vbank{bit} dc = half" for bit in (2, 1, 0)]
    if code == 4:
        control += ["op", "let bankvth = @m.xbank2.msky130_fd_pr__pfet_01v8[vth]",
                    f"print bankvth > {folder / 'bank_vth.txt'}"]
    control += [f"dc vin {-GAIN_SPAN} {GAIN_SPAN} {GAIN_SPAN / 10}",
                f"wrdata {folder / f'half{code}.txt'} v(l1p) v(l1n)"]
    if code in CAP_CODES:
        control += [f"save v(l1p) v(l1n) i(vbank2) i(vbank1) i(vbank0)",
                    f"ac lin 3 {CAP_FREQ / 2} {CAP_FREQ * 1.5}",
                    f"wrdata {folder / f'cap{code}.txt'} v(l1p) v(l1n) i(vbank2) i(vbank1) i(vbank0)",
                    f"save v(l1p) v(l1n) v(ckp) v(ckn) {id1} {id2}"]
    if code == 4:
        control += [f"dc vclk {-2 * READ_CLOCK} {2 * READ_CLOCK} 0.02",
                    f"wrdata {folder / 'steer.txt'} v(ckp) v(ckn) {id1} {id2}"]

    control += [f"dc vin {-FULL_INPUT} {FULL_INPUT} {FULL_INPUT}",
                f"wrdata {folder / f'halfswing{code}.txt'} v(l1p) v(l1n)"]
    control += [".endc"]
    _finish(deck, lines + control)
    return deck


def _latch_read_deck(folder, vdd, input_cm):
    # The whole tail in latch 1, with its input at the mean common mode that
    # a latch output holds under the clock, which is where a reading latch's
    # input sits in the ring.
    deck = folder / "latch_read.sp"
    lines = ["* Todiv latch slice, read-phase DC sweeps"]
    lines += _netlist_includes(latch=True)
    lines += _bias(0)
    lines += _dc_sources()
    lines += ["", "* differential test current for the node conductance", "Iinj l1p l1n dc 0 ac 1"]
    lines += _slice()
    control = ["", ".control", "option num_threads=1", "option klu", "set wr_singlescale", "set wr_vecnames",
               "save v(l1p) v(l1n)", f"alter vclk dc = {READ_CLOCK}"]
    for code in CODES:
        control.append(f"* code {code}")
        control += _code_pins(vdd, code)
        control += [f"alter vcm dc = {input_cm[code]:.6g}",
                    f"dc vin {-GAIN_SPAN} {GAIN_SPAN} {GAIN_SPAN / 10}",
                    f"wrdata {folder / f'read{code}.txt'} v(l1p) v(l1n)",
                    f"dc vin {-FULL_INPUT} {FULL_INPUT} {FULL_INPUT}",
                    f"wrdata {folder / f'swing{code}.txt'} v(l1p) v(l1n)"]

        # node conductance with the whole tail and with none, balanced input
        control += ["alter vin dc = 0",
                    f"ac lin 3 {CONDUCTANCE_FREQ:.6g} {2 * CONDUCTANCE_FREQ:.6g}",
                    f"wrdata {folder / f'gread{code}.txt'} v(l1p) v(l1n)",
                    "op",
                    f"let gsp = {SENSE_P}[gds]",
                    f"let gsn = {SENSE_N}[gds]",
                    f"print gsp gsn > {folder / f'gds{code}.txt'}",
                    f"alter vclk dc = {-READ_CLOCK}",
                    f"ac lin 3 {CONDUCTANCE_FREQ:.6g} {2 * CONDUCTANCE_FREQ:.6g}",
                    f"wrdata {folder / f'ghold{code}.txt'} v(l1p) v(l1n)",
                    f"alter vclk dc = {READ_CLOCK}"]
    control += [".endc"]
    _finish(deck, lines + control)
    return deck


def _latch_clocked_deck(folder, vdd, common, code):
    deck = folder / f"latch_clocked{code}.sp"
    period = 4 / CLOCK_FREQ
    width = period / 2 - INPUT_EDGE

    # Input edges sit in the middle of ckn high, where latch 4 switches in
    # the ring, a quarter clock period before latch 1 starts to read.
    delay = 0.75 / CLOCK_FREQ - INPUT_EDGE / 2
    timing = f"{delay:.6g} {INPUT_EDGE:.6g} {INPUT_EDGE:.6g} {width:.6g} {period:.6g}"
    low, high = common[code] - INPUT_AMP, common[code] + INPUT_AMP
    lines = [f"* Todiv latch slice, clocked at {CLOCK_FREQ / 1e9:.3g} GHz"]
    lines += _netlist_includes(latch=True)
    lines += _bias(code)
    lines += [
        "",
        "* clock, AC-coupled as from the input buffer",
        f"Vckp ckpsrc 0 dc 0.9 sin(0.9 {CLOCK_AMP} {CLOCK_FREQ:.6g} 0 0 0)",
        f"Vckn cknsrc 0 dc 0.9 sin(0.9 {CLOCK_AMP} {CLOCK_FREQ:.6g} 0 0 180)",
        "XRsp ckpsrc ckpdrive 0 sky130_fd_pr__res_high_po w=3 l=8 $ 1 kohm, as XRlp of todiv_inbuf",
        "XRsn cknsrc ckndrive 0 sky130_fd_pr__res_high_po w=3 l=8 $ as XRsp",
        "XCckp ckpdrive ckp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, as XCckp",
        "XCckn ckndrive ckn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ as XCckp",
        "",
        "* quarter-rate input square",
        f"Vinp inpsrc 0 pulse({low:.6g} {high:.6g} {timing})",
        f"Vinn innsrc 0 pulse({high:.6g} {low:.6g} {timing})",
        "XRip inpsrc inp 0 sky130_fd_pr__res_high_po w=1 l=5 $ 2 kohm, about a latch output",
        "XRin innsrc inn 0 sky130_fd_pr__res_high_po w=1 l=5 $ as XRip",
    ]
    lines += _slice()
    control = ["", ".control", "option num_threads=1", "option klu", "set wr_singlescale", "set wr_vecnames",
               "save v(l1p) v(l1n) v(ckp) v(ckn)"]
    control += [f"tran 10p {CLOCK_TSTOP:.6g}",
                f"wrdata {folder / f'clocked{code}.txt'} v(l1p) v(l1n) v(ckp) v(ckn)",
                ".endc"]
    _finish(deck, lines + control)
    return deck


def _difference(path, plus, minus, scale):
    data = wave.load(path, [plus, minus], scale=scale)
    return data[scale], data[plus] - data[minus]


def printed(path, name, count):
    """Values of a control-block print of name, in the order of the file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path} cannot be read ({error})") from None
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != count:
        raise MeasureError(f"{path}: {len(values)} lines print {name}, {count} expected")
    try:
        return [float(value) for value in values]
    except ValueError as error:
        raise MeasureError(f"{path}: {name} is not a number ({error})") from None


def latch_figures(folder, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}

    # balanced clock: half the tail, every code
    def balanced(code):
        run_ngspice(_latch_dc_deck(folder, vdd, code), folder / f"halfswing{code}.txt")
    with ThreadPoolExecutor(max_workers=SLICE_WORKERS) as pool:
        list(pool.map(balanced, CODES))
    figures["bank_overdrive_v"] = vdd - abs(printed(folder / "bank_vth.txt", "bankvth", 1)[0])
    common = {}
    for code in CODES:
        half = wave.load(folder / f"half{code}.txt", ["v(l1p)", "v(l1n)"], scale="v-sweep")
        x, y = half["v-sweep"], half["v(l1p)"] - half["v(l1n)"]
        figures[f"gain_half_code{code}"] = slope_at_zero(x, y)
        middle = int(np.argmin(np.abs(x)))
        common[code] = float(half["v(l1p)"][middle] + half["v(l1n)"][middle]) / 2
        figures[f"common_mode_code{code}"] = common[code]
        x, y = _difference(folder / f"halfswing{code}.txt", "v(l1p)", "v(l1n)", "v-sweep")
        figures[f"swing_half_code{code}"] = end_swing(x, y)
        node = node_conductance(folder / f"ghalf{code}.txt") * 1e6
        figures[f"conductance_half_code{code}_us"] = node
        figures[f"load_half_code{code}_us"] = node - sense_gds(folder / f"gdshalf{code}.txt") * 1e6

    # steering
    id1 = "@m.xka1.msky130_fd_pr__nfet_01v8[id]"
    id2 = "@m.xka2.msky130_fd_pr__nfet_01v8[id]"
    steer = wave.load(folder / "steer.txt", ["v(ckp)", "v(ckn)", id1, id2], scale="v-sweep")
    total = steer[id1] + steer[id2]
    if np.any(total <= 0):
        raise MeasureError("steer: the clock pair carries no tail current")
    figures["steer_v"] = steer_voltage(steer["v(ckp)"] - steer["v(ckn)"], steer[id1] / total)
    figures["tail_ua"] = float(np.interp(0.0, steer["v-sweep"], total)) * 1e6

    # node capacitance
    # The node sees half of the differential test current, so its admittance
    # is twice the current over the differential voltage. The bank copies
    # give the switched-on units' own capacitance at the same bias.
    for code in CAP_CODES:
        data = loop.load_ac(folder / f"cap{code}.txt",
                            ["v(l1p)", "v(l1n)", "i(vbank2)", "i(vbank1)", "i(vbank0)"])
        row = int(np.argmin(np.abs(data["frequency"] - CAP_FREQ)))
        omega = 2 * math.pi * data["frequency"][row]
        node = (2 / (data["v(l1n)"] - data["v(l1p)"]))[row].imag / omega
        bank = sum(-data[f"i(vbank{bit})"][row].imag / omega
                   for bit in (2, 1, 0) if (code >> bit) & 1)
        if node <= 0 or bank <= 0:
            raise MeasureError(f"capacitance of code {code}: node {node:.3g} F, bank {bank:.3g} F")
        if code == 4:
            figures["node_cap_ff"] = node * 1e15
        figures[f"bank_cap_code{code}_ff"] = bank * 1e15
        figures[f"cap_share_code{code}_pct"] = bank / node * 100

    # clocked slice, every code
    # one ngspice run a code, four at a time
    def clocked(code):
        run_ngspice(_latch_clocked_deck(folder, vdd, common, code), folder / f"clocked{code}.txt")
    with ThreadPoolExecutor(max_workers=SLICE_WORKERS) as pool:
        list(pool.map(clocked, CODES))
    clocked_cm = {}
    for code in CODES:
        record = wave.load(folder / f"clocked{code}.txt", ["v(l1p)", "v(l1n)", "v(ckp)", "v(ckn)"])
        t = record["time"]
        hold = t >= t[-1] - CLOCK_HOLD
        clocked_cm[code] = float(np.mean((record["v(l1p)"] + record["v(l1n)"])[hold]) / 2)
        figures[f"clocked_common_mode_code{code}"] = clocked_cm[code]
        if code == 4:
            # one peak per half period of the input, each after two reads of one sign
            figures["swing_clocked_mv"] = period_peaks(
                t, record["v(l1p)"] - record["v(l1n)"], 2 / CLOCK_FREQ, CLOCK_HOLD) * 1e3
            figures["clock_gate_amp_v"] = float(np.ptp(record["v(ckp)"][hold]) / 2)

    # whole tail, input at the clocked common mode, every code
    deck = _latch_read_deck(folder, vdd, clocked_cm)
    run_ngspice(deck, folder / f"swing{CODES[-1]}.txt")
    for code in CODES:
        x, y = _difference(folder / f"read{code}.txt", "v(l1p)", "v(l1n)", "v-sweep")
        figures[f"gain_read_code{code}"] = slope_at_zero(x, y)
        x, y = _difference(folder / f"swing{code}.txt", "v(l1p)", "v(l1n)", "v-sweep")
        figures[f"swing_read_code{code}"] = end_swing(x, y)
        for phase in ("read", "hold"):
            figures[f"conductance_{phase}_code{code}_us"] = node_conductance(
                folder / f"g{phase}{code}.txt") * 1e6

        # the sense pair's own output conductance, which the read phase adds
        # to the node beside its loads
        sense = sense_gds(folder / f"gds{code}.txt")
        figures[f"sense_gds_code{code}_us"] = sense * 1e6
        figures[f"load_read_code{code}_us"] = figures[f"conductance_read_code{code}_us"] - sense * 1e6
    return figures


def sense_gds(path):
    """Mean output conductance of latch 1's two sense devices, as printed."""
    return sum(printed(path, name, 1)[0] for name in ("gsp", "gsn")) / 2


def node_conductance(path):
    """Conductance of one latch output from the differential test current.

    The test current of 1 A flows out of l1p and into l1n, so each node sees
    half the voltage that it drives across the pair.
    """
    data = loop.load_ac(path, ["v(l1p)", "v(l1n)"])
    conductance = (2 / (data["v(l1n)"] - data["v(l1p)"]))[0].real
    if not (math.isfinite(conductance) and conductance > 0):
        raise MeasureError(f"{path}: node conductance {conductance:.4g} S is not positive")
    return float(conductance)


# ----------------------------------------------------------------------------
# Bias settling
# ----------------------------------------------------------------------------
SETTLE_NODES = {"vbn": "v(xh.xdut.vbn)", "vck": "v(xh.xdut.vck)", "vbin": "v(xh.xdut.vbin)"}


def settle_figures(folder, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = Run(name="settle", tstop=SETTLE_STOP, tpd=SETTLE_TPD,
              saved=list(SETTLE_NODES.values()))
    deck, data = write_deck(folder, run, vdd)
    run_ngspice(deck, data)
    record = wave.load(data, list(SETTLE_NODES.values()))

    # vck and vbin overshoot and ring at the fast corners, so no exponential
    # fits their approach. Each line's settling constant is therefore its 1 %
    # time over ln(100), the constant of an exponential that settles at the
    # same time. The final value is read from the line averaged over one
    # output period, because the running ring ripples every bias line.
    figures = {}
    for name, column in SETTLE_NODES.items():
        t, mean = moving_average(record["time"], record[column], 4 / run.fin)
        t99, _ = settle_time(record["time"], record[column], SETTLE_TPD, SETTLE_FINAL)
        figures[f"tau_{name}_ns"] = t99 / math.log(100) * 1e9
        figures[f"t99_{name}_ns"] = t99 * 1e9
        figures[f"final_{name}_v"] = float(np.mean(mean[t >= t[-1] - SETTLE_FINAL]))
    return figures


# ----------------------------------------------------------------------------
# Clock-line gain
# ----------------------------------------------------------------------------
def _ip_includes():
    return _netlist_includes(latch=False) + [f".include {ROOT / 'spice' / 'todiv.spice'}",
                                             f".include {ROOT / 'benches' / 'loads.spice'}"]


_IP_PINS = [
    "* pins, pd low, code 4, 1 kohm drive as in the harness",
    "Iref vddr iref 50u",
    "Vpd pdsrc 0 dc 0",
    "Vb2 b2src 0 dc {vdd}",
    "Vb1 b1src 0 dc 0",
    "Vb0 b0src 0 dc 0",
    "Rpd pdsrc pd    1k",
    "Rb2 b2src band2 1k",
    "Rb1 b1src band1 1k",
    "Rb0 b0src band0 1k",
]


def _clock_gain_deck(folder, freqs):
    deck = folder / "clock_gain.sp"
    data = folder / "clock_gain.txt"
    lower, upper = min(freqs) * 0.9, max(freqs) * 1.1
    lines = [f"* Todiv clock-line gain from the VCO, code 4, AC"]
    lines += _ip_includes()
    lines += [
        "",
        "* supplies",
        "Vdd  vdd  0 {vdd}",
        "Vddl vddl 0 {vdd}",
        "Vddr vddr 0 {vdd}",
        "",
        "* VCO, 100 ohm differential, as in the harness",
        "Vvcop vcop_src 0 dc 0.9 ac 0.5",
        "Vvcon vcon_src 0 dc 0.9 ac 0.5 180",
        "Rvcop vcop_src vinp 50",
        "Rvcon vcon_src vinn 50",
        "",
        *_IP_PINS,
        "Xdut vinp vinn iref pd band2 band1 band0 0 0 outip outin outqp outqn outdp outdn vdd 0 todiv",
        "",
        "* next-stage loads of the harness",
        "Xlbias vddl vddr 0 lvbn lvck lvbin todiv_load_bias",
        "Xloadi outip outin lvbn lvbin lvck vddl 0 todiv_load",
        "Xloadq outqp outqn lvbn lvbin lvck vddl 0 todiv_load",
        "Xloadd outdp outdn lvbn lvbin lvck vddl 0 todiv_load",
        "",
        ".control",
        "option num_threads=1", "option klu",
        "save v(xdut.ckp) v(xdut.ckn) v(vcop_src) v(vcon_src)",
        f"ac dec 200 {lower:.6g} {upper:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v(xdut.ckp) v(xdut.ckn) v(vcop_src) v(vcon_src)",
        ".endc",
    ]
    _finish(deck, lines)
    return deck, data


def clock_gain(folder, vdd, freqs_hz):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    freqs = [float(f) for f in freqs_hz]
    if not freqs:
        raise MeasureError("clock gain: no frequency given")
    deck, data = _clock_gain_deck(folder, freqs)
    run_ngspice(deck, data)
    names = ["v(xdut.ckp)", "v(xdut.ckn)", "v(vcop_src)", "v(vcon_src)"]
    ac = loop.load_ac(data, names)
    gain = (ac["v(xdut.ckp)"] - ac["v(xdut.ckn)"]) / (ac["v(vcop_src)"] - ac["v(vcon_src)"])
    return gain_at(ac["frequency"], gain, freqs)


# ----------------------------------------------------------------------------
# Clock at the clock-pair gates, large signal
# ----------------------------------------------------------------------------
def _wave_periods(frequency):
    # groups of four input periods, so that the ring's quarter-rate kickback
    # falls between the bins of the transform
    return 4 * math.ceil(WAVE_SPAN * frequency / 4)


def _clock_wave_deck(folder, frequency):
    name = f"clock_wave_{frequency / 1e9:.4f}"
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    tstop = WAVE_START + _wave_periods(frequency) / frequency
    step = min(10e-12, 1 / (50 * frequency))
    lines = [f"* Todiv clock at the clock-pair gates, {frequency / 1e9:.4f} GHz, code 4"]
    lines += _ip_includes()
    lines += [
        "",
        "* supplies",
        "Vdd  vdd  0 {vdd}",
        "Vddr vddr 0 {vdd}",
        "",
        "* VCO behind 50 ohm a side, starting from the biased operating point",
        f"Vvcop vcop_src 0 dc 0.9 sin(0.9 {WAVE_VIN_PP / 4:.6g} {frequency:.9g} 0 0 0)",
        f"Vvcon vcon_src 0 dc 0.9 sin(0.9 {WAVE_VIN_PP / 4:.6g} {frequency:.9g} 0 0 180)",
        "Rvcop vcop_src vinp 50",
        "Rvcon vcon_src vinn 50",
        "",
        *_IP_PINS,
        "",
        "* whole IP, so that the clock pairs, tails and ring load the lines as",
        "* they do in use; the next stage hangs on the output buffers and is left out",
        "Xdut vinp vinn iref pd band2 band1 band0 0 0 outip outin outqp outqn outdp outdn vdd 0 todiv",
        "",
        "* seeded latch noise of the harness, which starts the ring",
        "Xnoise xdut.ringip xdut.ringin xdut.xcore.l2p xdut.xcore.l2n",
        "+ xdut.ringqp xdut.ringqn xdut.xcore.l4p xdut.xcore.l4n todiv_noise",
        "",
        ".control",
        "option num_threads=1", "option klu",
        "save v(xdut.ckp) v(xdut.ckn)",
        f"tran {step:.4g} {tstop:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v(xdut.ckp) v(xdut.ckn)",
        ".endc",
    ]
    _finish(deck, lines)
    return deck, data


def clock_wave(folder, vdd, freqs_hz, workers=WAVE_WORKERS):
    """Fundamental of the differential clock at the gates over the VCO's."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    freqs = [float(f) for f in freqs_hz]
    if not freqs or any(not (math.isfinite(f) and f > 0) for f in freqs):
        raise MeasureError(f"clock wave: frequencies {freqs} are not all positive")

    def one(frequency):
        deck, data = _clock_wave_deck(folder, frequency)
        run_ngspice(deck, data)
        record = wave.load(data, ["v(xdut.ckp)", "v(xdut.ckn)"])
        amplitude = fundamental(record["time"], record["v(xdut.ckp)"] - record["v(xdut.ckn)"],
                                frequency, WAVE_START, _wave_periods(frequency))
        return abs(amplitude) / (WAVE_VIN_PP / 2)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(freqs, pool.map(one, freqs)))

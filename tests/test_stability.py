# ============================================================================
# test_stability.py   Probed netlist copies of the stability bench
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

from todiv import MeasureError

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("stability", ROOT / "benches" / "stability.py")
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

BIAS = """\
* todiv_bias
.subckt todiv_bias iref pd vck vbn vdd vss
XMckin clockgate shift vck vck sky130_fd_pr__pfet_01v8 w=16 l=0.15
XMckout vck clockgate clocksupply vdd sky130_fd_pr__pfet_01v8
+ w=32 l=0.5 nf=8
XMcksink clockgate iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XMtail tailreplica vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
.ends
.subckt todiv_core ckp ckn vbn vdd vss
XMtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""

VCK = stability.Loop("vck", "XMckout", "clockgate", "vck")


def bias():
    return stability.subcircuit(BIAS, "todiv_bias", "cells")


def test_probe_takes_the_gate_and_nothing_else():
    name, lines = stability.probed_bias(bias(), VCK, "cells")
    assert name == "todiv_bias_vck"
    assert lines[0] == ".subckt todiv_bias_vck iref pd vck vbn vdd vss"
    assert lines[-1] == ".ends todiv_bias_vck"
    assert ("XMckout vck loopgate clocksupply vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8"
            in lines)
    assert "XMcksink clockgate iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1" in lines
    assert "Vloop loopgate clockgate dc 0 ac {loop_v}" in lines
    assert "Iloop 0 loopgate dc 0 ac {loop_i}" in lines
    assert sum("loopgate" in line.split() for line in lines) == 3


def test_copy_stays_inside_its_own_subcircuit():
    _, lines = stability.probed_bias(bias(), stability.Loop("vbn", "XMtail", "vbn", "tailreplica"), "cells")
    assert "XMtail tailreplica loopgate vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15" in lines
    assert not any("todiv_core" in line for line in lines)


def test_top_places_the_probed_copy():
    top = stability.subcircuit((ROOT / "spice" / "todiv.spice").read_text(), "todiv", "top")
    lines, instance = stability.probed_top(top, "todiv_bias_vck", "top")
    assert instance == "xbias"
    assert sum(line.split()[-1] == "todiv_bias_vck" for line in lines) == 1
    assert not any(line.split()[-1] == "todiv_bias" for line in lines)


def test_missing_device_fails():
    with pytest.raises(MeasureError, match="XMnone"):
        stability.probed_bias(bias(), stability.Loop("vck", "XMnone", "clockgate", "nowhere"), "cells")


def test_extracted_device_is_found_by_its_nets():
    body = [line.replace("XMckout", "X7") for line in bias()]
    _, lines = stability.probed_bias(body, VCK, "extracted")
    assert any(line.startswith("X7 vck loopgate clocksupply vdd") for line in lines)


def test_two_extracted_devices_on_the_loop_fail():
    body = [line.replace("XMckout", "X7") for line in bias()]
    body.insert(-1, "X8 clocksupply clockgate vck vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5")
    with pytest.raises(MeasureError, match="2 times"):
        stability.probed_bias(body, VCK, "extracted")


def test_gate_on_another_net_fails():
    with pytest.raises(MeasureError, match="needs net bingate"):
        stability.probed_bias(bias(), stability.Loop("vck", "XMckout", "bingate", "vck"), "cells")


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="todiv_outbuf not found"):
        stability.subcircuit(BIAS, "todiv_outbuf", "cells")
    with pytest.raises(MeasureError, match="no .ends"):
        stability.subcircuit(".subckt todiv_bias a b\nR1 a b 1k\n", "todiv_bias", "cells")


def test_top_without_the_bias_cell_fails():
    with pytest.raises(MeasureError, match="0 times"):
        stability.probed_top([".subckt todiv a b", "R1 a b 1k", ".ends"], "todiv_bias_vck", "top")


def test_loops_of_the_bias_cell_are_found():
    text = (ROOT / "spice" / "todiv_bias.spice").read_text()
    body = stability.subcircuit(text, "todiv_bias", "spice/todiv_bias.spice")
    for case in stability.LOOPS:
        _, lines = stability.probed_bias(body, case, "spice/todiv_bias.spice")
        assert sum("loopgate" in line.split() for line in lines) == 3

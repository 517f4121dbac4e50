# ============================================================================
# test_gatetuned.py   Netlist copies and gate search of the gatetuned bench
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

from todiv import MeasureError
from todiv.netlist import subcircuit

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("gatetuned", ROOT / "benches" / "gatetuned.py")
gatetuned = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gatetuned)


def core():
    return subcircuit((ROOT / "spice" / "todiv_core.spice").read_text(), "todiv_core", "core")


def top():
    return subcircuit((ROOT / "spice" / "todiv.spice").read_text(), "todiv", "top")


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------
def test_gated_core_puts_every_latch_on_the_tuning_net():
    lines = gatetuned.gated_core(core(), "core")
    assert lines[0] == ".subckt todiv_core_gated ckp ckn vbn tune ip in qp qn vdd vss"
    assert "X1 l4n l4p ip in s1 tune vdd vss todiv_latch_gated" in lines
    assert sum(line.split()[-1] == "todiv_latch_gated" for line in lines) == 4
    assert not any(word in line.split() for line in lines for word in ("bk2", "bk1", "bk0", "todiv_latch"))


def test_gated_core_keeps_the_rest_of_the_ring():
    original = core()
    gated = gatetuned.gated_core(original, "core")
    assert len(gated) == len(original)
    kept = [line for line in original[1:-1] if line.split()[-1] != "todiv_latch"]
    assert kept == [line for line in gated[1:-1] if line.split()[-1] != "todiv_latch_gated"]


def test_core_with_a_missing_latch_fails():
    lines = [line for line in core() if not line.startswith("X4 ")]
    with pytest.raises(MeasureError, match="3 todiv_latch instances"):
        gatetuned.gated_core(lines, "core")


def test_top_copies_place_their_own_core():
    bank = gatetuned.top_copy(top(), "todiv_core_bank", False, "top")
    gated = gatetuned.top_copy(top(), "todiv_core_gated", True, "top")
    assert [line.split()[-1] for line in bank if line.startswith("Xcore")] == ["todiv_core_bank"]
    assert "Xcore ckp ckn vbn tune ringip ringin ringqp ringqn vdd vss todiv_core_gated" in gated
    assert "Vtune tunesource vss {vtune}" in gated
    assert not any("vtune" in line for line in bank)
    assert gated[-1] == bank[-1] == ".ends todiv"


def test_top_without_the_core_fails():
    with pytest.raises(MeasureError, match="0 times"):
        gatetuned.top_copy([".subckt todiv a b", "R1 a b 1k", ".ends"], "todiv_core_bank", False, "top")


def test_gated_latch_differs_from_the_product_latch_only_in_its_load():
    product = subcircuit((ROOT / "spice" / "todiv_latch.spice").read_text(), "todiv_latch", "latch")
    gated = subcircuit((ROOT / "benches" / "gatetuned_latch.spice").read_text(), "todiv_latch_gated", "gated")
    load = ("XLp", "XLn")
    shared = [line for line in product[1:-1] if not line.startswith(load) or line[3] == "b"]
    assert shared == [line for line in gated[1:-1] if not line.startswith(load) or line[3] == "b"]
    tuned = [line.split() for line in gated if line.startswith(("XLpt", "XLnt"))]
    assert [fields[2] for fields in tuned] == ["tune", "tune"]


# ----------------------------------------------------------------------------
# Gate search
# ----------------------------------------------------------------------------
def falling(voltages):
    # 1.5 GHz at 0 V, falling by 1 GHz per volt
    return [1.5e9 - 1e9 * v for v in voltages]


def test_secant_finds_the_voltage_of_a_linear_load():
    voltage, tried = gatetuned.secant(falling, 1.0e9)
    assert voltage == pytest.approx(0.5, abs=1e-6)
    assert len(tried) == 3


def test_secant_follows_a_curved_load():
    def curved(voltages):
        return [2e9 * (1.3 - v) ** 2 for v in voltages]
    voltage, tried = gatetuned.secant(curved, 0.98e9)
    assert voltage == pytest.approx(1.3 - (0.98 / 2) ** 0.5, abs=2e-3)
    assert len(tried) <= gatetuned.TRIES


def test_secant_reports_every_try():
    calls = []

    def counted(voltages):
        calls.append(list(voltages))
        return falling(voltages)
    _, tried = gatetuned.secant(counted, 1.0e9)
    assert [v for v, _ in tried] == [v for batch in calls for v in batch]
    assert calls[0] == list(gatetuned.TUNE_START)


def test_secant_fails_when_the_target_is_out_of_reach():
    with pytest.raises(MeasureError, match="no tuning voltage"):
        gatetuned.secant(falling, 3e9)


def test_secant_fails_on_a_dead_load():
    with pytest.raises(MeasureError, match="does not move"):
        gatetuned.secant(lambda voltages: [1e9 for _ in voltages], 0.9e9)

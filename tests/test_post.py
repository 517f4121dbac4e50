# ============================================================================
# test_post.py        Figures of the deck benches
# ============================================================================
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

POST = Path(__file__).resolve().parents[1] / "benches" / "post.py"
_spec = importlib.util.spec_from_file_location("post", POST)
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

F_CLOCK = 2.45e9


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
def write_run(folder, ratio, swing_i=1.2, swing_q=1.2, lag_deg=90.0, offset=0.0):
    """Clock sine and latch outputs at F_CLOCK / ratio, Q lagging I."""
    t = np.arange(0.0, 20e-9, 2e-12)
    clock = 0.33 * np.sin(2 * np.pi * F_CLOCK * t)
    phase = 2 * np.pi * F_CLOCK / ratio * t
    vi = offset + swing_i / 2 * np.sin(phase)
    vq = offset + swing_q / 2 * np.sin(phase - np.radians(lag_deg))
    columns = [t, 0.33 + clock, 0.33 - clock, 1.5 + vi / 2, 1.5 - vi / 2,
               1.5 + vq / 2, 1.5 - vq / 2]
    header = "time v(clkp) v(clkn) v(ip) v(in) v(qp) v(qn)"
    np.savetxt(folder / "wave.txt", np.column_stack(columns), header=header, comments="")


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# ----------------------------------------------------------------------------
# Division
# ----------------------------------------------------------------------------
def test_divide_by_four_gives_ratio_and_swing(tmp_path, capsys):
    write_run(tmp_path, 4)
    post.core(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["ratio"] == pytest.approx(4.0, rel=1e-3)
    assert values["swing_mv"] == pytest.approx(1200, rel=0.01)


def test_divide_by_two_is_not_reported_as_four(tmp_path, capsys):
    write_run(tmp_path, 2)
    post.core(tmp_path)
    assert figures(capsys.readouterr().out)["ratio"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("swing_i, swing_q", [(1.2, 0.8), (0.8, 1.2)])
def test_swing_is_the_smaller_output(tmp_path, capsys, swing_i, swing_q):
    write_run(tmp_path, 4, swing_i, swing_q)
    post.core(tmp_path)
    assert figures(capsys.readouterr().out)["swing_mv"] == pytest.approx(800, rel=0.01)


@pytest.mark.parametrize("swing_i, swing_q", [(0.1, 0.2), (0.2, 0.1)])
def test_stuck_outputs_give_the_smaller_ripple(tmp_path, capsys, swing_i, swing_q):
    # Outputs that never cross zero cannot be judged, so the swing comes
    # from the last 10 ns.
    write_run(tmp_path, 4, swing_i, swing_q, offset=0.5)
    post.core(tmp_path)
    assert figures(capsys.readouterr().out)["swing_mv"] == pytest.approx(100, rel=0.01)


# ----------------------------------------------------------------------------
# Bad runs
# ----------------------------------------------------------------------------
def test_missing_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["post.py", "core"])
    assert post.main() == 1


def test_garbled_wave_fails(tmp_path, monkeypatch):
    (tmp_path / "wave.txt").write_text("time v(clkp)\n0 0.1\nx 0.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["post.py", "core"])
    assert post.main() == 1


# ----------------------------------------------------------------------------
# Power by block
# ----------------------------------------------------------------------------
# Supply currents of bias, input buffer, core, the two output buffers and the 4/5 stage
BLOCK_MA = {"vbias": 0.4, "vin": 1.6, "vcore": 1.1, "vouti": 0.35, "voutq": 0.3, "vdual": 0.05}


def write_whole_ip(folder, currents=BLOCK_MA):
    """VCO input and I and Q outputs at a quarter of it, with supply currents."""
    t = np.arange(0.0, 20e-9, 2e-12)
    vco = 0.1 * np.sin(2 * np.pi * F_CLOCK * t)
    phase = 2 * np.pi * F_CLOCK / 4 * t
    vi = 0.6 * np.sin(phase)
    vq = 0.6 * np.sin(phase - np.pi / 2)
    columns = [t, 0.9 + vco, 0.9 - vco, 1.5 + vi / 2, 1.5 - vi / 2, 1.5 + vq / 2, 1.5 - vq / 2]
    header = ["time", "v(vinp)", "v(vinn)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]
    for source, milliamps in currents.items():
        columns.append(np.full_like(t, -milliamps * 1e-3))
        header.append(f"i({source})")
    np.savetxt(folder / "wave.txt", np.column_stack(columns), header=" ".join(header), comments="")


def test_block_power_is_current_times_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_whole_ip(tmp_path)
    post.blockpower(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["ratio"] == pytest.approx(4.0, rel=1e-3)
    assert values["bias_mw"] == pytest.approx(0.72, rel=1e-3)
    assert values["inbuf_mw"] == pytest.approx(2.88, rel=1e-3)
    assert values["core_mw"] == pytest.approx(1.98, rel=1e-3)
    assert values["outbuf_i_mw"] == pytest.approx(0.63, rel=1e-3)
    assert values["outbuf_q_mw"] == pytest.approx(0.54, rel=1e-3)
    assert values["dual_mw"] == pytest.approx(0.09, rel=1e-3)
    assert values["total_mw"] == pytest.approx(6.84, rel=1e-3)


def test_block_without_its_supply_current_fails(tmp_path, monkeypatch):
    write_whole_ip(tmp_path, {name: value for name, value in BLOCK_MA.items() if name != "vcore"})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(sys, "argv", ["post.py", "blockpower"])
    assert post.main() == 1


def test_block_power_without_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(sys, "argv", ["post.py", "blockpower"])
    assert post.main() == 1


# ----------------------------------------------------------------------------
# Jitter estimate
# ----------------------------------------------------------------------------
def write_jitter_run(folder, density_latch=10e-9, density_output=20e-9):
    """Divide-by-4 run with the latch-1 pair, and flat noise spectra."""
    t = np.arange(0.0, 20e-9, 1e-12)
    vco = 0.1 * np.sin(2 * np.pi * F_CLOCK * t)
    phase = 2 * np.pi * F_CLOCK / 4 * t
    vi = 0.6 * np.sin(phase)
    vq = 0.6 * np.sin(phase - np.pi / 2)
    ring = 0.8 * np.sin(phase - 0.2)
    columns = [t, 0.9 + vco, 0.9 - vco, 1.5 + vi / 2, 1.5 - vi / 2, 1.5 + vq / 2, 1.5 - vq / 2,
               1.2 + ring / 2, 1.2 - ring / 2]
    header = "time v(vinp) v(vinn) v(outip) v(outin) v(outqp) v(outqn) v(xh.xdut.ringip) v(xh.xdut.ringin)"
    np.savetxt(folder / "wave.txt", np.column_stack(columns), header=header, comments="")
    frequency = np.logspace(6, 11, 101)
    for name, density in (("latch", density_latch), ("output", density_output)):
        np.savetxt(folder / f"noise_{name}.txt", np.column_stack([frequency, np.full_like(frequency, density)]),
                   header="frequency onoise_spectrum", comments="")


def test_jitter_is_band_noise_over_edge_slope(tmp_path, capsys):
    write_jitter_run(tmp_path)
    post.jitter_estimate(tmp_path)
    values = figures(capsys.readouterr().out)
    band = 100e9 - 10e6
    f_out = F_CLOCK / 4
    latch_s = 10e-9 * np.sqrt(band) / (2 * np.pi * f_out * 0.8)
    output_s = 20e-9 * np.sqrt(band) / (2 * np.pi * f_out * 0.6)
    assert values["jitter_latch_fs"] == pytest.approx(latch_s * 1e15, rel=2e-3)
    assert values["jitter_output_fs"] == pytest.approx(output_s * 1e15, rel=2e-3)
    floor = 10 * np.log10((2 * np.pi * f_out * output_s) ** 2 / f_out)
    assert values["floor_output_dbc"] == pytest.approx(floor, abs=0.02)


def test_jitter_without_a_noise_run_fails(tmp_path, monkeypatch):
    write_jitter_run(tmp_path)
    (tmp_path / "noise_output.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["post.py", "jitter"])
    assert post.main() == 1


def test_jitter_of_a_stuck_ip_fails(tmp_path, monkeypatch):
    write_jitter_run(tmp_path)
    data = np.loadtxt(tmp_path / "wave.txt", skiprows=1)
    data[:, 3:7] = 1.5
    header = (tmp_path / "wave.txt").read_text().splitlines()[0]
    np.savetxt(tmp_path / "wave.txt", data, header=header, comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["post.py", "jitter"])
    assert post.main() == 1


# ----------------------------------------------------------------------------
# Divide-by-4/5 mode
# ----------------------------------------------------------------------------
def write_dual(folder, divisor=5, columns_left_out=()):
    """Input sine, outd at F_CLOCK / divisor, mc high, a 5 mA supply."""
    t = np.arange(0.0, 52e-9, 2e-12)
    vco = 0.1 * np.sin(2 * np.pi * F_CLOCK * t)
    phase = 2 * np.pi * F_CLOCK / divisor * t
    vd = 0.6 * np.tanh(3 * np.sin(phase)) / np.tanh(3)
    vi = 0.6 * np.sin(2 * np.pi * F_CLOCK / 4 * t)
    vq = 0.6 * np.sin(2 * np.pi * F_CLOCK / 4 * t - np.pi / 2)
    data = {"time": t, "v(vinp)": 0.9 + vco, "v(vinn)": 0.9 - vco,
            "v(outip)": 1.5 + vi / 2, "v(outin)": 1.5 - vi / 2,
            "v(outqp)": 1.5 + vq / 2, "v(outqn)": 1.5 - vq / 2,
            "v(outdp)": 1.5 + vd / 2, "v(outdn)": 1.5 - vd / 2,
            "v(xh.mc)": np.full(t.shape, 1.8), "i(vdd)": np.full(t.shape, -5e-3)}
    for node in "absu":
        data[f"v(xh.xdut.xdual.{node}p)"] = np.full(t.shape, 1.6)
        data[f"v(xh.xdut.xdual.{node}n)"] = np.full(t.shape, 1.6)
    names = [name for name in data if name not in columns_left_out]
    np.savetxt(folder / "wave.txt", np.column_stack([data[name] for name in names]),
               header=" ".join(names), comments="")


@pytest.mark.parametrize("divisor", [5, 4])
def test_dual_ratio_and_power(tmp_path, capsys, monkeypatch, divisor):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_dual(tmp_path, divisor)
    post.dual_mode(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["ratio"] == pytest.approx(divisor, rel=1e-3)
    assert values["power_mw"] == pytest.approx(9.0, rel=1e-3)


def test_dual_without_mc_fails(tmp_path, monkeypatch):
    write_dual(tmp_path, columns_left_out=("v(xh.mc)",))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(sys, "argv", ["post.py", "dual"])
    assert post.main() == 1

# ============================================================================
# test_wave.py        Tests of the wrdata waveform reader
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from todiv import WaveformError, wave

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Good files
# ----------------------------------------------------------------------------
def test_load_reads_every_column():
    data = wave.load(CASES / "wave_good.txt")

    assert list(data) == ["time", "v(outip)", "v(outin)",
                          "v(xdut.x1.outp)", "i(vdd)"]
    np.testing.assert_allclose(data["time"], [0.0, 2e-12, 4e-12, 6e-12])
    np.testing.assert_allclose(data["v(outip)"], [1.20, 1.18, 1.15, 1.11])
    np.testing.assert_allclose(data["i(vdd)"][-1], -2.42e-3)


def test_load_selects_names():
    data = wave.load(str(CASES / "wave_good.txt"),
                     names=["v(outin)", "v(xdut.x1.outp)"])

    assert list(data) == ["time", "v(outin)", "v(xdut.x1.outp)"]
    np.testing.assert_allclose(data["v(xdut.x1.outp)"],
                               [1.15, 1.14, 1.12, 1.09])


def test_load_drops_repeated_last_point():
    data = wave.load(CASES / "wave_repeat.txt")

    np.testing.assert_allclose(data["time"], [0.0, 2e-12, 4e-12])


# ----------------------------------------------------------------------------
# Bad files
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case, names, words", [
    ("wave_absent.txt",    None,         ["not found"]),
    ("wave_empty.txt",     None,         ["empty"]),
    ("wave_garbled.txt",   None,         ["line 3", "v(outip)", "number"]),
    ("wave_good.txt",      ["v(outqp)"], ["v(outqp)", "missing"]),
    ("wave_backwards.txt", None,         ["line 4", "does not increase"]),
    ("wave_short_row.txt", None,         ["line 3", "4 fields"]),
    ("wave_nan.txt",       None,         ["line 3", "not finite"]),
    ("wave_no_time.txt",   None,         ["time column"]),
    ("wave_one_row.txt",   None,         ["at least 2"]),
])
def test_load_rejects_bad_file(case, names, words):
    with pytest.raises(WaveformError) as caught:
        wave.load(CASES / case, names=names)

    message = str(caught.value)
    assert case in message
    for word in words:
        assert word in message


def test_load_rejects_conflicting_repeat(tmp_path):
    path = tmp_path / "wave_conflict.txt"
    path.write_text(" time v(outip)\n 0.0 0.1\n 1e-12 0.2\n 1e-12 0.3\n")

    with pytest.raises(WaveformError, match="line 4"):
        wave.load(path)


def test_waveform_error_is_value_error():
    assert issubclass(WaveformError, ValueError)

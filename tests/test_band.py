# ============================================================================
# test_band.py        Band-code ranking and division verdicts
# ============================================================================
import numpy as np
import pytest

from todiv import MeasureError
from todiv.band import T_PD, division_runs, ranked_codes, verdict
from todiv.bench import Record


def divided_record(ghz, periods=30):
    t = np.arange(0, periods * 4 / (ghz * 1e9), 2e-12)
    phase = 2 * np.pi * ghz * 1e9 * t
    return Record(t=t, vin=0.2 * np.sin(phase),
                  vi=0.4 * np.sin(phase / 4), vq=0.4 * np.sin(phase / 4 - np.pi / 2))


def test_codes_rank_by_distance_from_925_mhz_on_a_log_scale():
    free = {0: 600e6, 1: 860e6, 2: 995e6, 3: 0.0}
    assert ranked_codes(free) == [1, 2, 0]


def test_no_running_code_fails():
    with pytest.raises(MeasureError, match="did not run"):
        ranked_codes({0: 0.0})


def test_runs_are_named_by_code_input_and_tag():
    runs = division_runs(5, 0.2, tag="_200mv")
    assert [run.name for run in runs] == ["code5_2.30_200mv", "code5_2.45_200mv", "code5_2.60_200mv"]
    assert all(run.vin_pp == 0.2 and run.codes == [(0.0, 5)] for run in runs)
    assert division_runs(5, 0.4)[0].name == "code5_2.30"


def test_dividing_run_gives_swing_and_wake(capsys):
    judged = verdict(divided_record(2.45), 3, 2.45, label="400 mV, ")
    assert judged.divides and judged.row_swing_v == pytest.approx(0.8, rel=0.01)
    assert judged.wake_s < 5e-9
    assert "400 mV, code 3 at 2.45 GHz: divides True" in capsys.readouterr().out


def test_unmeasurable_run_does_not_divide_and_wakes_at_its_end(capsys):
    record = divided_record(2.45)
    record.vi = np.zeros_like(record.t)
    judged = verdict(record, 6, 2.45)
    assert not judged.divides and judged.swing_v is None and judged.row_swing_v == 0.0
    assert judged.wake_s == pytest.approx(record.t[-1] - T_PD)
    assert "code 6 at 2.45 GHz: does not divide" in capsys.readouterr().out

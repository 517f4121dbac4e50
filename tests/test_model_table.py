# ============================================================================
# test_model_table.py        Model window table from corner records
# ============================================================================
import json
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "model_table.py"


def run(folder, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--run", "abc1234",
                           "--out", str(out)], capture_output=True, text=True)


def test_table_holds_windows_and_failed_corners(tmp_path):
    record = {"model_ghz": {str(code): [1.0 + code / 10, 3.0] for code in range(8)},
              "transistors": [1.1, 2.9], "edge_error_pct": 3.456}
    record["model_ghz"]["7"] = None
    (tmp_path / "tt.json").write_text(json.dumps(record))
    (tmp_path / "ff_hot.json").write_text(json.dumps(dict(record, transistors=None,
                                                          edge_error_pct=None)))
    out = tmp_path / "table.rst"

    assert run(tmp_path, out).returncode == 0
    text = out.read_text()
    assert "1.40-3.00" in text and "no lock" in text
    assert text.count("run failed") == 8 * 3 and "search failed" in text
    assert "1.10-2.90" in text and "abc1234" in text
    assert "3.46" in text and text.count("     - none") == 4


def test_missing_or_garbled_records_fail(tmp_path):
    assert run(tmp_path / "none", tmp_path / "x.rst").returncode == 1
    assert run(tmp_path, tmp_path / "x.rst").returncode == 1
    (tmp_path / "tt.json").write_text("{not json")
    result = run(tmp_path, tmp_path / "x.rst")
    assert result.returncode == 1 and "not JSON" in result.stderr
    assert not (tmp_path / "x.rst").exists()

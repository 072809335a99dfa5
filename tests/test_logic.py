import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic", Path(__file__).resolve().parent.parent / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

PATTERNS = {figure: pattern for figure, _, pattern in logic.BENCHES}
BENCH = PATTERNS["bench_failures"]
RESET = PATTERNS["reset_unknowns"]


# SUMMARY LINES

def test_known_summaries():
    text = "FAIL at 271.0 ns: code 0: code 15 half 1\nsar_cal_tb: 3 failures in 857 checks\n$finish called\n"
    assert logic.parse(text, BENCH) == 3
    assert logic.parse("sar_cal_reset_tb: 0 unknown output bits in 35 samples\n", RESET) == 0


@pytest.mark.parametrize("text", [
    "",
    "FATAL: entry 0 is missing\n",
    "sar_cal_tb: x failures in 857 checks\n",
    "sar_cal_tb: 3 failures in\n",
    "sar_cal_tb: 3 failures in 0 checks\n",
    "sar_cal_tb: 0 failures in 857 checks\nsar_cal_tb: 2 failures in 857 checks\n",
    "sar_cal_reset_tb: 0 unknown output bits in 35 samples\n",
])
def test_missing_or_garbled_summary(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text, BENCH)


# TOOLS

def test_missing_simulator(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "vvp" else "/usr/bin/" + tool)
    assert logic.main([]) != 0
    assert capsys.readouterr().out == ""

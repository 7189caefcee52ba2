import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/rtl"

module_spec = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches/rtl.py")
rtl = importlib.util.module_from_spec(module_spec)
sys.modules["rtl_bench"] = rtl
module_spec.loader.exec_module(rtl)


def log(name):
    return (CASES / f"{name}.log").read_text()


# KNOWN ANSWER

def test_figures_and_cases_of_a_known_log():
    figures, cases = rtl.parse_log(log("known"))
    assert figures == {"failures": 3, "reset_unknown_outputs": 2, "scaled_gm_code_error": 1,
                       "missing_flagged": 0, "garbled_flagged": 1}
    assert cases == {"reset": True, "normal": True, "gm_0.85": False, "missing_first": False,
                     "garbled_unknown": False}


# BROKEN LOGS

@pytest.mark.parametrize("name, message", [
    ("missing_line", "no line for garbled_flagged"),
    ("garbled_line", "does not parse"),
    ("duplicate", "failures is printed twice"),
    ("fatal", "stopped: FATAL"),
    ("disagreeing", "disagrees"),
])
def test_a_broken_log_fails(name, message):
    with pytest.raises(rtl.BenchError, match=message):
        rtl.parse_log(log(name))


@pytest.mark.parametrize("line", ["missing_flagged = 2", "failures = -1", "failures=3", "failures = 3 4"])
def test_an_out_of_range_or_misshapen_figure_fails(line):
    text = log("known").replace("failures = 3", "failures = 0").replace("FAIL (1)", "pass")
    text = text.replace("missing_flagged = 0", line) if line.startswith("missing") else text.replace(
        "failures = 0", line)
    with pytest.raises(rtl.BenchError):
        rtl.parse_log(text)


def test_an_empty_log_fails():
    with pytest.raises(rtl.BenchError, match="stopped|no line"):
        rtl.parse_log("")


# TOOLS

def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rtl.BenchError, match="not on PATH"):
        rtl.simulate(tmp_path)


def test_a_tool_that_exits_non_zero_fails(tmp_path):
    with pytest.raises(rtl.BenchError, match="exited with 1"):
        rtl.run(["false"], tmp_path / "false.log")

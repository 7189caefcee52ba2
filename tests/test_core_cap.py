import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/core_cap.sp"
TOY = ROOT / "tests/cases/toy_lpf_core.spice"


def run_bench(tmp_path, core_text):
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    lines = BENCH.read_text().splitlines(keepends=True)
    (tmp_path / "benches/core_cap.sp").write_text(lines[0] + ".param vdd=1.2\n" + "".join(lines[1:]))
    (tmp_path / "spice/gm_cell.spice").write_text("* no gm_cell in the toy\n")
    (tmp_path / "spice/lpf_core.spice").write_text(core_text)
    result = subprocess.run(["ngspice", "-b", "core_cap.sp"], cwd=tmp_path / "benches",
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+_ff) = (\S+)$", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return result, figures


@pytest.fixture(scope="module")
def toy(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    return run_bench(tmp_path_factory.mktemp("toy"), TOY.read_text())


def test_each_side_reads_its_own_capacitance(toy):
    result, figures = toy
    assert result.returncode == 0, result.stderr
    assert figures["cxp_ff"] == [pytest.approx(550, rel=0.005)]
    assert figures["cxn_ff"] == [pytest.approx(620, rel=0.005)]
    assert figures["cyp_ff"] == [pytest.approx(450, rel=0.005)]
    assert figures["cyn_ff"] == [pytest.approx(430, rel=0.005)]


def test_row_figures_hold_both_sides_in_order(toy):
    _, figures = toy
    assert figures["cx_ff"] == [pytest.approx(550, rel=0.005), pytest.approx(620, rel=0.005)]
    assert figures["cy_ff"] == [pytest.approx(450, rel=0.005), pytest.approx(430, rel=0.005)]


def test_missing_core_gives_no_figures(tmp_path):
    result, figures = run_bench(tmp_path, "* lpf_core is missing\n")
    assert result.returncode != 0 or not figures


def test_core_with_a_port_short_gives_no_figures(tmp_path):
    garbled = TOY.read_text().replace(".subckt lpf_core inp inn xp xn yp yn vcpx vcpy vdd vss",
                                      ".subckt lpf_core inp inn xp xn yp")
    result, figures = run_bench(tmp_path, garbled)
    assert result.returncode != 0 or not figures

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import hd3  # noqa: E402
from trim import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model_hd3"
PARAMS = ROOT / "model" / "params_tt.txt"


# TRANSISTOR LOG

def test_read_transistor_hd3():
    found = hd3.read_transistor_hd3(CASES / "transistor_hd3.log", [0.1, 0.2, 0.4])
    assert found == {0.1: -52.125, 0.2: -40.5, 0.4: -28.75}


@pytest.mark.parametrize("case", ["transistor_hd3_short.log", "transistor_hd3_garbled.log",
                                  "transistor_hd3_twice.log"])
def test_read_transistor_hd3_bad(case):
    with pytest.raises(MeasurementError):
        hd3.read_transistor_hd3(CASES / case, [0.1, 0.2, 0.4])


def test_read_transistor_hd3_missing(tmp_path):
    with pytest.raises(OSError):
        hd3.read_transistor_hd3(tmp_path / "none.log", [0.1])


# FIT

def cubic_law(k3, vamp):
    """HD3 of a lone cubic term, k3 A^2 / 4 at peak A = vamp / 2, with a floor far below."""
    return 20 * math.log10(k3 * (vamp / 2) ** 2 / 4 + 1e-9)


def test_fit_k3_known_answer():
    targets = {vamp: cubic_law(3.0, vamp) for vamp in (0.1, 0.4)}
    assert hd3.fit_k3(cubic_law, targets, start=0.5) == pytest.approx(3.0, rel=2e-3)


def test_fit_k3_from_above():
    targets = {vamp: cubic_law(0.2, vamp) for vamp in (0.1, 0.4)}
    assert hd3.fit_k3(cubic_law, targets, start=10.0) == pytest.approx(0.2, rel=2e-3)


def test_fit_k3_least_squares_in_db():
    # Targets 1 dB above and 1 dB below the law at k3 = 1 leave k3 at 1.
    targets = {0.1: cubic_law(1.0, 0.1) + 1.0, 0.4: cubic_law(1.0, 0.4) - 1.0}
    assert hd3.fit_k3(cubic_law, targets, start=4.0) == pytest.approx(1.0, rel=2e-3)


def test_fit_k3_that_never_settles_fails():
    with pytest.raises(MeasurementError):
        hd3.fit_k3(lambda k3, vamp: -40.0, {0.1: -50.0, 0.4: -30.0 + 5}, start=1.0)


def test_worst_error_both_orders():
    model_db = {0.1: -50.0, 0.4: -30.0}
    assert hd3.worst_error(model_db, {0.1: -52.0, 0.4: -29.5}) == pytest.approx(2.0)
    assert hd3.worst_error(model_db, {0.1: -50.5, 0.4: -33.0}) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        hd3.worst_error(model_db, {0.2: -40.0})


def test_with_k3(tmp_path):
    written = hd3.with_k3(PARAMS, 2.5, tmp_path / "p.txt").read_text()
    assert re.findall(r"(?m)^k3 .*$", written) == ["k3 2.5"]
    (tmp_path / "none.txt").write_text("n_gm1 4\n")
    with pytest.raises(MeasurementError):
        hd3.with_k3(tmp_path / "none.txt", 1.0, tmp_path / "q.txt")


# THE MODEL'S HD3 IN ICARUS

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hd3")
    path = folder / "measure_hd3.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "measure_hd3", "-o", str(path),
                            *[str(ROOT / source) for source in hd3.HD3_SOURCES]], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return path


def run_model(binary, folder, k3, vamp):
    params = hd3.with_k3(PARAMS, k3, folder / f"p_{k3:g}.txt")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", "+code=7", f"+vamp={vamp:g}"],
                         capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", ran.stdout))
    return float(values["fundamental_v"]), float(values["hd3_dbc"])


def test_model_hd3_scales_as_a_cubic(binary, tmp_path):
    # Between the floor and the expansion of the loop's gain at large k3 A^2, HD3 grows near 6 dB for
    # twice k3 and near 12 dB for twice the amplitude. Four times k3 at half the amplitude is the same
    # signal, since the units' v scales with the amplitude.
    base = run_model(binary, tmp_path, 2.0, 0.1)[1]
    assert run_model(binary, tmp_path, 4.0, 0.1)[1] - base == pytest.approx(6.0, abs=0.7)
    assert run_model(binary, tmp_path, 2.0, 0.2)[1] - base == pytest.approx(12.0, abs=1.0)
    assert run_model(binary, tmp_path, 8.0, 0.1)[1] == pytest.approx(run_model(binary, tmp_path, 2.0, 0.2)[1],
                                                                     abs=0.01)


def test_model_hd3_linear_floor_and_fundamental(binary, tmp_path):
    # With k3 = 0 only the start's tail is left. The fundamental is the peak, vamp / 2, times the
    # filter's gain at 10 MHz, which is near 1 at this code.
    fundamental, floor = run_model(binary, tmp_path, 0.0, 0.2)
    assert floor < -70
    assert fundamental == pytest.approx(0.1, rel=0.05)


def test_model_hd3_needs_an_amplitude(binary):
    ran = subprocess.run(["vvp", "-n", str(binary), f"+params={PARAMS}", "+code=7"], capture_output=True, text=True)
    assert ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr

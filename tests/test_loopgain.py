import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loopgain  # noqa: E402


def two_poles(frequency, gain, first, second):
    s = 2j * math.pi * frequency
    return gain / (1 + s / (2 * math.pi * first)) / (1 + s / (2 * math.pi * second))


def test_single_pole_crossover_and_margin():
    frequency = np.logspace(5, 11, 400)
    loop = two_poles(frequency, 100, 1e6, 1e15)
    assert loopgain.crossover(frequency, loop) == pytest.approx(1e6 * math.sqrt(100**2 - 1), rel=2e-3)
    assert loopgain.phase_margin(frequency, loop) == pytest.approx(90.6, abs=0.2)


def test_two_poles_margin():
    frequency = np.logspace(5, 11, 800)
    loop = two_poles(frequency, 1000, 1e5, 1e8)
    # |T| = 1 at 78.6 MHz, where the second pole costs atan(0.786) = 38.2 degrees
    assert loopgain.crossover(frequency, loop) == pytest.approx(78.6e6, rel=5e-3)
    assert loopgain.phase_margin(frequency, loop) == pytest.approx(51.8, abs=0.3)


def test_margin_follows_the_later_pole_in_either_order():
    frequency = np.logspace(5, 11, 800)
    early = loopgain.phase_margin(frequency, two_poles(frequency, 1000, 1e5, 1e8))
    late = loopgain.phase_margin(frequency, two_poles(frequency, 1000, 1e8, 1e5))
    assert early == pytest.approx(late, abs=0.1)
    assert early == pytest.approx(51.8, abs=0.3)


def test_positive_feedback_shows_in_the_sign():
    frequency = np.logspace(5, 11, 100)
    loop = -two_poles(frequency, 10, 1e6, 1e15)
    assert loop[0].real < 0


def test_negative_loop_gives_one_margin_whichever_way_its_phase_starts():
    frequency = np.logspace(5, 11, 400)
    loop = -two_poles(frequency, 10, 1e6, 1e9)
    above = loop * np.exp(-0.02j)
    below = loop * np.exp(0.02j)
    # |T| = 1 near 9.95 MHz, where the two poles cost 84.9 degrees, turned by -1.15 or +1.15 degrees
    assert loopgain.phase_margin(frequency, above) == pytest.approx(-86.0, abs=0.3)
    assert loopgain.phase_margin(frequency, below) == pytest.approx(-83.7, abs=0.3)


def test_margin_folds_into_one_turn():
    frequency = np.logspace(5, 11, 400)
    loop = two_poles(frequency, 1000, 1e5, 1e8)
    assert loopgain.phase_margin(frequency, loop * np.exp(2j * math.pi)) == pytest.approx(51.8, abs=0.3)
    turned = loop * np.exp(-1j * np.radians(60))
    assert loopgain.phase_margin(frequency, turned) == pytest.approx(-8.2, abs=0.3)


def test_gain_below_one_or_never_falling_fails():
    frequency = np.logspace(5, 11, 100)
    with pytest.raises(ValueError):
        loopgain.crossover(frequency, two_poles(frequency, 0.5, 1e6, 1e15))
    with pytest.raises(ValueError):
        loopgain.crossover(frequency, np.full(100, 10.0 + 0j))


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1 nan 0 1 0 0\n2 1 0 2 0 0\n3 1 0 3 0 0\n",
                                  "2 1 0 2 0 0\n1 1 0 1 0 0\n3 1 0 3 0 0\n"])
def test_garbled_runs_fail(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises((ValueError, OSError, UserWarning)):
        loopgain.read_run(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        loopgain.loop(tmp_path, "x_code0")


def test_tian_on_a_simulated_loop(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    shutil.copy(ROOT / "tests/cases/tian_toy.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_toy.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, loop = loopgain.loop(tmp_path, "toy")
    assert loop[0].real == pytest.approx(8.333, rel=1e-3)
    assert loopgain.crossover(frequency, loop) == pytest.approx(8.273 / (2 * math.pi * 0.8333e-9), rel=5e-3)
    assert loopgain.phase_margin(frequency, loop) == pytest.approx(96.9, abs=0.3)


def test_least_distance_of_a_known_loop():
    frequency = np.logspace(5, 11, 2000)
    # T = -0.5 at one frequency is 0.5 from -1; a loop of two far poles never comes closer than 1
    assert loopgain.least_distance(np.array([2.0, -0.5 + 0j, 0.1])) == pytest.approx(0.5)
    assert loopgain.least_distance(two_poles(frequency, 1, 1e14, 1e15)) == pytest.approx(2.0, rel=1e-3)
    # two poles 1000 apart, gain 1000: |1 + T| is smallest near the second pole, well below 1
    close = loopgain.least_distance(two_poles(frequency, 1000, 1e5, 1e8))
    assert 0.6 < close < 0.9


def test_least_distance_is_the_same_whichever_end_holds_the_worst():
    values = np.array([-0.2 + 0j, 3, 5, -0.7])
    assert loopgain.least_distance(values) == loopgain.least_distance(values[::-1]) == pytest.approx(0.3)


def test_least_distance_of_garbled_loops_fails():
    with pytest.raises(ValueError):
        loopgain.least_distance(np.array([]))
    with pytest.raises(ValueError):
        loopgain.least_distance(np.array([1.0, np.nan]))


def test_main_prints_every_loop_and_the_servo_margins(monkeypatch, capsys):
    frequency = np.logspace(3, 10, 800)
    # Each loop gets its own second pole, so that a figure printed under the wrong name shows
    poles = {"x": 1e8, "y": 2e8, "servo_slow": 1e7, "servo_fast": 1e9}

    def loop(folder, name):
        kind = name.rsplit("_code", 1)[0]
        return frequency, two_poles(frequency, 1000, 1e3, poles[kind])

    monkeypatch.setattr(loopgain, "loop", loop)
    loopgain.main("unused")
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    assert len(figures["pm_deg"]) == 8
    assert len(figures["servo_slow_pm_deg"]) == len(figures["servo_fast_pm_deg"]) == 2
    assert "x_pm_deg" not in figures
    # |T| = 1 near 1 MHz: a pole at 10 MHz costs about 5.7 degrees, one at 1 GHz almost nothing
    assert figures["servo_slow_pm_deg"][0] == pytest.approx(84.3, abs=0.3)
    assert figures["servo_fast_pm_deg"][1] == pytest.approx(89.9, abs=0.3)
    assert figures["servo_slow_pm_deg"] == figures["servo_slow_code0_pm_deg"] + figures["servo_slow_code31_pm_deg"]


def test_a_loop_that_dips_to_one_and_rises_is_judged_at_every_crossing():
    frequency = np.logspace(5, 10, 501)
    decades = np.log10(frequency)
    # |T| falls from 40 dB to -2 dB at 10 MHz, rises to +4 dB at 100 MHz and falls through 0 dB again above;
    # the phase runs from -60 degrees at 10 MHz to -130 degrees at 1 GHz
    level = np.interp(decades, [5, 7, 8, 9, 10], [40, -2, 4, -2, -40])
    phase = np.interp(decades, [5, 7, 9, 10], [-20, -60, -130, -170])
    loop = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
    found = loopgain.crossings(frequency, loop)
    assert len(found) == 3
    assert found[0] == pytest.approx(10 ** (5 + 2 * 40 / 42), rel=0.01)
    assert loopgain.crossover(frequency, loop) == found[-1]
    # the last crossing lies at 10^(8 + 4/6) Hz, where the phase is -60 - 70 * (1 + 2/3) / 2 degrees
    assert loopgain.phase_margin(frequency, loop) == pytest.approx(180 - 60 - 70 * (5 / 3) / 2, abs=0.5)
    assert loopgain.phase_margin(frequency, loop) < 180 + loopgain.phase_at(frequency, loop, found[0]) - 30

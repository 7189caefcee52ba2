import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

module_spec = importlib.util.spec_from_file_location("annulus_width", ROOT / "layout/annulus_width.py")
annulus_width = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(annulus_width)


def test_wide_ring_approaches_its_straight_sides():
    # Sides of 20 L: four straight gates of 20 L plus four corners of about 0.56 L each.
    width = annulus_width.equivalent_width(20.0, 22.0, 0.1)
    assert 81.6 < width < 82.8


def test_minimum_ring_lies_below_both_hand_formulas():
    width = annulus_width.equivalent_width(0.38, 0.98, 0.01)
    assert width == pytest.approx(2.19, abs=0.01)


def test_width_grows_with_the_drain():
    small = annulus_width.equivalent_width(0.4, 1.0, 0.02)
    large = annulus_width.equivalent_width(0.8, 1.4, 0.02)
    assert large > small + 1.4


@pytest.mark.parametrize("inner, outer, step", [(0.98, 0.38, 0.01), (0.5, 0.5, 0.01), (-0.1, 0.5, 0.01),
                                                (0.38, 0.983, 0.01)])
def test_bad_sizes_fail(inner, outer, step):
    with pytest.raises(ValueError):
        annulus_width.equivalent_width(inner, outer, step)


def test_command_prints_figures():
    result = subprocess.run([sys.executable, str(ROOT / "layout/annulus_width.py"), "0.38", "0.98",
                             "--step", "0.01"], capture_output=True, text=True, check=True)
    assert "w_eff_um = 2.19" in result.stdout
    assert "w_mean_um = 2.7200" in result.stdout


def test_command_refuses_garbled_size():
    result = subprocess.run([sys.executable, str(ROOT / "layout/annulus_width.py"), "0.38", "wide"],
                            capture_output=True, text=True)
    assert result.returncode != 0

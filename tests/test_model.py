import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
from trim import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


# POLES AND CORNERS

def test_pole_from_lag_known_answer():
    pole = 5e9
    ratio = 1 / complex(1, 250e6 / pole)
    assert model.pole_from_lag(ratio, 250e6) == pytest.approx(pole, rel=1e-9)


def test_pole_from_lead_fails():
    with pytest.raises(MeasurementError):
        model.pole_from_lag(complex(1, 0.01), 250e6)


def test_hp_corner_known_answer():
    corner = 0.7e6

    def high_pass(frequency):
        return complex(0, frequency / corner) / complex(1, frequency / corner)

    assert model.hp_corner(high_pass(1e6), high_pass(10e6)) == pytest.approx(corner, rel=1e-9)


def test_hp_corner_swapped_probes_fail():
    def high_pass(frequency):
        return complex(0, frequency / 0.7e6) / complex(1, frequency / 0.7e6)

    with pytest.raises(MeasurementError):
        model.hp_corner(high_pass(10e6), high_pass(1e6))


# FILES

def test_read_complex(tmp_path):
    path = tmp_path / "two"
    path.write_text(" 1e7 1 -2 1e7 3 4\n 2.5e8 5 6 2.5e8 7 8\n")
    rows = model.read_complex(path, 2)
    assert model.at_frequency(rows, 2.5e8) == [complex(5, 6), complex(7, 8)]
    assert model.at_frequency(rows, 1e7)[0] == complex(1, -2)
    with pytest.raises(MeasurementError):
        model.at_frequency(rows, 1.3e8)


@pytest.mark.parametrize("text", ["", "1e7 1 2\n", "1e7 1 x 1e7 3 4\n", "1e7 1 2 2e7 3 4\n", "1e7 nan 2 1e7 3 4\n"])
def test_read_complex_garbled(tmp_path, text):
    path = tmp_path / "bad"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model.read_complex(path, 2)


def test_read_complex_missing(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_complex(tmp_path / "none", 1)


def test_read_bias():
    bias = model.read_bias(CASES / "response.log")
    assert bias == {"xp": 0.5412229, "xn": 0.5412231, "yp": 0.539471, "yn": 0.5394712}


@pytest.mark.parametrize("case", ["response_short.log", "response_garbled.log"])
def test_read_bias_incomplete(case):
    with pytest.raises(MeasurementError):
        model.read_bias(CASES / case)


def test_open_top():
    text = ".subckt lpf_top inp inn outp outn vdd vss\nxcore inp inn xp xn yp yn vdd vss lpf_core\n.ends lpf_top\n"
    opened = model.open_top(text)
    assert ".subckt lpf_open inp inn outp outn vdd vss xp xn yp yn" in opened
    assert ".ends lpf_open" in opened
    with pytest.raises(MeasurementError):
        model.open_top(text + text)


# PARAMETERS

def test_parameters_known_answer(tmp_path):
    """Admittances made from known values come back as those values."""
    gm, go, cx, cy, gx, gy, pole = 3e-4, 2e-5, 0.6e-12, 0.55e-12, 4e-6, -1e-5, 30e9
    follower_gain, follower_pole, corner = 0.8, 1.4e9, 0.65e6

    def unit(frequency):
        return gm / complex(1, frequency / pole)

    def follower(frequency):
        return (follower_gain * complex(0, frequency / corner) / complex(1, frequency / corner)
                / complex(1, frequency / follower_pole))

    def row(frequency, values):
        return " ".join(f"{frequency:.9e} {value.real:.12e} {value.imag:.12e}" for value in values)

    data = tmp_path
    frequencies = (10e6, 130e6, 250e6)
    x_lines, y_lines = [], []
    for frequency in frequencies:
        s = complex(0, 2 * math.pi * frequency)
        yxx = 3 * unit(frequency) + 10 * go + gx + s * cx
        yyy = 3 * go + gy + s * cy
        # The held sources take what the units drive: gm3 drives +3 gm vx into Y, gm2 drives -3 gm vy into X.
        x_lines.append(row(frequency, [yxx, -3 * unit(frequency)]))
        y_lines.append(row(frequency, [3 * unit(frequency), yyy, follower(frequency)]))
    (data / "drive_x").write_text("\n".join(x_lines) + "\n")
    (data / "drive_y").write_text("\n".join(y_lines) + "\n")
    (data / "drive_y_low").write_text(row(1e6, [follower(1e6)]) + "\n")

    transfer = {7: (unit(10e6), unit(250e6))}
    values, checks = model.parameters({7: unit(10e6).real}, {7: go}, transfer, 7, data)
    assert values["cx"] == pytest.approx(cx, rel=1e-3)
    assert values["cy"] == pytest.approx(cy, rel=1e-3)
    assert values["gm_pole"] == pytest.approx(pole, rel=1e-3)
    assert values["hp_corner"] == pytest.approx(corner, rel=1e-3)
    assert values["follower_pole"] == pytest.approx(follower_pole, rel=1e-3)
    assert values["follower_gain"] == pytest.approx(follower_gain, rel=1e-3)
    assert values["gx_extra"] == pytest.approx(gx, abs=0.05e-6)
    assert values["gy_extra"] == pytest.approx(gy, abs=0.05e-6)
    assert checks["gm2_units"] == pytest.approx(3, rel=1e-3)
    assert checks["gm3_units"] == pytest.approx(3, rel=1e-3)


def test_unit_counts_follow_the_wiring(tmp_path):
    """Four gm2 units count as four, and gm3 units wired the other way count as negative."""
    go, cx, cy = 2e-5, 0.6e-12, 0.55e-12

    def row(frequency, values):
        return " ".join(f"{frequency:.9e} {value.real:.12e} {value.imag:.12e}" for value in values)

    gm = 3e-4
    x_lines, y_lines = [], []
    for frequency in (10e6, 250e6):
        s = complex(0, 2 * math.pi * frequency)
        follower = 0.8 * complex(0, frequency / 0.65e6) / complex(1, frequency / 0.65e6)
        x_lines.append(row(frequency, [3 * gm + 11 * go + s * cx, 3 * gm]))
        y_lines.append(row(frequency, [4 * gm, 3 * go + s * cy, follower / complex(1, frequency / 1.4e9)]))
    (tmp_path / "drive_x").write_text("\n".join(x_lines) + "\n")
    (tmp_path / "drive_y").write_text("\n".join(y_lines) + "\n")
    follower = 0.8 * complex(0, 1e6 / 0.65e6) / complex(1, 1e6 / 0.65e6)
    (tmp_path / "drive_y_low").write_text(row(1e6, [follower]) + "\n")

    transfer = {7: (complex(gm, 0), gm / complex(1, 250e6 / 30e9))}
    _, checks = model.parameters({7: gm}, {7: go}, transfer, 7, tmp_path)
    assert checks["gm2_units"] == pytest.approx(4, rel=1e-6)
    assert checks["gm3_units"] == pytest.approx(-3, rel=1e-6)


# PRINTED FIGURES

def test_printed():
    assert model.printed("code = 7\ndone = 1\n", "code", "here") == 7
    with pytest.raises(MeasurementError):
        model.printed("code = 7\ncode = 8\n", "code", "here")
    with pytest.raises(MeasurementError):
        model.printed("done = 1\n", "code", "here")
    with pytest.raises(MeasurementError):
        model.printed("code = seven\n", "code", "here")


# CUTOFF OF THE MODEL

def test_model_cutoff_known_answer(tmp_path):
    """A model with ideal units and a fast follower against the cutoff of its own transfer function."""
    gm, c, pole = 2.5e-4, 0.5e-12, 5e9
    units = {"n_gm1": 3, "n_gm2": 3, "n_gq": 3 * math.sqrt(2), "n_gm3": 3}
    lines = [f"{name} {value!r}" for name, value in units.items()]
    lines += [f"gm_pole 1e15", f"cx {c}", f"cy {c}", "gx_extra 0", "gy_extra 0", "follower_gain 1",
              f"follower_pole {pole}", "hp_corner 0", "k3 0"]
    lines += [f"unit {code} {gm * (1 + code / 18)} 0" for code in range(32)]
    params = tmp_path / "params.txt"
    params.write_text("\n".join(lines) + "\n")

    code = 9
    unit = gm * (1 + code / 18)

    def gain_db(frequency):
        s = complex(0, 2 * math.pi * frequency)
        low_pass = 9 * unit ** 2 / (s * s * c * c + s * c * units["n_gq"] * unit + 9 * unit ** 2)
        return 20 * math.log10(abs(low_pass / complex(1, frequency / pole)))

    target = gain_db(10e6) - 3
    low, high = 100e6, 1e9
    while high / low > 1 + 1e-9:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain_db(middle) > target else (low, middle)

    fc = model.model_fc(params, code, tmp_path)
    assert fc == pytest.approx(low, rel=2e-4)

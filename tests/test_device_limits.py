import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from device_limits import Expression, LimitsError, main, parse_number, read_deck, read_library, table, walk  # noqa: E402

CASES = ROOT / "tests/cases/device_limits"
MICRON = 1e-6


def by_path(devices):
    return {device.path: device for device in devices}


def assert_sizes(device, model, width, finger, length, fingers):
    assert device.model == model
    assert device.fingers == fingers
    assert (device.width / MICRON, device.finger_width / MICRON, device.length / MICRON) == pytest.approx(
        (width, finger, length), rel=1e-9)


def evaluate(text, names=None):
    names = names or {}

    def lookup(name):
        if name not in names:
            raise LimitsError(f"unknown parameter {name}")
        return names[name]

    return Expression(text, lookup).value()


# VALUES

@pytest.mark.parametrize("text, value", [
    ("1meg", 1e6), ("1MEG", 1e6), ("1m", 1e-3), ("1M", 1e-3), ("2.5u", 2.5e-6), ("3f", 3e-15), ("8p", 8e-12),
    ("7n", 7e-9), ("4k", 4e3), ("1g", 1e9), ("1t", 1e12), ("1e-6", 1e-6), ("-0.5", -0.5), (".5u", 0.5e-6),
])
def test_suffixes(text, value):
    assert parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["12uu", "1mil", "12x", "1e", "", "u", "1.2.3u", "2*3"])
def test_garbled_numbers_are_refused(text):
    with pytest.raises(LimitsError):
        parse_number(text)


@pytest.mark.parametrize("text, value", [
    ("2+3*4", 14), ("(2+3)*4", 20), ("10/4", 2.5), ("4/10", 0.4), ("7-2-1", 4), ("2**3", 8), ("-2**2", -4),
    ("floor(7/2)", 3), ("floor(-2.5)", -3), ("abs(-3)", 3), ("sqrt(16)", 4), ("max(1, 5, 3)", 5),
    ("min(4, 2, 3)", 2), ("1 > 2 ? 3 : 4", 4), ("2 > 1 ? 3 : 4", 3), ("1 < 2 ? 3 : 4", 3),
    ("0 ? 1 : 0 ? 2 : 5", 5), ("x == 3 && y != 3", 1), ("x >= 4 || y < 1", 0), ("x >= 4 || y <= 1", 1), ("!x", 0),
    ("x*1.52u", 4.56e-6), ("2meg*y", 2e6), ("y*1m", 1e-3),
])
def test_expressions(text, value):
    assert evaluate(text, {"x": 3.0, "y": 1.0}) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["2*", "(2", "2)", "nosuch(2)", "sqrt(-1)", "1/0", "0**-1", "(-8)**0.5", "exp(1e6)", "2x", "1 ? 2", "z + 1",
                                  "3 4", ""])
def test_garbled_expressions_are_refused(text):
    with pytest.raises(LimitsError):
        evaluate(text, {"x": 3.0})


# KNOWN ANSWERS

def test_hierarchy_defaults_overrides_and_suffixes():
    devices = by_path(walk(read_deck(CASES / "known.sp")))
    assert sorted(devices) == ["xchosen", "xother", "xsolo", "xtop.xa.xn", "xtop.xb.xn", "xtop.xp"]

    # pair's wunit of 4u over its default of 2u, times 1.5 into leaf, three fingers
    assert_sizes(devices["xtop.xa.xn"], "sg13_lv_nmos", 18, 6, 0.5, 3)
    # leaf at its defaults, its length from the top-level lscale
    assert_sizes(devices["xtop.xb.xn"], "sg13_lv_nmos", 2, 1, 0.5, 2)
    assert_sizes(devices["xtop.xp"], "sg13_lv_pmos", 6, 6, 0.4, 1)
    assert_sizes(devices["xsolo"], "sg13_lv_pmos", 12, 3, 0.2, 4)
    assert_sizes(devices["xchosen"], "sg13_lv_nmos", 5, 5, 1, 1)
    assert_sizes(devices["xother"], "sg13_lv_nmos", 7, 1, 2, 7)
    assert not any(device.problems for device in devices.values())


def test_subcircuit_at_its_defaults():
    devices = by_path(walk(read_library([CASES / "cells.spice"]), "pair"))
    assert sorted(devices) == ["xa.xn", "xb.xn", "xp"]
    assert_sizes(devices["xa.xn"], "sg13_lv_nmos", 9, 3, 0.5, 3)
    assert_sizes(devices["xb.xn"], "sg13_lv_nmos", 2, 1, 0.5, 2)


def test_table_lists_every_device():
    text = table(walk(read_deck(CASES / "known.sp")))
    rows = [line.split() for line in text.splitlines()]
    assert rows[0][:2] == ["path", "model"]
    assert ["xsolo", "sg13_lv_pmos", "3", "0.2", "4", "ok"] in rows
    assert ["xtop.xa.xn", "sg13_lv_nmos", "6", "0.5", "3", "ok"] in rows
    assert len(rows) == 7


# LIMITS

ILLEGAL = {
    "xwide": ["finger width 12 um above 10 um"],
    "xlong": ["L 20 um above 10 um"],
    "xshort": ["L 0.1 um below 0.13 um"],
    "xnarrow": ["finger width 0.1 um below 0.15 um"],
    "xthick": ["L 0.3 um below 0.45 um"],
    "xmany": ["ng 101 above 100"],
    "xscaled.xm": ["finger width 19.2 um above 10 um"],
    "xhidden": ["finger width 15 um above 10 um"],
}


def test_devices_beyond_the_limits_are_reported():
    devices = by_path(walk(read_deck(CASES / "illegal.sp")))
    found = {path: device.problems for path, device in devices.items() if device.problems}
    assert found == ILLEGAL
    for legal in ("xsplit", "xedge", "xdefault.xm"):
        assert devices[legal].problems == []
    assert devices["xedge"].finger_width == pytest.approx(10 * MICRON, rel=1e-12)


def test_command_prints_each_violation_and_fails(capsys):
    assert main([str(CASES / "illegal.sp")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert f"{CASES / 'illegal.sp'}: xscaled.xm (sg13_lv_pmos): finger width 19.2 um above 10 um" in lines
    assert lines[-1].endswith("11 MOS devices, 8 beyond the generator limits")


def test_command_passes_a_legal_deck(capsys):
    assert main([str(CASES / "known.sp"), "--table"]) == 0
    assert "xtop.xa.xn" in capsys.readouterr().out


# ERRORS

ERRORS = {
    "garbled_number.sp": "cannot read the value '12uu'",
    "garbled_expression.sp": "expected a value",
    "unbalanced_braces.sp": "unbalanced",
    "garbled_param.sp": "expected a value",
    "unknown_parameter.sp": "unknown parameter wfinger",
    "unknown_override.sp": "unknown parameter nsense of cell",
    "unknown_device_parameter.sp": "unknown parameter wf of sg13_lv_nmos",
    "missing_subckt.sp": "no subcircuit nocell",
    "missing_include.sp": "no file",
    "fractional_fingers.sp": "ng of xm is 2.5",
    "missing_width.sp": "xm gives no w",
    "unknown_directive.sp": "unknown directive .subcircuit",
    "unclosed_subckt.sp": "with no .ends",
    "missing_node.sp": "xm has 3 nodes",
}


@pytest.mark.parametrize("name", sorted(ERRORS))
def test_bad_input_fails(name, capsys):
    with pytest.raises(LimitsError, match=re.escape(ERRORS[name])):
        walk(read_deck(CASES / "errors" / name))
    assert main([str(CASES / "errors" / name)]) == 2
    assert ERRORS[name] in capsys.readouterr().err


def test_a_deck_without_devices_fails(capsys):
    assert walk(read_deck(CASES / "errors/no_devices.sp")) == []
    assert main([str(CASES / "errors/no_devices.sp")]) == 2
    assert "no MOS device" in capsys.readouterr().err


def test_missing_top_subcircuit_fails():
    with pytest.raises(LimitsError, match="no subcircuit nocell"):
        walk(read_library([CASES / "cells.spice"]), "nocell")


# DESIGN

CIRCUIT_INCLUDE = re.compile(r'(?mi)^\.include\s+"?(?:\.\./)+spice/')
DECKS = [path for folder in ("benches", "benches/blocks") for path in sorted((ROOT / folder).glob("*.sp"))
         if CIRCUIT_INCLUDE.search(path.read_text())]


def design_devices(top):
    if top == "lpf_top":
        return walk(read_library(sorted((ROOT / "spice").glob("*.spice"))), "lpf_top")
    return walk(read_deck(ROOT / top))


def test_benches_with_circuit_blocks_are_found():
    assert len(DECKS) >= 10


@pytest.mark.parametrize("top", ["lpf_top"] + [str(path.relative_to(ROOT)) for path in DECKS])
def test_design_within_the_generator_limits(top):
    devices = design_devices(top)
    assert devices, f"{top} holds no MOS device"
    found = [f"{device.path} ({device.model}): {'; '.join(device.problems)}" for device in devices
             if device.problems]
    assert not found, f"{top}: MOS beyond the generator limits:\n" + "\n".join(found)

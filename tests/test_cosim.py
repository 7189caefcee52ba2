import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/cosim"
TOY = ROOT / "tests/cases/toy_lpf_top.spice"
DECK = ROOT / "benches/cosim.sp"
SOURCES = [ROOT / "benches/cosim_wrapper.sv", ROOT / "benches/cosim_tester.sv", ROOT / "rtl/trim_sar.sv"]

# Clocks of 20 ns from seeing a request to opening the window, by the size of the code step.
SETTLE_BY_STEP = {0: 1, 1: 8, 2: 11, 4: 14, 8: 14}
WINDOW_NS = 100.0


def compile_and_run(folder, top, sources):
    binary = folder / f"{top}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary), *map(str, sources)],
                           capture_output=True, text=True, timeout=60)
    assert built.returncode == 0, built.stderr
    assert "error" not in built.stderr.lower(), built.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0, ran.stderr
    assert "timed out" not in ran.stdout
    assert "finished" in ran.stdout
    return ran.stdout


def minus_3db(fc):
    """Where a Butterworth response lies 3 dB below its gain at 10 MHz."""
    return fc * (10 ** 0.3 * (1 + (10e6 / fc) ** 4) - 1) ** 0.25


# TESTER HANDSHAKE

def requests(log):
    """Each request's code, comparison and edges, as (time, signal, value) in order."""
    found = []
    for line in log.splitlines():
        if match := re.fullmatch(r"request code (\d+) compare ([01x])", line):
            found.append({"code": int(match[1]), "compare": match[2], "edges": []})
        elif match := re.fullmatch(r"edge (\S+) (\w+) ([01x])", line):
            if found:
                found[-1]["edges"].append((float(match[1]), match[2], match[3]))
        elif line.strip() and line not in ("request done", "finished"):
            raise ValueError(f"unparsed line: {line}")
    return found


def first(edges, signal, value):
    times = [time for time, name, level in edges if name == signal and level == value]
    assert times, f"no {signal} {value}"
    return times[0]


@pytest.fixture(scope="module")
def tester_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tester")
    return compile_and_run(folder, "tester_tb", [CASES / "tester_tb.sv", ROOT / "benches/cosim_tester.sv"])


def test_tester_answers_every_request(tester_log):
    found = requests(tester_log)
    assert [(one["code"], one["compare"]) for one in found] == [(16, "1"), (8, "0"), (12, "x"), (10, "1"),
                                                                (11, "0")]


def test_tester_edges_in_handshake_order(tester_log):
    for one in requests(tester_log):
        edges = one["edges"]
        asked = first(edges, "meas_request", "1")
        opened = first(edges, "window", "1")
        closed = first(edges, "window", "0")
        valid = first(edges, "meas_valid", "1")
        released = first(edges, "meas_request", "0")
        dropped = first(edges, "meas_valid", "0")
        assert asked < opened < closed < valid <= released < dropped
        assert first(edges, "clear", "0") == opened
        assert first(edges, "clear", "1") == valid
        assert closed - opened == pytest.approx(WINDOW_NS, abs=1e-6)
        assert [name for _, name, _ in edges].count("meas_valid") == 2


def test_tester_waits_longer_after_larger_steps(tester_log):
    previous = 16
    for one in requests(tester_log):
        step = abs(one["code"] - previous)
        previous = one["code"]
        delay = first(one["edges"], "window", "1") - first(one["edges"], "meas_request", "1")
        # The request rises 1 ns after a clock edge and is seen at the next one.
        assert delay == pytest.approx(19 + 20 * SETTLE_BY_STEP[step], abs=1e-6), one["code"]


def test_tester_answer_follows_the_comparison(tester_log):
    expected = {"1": ("1", "0"), "0": ("0", "1"), "x": ("1", "1")}
    for one in requests(tester_log):
        edges = one["edges"]
        valid = first(edges, "meas_valid", "1")
        dropped = first(edges, "meas_valid", "0")
        held = {}
        for time, name, level in edges:
            if name in ("meas_above", "meas_below") and time <= valid:
                held[name] = level
            elif name in ("meas_above", "meas_below") and valid < time < dropped:
                pytest.fail(f"{name} changed while meas_valid was high")
        assert (held.get("meas_above", "0"), held.get("meas_below", "0")) == expected[one["compare"]]


def test_garbled_tester_log_is_refused():
    with pytest.raises(ValueError):
        requests("request code 16 compare 1\nedge 10.0 window z\n")
    with pytest.raises(AssertionError):
        first([(1.0, "window", "1")], "meas_valid", "1")


# CONTROLLER AND TESTER IN THE WRAPPER

def test_wrapper_loop_reaches_the_code_below_the_threshold(tmp_path):
    log = compile_and_run(tmp_path, "wrapper_tb", [CASES / "wrapper_tb.sv", *SOURCES])
    results = re.findall(r"threshold (\d+) garbled (\d) done (\d) fail (\d) code (\d+) internal (\d+)", log)
    assert [tuple(map(int, result)) for result in results] == [
        (10, 0, 1, 0, 9, 9),
        (1, 0, 1, 0, 0, 0),
        (31, 0, 1, 0, 30, 30),
        (16, 0, 1, 0, 15, 15),
        (0, 0, 0, 1, 0, 0),      # code 0 above
        (32, 0, 0, 1, 31, 31),   # code 31 below
        (10, 1, 0, 1, 0, 0),     # unknown comparison at code 16, answered as garbled: no code compared below
    ]


# DECK ON THE STAND-IN FILTER

def run_deck(folder, base_fc, vvp=None, timeout=300):
    if vvp is None:
        vvp = folder / "cosim.vvp"
        built = subprocess.run(["iverilog", "-g2012", "-s", "cosim_wrapper", "-o", str(vvp), *map(str, SOURCES)],
                               capture_output=True, text=True, timeout=60)
        assert built.returncode == 0, built.stderr
    toy = TOY.read_text()
    assert "base_fc=200e6" in toy
    (folder / "toy_lpf_top.spice").write_text(toy.replace("base_fc=200e6", f"base_fc={base_fc}"))

    text = DECK.read_text()
    assert "$ROOT/build/cosim/cosim.vvp" in text
    text = text.replace("$ROOT/build/cosim/cosim.vvp", str(vvp))
    lines = [line for line in text.splitlines() if not line.startswith(".include ../spice/")]
    lines[1:1] = [".include toy_lpf_top.spice", ".param vdd=1.2"]
    (folder / "cosim.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(ROOT / "benches/driver_cm.spice", folder)

    try:
        done = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        parts = [part.decode() if isinstance(part, bytes) else part or "" for part in (expired.stdout, expired.stderr)]
        return None, "".join(parts), {}
    output = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", output)}
    return done.returncode, output, figures


@pytest.mark.parametrize("base_fc, code", [(200e6, 11), (180e6, 16)])
def test_deck_trims_the_stand_in(tmp_path, base_fc, code):
    returncode, output, figures = run_deck(tmp_path, base_fc)
    assert returncode == 0, output
    # Only the margins of an eighth and a ninth answer, which a trim of seven never gives, may fail.
    unread = r"error: measure\s+margin_db_[89]\s+find\(at\) : out of interval"
    assert not re.search(rf"(?im)^\s*error(?!: measure\s+margin_db_[89]\b)|timestep too small", output), output
    assert len(re.findall(rf"(?im)^{unread}", output)) == 2, output
    assert figures["done_without_fail"] == 1
    assert figures["code"] == code
    assert figures["fc_mhz"] == pytest.approx(minus_3db(base_fc * 1.02 ** code) / 1e6, rel=1e-3)
    # Seven answers, each 0.3 us plus the wait for its code step.
    assert 3.1 < figures["trim_us"] < 3.35


def test_deck_reports_a_failed_trim(tmp_path):
    # Every code of this stand-in lies above 250 MHz, so code 0 compares above and the controller fails.
    returncode, output, figures = run_deck(tmp_path, 400e6)
    assert returncode == 0, output
    assert figures["done_without_fail"] == 0
    assert figures["code"] == 0
    assert figures["fc_mhz"] == pytest.approx(minus_3db(400e6) / 1e6, rel=1e-3)


def test_deck_without_the_controller_fails(tmp_path):
    # ngspice either stops the measures with errors or hangs in the d_cosim instance, which a time-out ends.
    returncode, output, figures = run_deck(tmp_path, 200e6, vvp=tmp_path / "absent.vvp", timeout=30)
    assert "Unable to open input file" in output
    assert returncode is None or returncode != 0 or re.search(r"(?im)^\s*error", output)
    assert "done_without_fail" not in figures

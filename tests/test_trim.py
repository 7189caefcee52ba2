import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
TOY = ROOT / "tests/cases/toy_lpf_top.spice"
FIGURES = ["found", "code", "fc_mhz", "max_step_pct", "fc_nominal_mhz", "fc_code0_mhz", "fc_code31_mhz",
           "code_27c", "drift_pct"]

module_spec = importlib.util.spec_from_file_location("trim", ROOT / "benches/trim.py")
trim = importlib.util.module_from_spec(module_spec)
sys.modules["trim"] = trim
module_spec.loader.exec_module(trim)


# SYNTHETIC RESPONSES

FREQUENCIES = [1e6 * 10 ** (step / 400) for step in range(1321)]


def butterworth(fc, gain_db=0.0):
    return [gain_db - 10 * math.log10(1 + (frequency / fc) ** 4) for frequency in FREQUENCIES]


def minus_3db(fc):
    """Where a Butterworth response lies 3 dB below its gain at 10 MHz."""
    return fc * (10 ** 0.3 * (1 + (10e6 / fc) ** 4) - 1) ** 0.25


def table(answer):
    """Comparisons of a monotonic filter whose largest code below 250 MHz is answer."""
    return [code > answer for code in range(32)]


# CUTOFF

@pytest.mark.parametrize("fc", [250e6, 200e6])
@pytest.mark.parametrize("gain_db", [0.0, 6.0, -2.5])
def test_fc_of_butterworth(fc, gain_db):
    measured = trim.fc_from_response(FREQUENCIES, butterworth(fc, gain_db))
    assert measured == pytest.approx(minus_3db(fc), rel=1e-3)


def test_fc_above_a_high_pass_edge():
    # A 2 MHz coupling corner puts the gain at 1 MHz 7 dB down, well below the 3 dB point.
    def gain_db(frequency):
        ratio = frequency / 2e6
        return 10 * math.log10(ratio ** 2 / (1 + ratio ** 2)) - 10 * math.log10(1 + (frequency / 250e6) ** 4)

    target = gain_db(10e6) - 3
    low, high = 200e6, 400e6
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain_db(middle) > target else (low, middle)
    measured = trim.fc_from_response(FREQUENCIES, [gain_db(frequency) for frequency in FREQUENCIES])
    assert measured == pytest.approx(low, rel=1e-3)


def test_fc_interpolates_in_log_frequency():
    # A 40 dB per decade slope is a straight line in dB against log f, so a coarse grid gives the exact crossing.
    frequencies = [1e6 * 10 ** (step / 10) for step in range(34)]
    gains = [-40 * math.log10(max(frequency, 100e6) / 100e6) for frequency in frequencies]
    assert trim.fc_from_response(frequencies, gains) == pytest.approx(100e6 * 10 ** (3 / 40), rel=1e-9)


def test_gain_at_interpolates_in_log_frequency():
    assert trim.gain_at([100e6, 1e9], [0.0, -40.0], 250e6) == pytest.approx(-40 * math.log10(2.5), rel=1e-9)
    assert trim.gain_at([100e6, 1e9], [0.0, -40.0], 1e9) == -40.0
    with pytest.raises(trim.MeasurementError):
        trim.gain_at([100e6, 1e9], [0.0, -40.0], 99e6)


def test_fc_is_the_first_crossing():
    gains = [0.0 if frequency < 100e6 else -4.0 if frequency < 300e6 else 0.0 for frequency in FREQUENCIES]
    assert 99e6 < trim.fc_from_response(FREQUENCIES, gains) < 101e6


def test_gain_that_never_falls_3db():
    gains = [-2.9 * frequency / FREQUENCIES[-1] for frequency in FREQUENCIES]
    with pytest.raises(trim.MeasurementError):
        trim.fc_from_response(FREQUENCIES, gains)


@pytest.mark.parametrize("frequencies, gains", [
    (FREQUENCIES, butterworth(250e6)[:-1] + [math.nan]),
    ([], []),
    (FREQUENCIES[:1], butterworth(250e6)[:1]),
    (FREQUENCIES[::-1], butterworth(250e6)[::-1]),
    (FREQUENCIES[:600] + FREQUENCIES[599:], butterworth(250e6) + [0.0]),
    (FREQUENCIES, butterworth(250e6)[:-1]),
    (FREQUENCIES, butterworth(250e6)[:-1] + [None]),
    (FREQUENCIES[500:], butterworth(250e6)[500:]),
], ids=["nan", "empty", "one point", "falling", "repeated", "lengths", "none", "starts above 10 MHz"])
def test_garbled_response(frequencies, gains):
    with pytest.raises(trim.MeasurementError):
        trim.fc_from_response(frequencies, gains)
    with pytest.raises(trim.MeasurementError):
        trim.compare_at(frequencies, gains)


@pytest.mark.parametrize("fc, above", [(245e6, False), (255e6, True)])
def test_compare_at_250mhz(fc, above):
    assert trim.compare_at(FREQUENCIES, butterworth(fc, 4.0)) is above


@pytest.mark.parametrize("text", ["", "1e6 -0.1\n2e6 nan\n", "1e6 -0.1 0.0\n2e6 -0.2 0.0\n", "1e6\n"],
                         ids=["empty", "nan", "three columns", "one column"])
def test_garbled_data_file(tmp_path, text):
    path = tmp_path / "gain_0"
    path.write_text(text)
    with pytest.raises(trim.MeasurementError):
        trim.read_response(path)


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut lpf_top", "error: measure fc failed",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                                  "tran simulation(s) aborted", "fatal error in ngspice",
                                  "Unknown model type pspnqs103va - ignored"])
def test_ngspice_failure_in_log(line):
    assert trim.ngspice_failure(f"Circuit: * trim sweep\n{line}\nNo. of Data Rows : 1321\n") == line


def test_clean_ngspice_log():
    log = "Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\nNo. of Data Rows : 1321\n"
    assert trim.ngspice_failure(log) is None


def test_missing_data_file(tmp_path):
    with pytest.raises(trim.MeasurementError):
        trim.read_response(tmp_path / "gain_0")


# SEARCH

@pytest.mark.parametrize("answer", [12, 0, 30, 11, 19])
def test_search_finds_monotonic_answer(answer):
    search = trim.sar_search(table(answer).__getitem__)
    assert (search.found, search.code) == (True, answer)
    assert search.asked[0] == (16, answer < 16)
    assert len(search.asked) == 7


def test_search_fails_when_all_above():
    search = trim.sar_search(lambda code: True)
    assert (search.found, search.code) == (False, 0)


def test_search_fails_when_all_below():
    search = trim.sar_search(lambda code: False)
    assert (search.found, search.code) == (False, 31)
    assert len(search.asked) == 6


def test_check_catches_a_changed_comparison():
    # The search ends at 12, and the step from 12 to 13 then reads below.
    answers = {}

    def tester(code):
        answers[code] = answers.get(code, 0) + 1
        return code > 12 and not (code == 13 and answers[code] > 1)

    search = trim.sar_search(tester)
    assert (search.found, search.code) == (False, 12)


def test_check_cannot_see_a_repeatable_step_back():
    # The check repeats comparisons that the search already made, so a fixed table always agrees with it.
    comparisons = table(12)
    comparisons[8] = True
    search = trim.sar_search(comparisons.__getitem__)
    assert (search.found, search.code) == (True, 7)


def test_search_rejects_a_garbled_comparison():
    with pytest.raises(trim.MeasurementError):
        trim.sar_search(lambda code: None)


# STEP AND DRIFT

@pytest.mark.parametrize("fcs, largest", [
    ([100.0, 110.0, 111.0, 112.0], 10.0),
    ([100.0, 101.0, 102.0, 112.2], 10.0),
    ([100.0, 104.0, 94.0], 100 * 10 / 104),
])
def test_max_step(fcs, largest):
    assert trim.max_step(fcs) == pytest.approx(largest, rel=1e-9)


@pytest.mark.parametrize("fcs", [[100.0], [100.0, math.nan], [100.0, 0.0], [100.0, None]])
def test_max_step_garbled(fcs):
    with pytest.raises(trim.MeasurementError):
        trim.max_step(fcs)


def test_drift_sign():
    assert trim.drift(255e6, 250e6) == pytest.approx(2.0)
    assert trim.drift(240e6, 250e6) == pytest.approx(-4.0)


@pytest.mark.parametrize("values", [(math.nan, 250e6), (255e6, 0.0), (None, 250e6)])
def test_drift_garbled(values):
    with pytest.raises(trim.MeasurementError):
        trim.drift(*values)


def test_header_at_room_temperature():
    header = ".lib models.lib mos_ss\n.option seed=3\n.temp -40\n.param vdd=1.08\n"
    assert trim.header_at(header, 27) == ".lib models.lib mos_ss\n.option seed=3\n.temp 27\n.param vdd=1.08\n"
    with pytest.raises(trim.MeasurementError):
        trim.header_at(".param vdd=1.2\n", 27)


# NGSPICE ON THE STAND-IN

def spice_folder(folder):
    # Every compiled model is loaded, as sign-off does, because the kit's libraries also name the NQS model.
    assert shutil.which("ngspice"), "ngspice is not installed"
    models = sorted(OSDI.glob("*.osdi"))
    assert models, f"no compiled models in {OSDI}"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in models))
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def run_trim(folder, top, temp=27):
    environment = spice_folder(folder)
    (folder / "header.spice").write_text(
        f".lib {MODELS}/cornerMOSlv.lib mos_tt\n.lib {MODELS}/cornerRES.lib res_typ\n.lib {MODELS}/cornerCAP.lib cap_typ\n"
        f".option seed=1\n.temp {temp}\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text("")
    environment.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=str(temp), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, "benches/trim.py", "--top", str(top)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def toy_with(folder, base_fc):
    text = TOY.read_text()
    assert "base_fc=200e6" in text
    path = folder / "toy_lpf_top.spice"
    path.write_text(text.replace("base_fc=200e6", f"base_fc={base_fc}"))
    return path


@pytest.fixture(scope="module")
def toy_figures(tmp_path_factory):
    done = run_trim(tmp_path_factory.mktemp("trim"), TOY.relative_to(ROOT))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES
    assert all(re.fullmatch(r"\w+ = -?[0-9.]+(e[-+][0-9]+)?", line) for line in lines)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_trim_on_the_stand_in(toy_figures):
    assert toy_figures["found"] == 1
    assert toy_figures["code"] == 11
    assert toy_figures["fc_mhz"] == pytest.approx(minus_3db(200e6 * 1.02 ** 11) / 1e6, rel=1e-3)
    assert toy_figures["fc_nominal_mhz"] == pytest.approx(minus_3db(200e6 * 1.02 ** 12) / 1e6, rel=1e-3)
    assert toy_figures["fc_code0_mhz"] == pytest.approx(minus_3db(200e6) / 1e6, rel=1e-3)
    assert toy_figures["fc_code31_mhz"] == pytest.approx(minus_3db(200e6 * 1.02 ** 31) / 1e6, rel=1e-3)
    assert toy_figures["max_step_pct"] == pytest.approx(2.0, abs=0.02)
    assert toy_figures["code_27c"] == 11
    assert toy_figures["drift_pct"] == pytest.approx(0.0, abs=1e-3)


def test_trim_at_27c_sweeps_once(toy_figures, tmp_path):
    done = run_trim(tmp_path, TOY.relative_to(ROOT))
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "sweep").exists()
    assert not (tmp_path / "sweep_27c").exists()


def test_trim_drift_at_85c(tmp_path):
    # The stand-in's gm rises 5.8 % from 27 to 85 C, so its cutoff does too, and the search moves down a code.
    done = run_trim(tmp_path, TOY.relative_to(ROOT), temp=85)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert (tmp_path / "sweep_27c").exists()
    assert figures["code_27c"] == 11
    assert figures["code"] == 8
    assert figures["drift_pct"] == pytest.approx(5.8, abs=0.05)
    assert figures["fc_code0_mhz"] == pytest.approx(1.058 * minus_3db(200e6) / 1e6, rel=1e-3)


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.temp 85\n", ".temp hot\n"])
def test_header_temperature_garbled(text):
    with pytest.raises(trim.MeasurementError):
        trim.header_temp(text)


@pytest.mark.parametrize("case", ["missing", "beyond the sweep", "broken", "error in the log"])
def test_trim_fails_loudly(tmp_path, case):
    if case == "missing":
        top = tmp_path / "absent.spice"
    elif case == "beyond the sweep":
        top = toy_with(tmp_path, 2e9)
    elif case == "error in the log":
        # The sweep still writes every data file, and only the log shows the failure.
        top = toy_with(tmp_path, 200e6)
        top.write_text(top.read_text() + ".control\nlet broken =\n.endc\n")
    else:
        top = tmp_path / "broken.spice"
        top.write_text(".subckt lpf_top inp inn\nrbroken inp\n.ends\n")
    done = run_trim(tmp_path, top)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.strip()


def run_search(folder, base_fc):
    """Runs the search deck in a copy of the project's layout, with the stand-in at another base cutoff."""
    environment = spice_folder(folder)
    (folder / "tests/cases").mkdir(parents=True)
    (folder / "benches").mkdir()
    for path in (ROOT / "benches").glob("*.spice"):
        shutil.copy(path, folder / "benches")
    shutil.copy(ROOT / "tests/cases/search_toy.spice", folder / "tests/cases")
    toy_with(folder / "tests/cases", base_fc)
    done = subprocess.run(["ngspice", "-b", "tests/cases/search_toy.spice"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"(?im)^\s*error|timestep too small", output), output
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", output)}


def test_search_deck_agrees_with_trim(tmp_path, toy_figures):
    printed = run_search(tmp_path, 200e6)
    assert printed["trim_code"] == toy_figures["code"]
    assert printed["trim_found"] == 1
    assert printed["fc_trimmed"] / 1e6 == pytest.approx(toy_figures["fc_mhz"], rel=1e-3)


@pytest.mark.parametrize("base_fc, code, found", [(180e6, 16, 1), (400e6, 0, 0), (100e6, 31, 0)])
def test_search_deck_on_scaled_gm(tmp_path, base_fc, code, found):
    printed = run_search(tmp_path, base_fc)
    assert (printed["trim_code"], printed["trim_found"]) == (code, found)


def test_a_drawn_block_in_the_netlist_keeps_its_schematic_out(tmp_path):
    core = tmp_path / "core.spice"
    top = tmp_path / "top.spice"
    core.write_text(".subckt lpf_core a b\nr1 a b 1k\n.ends lpf_core\n")
    top.write_text(".subckt lpf_top a b\nx1 a b lpf_core\n.ends lpf_top\n")
    extracted = ".subckt LPF_CORE a b\nr1 a b 1.1k\n.ends\n.subckt cmfb c\n.ends\n"
    assert trim.files_to_add(extracted, [core, top]) == [top]
    assert trim.files_to_add(".subckt cmfb c\n.ends\n", [core, top]) == [core, top]


def test_a_file_that_redefines_part_of_the_netlist_fails(tmp_path):
    both = tmp_path / "both.spice"
    both.write_text(".subckt lpf_core a b\n.ends\n.subckt lpf_top a b\n.ends\n")
    with pytest.raises(trim.MeasurementError):
        trim.files_to_add(".subckt lpf_core a b\n.ends\n", [both])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(trim.MeasurementError):
        trim.files_to_add("", [empty])


# FIXTURE PARAMETERS

def test_fixture_parameters_follow_the_environment():
    lines = trim.fixture_parameters({"SIGNOFF_IBIAS_SCALE": "0.85", "SIGNOFF_CM_OFFSET": "-0.02", "SIGNOFF_TEMP": "85"})
    assert lines == [".param ibias_scale=0.85", ".param cm_offset=-0.02"]
    assert trim.fixture_parameters({}) == []


@pytest.mark.parametrize("text", ["", "low", "nan", "inf"])
def test_fixture_parameter_garbled(text):
    with pytest.raises(trim.MeasurementError):
        trim.fixture_parameters({"SIGNOFF_IBIAS_SCALE": text})


def test_fixture_parameters_come_after_the_fixture(tmp_path):
    deck = trim.sweep_deck("t", [tmp_path / "fixture.spice"], tmp_path, [".param ibias_scale=1.15"])
    lines = deck.splitlines()
    assert lines.index(".param ibias_scale=1.15") > next(i for i, line in enumerate(lines) if "fixture.spice" in line)


def test_trim_on_the_stand_in_at_a_scaled_ibias(tmp_path):
    # The stand-in ignores ibias, so the figures stay; a garbled value must stop the bench.
    folder = tmp_path / "scaled"
    folder.mkdir()
    os.environ["SIGNOFF_IBIAS_SCALE"] = "0.85"
    try:
        done = run_trim(folder, TOY.relative_to(ROOT))
        os.environ["SIGNOFF_IBIAS_SCALE"] = "low"
        garbled = run_trim(tmp_path, TOY.relative_to(ROOT))
    finally:
        del os.environ["SIGNOFF_IBIAS_SCALE"]
    assert done.returncode == 0, done.stderr
    assert ".param ibias_scale=0.85" in (folder / "sweep.sp").read_text()
    assert garbled.returncode != 0 and "SIGNOFF_IBIAS_SCALE" in garbled.stderr

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = (ROOT / "spice/lpf_top.spice").read_text()
CMLOOP = (ROOT / "benches/cmloop.sp").read_text()


def instances(text):
    body = re.sub(r"(?ms)^\.control\b.*?^\.endc\b", "", text)
    return [line.split() for line in body.splitlines() if re.match(r"(?i)x\w", line)]


def same_macro(top, bench):
    """cmloop repeats lpf_top's instances with the vcp nets split for the probe, so it must follow every change."""
    top_lines = [[word if word != "vss" else "0" for word in line] for line in instances(top)]
    bench_lines = [[re.sub(r"^(vcp[xy])_load$", r"\1", word) for word in line] for line in instances(bench)]
    return bool(top_lines) and sorted(top_lines) == sorted(bench_lines)


def test_cmloop_opens_the_macro_as_it_stands():
    assert same_macro(TOP, CMLOOP)


def test_a_changed_ratio_or_a_dropped_instance_is_seen():
    assert not same_macro(TOP.replace("nref=5.5", "nref=6"), CMLOOP)
    assert not same_macro(TOP, CMLOOP.replace("xwvbb vbb 0 cparasitic c=15f\n", ""))
    assert not same_macro("", CMLOOP)


# DECKS ON BEHAVIOURAL STAND-INS

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
NODES_TOY = ROOT / "tests/cases/toy_lpf_nodes.spice"
SPICE_INCLUDE = re.compile(r'(?m)^\.include\s+"?(?:\.\./)+spice/\S+\s*$\n')


def run_deck(folder, deck, top, extra=""):
    """Runs a copy of a bench deck with the stand-in in place of the circuit's files, beside copies of the
    fixture and the search."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    (folder / "benches/blocks").mkdir(parents=True)
    for path in (ROOT / "benches").glob("*.spice"):
        shutil.copy(path, folder / "benches")
    shutil.copy(top, folder / "benches/stand_in.spice")
    text, count = SPICE_INCLUDE.subn("", (ROOT / deck).read_text())
    assert count, f"{deck} includes none of the circuit's files"
    depth = len(Path(deck).parent.parts) - 1
    title, rest = text.split("\n", 1)
    copy = folder / deck
    rest, ends = re.subn(r"(?m)^\.end\s*$", lambda _: extra + ".end", rest)
    assert ends == 1, f"{deck} has {ends} .end lines"
    copy.write_text(f"{title}\n.param vdd=1.2\n.include {'../' * depth}stand_in.spice\n{rest}")
    return run_ngspice(folder, copy)


def run_ngspice(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted(OSDI.glob("*.osdi"))))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"(?im)^\s*error", output), output
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", output)}


def toy_gain_db(code, frequency=10e6):
    """The nodes stand-in's gain: H = gm^2 / (sC (sC + G) + gm^2 + sqrt(2) gm (sC + G)), with C 1 pF and G 25 uS
    differential at Y."""
    gm = 2 * math.pi * 200e6 * 1e-12 * 1.02 ** code
    s = 2j * math.pi * frequency
    capacitance, conductance = 1e-12, 25e-6
    load = s * capacitance + conductance
    return 20 * math.log10(abs(gm ** 2 / (s * capacitance * load + gm ** 2 + math.sqrt(2) * gm * load)))


def toy_code():
    """The controller's answer on the nodes stand-in: the largest code whose cutoff lies below 250 MHz."""
    return max(code for code in range(32) if toy_gain_db(code, 250e6) <= toy_gain_db(code) - 3)


def test_y_node_reads_the_conductance_of_one_side(tmp_path):
    # 20 kOhm from each side of Y, so 50 uS a side at every code, beside X's drive into Y
    printed = run_deck(tmp_path, "benches/blocks/y_node.sp", NODES_TOY)
    assert printed["trim_code"] == toy_code()
    for name, code in (("code0", 0), ("trimmed", toy_code()), ("code31", 31)):
        assert printed[f"gy_{name}_us"] == pytest.approx(50, rel=0.01)
        assert printed[f"gain_{name}_db"] == pytest.approx(toy_gain_db(code), abs=0.01)


def test_drive_cm_steps_the_offset_down_then_up(tmp_path):
    # The stand-in's gain is 1 + 10 (Vcm,in - 0.5 V): 0.8 at -20 mV, 1.2 at +20 mV
    printed = run_deck(tmp_path, "benches/drive_cm.sp", NODES_TOY)
    assert (printed["code_low"], printed["code_high"]) == (toy_code(), toy_code())
    assert printed["found_low"] == printed["found_high"] == 1
    assert printed["gain_10m_low_db"] == pytest.approx(20 * math.log10(0.8) + toy_gain_db(toy_code()), abs=0.01)
    assert printed["gain_10m_high_db"] == pytest.approx(20 * math.log10(1.2) + toy_gain_db(toy_code()), abs=0.01)
    assert printed["peaking_low_db"] == pytest.approx(0, abs=0.05)


SEARCH_DECK = """* Search on the stand-in
.param vdd=1.2
.include stand_in.spice
.include fixture.spice
.include search.spice
{extra}vsup vdd 0 {{vdd}}
.control
ac dec 400 1meg 2g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac fc_trimmed when gain=-3
.endc
.end
"""


@pytest.mark.parametrize("extra, code", [("", 11), (".param fixed_code=5\n", 5), (".param fixed_code=31\n", 31)])
def test_a_fixed_code_takes_the_place_of_the_search(tmp_path, extra, code):
    (tmp_path / "search").mkdir()
    for path in (ROOT / "benches").glob("*.spice"):
        shutil.copy(path, tmp_path / "search")
    shutil.copy(ROOT / "tests/cases/toy_lpf_top.spice", tmp_path / "search/stand_in.spice")
    (tmp_path / "search/deck.sp").write_text(SEARCH_DECK.format(extra=extra))
    printed = run_ngspice(tmp_path, tmp_path / "search/deck.sp")
    assert (printed["trim_code"], printed["trim_found"]) == (code, 1)
    fc = 200e6 * 1.02 ** code
    assert printed["fc_trimmed"] == pytest.approx(fc * (10 ** 0.3 * (1 + (10e6 / fc) ** 4) - 1) ** 0.25, rel=2e-3)

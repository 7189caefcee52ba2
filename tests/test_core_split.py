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
TOY = ROOT / "tests/cases/split_toy_core.spice"
PARTS = ["total", "mim", "wiring", "junction", "overlap", "gates"]


def run_split(folder, netlist_text, environment_changes=None):
    assert shutil.which("ngspice"), "ngspice is not installed"
    models = sorted(OSDI.glob("*.osdi"))
    assert models, f"no compiled models in {OSDI}"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in models))
    (folder / "header.spice").write_text(
        f".lib {MODELS}/cornerMOSlv.lib mos_tt\n.lib {MODELS}/cornerCAP.lib cap_typ\n"
        ".option seed=1\n.temp 27\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text(netlist_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder))
    environment.update(environment_changes or {})
    environment = {key: value for key, value in environment.items() if value is not None}
    result = subprocess.run([sys.executable, "benches/core_split.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result, figures


@pytest.fixture(scope="module")
def toy(tmp_path_factory):
    result, figures = run_split(tmp_path_factory.mktemp("split"), TOY.read_text())
    assert result.returncode == 0, result.stderr
    return figures


def test_every_node_has_every_part(toy):
    names = [f"{node}_{part}_ff" for node in ("xp", "xn", "yp", "yn") for part in PARTS]
    assert set(names) <= set(toy)


def test_wiring_is_the_sum_of_the_node_capacitors(toy):
    # A capacitor with both ends on the node carries no current
    assert toy["xp_wiring_ff"] == pytest.approx(12.0, abs=1e-4)
    assert toy["yp_wiring_ff"] == pytest.approx(2.0, abs=1e-4)
    assert toy["xn_wiring_ff"] == pytest.approx(0.0, abs=1e-6)
    assert toy["yn_wiring_ff"] == pytest.approx(0.0, abs=1e-6)


def test_mim_and_wiring_are_what_xp_has_beyond_xn(toy):
    # xp and xn hold the same device, named drain first on xp and source first on xn
    assert toy["xp_mim_ff"] > 100
    assert toy["xp_total_ff"] - toy["xn_total_ff"] == pytest.approx(toy["xp_mim_ff"] + 12.0, abs=0.05)
    assert toy["xn_mim_ff"] == 0


def test_pin_order_does_not_move_junction_or_overlap(toy):
    assert toy["xp_junction_ff"] == pytest.approx(toy["xn_junction_ff"], rel=1e-3)
    assert toy["xp_overlap_ff"] == pytest.approx(toy["xn_overlap_ff"], rel=1e-3)
    assert 0.3 < toy["xp_junction_ff"] < 3.0
    # The drain of an off device carries little charge of the channel
    assert abs(toy["xp_gates_ff"]) < 0.1 * (toy["xp_junction_ff"] + toy["xp_overlap_ff"])


def test_two_gates_carry_twice_one(toy):
    assert toy["yp_gate_um"] == 1 and toy["yn_gate_um"] == 2
    assert toy["yp_gates_ff"] > 0.1
    assert toy["yn_gates_ff"] == pytest.approx(2 * toy["yp_gates_ff"], rel=0.01)
    assert toy["yn_overlap_ff"] == pytest.approx(2 * toy["yp_overlap_ff"], rel=0.01)
    assert toy["yp_junction_ff"] == 0 and toy["xp_drain_um"] == 1


@pytest.mark.parametrize("damage", ["no core", "subcircuit inside", "garbled value", "no netlist"])
def test_bad_input_fails(tmp_path, damage):
    text = TOY.read_text()
    changes = None
    if damage == "no core":
        text = text.replace("lpf_core", "other_core")
    elif damage == "subcircuit inside":
        text = text.replace("X3 vcpy yp vss vss sg13_lv_nmos", "X3 vcpy yp vss vss gm_cell")
    elif damage == "garbled value":
        text = text.replace("w=1u l=0.3u\nX2", "w=one l=0.3u\nX2")
    else:
        changes = {"SIGNOFF_NETLIST": None}
    result, figures = run_split(tmp_path, text, changes)
    assert result.returncode != 0
    assert not figures

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/ring_drains.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile", str(PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")]
RINGS = {"nmos": "--ring=ring_nmos_test=sg13_lv_nmos", "pmos": "--ring=ring_pmos_test=sg13_lv_pmos"}
SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The isolated ring devices of layout/ring_devices.tcl and the kit's two-finger NMOS, drawn and extracted."""
    assert shutil.which("magic"), "magic is not installed"
    folder = tmp_path_factory.mktemp("devices")
    subprocess.run(MAGIC + [str(ROOT / "layout/ring_devices.tcl")], cwd=folder, check=True, capture_output=True,
                   timeout=120)
    subprocess.run(MAGIC + [str(ROOT / "tests/cases/fingered_device.tcl"), str(folder)], cwd=folder, check=True,
                   capture_output=True, timeout=120)
    return {"nmos": folder / "build/layout/ring_nmos_test", "pmos": folder / "build/layout/ring_pmos_test",
            "fingered": folder / "fingered_nmos_test"}


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=120)


def devices(path):
    """(drain net, source net, {ad, pd, as, ps} in um2 and um) of every device line."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        values = {key: float(number) * SUFFIXES[suffix] * (1e12 if key.startswith("a") else 1e6)
                  for key, number, suffix in re.findall(r"\b(ad|pd|as|ps)=([-\d.e+]+)([fpnum]?)(?=\s|$)", line)}
        found.append((words[1], words[3], values))
    return found


def terminal_sums(path, net):
    """Area (um2) and perimeter (um) of every device terminal on the net."""
    area = perimeter = 0.0
    for drain, source, values in devices(path):
        if drain == net:
            area, perimeter = area + values["ad"], perimeter + values["pd"]
        if source == net:
            area, perimeter = area + values["as"], perimeter + values["ps"]
    return area, perimeter


def shared_diffusion(gds):
    """Area and perimeter of the diffusion between gates that is shared by the most gates, from the GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    activ = db.Region(top.begin_shapes_rec(layout.find_layer(1, 0))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(5, 0))).merged()
    gates = activ & poly
    pieces = sorted(((gates.interacting(db.Region(piece)).count(), piece) for piece in (activ - gates).each()),
                    key=lambda item: item[0])
    count, piece = pieces[-1]
    return count, piece.area() * layout.dbu ** 2, piece.perimeter() * layout.dbu


# ISOLATED RINGS

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_ring_drain_counted_once(drawn, tmp_path, kind):
    base = drawn[kind]
    gates, area, perimeter = shared_diffusion(base.with_suffix(".gds"))
    assert gates == 4
    assert area == pytest.approx(0.2508, abs=1e-6)
    assert perimeter == pytest.approx(2.08, abs=1e-6)

    # Magic's own netlist holds the drain twice
    assert terminal_sums(base.with_suffix(".spice"), "d") == pytest.approx((2 * area, 2 * perimeter), abs=1e-4)

    out = tmp_path / "corrected.spice"
    result = run(base.with_suffix(".spice"), base.with_suffix(".gds"), out, RINGS[kind])
    assert result.returncode == 0, result.stderr
    assert terminal_sums(out, "d") == pytest.approx((area, perimeter), abs=1e-4)
    assert terminal_sums(out, "s") == pytest.approx(terminal_sums(base.with_suffix(".spice"), "s"), abs=1e-6)


def test_either_terminal_named_first(drawn, tmp_path):
    base = drawn["nmos"]
    orders = {drain for drain, _, _ in devices(base.with_suffix(".spice"))}
    assert orders == {"d", "s"}
    out = tmp_path / "corrected.spice"
    assert run(base.with_suffix(".spice"), base.with_suffix(".gds"), out, RINGS["nmos"]).returncode == 0
    for drain, source, values in devices(out):
        drain_side = "d" if drain == "d" else "s"
        assert values[f"a{drain_side}"] == pytest.approx(0.0627, abs=1e-6)
        assert values[f"p{drain_side}"] == pytest.approx(0.52, abs=1e-6)


def test_fingered_device_is_left_as_magic_gives_it(drawn, tmp_path):
    base = drawn["fingered"]
    gates, area, perimeter = shared_diffusion(base.with_suffix(".gds"))
    assert gates == 2
    found = devices(base.with_suffix(".spice"))
    shared = ({found[0][0], found[0][1]} & {found[1][0], found[1][1]}).pop()

    out = tmp_path / "corrected.spice"
    result = run(base.with_suffix(".spice"), base.with_suffix(".gds"), out)
    assert result.returncode == 0, result.stderr
    assert terminal_sums(out, shared) == pytest.approx((area, perimeter), abs=1e-4)
    assert area == pytest.approx(0.2888, abs=1e-6)


def test_plain_device_of_the_ring_size_is_left_alone(drawn, tmp_path):
    base = drawn["nmos"]
    plain = "Xplain a g b vss sg13_lv_nmos ad=0.1292p pd=1.44u as=0.0722p ps=0.76u w=0.38u l=0.3u"
    lines = base.with_suffix(".spice").read_text().splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("X"))
    lines.insert(last + 1, plain)
    netlist = tmp_path / "with_plain.spice"
    netlist.write_text("\n".join(lines) + "\n")
    out = tmp_path / "corrected.spice"
    result = run(netlist, base.with_suffix(".gds"), out, RINGS["nmos"])
    assert result.returncode == 0, result.stderr
    assert plain in out.read_text().splitlines()
    assert terminal_sums(out, "d") == pytest.approx((0.2508, 2.08), abs=1e-4)


# BAD INPUT

def test_missing_inputs_fail(drawn, tmp_path):
    base = drawn["nmos"]
    out = tmp_path / "out.spice"
    for arguments in [(tmp_path / "absent.spice", base.with_suffix(".gds")),
                      (base.with_suffix(".spice"), tmp_path / "absent.gds")]:
        result = run(*arguments, out, RINGS["nmos"])
        assert result.returncode == 1
        assert not out.exists()


@pytest.mark.parametrize("option", ["--ring=no_such_cell=sg13_lv_nmos", "--ring=ring_nmos_test",
                                    "--ring=ring_pmos_test=sg13_lv_nmos"])
def test_wrong_ring_fails(drawn, tmp_path, option):
    base = drawn["nmos"]
    out = tmp_path / "out.spice"
    result = run(base.with_suffix(".spice"), base.with_suffix(".gds"), out, option)
    assert result.returncode == 1
    assert "ring_drains:" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("damage", ["device dropped", "arm garbled", "no devices"])
def test_damaged_netlist_fails(drawn, tmp_path, damage):
    base = drawn["nmos"]
    lines = base.with_suffix(".spice").read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("X"))
    if damage == "device dropped":
        del lines[first]
    elif damage == "arm garbled":
        lines[first] = lines[first].replace("0.1292p", "0.2584p")
    else:
        lines = [line for line in lines if not line.startswith("X")]
    netlist = tmp_path / "damaged.spice"
    netlist.write_text("\n".join(lines) + "\n")
    out = tmp_path / "out.spice"
    result = run(netlist, base.with_suffix(".gds"), out, RINGS["nmos"])
    assert result.returncode == 1
    assert not out.exists()

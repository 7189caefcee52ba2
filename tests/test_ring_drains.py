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


@pytest.fixture(scope="module")
def core():
    """The drawn cores and their netlists from `make layout`."""
    result = subprocess.run(["make", "layout", f"PYTHON={sys.executable}"], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {"ring": {"magic": ROOT / "build/magic/ring/lpf_core.spice", "gds": ROOT / "build/layout/lpf_core.gds",
                      "corrected": ROOT / "build/layout/lpf_core.spice"},
             "fingered": {"magic": ROOT / "build/magic/fingered/lpf_core.spice",
                          "gds": ROOT / "build/layout/lpf_core_fingered.gds",
                          "corrected": ROOT / "build/layout/lpf_core_fingered.spice"}}
    for paths in found.values():
        for path in paths.values():
            assert path.is_file(), f"make layout wrote no {path}"
    return found


@pytest.fixture(scope="module")
def stack(drawn, tmp_path_factory):
    """The isolated ring NMOS placed twice in a sub-cell, that sub-cell placed twice and the ring once more beside
    it, each turned or mirrored, extracted flat by Magic."""
    folder = tmp_path_factory.mktemp("stack")
    layout = db.Layout()
    layout.read(str(drawn["nmos"].with_suffix(".gds")))
    ring = layout.cell("ring_nmos_test").cell_index()
    pair = layout.create_cell("ring_pair")
    pair.insert(db.DCellInstArray(ring, db.DTrans(db.DTrans.R0, 0, 0)))
    pair.insert(db.DCellInstArray(ring, db.DTrans(db.DTrans.R90, 4.0, 0.5)))
    top = layout.create_cell("ring_stack")
    top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(db.DTrans.M0, 1.0, 6.0)))
    top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(db.DTrans.R180, 20.0, -3.0)))
    top.insert(db.DCellInstArray(ring, db.DTrans(db.DTrans.R270, 12.0, 12.0)))
    gds = folder / "ring_stack.gds"
    layout.write(str(gds))
    subprocess.run(MAGIC + [str(ROOT / "tests/cases/extract_gds.tcl"), str(gds)], cwd=folder, check=True,
                   capture_output=True, timeout=120)
    return gds


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=120)


def devices(path):
    """(drain net, source net, {ad, pd, as, ps} in um2 and um) of every MOS line."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X") or "=" in words[5]:
            continue
        values = {key: float(number) * SUFFIXES[suffix] * (1e12 if key.startswith("a") else 1e6)
                  for key, number, suffix in re.findall(r"\b(ad|pd|as|ps)=([-\d.e+]+)([fpnum]?)(?=\s|$)", line)}
        assert len(values) == 4, line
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


def failed(result, out):
    """The run failed with one line on stderr and wrote nothing."""
    return (result.returncode == 1 and len(result.stderr.strip().splitlines()) == 1
            and result.stderr.startswith("ring_drains: ") and not out.exists())


# Conducting layers of the kit above the diffusion, bottom up: Cont, Metal1, Via1, Metal2, Via2, Metal3, Via3,
# Metal4, Via4, Metal5, TopVia1, TopMetal1
STACK = [(6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]


def diffusion_on_net(gds, name):
    """Area (um2) and perimeter (um) of the diffusion on the labelled net, all of it and the pieces that more
    than two gates touch, from KLayout's connectivity of the flattened GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    top.flatten(True)
    dbu = layout.dbu

    # Connectivity
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ = l2n.make_layer(layout.layer(1, 0), "activ")
    poly = l2n.make_layer(layout.layer(5, 0), "poly")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    conductors = {layer: l2n.make_layer(layout.layer(*layer), f"layer{layer[0]}") for layer in STACK}
    stack = [diffusion, *conductors.values()]
    for layer in [*stack, poly]:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(poly, conductors[(6, 0)])
    l2n.extract_netlist()

    # Net under the label
    labels = []
    for layer in STACK:
        for shape in top.shapes(layout.layer(layer[0], 25)).each():
            if shape.is_text() and shape.text.string == name:
                labels.append((layer, shape.text.trans.disp))
    assert len(labels) == 1, f"{len(labels)} labels {name} in {gds}"
    layer, point = labels[0]
    net = l2n.probe_net(conductors[layer], point)
    assert net is not None, f"no net under the label {name}"
    pieces = l2n.shapes_of_net(net, diffusion, True).merged()

    gates = db.Region(top.begin_shapes_rec(layout.layer(1, 0))) & db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    shared = pieces.interacting(gates.merged(), 3)
    return ((pieces.area() * dbu ** 2, pieces.perimeter() * dbu), (shared.area() * dbu ** 2, shared.perimeter() * dbu),
            shared.count())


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


def test_unreadable_gds_fails(drawn, tmp_path):
    base = drawn["nmos"]
    good = base.with_suffix(".gds").read_bytes()
    for name, content in [("empty", b""), ("text", b"not a stream file\n"), ("cut", good[:len(good) // 2])]:
        gds = tmp_path / f"{name}.gds"
        gds.write_bytes(content)
        out = tmp_path / "out.spice"
        assert failed(run(base.with_suffix(".spice"), gds, out, RINGS["nmos"]), out), name


# A legal SPICE number is read as SPICE reads it, so an exponent or a capital scale factor passes. A number with no
# scale factor is in metres (0.1254 m2, or W 0.38 m), matches no ring gate and fails on the count. Unit letters
# after the scale factor are legal in SPICE but never written by Magic, so they fail like any other garble.
@pytest.mark.parametrize("key, value, passes", [
    ("ad", "1.254e-13", True), ("ad", "125.4F", True), ("ad", "125400a", True), ("ad", "1.254e-19meg", True),
    ("w", "3.8e-7", True), ("w", "380N", True),
    ("ad", "0.1254", False), ("w", "0.38", False),
    ("ad", "0.1254pF", False), ("ad", "0.12.54p", False), ("ad", "0.1254q", False), ("ad", "p", False),
    ("ad", "", False), ("w", "0.38uu", False)])
def test_values(drawn, tmp_path, key, value, passes):
    base = drawn["nmos"]
    lines = base.with_suffix(".spice").read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("X") and " ad=0.1254p" in line)
    old = {"ad": "ad=0.1254p", "w": "w=0.38u"}[key]
    assert old in lines[first]
    lines[first] = lines[first].replace(old, f"{key}={value}")
    netlist = tmp_path / "values.spice"
    netlist.write_text("\n".join(lines) + "\n")
    out = tmp_path / "out.spice"
    result = run(netlist, base.with_suffix(".gds"), out, RINGS["nmos"])
    if passes:
        assert result.returncode == 0, result.stderr
        assert terminal_sums(out, "d") == pytest.approx((0.2508, 2.08), abs=1e-4)
    else:
        assert failed(result, out), result.stderr


# DUMMIES

@pytest.mark.parametrize("nets, dummy", [("b b b b", True), ("b g b b", False), ("b b s b", False),
                                         ("s s s b", False)])
def test_dummy_has_every_terminal_on_its_rail(drawn, tmp_path, nets, dummy):
    base = drawn["nmos"]
    lines = base.with_suffix(".spice").read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if line.startswith("X"):
            # Keep the terminal order, so that the half drain stays on the terminal named as the drain
            drain, gate, source, body = nets.split()
            if words[1] == "s":
                drain, source = source, drain
            lines[index] = " ".join([words[0], drain, gate, source, body, *words[5:]])
    netlist = tmp_path / "dummies.spice"
    netlist.write_text("\n".join(lines) + "\n")
    out = tmp_path / "out.spice"
    result = run(netlist, base.with_suffix(".gds"), out, RINGS["nmos"])
    assert result.returncode == 0, result.stderr
    halves = [values for _, _, values in devices(out) for side in "ds"
              if values[f"a{side}"] == pytest.approx(0.1254, abs=1e-6)]
    quarters = [values for _, _, values in devices(out) for side in "ds"
                if values[f"a{side}"] == pytest.approx(0.0627, abs=1e-6)]
    assert (len(halves), len(quarters)) == ((4, 0) if dummy else (0, 4))


# HIERARCHY

def test_ring_in_a_placed_subcell_is_corrected(stack, tmp_path):
    magic = stack.with_suffix(".spice")
    out = tmp_path / "corrected.spice"
    result = run(magic, stack, out, RINGS["nmos"])
    assert result.returncode == 0, result.stderr
    assert "placed 5 times; 20 devices, 20 drains set to 0.0627 um2" in result.stdout

    # Each of the five rings has its own drain net
    drains = {net for drain, source, _ in devices(magic) for net in (drain, source) if net.endswith(".d")}
    assert len(drains) == 5
    for net in drains:
        assert terminal_sums(magic, net) == pytest.approx((0.5016, 4.16), abs=1e-4)
        assert terminal_sums(out, net) == pytest.approx((0.2508, 2.08), abs=1e-4)


def test_ring_drawn_flat_in_a_parent_fails(stack, tmp_path):
    layout = db.Layout()
    layout.read(str(stack))
    top = layout.cell("ring_stack")
    ring = layout.cell("ring_nmos_test").cell_index()
    for instance in list(top.each_inst()):
        if instance.cell_index == ring:
            instance.flatten()
    gds = tmp_path / "ring_stack.gds"
    layout.write(str(gds))
    out = tmp_path / "out.spice"
    result = run(stack.with_suffix(".spice"), gds, out, RINGS["nmos"])
    assert failed(result, out), result.stderr
    assert "1 diffusion pieces shared by more than two gates lie in no placement" in result.stderr


def test_ring_drain_grown_in_a_parent_fails(stack, tmp_path):
    # Activ over the corners of the poly hole of the ring placed at (12, 12) um, which widens its drain
    layout = db.Layout()
    layout.read(str(stack))
    layout.cell("ring_stack").shapes(layout.layer(1, 0)).insert(db.DBox(11.74, 11.74, 12.26, 12.26))
    gds = tmp_path / "ring_stack.gds"
    layout.write(str(gds))
    out = tmp_path / "out.spice"
    result = run(stack.with_suffix(".spice"), gds, out, RINGS["nmos"])
    assert failed(result, out), result.stderr
    assert "drain is not its cell's drain" in result.stderr


# DRAWN CORE

@pytest.mark.parametrize("rings", [["--ring=ring_nmos=sg13_lv_nmos"], ["--ring=ring_pmos=sg13_lv_pmos"], []],
                         ids=["pmos left out", "nmos left out", "no ring"])
def test_core_with_a_ring_left_out_fails(core, tmp_path, rings):
    out = tmp_path / "out.spice"
    result = run(core["ring"]["magic"], core["ring"]["gds"], out, *rings)
    assert failed(result, out), result.stderr
    assert "lie in no placement of the listed ring cells" in result.stderr


def test_fingered_core_needs_no_ring(core, tmp_path):
    out = tmp_path / "out.spice"
    result = run(core["fingered"]["magic"], core["fingered"]["gds"], out)
    assert result.returncode == 0, result.stderr
    written = out.read_text().splitlines()
    assert written[1].startswith("* Each ring drain counted once")
    assert written[:1] + written[2:] == core["fingered"]["magic"].read_text().splitlines()


# KLayout joins the diffusion (Activ less GatPoly) through the contacts and metals into nets, with no device
# extraction. The AD and AS on X in the corrected netlist must add up to the diffusion on the net under X's label,
# and Magic's own netlist must hold that plus the pieces that more than two gates touch (the ring drains) once more.
@pytest.mark.parametrize("style", ["ring", "fingered"])
@pytest.mark.parametrize("net", ["xp", "xn"])
def test_core_x_drain_matches_the_gds(core, style, net):
    (area, perimeter), (shared_area, shared_perimeter), rings = diffusion_on_net(core[style]["gds"], net)
    assert rings == (50 if style == "ring" else 0)
    assert terminal_sums(core[style]["corrected"], net) == pytest.approx((area, perimeter), abs=1e-3)
    assert terminal_sums(core[style]["magic"], net) == pytest.approx((area + shared_area, perimeter + shared_perimeter),
                                                                     abs=1e-3)

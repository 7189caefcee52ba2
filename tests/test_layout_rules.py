import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/rules.py"
LAYERS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]
CAPS = {"metal1": 0.4, "metal2": 0.4, "metal3": 0.4, "metal4": 0.4, "metal5": 0.4, "topmetal2": 5.0}
FIGURES = (["lub_max_um"] + [f"{kind}_{layer}{unit}" for layer in LAYERS
                             for kind, unit in (("wide_lines", ""), ("space_margin", "_um"))]
           + ["wide_space_violations"])

module_spec = importlib.util.spec_from_file_location("rule_layouts", ROOT / "tests/cases/rule_layouts.py")
rule_layouts = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(rule_layouts)


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True,
                          timeout=120)


def figures(case, tmp_path, **write_options):
    result = run(case.write(tmp_path / "case.gds", **write_options))
    assert result.returncode == 0, result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line)
        assert match, f"unparsed line: {line!r}"
        printed[match.group(1)] = float(match.group(2))
    assert list(printed) == FIGURES
    return printed


# LU.B

@pytest.mark.parametrize("distance", [19.0, 21.0, 10.0, 40.0])
def test_tie_distance(tmp_path, distance):
    assert figures(rule_layouts.tie_at(distance), tmp_path)["lub_max_um"] == pytest.approx(distance, abs=0.002)


@pytest.mark.parametrize("far_first", [True, False])
def test_worst_of_two_areas(tmp_path, far_first):
    case = rule_layouts.two_areas(12.0, 19.0, far_first)
    assert figures(case, tmp_path)["lub_max_um"] == pytest.approx(19.0, abs=0.002)


def test_distance_is_euclidean(tmp_path):
    # Sizing the tie with square corners would give 16 um.
    assert figures(rule_layouts.diagonal(), tmp_path)["lub_max_um"] == pytest.approx(425 ** 0.5, abs=0.002)


def test_every_part_of_an_area_counts(tmp_path):
    # A 25 um strip whose near end lies 1 um from the tie.
    case = rule_layouts.Case().nplus(0.0, 0.0, width=25.0).tie(26.0, 0.0)
    assert figures(case, tmp_path)["lub_max_um"] == pytest.approx(26.0, abs=0.002)


def test_nplus_in_nwell_is_ignored(tmp_path):
    case = rule_layouts.tie_at(19.0).nwell_nplus(150.0, 0.0)
    assert figures(case, tmp_path)["lub_max_um"] == pytest.approx(19.0, abs=0.002)


def test_only_contacted_ties_outside_nwell_count(tmp_path):
    case = rule_layouts.tie_at(19.0).tie(20.0, 20.0, contacted=False)
    case.box("NWell", 14.0, 18.0, 17.0, 23.0).tie(15.0, 20.0)
    assert figures(case, tmp_path)["lub_max_um"] == pytest.approx(19.0, abs=0.002)


# WIDE-LINE SPACE

SPACE_CASES = [
    ("Metal1", 0.5, 2.0, 0.22),
    ("Metal2", 0.5, 2.0, 0.24),
    ("Metal3", 0.5, 2.0, 0.24),
    ("Metal4", 0.5, 2.0, 0.24),
    ("Metal5", 0.5, 2.0, 0.24),
    ("Metal1", 11.0, 12.0, 0.6),
    ("Metal3", 11.0, 12.0, 0.6),
    ("TopMetal2", 6.0, 60.0, 5.0),
]


@pytest.mark.parametrize("layer, width, run_length, required", SPACE_CASES)
@pytest.mark.parametrize("offset, violations", [(-0.01, 1), (0.01, 0)])
def test_gap_beside_wide_line(tmp_path, layer, width, run_length, required, offset, violations):
    other_width = 2.0 if layer == "TopMetal2" else 0.2
    printed = figures(rule_layouts.gap_case(layer, width, run_length, required + offset, other_width), tmp_path)
    name = layer.lower()
    assert printed[f"space_margin_{name}_um"] == pytest.approx(offset, abs=1e-6)
    assert printed[f"wide_lines_{name}"] == 1
    assert printed["wide_space_violations"] == violations
    for other in LAYERS:
        if other != name:
            assert printed[f"space_margin_{other}_um"] == CAPS[other]
            assert printed[f"wide_lines_{other}"] == 0


@pytest.mark.parametrize("gap, margin", [(0.11, -0.11), (0.44, 0.22)])
def test_gap_off_by_a_factor_of_two(tmp_path, gap, margin):
    printed = figures(rule_layouts.gap_case("Metal1", 0.5, 2.0, gap), tmp_path)
    assert printed["space_margin_metal1_um"] == pytest.approx(margin, abs=1e-6)


def test_two_wide_lines_see_each_other(tmp_path):
    printed = figures(rule_layouts.gap_case("Metal2", 0.5, 2.0, 0.23, other_width=0.5), tmp_path)
    assert printed["space_margin_metal2_um"] == pytest.approx(-0.01, abs=1e-6)
    assert printed["wide_lines_metal2"] == 2
    assert printed["wide_space_violations"] == 1


@pytest.mark.parametrize("small_first", [True, False])
def test_smallest_of_two_gaps(tmp_path, small_first):
    printed = figures(rule_layouts.two_gaps("Metal1", 0.5, 2.0, 0.21, 0.25, small_first), tmp_path)
    assert printed["space_margin_metal1_um"] == pytest.approx(-0.01, abs=1e-6)
    assert printed["wide_space_violations"] == 1


@pytest.mark.parametrize("layer, width, wide", [("Metal1", 0.30, False), ("Metal1", 0.31, True),
                                                ("Metal4", 0.39, False), ("Metal4", 0.40, True)])
def test_width_threshold(tmp_path, layer, width, wide):
    name = layer.lower()
    printed = figures(rule_layouts.gap_case(layer, width, 2.0, 0.215), tmp_path)
    assert printed[f"wide_lines_{name}"] == int(wide)
    required = 0.22 if layer == "Metal1" else 0.24
    assert printed[f"space_margin_{name}_um"] == pytest.approx(0.215 - required if wide else CAPS[name], abs=1e-6)


@pytest.mark.parametrize("run_length, margin, violations", [(1.0, 0.4, 0), (1.01, 0.26, 0), (10.0, 0.26, 0),
                                                             (10.01, -0.1, 1)])
def test_run_threshold(tmp_path, run_length, margin, violations):
    # A neighbour 0.5 um from an 11 um line passes the 0.24 um rule by 0.26 um and fails the 0.6 um rule.
    printed = figures(rule_layouts.gap_case("Metal2", 11.0, run_length, 0.5, length=30.0), tmp_path)
    assert printed["space_margin_metal2_um"] == pytest.approx(margin, abs=1e-6)
    assert printed["wide_space_violations"] == violations


def test_topmetal2_under_inductor_is_not_wide(tmp_path):
    case = rule_layouts.gap_case("TopMetal2", 6.0, 60.0, 4.0, other_width=2.0).box("IND", -1.0, -1.0, 7.0, 61.0)
    printed = figures(case, tmp_path)
    assert printed["wide_lines_topmetal2"] == 0
    assert printed["space_margin_topmetal2_um"] == 5.0


def test_layer_without_wide_lines_says_so(tmp_path):
    result = run(rule_layouts.tie_at(19.0).write(tmp_path / "case.gds"))
    assert result.returncode == 0
    assert "space_margin_metal3_um = 0.400" in result.stdout.splitlines()
    assert "wide_lines_metal3 = 0" in result.stdout.splitlines()
    assert "metal3: no wide line" in result.stderr


# TOP CELL AND BAD INPUT

def test_top_cell_by_name(tmp_path):
    path = rule_layouts.tie_at(19.0).write(tmp_path / "case.gds", extra_top="other_top")
    assert run(path).returncode != 0
    result = run(path, "--top", "rules_case")
    assert result.returncode == 0
    assert "lub_max_um = 19.000" in result.stdout.splitlines()
    assert run(path, "--top", "missing_cell").returncode != 0


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("damage", ["empty", "garbled", "truncated"])
def test_unreadable_gds_fails(tmp_path, damage):
    whole = rule_layouts.tie_at(19.0).write(tmp_path / "whole.gds").read_bytes()
    content = {"empty": b"", "garbled": b"not a stream file\n" * 20, "truncated": whole[: len(whole) // 2]}[damage]
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_nplus_fails(tmp_path):
    case = rule_layouts.Case().tie(0.0, 0.0).nwell_nplus(10.0, 0.0).line_pair("Metal1", 0.5, 0.3, 2.0)
    result = run(case.write(tmp_path / "case.gds"))
    assert result.returncode != 0
    assert "no N+" in result.stderr


def test_no_tie_fails(tmp_path):
    case = rule_layouts.Case().nplus(0.0, 0.0).tie(10.0, 0.0, contacted=False)
    result = run(case.write(tmp_path / "case.gds"))
    assert result.returncode != 0
    assert "no contacted substrate tie" in result.stderr


# CHECK MODE

@pytest.mark.parametrize("distance, code", [(19.0, 0), (21.0, 1)])
def test_check_fails_a_far_tie(tmp_path, distance, code):
    result = run(rule_layouts.tie_at(distance).write(tmp_path / "case.gds"), "--check")
    assert result.returncode == code, result.stderr
    assert ("LU.b" in result.stderr) == bool(code)


@pytest.mark.parametrize("offset, code", [(-0.01, 1), (0.01, 0)])
def test_check_fails_a_narrow_gap(tmp_path, offset, code):
    case = rule_layouts.gap_case("Metal2", 1.0, 5.0, 0.24 + offset, 0.2)
    result = run(case.write(tmp_path / "case.gds"), "--check")
    assert result.returncode == code, result.stderr


def test_check_fails_a_missing_gds(tmp_path):
    assert run(tmp_path / "absent.gds", "--check").returncode != 0

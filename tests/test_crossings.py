import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

module_spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches/blocks/crossings.py")
crossings = importlib.util.module_from_spec(module_spec)
sys.modules["crossings"] = crossings
module_spec.loader.exec_module(crossings)

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROWS = [
    {"name": "vcm", "about": "vcm (plan budget)", "figure": "tune_dac.vcm_v", "min": 0.55, "max": 0.78, "unit": "V"},
    {"name": "unit", "about": "DAC unit current", "figure": "tune_dac.unit_ua", "unit": "uA", "stretch": True},
    {"name": "fc", "figure": "trim.fc_mhz", "min": 237.5, "max": 262.5, "unit": "MHz"},
    {"name": "fc_3pct", "about": "Cutoff within 3%", "figure": "trim.fc_mhz", "min": 242.5, "max": 257.5,
     "stretch": True},
]
CORNERS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs"},
    {"name": "ff_wcs_hot", "process": "ff", "vdd": 1.2, "temp": 85, "res": "wcs", "cap": "wcs"},
]
TABLE = HEADER + (
    "| vcm (plan budget) | at least 0.55, at most 0.78 | 0.47573 | V | tt | 0.47573 | 0.58589 | missed on the schematic |\n"
    "| DAC unit current | no limit | 1.6986 | uA | tt | 1.6699 | 1.6986 | measured on the schematic (stretch) |\n"
    "| fc | at least 237.5, at most 262.5 | 246.85 | MHz | tt | 246.85 | 246.85 | met on the schematic |\n"
    "| Cutoff within 3% | at least 242.5, at most 257.5 |  |  |  |  |  | not measured (stretch) |\n")


def write_case(folder, name, table=TABLE, exit_code="1", log="Not a sign-off.\n"):
    (folder / name / "spec").mkdir(parents=True)
    if table is not None:
        (folder / name / "spec" / "table.md").write_text(table)
    (folder / f"{name}.log").write_text(log)
    (folder / f"{name}.rc").write_text(exit_code + "\n")


# SIGNOFF'S TABLE

def test_table_rows_are_read_with_their_status():
    rows = crossings.parse_table(TABLE, "table")
    assert rows["vcm (plan budget)"] == ("missed", False, "at least 0.55, at most 0.78", 0.47573, 0.58589)
    assert rows["DAC unit current"] == ("measured", True, "no limit", 1.6699, 1.6986)
    assert rows["fc"] == ("met", False, "at least 237.5, at most 262.5", 246.85, 246.85)
    assert rows["Cutoff within 3%"] == ("not measured", True, "at least 242.5, at most 257.5", None, None)


def test_least_above_greatest_is_refused_and_the_other_order_is_read():
    line = "| vcm | no limit | 0.5 | V | tt | {} | {} | measured (stretch) |\n"
    assert crossings.parse_table(HEADER + line.format("0.4", "0.6"), "table")["vcm"][3:] == (0.4, 0.6)
    with pytest.raises(crossings.CrossingsError, match="lies above"):
        crossings.parse_table(HEADER + line.format("0.6", "0.4"), "table")


@pytest.mark.parametrize("text, reason", [
    ("", "header"),
    (TABLE.replace("| Row | Limit |", "| Row | Bound |"), "header"),
    (TABLE.replace("|---|---|", "|-|-|", 1), "rule line"),
    (TABLE + "| fc | no limit | 1 | | tt | 1 | 1 |\n", "eight cells"),
    (TABLE.replace("met on the schematic", "passed"), "unknown status"),
    (TABLE.replace("| 246.85 | 246.85 | met", "| 246.85 | n/a | met"), "not a number"),
    (TABLE.replace("| 246.85 | 246.85 | met", "| 246.85 | nan | met"), "not finite"),
    (TABLE + TABLE.splitlines(keepends=True)[4], "twice"),
    (TABLE.replace("|  |  | not measured", "| 1 | 2 | not measured"), "has values"),
])
def test_a_garbled_table_fails(text, reason):
    with pytest.raises(crossings.CrossingsError, match=reason):
        crossings.parse_table(text, "table")


def test_reasons_for_rows_without_a_value_come_from_the_log():
    log = ("trim ss_cold: ngspice failed\n"
           "row fc, not measured: 1 of 1 runs gave no value: at ss_cold, timestep too small\n"
           "row vcm, missed on the schematic: 0.42 V\n")
    assert crossings.missing_reasons(log) == {"fc": "1 of 1 runs gave no value: at ss_cold, timestep too small"}


# CASES

def test_a_case_is_read_against_the_configured_rows(tmp_path):
    write_case(tmp_path, "ss_cold")
    case = crossings.read_case(tmp_path, "ss_cold", ROWS)
    assert case["exit"] == 1 and case["failure"] is None
    assert case["table"]["fc"][0] == "met"


def test_a_case_that_did_not_run_keeps_its_last_line(tmp_path):
    write_case(tmp_path, "ss_cold", table=None, exit_code="2", log="start\nSIGNOFF ERROR: no corner ss_cold\n\n")
    case = crossings.read_case(tmp_path, "ss_cold", ROWS)
    assert case["table"] is None and case["exit"] == 2
    assert case["failure"] == "SIGNOFF ERROR: no corner ss_cold"


@pytest.mark.parametrize("damage, reason", [
    (lambda folder: (folder / "ss_cold.rc").unlink(), "no log or exit code"),
    (lambda folder: (folder / "ss_cold.log").unlink(), "no log or exit code"),
    (lambda folder: (folder / "ss_cold.rc").write_text("one\n"), "not a number"),
    (lambda folder: (folder / "ss_cold/spec/table.md").write_text("\n".join(TABLE.splitlines()[:-1])), "lacks"),
])
def test_a_missing_or_garbled_case_fails(tmp_path, damage, reason):
    write_case(tmp_path, "ss_cold")
    damage(tmp_path)
    with pytest.raises(crossings.CrossingsError, match=reason):
        crossings.read_case(tmp_path, "ss_cold", ROWS)


def test_only_binding_misses_and_missing_values_fail_the_run(tmp_path):
    write_case(tmp_path, "ss_cold")
    case = crossings.read_case(tmp_path, "ss_cold", ROWS)
    assert crossings.failed({"ss_cold": case}, ROWS)

    met = TABLE.replace("missed on the schematic", "met on the schematic")
    clean = met.replace("|  |  |  |  |  | not measured (stretch)", "| 250 | MHz | tt | 250 | 250 | missed (stretch)")
    write_case(tmp_path / "clean", "ss_cold", table=clean)
    case = crossings.read_case(tmp_path / "clean", "ss_cold", ROWS)
    assert not crossings.failed({"ss_cold": case}, ROWS)

    absent = met.replace("| 246.85 | MHz | tt | 246.85 | 246.85 | met on the schematic", "|  |  |  |  |  | not measured")
    write_case(tmp_path / "absent", "ss_cold", table=absent)
    case = crossings.read_case(tmp_path / "absent", "ss_cold", ROWS)
    assert crossings.failed({"ss_cold": case}, ROWS)


# FORMATTING

@pytest.mark.parametrize("entry, text", [
    (("met", False, "", 246.85, 246.85), "246.8"),
    (("measured", True, "", 0.0041201, 0.015374), "0.00412 to 0.01537"),
    (("missed", False, "", 0.47573, 0.58589), "**0.4757 to 0.5859** (missed)"),
    (("missed", True, "", 258.1, 258.1), "**258.1** (missed, stretch)"),
    (("not measured", False, "", None, None), "not measured"),
    (("met", False, "", -0.00001, 0.0), "-1e-05 to 0"),
])
def test_cells(entry, text):
    assert crossings.cell(entry) == text


def test_limits_follow_the_row():
    assert crossings.limit_text(ROWS[0]) == "at least 0.55, at most 0.78"
    assert crossings.limit_text(ROWS[1]) == "none"
    assert crossings.limit_text(ROWS[3]) == "at least 242.5, at most 257.5 (stretch)"
    assert crossings.limit_text({"max": 4}) == "at most 4"


def test_two_rows_with_one_title_are_refused(tmp_path):
    config = tmp_path / "crossings.toml"
    corner = '[[corner]]\nname = "tt"\n'
    row = '[[spec]]\nname = "{}"\nabout = "vcm"\nfigure = "tune_dac.vcm_v"\nmax = 1\n'
    config.write_text(corner + row.format("a") + row.format("b"))
    with pytest.raises(crossings.CrossingsError, match="share a title"):
        crossings.read_config(config)
    config.write_text(corner)
    with pytest.raises(crossings.CrossingsError, match="no corners or no rows"):
        crossings.read_config(config)


# DOCUMENT

START = {"commit": "abc1234", "changed": ["spice/cmfb.spice", "README.md", "doc/notes/x.md"],
         "files": {"spice/cmfb.spice": "1", "spice/gm_cell.spice": "2"}}


def test_run_record_names_the_commit_and_the_changes():
    end = dict(START, files={"spice/cmfb.spice": "1", "spice/gm_cell.spice": "3"})
    lines = crossings.run_lines(START, end, "make crossings")
    assert "on commit abc1234" in lines[0]
    assert lines[1] == "The work tree had uncommitted changes when the run started: spice/cmfb.spice, and 2 other files."
    assert lines[2].endswith("spice/gm_cell.spice.")
    assert crossings.run_lines(dict(START, changed=[]), START, "make crossings")[1:] == []


def test_the_hand_written_section_is_kept(tmp_path):
    for name in ("ss_cold", "ff_wcs_hot"):
        write_case(tmp_path, name)
    cases = {name: crossings.read_case(tmp_path, name, ROWS) for name in ("ss_cold", "ff_wcs_hot")}

    first = crossings.document(CORNERS, ROWS, cases, START, START, "make crossings", None)
    assert first.endswith(crossings.HAND_HEADING + "\n")
    assert "| ss_cold | ss | 1.08 V | -40 C | wcs |" in first
    assert re.search(r"\| vcm \(plan budget\) \| V \| at least 0.55, at most 0.78 \| \*\*0.4757 to 0.5859\*\* "
                     r"\(missed\) \| \*\*0.4757 to 0.5859\*\* \(missed\) \|", first)
    assert "- ss_cold, Cutoff within 3%: no value and no reason in the log" in first

    edited = first + "\nvcm sits low at code 0 because the replica is one ring unit.\n"
    second = crossings.document(CORNERS, ROWS, cases, START, START, "make crossings", edited)
    assert second.endswith("\nvcm sits low at code 0 because the replica is one ring unit.\n")
    assert second.count(crossings.HAND_HEADING) == 1


def test_a_case_that_did_not_run_is_written_as_such(tmp_path):
    write_case(tmp_path, "ss_cold")
    write_case(tmp_path, "ff_wcs_hot", table=None, exit_code="2", log="SIGNOFF ERROR: bad\n")
    cases = {name: crossings.read_case(tmp_path, name, ROWS) for name in ("ss_cold", "ff_wcs_hot")}
    text = crossings.document(CORNERS, ROWS, cases, START, START, "make crossings", None)
    assert "- ff_wcs_hot did not run: SIGNOFF ERROR: bad" in text
    assert "| fc | MHz | at least 237.5, at most 262.5 | 246.8 | did not run |" in text
    assert crossings.failed(cases, ROWS)


# BENCHES AGAINST THE FILTER

def instance_lines(path, prefix):
    return sorted(" ".join("0" if word == "vss" else word for word in line.split())
                  for line in Path(path).read_text().splitlines() if re.match(prefix, line))


def test_the_cmfb_bench_uses_the_filter_sizes():
    bench = ROOT / "benches/blocks/cmfb.sp"
    assert instance_lines(bench, r"xcmfb[xy] ") == instance_lines(ROOT / "spice/lpf_top.spice", r"xcmfb[xy] ")
    assert instance_lines(bench, r"xc[xy][pn] ") == instance_lines(ROOT / "spice/lpf_core.spice", r"xc[xy][pn] ")
    for group in ("gm1", "gm2", "gq", "gm3"):
        pattern = rf"x{group}_\d+ "
        assert len(instance_lines(bench, pattern)) == len(instance_lines(ROOT / "spice/lpf_core.spice", pattern))


def test_the_dac_loads_use_the_filter_sizes():
    def sizes(path):
        return [line.split(" cmfb ", 1)[1] for line in instance_lines(path, r"xcmfb[xy] ")]

    assert sizes(ROOT / "benches/blocks/loads.spice") == sizes(ROOT / "spice/lpf_top.spice")
    assert len(sizes(ROOT / "spice/lpf_top.spice")) == 2


def test_every_row_has_a_bench_and_every_deck_exists():
    corners, rows = crossings.read_config(ROOT / crossings.CONFIG)
    benches = tomllib.loads((ROOT / crossings.CONFIG).read_text())["bench"]
    names = {bench["name"] for bench in benches}
    assert {crossings.row_bench(row) for row in rows} == names
    for bench in benches:
        if "deck" in bench:
            assert (ROOT / bench["deck"]).is_file()
    assert [corner["name"] for corner in corners][0] == "tt"

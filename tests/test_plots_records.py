import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "model"))
import plots  # noqa: E402
import records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def test_cutoff_table_reads_the_first_table():
    codes, cutoffs = plots.cutoff_table(CASES / "trim.log")
    assert codes == list(range(32))
    assert cutoffs[0] == 200.0 and cutoffs[31] == 293.0


def test_cutoff_table_short_fails():
    with pytest.raises(plots.PlotError):
        plots.cutoff_table(CASES / "trim_short.log")


def test_numbers_garbled_and_missing(tmp_path):
    path = tmp_path / "density"
    path.write_text("1e6 2e-9\n2e6 x\n")
    with pytest.raises(plots.PlotError):
        plots.numbers(path, 2)
    with pytest.raises(plots.PlotError):
        plots.numbers(tmp_path / "none", 2)
    path.write_text("1e6 2e-9\n")
    assert plots.noise_density(path) == ([1.0], [2.0])


# RUN FOLDERS

def write_run(spec, hd3_path):
    """A run with a different trimmed code and cutoff table at each corner and temperature."""
    codes = {"tt": 7, "ss_cold": 15, "ff_hot": 3}
    trim_text = (CASES / "trim.log").read_text()
    for corner, code in codes.items():
        folder = spec / "model" / corner
        (folder / "data").mkdir(parents=True)
        (folder / "model.log").write_text(f"transistor search: code {code}, found\n")
        (folder / "data" / "response").write_text(" 1e6 0.5 0\n 1e9 0 0.1\n")
        for temp, shift in (("-40", 1.0), ("85", 2.0)):
            trim = spec / "trim" / f"{corner}_temp_{temp}"
            trim.mkdir(parents=True)
            (trim / "trim.log").write_text(trim_text.replace("200.000", f"{200 + code + shift:.3f}", 1))
            noise = spec / "noise" / f"{corner}_temp_{temp}"
            noise.mkdir(parents=True)
            (noise / "noise_density").write_text(f"1e6 {code}e-9\n1e9 {shift}e-9\n")
    text = ["# HD3 against amplitude from the model", ""]
    for corner in codes:
        text += [f"## {corner}", "", "| Amplitude | Transistors | Model |", "|---|---|---|",
                 "| 100 mVpp | -74.64 dBc | -73.48 dBc |", ""]
    hd3_path.write_text("\n".join(text))


@pytest.mark.parametrize("named", ["spec", "run", "ci"])
def test_curves_from_a_named_run(tmp_path, named):
    spec = tmp_path / "filter" / "spec" if named == "ci" else tmp_path / "spec"
    run = spec if named == "spec" else tmp_path
    write_run(spec, tmp_path / "hd3.md")
    found = plots.curves(run, tmp_path / "hd3.md")
    assert {corner: values[0] for corner, values in found["response"].items()} == {"tt": 7, "ss_cold": 15,
                                                                                 "ff_hot": 3}
    assert found["response"]["tt"][1] == [1.0, 1000.0]
    assert found["response"]["tt"][2][0] == pytest.approx(20 * math.log10(0.5))
    assert found["fc_code"]["ss_cold", "-40"][1][0] == 216.0
    assert found["fc_code"]["ff_hot", "85"][1][0] == 205.0
    frequencies, density = found["noise"]["ss_cold", "85"]
    assert frequencies == [1.0, 1000.0] and density == pytest.approx([15.0, 2.0])
    assert sorted(found["hd3"]) == ["ff_hot", "ss_cold", "tt"]


def test_curves_refuse_a_run_with_a_file_missing(tmp_path):
    write_run(tmp_path / "spec", tmp_path / "hd3.md")
    (tmp_path / "spec" / "noise" / "ff_hot_temp_-40" / "noise_density").unlink()
    with pytest.raises(plots.PlotError, match="ff_hot_temp_-40"):
        plots.curves(tmp_path, tmp_path / "hd3.md")


def test_curves_refuse_a_folder_with_no_run(tmp_path):
    with pytest.raises(plots.PlotError, match="no model bench"):
        plots.curves(tmp_path, tmp_path / "hd3.md")


def test_make_plots_needs_a_run():
    done = subprocess.run(["make", "-s", "plots"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "RUN=" in done.stdout + done.stderr


# HD3 RECORD

HD3_CASES = Path(__file__).resolve().parent / "cases" / "model_hd3"


def test_read_hd3_log():
    found = records.read_hd3_log((HD3_CASES / "hd3.log").read_text())
    assert (found["code"], found["found"], found["k3"], found["floor"]) == (7, True, 0.289524, -78.53)
    assert found["rows"][1] == (0.1, -74.645, -73.481)
    assert found["rows"][0] == (0.05, None, -77.065)
    assert len(found["rows"]) == 9


def test_read_hd3_log_garbled():
    with pytest.raises(records.RecordError):
        records.read_hd3_log((HD3_CASES / "hd3_garbled.log").read_text())
    with pytest.raises(records.RecordError):
        records.read_hd3_log("transistor search: code 7, found\n")


def test_hd3_record(tmp_path):
    text = ["# HD3 against amplitude from the model", "", "Written for the tests of doc/plots.py.", ""]
    for corner in ("tt", "ss_cold", "ff_hot"):
        text += [f"## {corner}", "", "Code 7, k3 = 0.29 1/V^2.", "", "| Amplitude | Transistors | Model |",
                 "|---|---|---|", "| 50 mVpp |  | -77.07 dBc |", "| 100 mVpp | -74.64 dBc | -73.48 dBc |", ""]
    path = tmp_path / "model-hd3.md"
    path.write_text("\n".join(text))
    found = plots.hd3_record(path)
    assert found["ss_cold"] == [(50.0, None, -77.07), (100.0, -74.64, -73.48)]
    path.write_text("\n".join(text).replace("## ff_hot", "## ff_cold"))
    with pytest.raises(plots.PlotError):
        plots.hd3_record(path)
    with pytest.raises(plots.PlotError):
        plots.hd3_record(tmp_path / "none.md")


# CLEAN TREE

def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), *arguments], check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "test", "GIT_AUTHOR_EMAIL": "test@example.com", "GIT_COMMITTER_NAME": "test",
                        "GIT_COMMITTER_EMAIL": "test@example.com", "HOME": str(folder), "PATH": "/usr/bin:/bin"})


@pytest.fixture
def tree(tmp_path):
    git(tmp_path, "init", "-q")
    for name in ("spice/gm_cell.spice", "doc/records/model-grid.md", "Makefile"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("first\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_a_clean_tree_names_its_commit(tree):
    head = subprocess.run(["git", "-C", str(tree), "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True).stdout.strip()
    assert records.revision(tree) == head
    (tree / "doc" / "records" / "model-grid.md").write_text("rewritten\n")
    (tree / "doc" / "records" / "model-new.md").write_text("new\n")
    assert records.revision(tree) == head


@pytest.mark.parametrize("change", ["modified", "untracked", "staged", "deleted"])
def test_a_tree_with_changes_is_refused(tree, change):
    if change == "modified":
        (tree / "spice" / "gm_cell.spice").write_text("second\n")
    elif change == "untracked":
        (tree / "spice" / "extra" / "ring.spice").parent.mkdir()
        (tree / "spice" / "extra" / "ring.spice").write_text("new\n")
    elif change == "staged":
        (tree / "Makefile").write_text("second\n")
        git(tree, "add", "Makefile")
    else:
        (tree / "Makefile").unlink()
    with pytest.raises(records.RecordError, match="commit them first"):
        records.revision(tree)


def test_records_refuse_before_running(tree, monkeypatch, tmp_path_factory):
    (tree / "spice" / "gm_cell.spice").write_text("second\n")
    monkeypatch.setattr(records, "ROOT", tree)
    ran = []
    monkeypatch.setattr(records, "grid", lambda *arguments: ran.append(arguments) or True)
    out = tmp_path_factory.mktemp("out") / "grid.md"
    assert records.main(["grid", "--out", str(out)]) == 1
    assert not ran and not out.exists()


def test_a_record_is_refused_when_the_tree_moves(tree, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tree)
    commit = records.revision()
    assert records.still_at(commit) == commit
    (tree / "Makefile").write_text("second\n")
    git(tree, "commit", "-q", "-am", "second")
    with pytest.raises(records.RecordError, match="moved"):
        records.still_at(commit)


# MODEL LOG

MODEL_CASES = Path(__file__).resolve().parent / "cases" / "model"


def test_read_model_log():
    found = records.read_model_log((MODEL_CASES / "model.log").read_text())
    assert (found["code"], found["found"], found["model_code"], found["model_done"]) == (7, True, 7, True)
    assert found["cutoffs"][0] == (205.0, 210.0)
    assert found["errors"][0] == pytest.approx(100 * 5 / 205)
    assert found["errors"][31] == pytest.approx(100 * 10 / 350)


@pytest.mark.parametrize("cut", ["fc at code 31:", "controller on the model:", "transistor search:"])
def test_read_model_log_incomplete(cut):
    text = "\n".join(line for line in (MODEL_CASES / "model.log").read_text().splitlines()
                     if not line.startswith(cut))
    with pytest.raises(records.RecordError):
        records.read_model_log(text)


def test_read_model_log_garbled():
    text = (MODEL_CASES / "model.log").read_text()
    with pytest.raises(records.RecordError):
        records.read_model_log(text + "fc at code 0: transistors 205.000 MHz, model 210.000 MHz\n")
    with pytest.raises(records.RecordError):
        records.read_model_log(text.replace("model 210.000 MHz", "model 0.000 MHz"))

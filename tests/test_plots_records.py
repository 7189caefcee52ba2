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

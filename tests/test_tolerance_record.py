import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tolerance_record  # noqa: E402
from records import RecordError  # noqa: E402


def write_run(folder, name, found=1, code=3, fc=246.5, step=3.3, fc0=230.0, fc31=410.0):
    run = folder / "spec" / "trim" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(
        f"found = {found}\ncode = {code}\nfc_mhz = {fc}\nmax_step_pct = {step}\nfc_nominal_mhz = 300\n"
        f"fc_code0_mhz = {fc0}\nfc_code31_mhz = {fc31}\ncode_27c = 2\ndrift_pct = -1.2\n")
    return run


def test_runs_are_read_by_sample(tmp_path):
    write_run(tmp_path, "ff_hot_temp_-40.0", step=3.3)
    write_run(tmp_path, "ff_hot_temp_-40.0_sample_10", step=4.4, code=2)
    write_run(tmp_path, "ff_hot_temp_-40.0_sample_2", step=3.1)
    runs = tolerance_record.read_runs(tmp_path)
    assert sorted(runs) == [0, 2, 10]
    assert runs[10]["max_step_pct"] == 4.4 and runs[10]["code"] == 2
    assert runs[0]["fc_code31_mhz"] == 410.0


def test_a_run_holds_only_with_a_code_a_cutoff_in_range_and_every_step_within_4_percent():
    base = {"found": 1, "code": 3, "fc_mhz": 246.0, "max_step_pct": 3.9, "fc_code0_mhz": 230, "fc_code31_mhz": 410}
    assert tolerance_record.holds(base)
    assert not tolerance_record.holds(dict(base, max_step_pct=4.01))
    assert not tolerance_record.holds(dict(base, found=0))
    assert not tolerance_record.holds(dict(base, fc_mhz=237.4))
    assert not tolerance_record.holds(dict(base, fc_mhz=262.6))


@pytest.mark.parametrize("order", [(3.2, 4.4), (4.4, 3.2)])
def test_the_document_names_the_worst_step_in_either_order(tmp_path, order):
    results = {}
    for name, *_ in tolerance_record.CASES:
        folder = tmp_path / name
        write_run(folder, "nominal", step=order[0])
        write_run(folder, "nominal_sample_1", step=order[1], fc=249.0)
        results[name] = tolerance_record.read_runs(folder)
    text = tolerance_record.document("abc1234", results, 1)
    assert "on commit abc1234" in text
    held = "1 of 2 runs hold. Largest step 4.40 %, cutoff after trim 246.50 to 249.00 MHz."
    assert text.count(held) == len(tolerance_record.CASES)
    assert "| 1 | yes | 3 | 249.00 MHz | " in text


def test_a_missing_log_a_missing_figure_or_a_garbled_value_fails(tmp_path):
    with pytest.raises(RecordError):
        tolerance_record.read_runs(tmp_path)
    run = write_run(tmp_path / "a", "nominal")
    (run / "command.log").write_text("found = 1\ncode = 3\n")
    with pytest.raises(RecordError, match="prints no"):
        tolerance_record.read_runs(tmp_path / "a")
    run = write_run(tmp_path / "b", "nominal")
    (run / "command.log").write_text((run / "command.log").read_text().replace("fc_mhz = 246.5", "fc_mhz = 2x6"))
    with pytest.raises(RecordError):
        tolerance_record.read_runs(tmp_path / "b")
    write_run(tmp_path / "c", "nominal_sample_1")
    with pytest.raises(RecordError, match="no nominal"):
        tolerance_record.read_runs(tmp_path / "c")


def test_a_row_missed_by_signoff_still_gives_a_record_but_nothing_else_does():
    missed = ("row trim_step_mismatch, missed on the schematic: 4.36853 % (at most 4) at ff_hot sample 10\n"
              "Not a sign-off. Schematic of cmfb; runs in build/x\n")
    assert tolerance_record.finished(0, "")
    assert tolerance_record.finished(1, missed)
    assert not tolerance_record.finished(1, "Traceback (most recent call last):\n")
    assert not tolerance_record.finished(1, "row trim_step, met on the schematic: 3.4 %\nNot a sign-off.\n")
    assert not tolerance_record.finished(2, missed)


def test_a_sample_that_never_ran_fails(tmp_path):
    write_run(tmp_path, "ff_hot_temp_-40.0")
    write_run(tmp_path, "ff_hot_temp_-40.0_sample_1")
    write_run(tmp_path, "ff_hot_temp_-40.0_sample_3")
    with pytest.raises(RecordError, match="not the nominal and samples 1 to 3"):
        tolerance_record.read_runs(tmp_path, samples=3)
    write_run(tmp_path, "ff_hot_temp_-40.0_sample_2")
    assert sorted(tolerance_record.read_runs(tmp_path, samples=3)) == [0, 1, 2, 3]

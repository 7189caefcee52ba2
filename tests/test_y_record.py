import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
module_spec = importlib.util.spec_from_file_location("y_record", ROOT / "benches/blocks/y_record.py")
y_record = importlib.util.module_from_spec(module_spec)
sys.modules["y_record"] = y_record
module_spec.loader.exec_module(y_record)

HEADER = "row,where,value,unit,netlist\n"


def full_csv(corner, shift=0.0):
    lines = []
    for temp in (-40, 85):
        for number, name in enumerate(y_record.FIGURES):
            lines.append(f"{name},{corner} temp={temp},{number + shift + (temp > 0)},x,schematic")
    return HEADER + "\n".join(lines) + "\n"


def test_values_by_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "gy_code0,ss_cold temp=85,63.5,uS,schematic\ngain_code0,ss_cold temp=-40,-0.25,dB,schematic\n")
    values = y_record.read_values(path)
    assert values == {("ss_cold", 85.0): {"gy_code0": 63.5}, ("ss_cold", -40.0): {"gain_code0": -0.25}}


def test_table_keeps_corner_and_temperature_apart(tmp_path):
    values = {}
    for corner, shift in zip(y_record.CORNERS, (0, 10, 20)):
        path = tmp_path / f"{corner}.csv"
        path.write_text(full_csv(corner, shift))
        values.update(y_record.read_values(path))
    lines = y_record.table(values)
    assert lines[2] == "| tt | -40 C | 0 | 1.0 uS | 2.0 uS | 3.0 uS | +4.00 dB | +5.00 dB | +6.00 dB |"
    assert lines[3].startswith("| tt | 85 C | 1 |")
    assert lines[5].startswith("| ss_cold | 85 C | 11 | 12.0 uS")
    assert lines[7].startswith("| ff_hot | 85 C | 21 |")


@pytest.mark.parametrize("text", [
    "",
    "row,value\n",
    HEADER + "gy_code0,tt,1,uS,schematic\n",
    HEADER + "gy_code0,tt temp=85,low,uS,schematic\n",
    HEADER + "gy_code0,tt temp=85,nan,uS,schematic\n",
    HEADER + "gy_code0,tt temp=85,1,uS,schematic\ngy_code0,tt temp=85,2,uS,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(y_record.RecordError):
        y_record.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(y_record.RecordError):
        y_record.read_values(tmp_path / "absent.csv")
    path = tmp_path / "tt.csv"
    path.write_text(full_csv("tt").replace("gain_code31,tt temp=85", "gain_code30,tt temp=85"))
    values = y_record.read_values(path)
    for corner in ("ss_cold", "ff_hot"):
        for temp in (-40, 85):
            values[(corner, float(temp))] = dict(values[("tt", -40.0)])
    with pytest.raises(y_record.RecordError, match="tt, 85 C lacks gain_code31"):
        y_record.table(values)
    del values[("ff_hot", 85.0)]
    with pytest.raises(y_record.RecordError):
        y_record.table(values)

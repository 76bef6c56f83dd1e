import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def values(*pairs):
    return [{"row": "drift", "where": where, "value": value, "unit": "%", "netlist": "schematic"}
            for where, value in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_largest(order):
    found = datasheet.worst({"name": "drift", "max": 5}, values(("slow", 1.2), ("fast", 1.6), ("typical", 0.8))[::order])
    assert (found["where"], found["value"]) == ("fast", 1.6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_smallest(order):
    found = datasheet.worst({"name": "drift", "min": 50}, values(("slow", 1535.0), ("fast", 2400.0))[::order])
    assert (found["where"], found["value"]) == ("slow", 1535.0)


def test_worst_of_an_absent_row_is_none():
    assert datasheet.worst({"name": "line", "max": 2}, values(("slow", 1.0))) is None


def test_limits_read_as_bounds():
    assert datasheet.met({"min": 3, "max": 28}, 3) and not datasheet.met({"min": 3, "max": 28}, 2)
    assert not datasheet.met({"max": 1}, 1.01) and datasheet.met({"min": 50}, 50)
    assert datasheet.limit_text({"max": 3, "statistic": "sigma"}) == "sigma ≤ 3"


def test_sweep_is_read_by_columns():
    temp, out_a, out_b = datasheet.read_sweep(CASES / "datasheet_drift.dat")
    assert temp == (-40.0, 27.0, 125.0)
    assert out_a[1] == pytest.approx(5.0e-6) and out_b[2] == pytest.approx(4.97e-6)


def test_garbled_sweep_fails():
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.read_sweep(CASES / "datasheet_drift_garbled.dat")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_sweep(tmp_path / "drift_range0.dat")


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path)


def test_trim_codes_need_one_code_a_run(tmp_path):
    for sample, text in ((1, "code = 12\n"), (2, "code = 13\n")):
        folder = tmp_path / "spec" / "trim" / f"typical_temp_27_vdd_1.8_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    assert datasheet.trim_codes(tmp_path, "typical") == [12, 13]
    (folder / "run.log").write_text("code = 13\ncode = 14\n")
    with pytest.raises(datasheet.DatasheetError, match="single code"):
        datasheet.trim_codes(tmp_path, "typical")


def test_supply_modes_read_by_range_and_mode():
    found = datasheet.supply_modes(CASES / "datasheet_supply.log")
    assert found[(0, "0000")] == pytest.approx(27.186) and found[(1, "2222")] == pytest.approx(43.4)
    assert found[(0, "1201")] == pytest.approx(24.9) and len(found) == 8


@pytest.mark.parametrize("edit", [("range 1, modes 1201: 49.9 uA\n", ""), ("49.9 uA", "49..9 uA"),
                                  ("range 1, modes 1201", "range 0, modes 1201")],
                         ids=["mode_missing", "garbled", "range_twice"])
def test_supply_modes_refused(tmp_path, edit):
    log = tmp_path / "run.log"
    log.write_text((CASES / "datasheet_supply.log").read_text().replace(*edit))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_modes(log)

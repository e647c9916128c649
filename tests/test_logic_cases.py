# ---------------------------------------------------------------- test_logic_cases.py
# Case lists for the control-logic testbench
# ----------------------------------------------------------------

import dataclasses
import importlib.util
import json
from pathlib import Path

import pytest

from digramp import model

HERE  = Path(__file__).resolve().parent
CASES = HERE / "cases"
IDEAL = CASES / "logic_ideal.json"


def load_generator():
    spec = importlib.util.spec_from_file_location("logic_cases", HERE / "rtl" / "cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load_generator()


@pytest.fixture(scope="module")
def ideal_records():
    return {record["name"]: record for record in cases.cases(cases.read_parameters(IDEAL))}


def write_parameters(path, **changes):
    record = json.loads(IDEAL.read_text())
    record.update(changes)
    path.write_text(json.dumps(record))
    return path


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("name, code, trip_ps", [
    ("start_above",    0,   45_000),
    ("start_plus_lsb", 1,   165_000),
    ("fixed_350mv",    40,  40 * 125_000 + 40_000),
    ("fixed_600mv",    140, 140 * 125_000 + 40_000),
    ("fixed_850mv",    240, 240 * 125_000 + 40_000),
])
def test_ideal_ramp_codes_and_trips(ideal_records, name, code, trip_ps):
    record = ideal_records[name]
    assert record["drive"] == "ramp"
    assert record["code"] == code
    assert record["trip_ps"] == trip_ps
    assert record["overflow"] == 0 and record["underflow"] == 0


def test_top_of_the_range(ideal_records):
    assert ideal_records["code_510"]["code"] == 510
    assert ideal_records["code_511"]["code"] == 511
    assert ideal_records["code_511"]["overflow"] == 0
    beyond = ideal_records["ramp_end_above"]
    assert (beyond["code"], beyond["overflow"], beyond["underflow"]) == (511, 1, 0)
    assert beyond["trip_ps"] > 512 * 125_000


def test_below_the_start_trips_at_the_clamp_release(ideal_records):
    record = ideal_records["start_below"]
    assert record["drive"] == "live" and record["trip_ps"] == 40_000
    assert (record["code"], record["overflow"], record["underflow"]) == (0, 0, 1)


def test_start_input_follows_the_hold_shift():
    # The shift's slope, 2 mV over 1.35 V, carries on below 0.25 V.
    tilt = 2e-3 / 1.35
    params = dataclasses.replace(cases.read_parameters(IDEAL), hold_shift=(4e-3, 6e-3))
    assert cases.start_input(params) == pytest.approx(0.25 - 4e-3 / (1 + tilt), abs=1e-9)
    params = dataclasses.replace(params, hold_shift=(-4e-3, -6e-3))
    assert cases.start_input(params) == pytest.approx(0.25 + 4e-3 / (1 - tilt), abs=1e-9)


def test_ramp_that_never_arrives():
    # This ramp peaks at 1.25 V, after the top code.
    params = dataclasses.replace(cases.read_parameters(IDEAL), curvature=-1e8)
    records = cases.cases(params, count=100)
    never = [record for record in records if record["vin"] > 1.26]
    assert never
    assert all((record["drive"], record["code"], record["overflow"]) == ("never", 511, 1)
               for record in never)
    assert all(record["drive"] == "ramp" for record in records if 0.26 < record["vin"] < 1.1)


def test_ramp_that_stops_short_of_the_top_code():
    params = dataclasses.replace(cases.read_parameters(IDEAL), curvature=-2e8)
    with pytest.raises(cases.CaseError, match="top codes"):
        cases.cases(params, count=0)


# ---------------------------------------------------------------- random draw

def test_random_draw_is_fixed_and_spread(ideal_records):
    again = cases.cases(cases.read_parameters(IDEAL))
    assert [record["vin"] for record in again] == [record["vin"] for record in ideal_records.values()]
    drawn = [record for name, record in ideal_records.items() if name.startswith("random_")]
    assert len(drawn) == cases.RANDOM_CASES
    assert all(0.2 <= record["vin"] <= 1.65 for record in drawn)
    assert {record["channel"] for record in drawn} == {0, 1, 2, 3}
    assert any(record["underflow"] for record in drawn)
    assert any(record["overflow"] for record in drawn)


def test_case_list_reads_back(tmp_path, ideal_records):
    path = tmp_path / "cases.txt"
    cases.write(list(ideal_records.values()), path, "ideal")
    lines = path.read_text().splitlines()
    assert lines[0] == cases.HEADER
    assert lines[-1] == f"end {len(ideal_records)}"
    rows = [line.split() for line in lines[:-1] if not line.startswith("#")]
    assert len(rows) == len(ideal_records)
    assert all(len(row) == 8 for row in rows)
    first = rows[0]
    assert first[0] == "start_below" and first[3] == "live" and first[5:] == ["0", "0", "1"]


# ---------------------------------------------------------------- refusals

def test_missing_parameter_file(tmp_path):
    with pytest.raises(cases.CaseError, match="no such parameter file"):
        cases.read_parameters(tmp_path / "absent.json")


def test_truncated_parameter_file():
    with pytest.raises(cases.CaseError, match="not a parameter file"):
        cases.read_parameters(CASES / "logic_truncated.json")


@pytest.mark.parametrize("changes", [
    {"gain": 1.0},
    {"slope": -20e3},
    {"start": "0.25"},
    {"delay": [40e-9]},
    {"clock_period": 250e-9},
    {"curvature": float("nan")},
])
def test_unusable_parameters(tmp_path, changes):
    with pytest.raises(cases.CaseError):
        cases.read_parameters(write_parameters(tmp_path / "params.json", **changes))


def test_missing_parameter(tmp_path):
    record = json.loads(IDEAL.read_text())
    del record["slope"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(record))
    with pytest.raises(cases.CaseError):
        cases.read_parameters(path)


def test_trip_on_a_clock_edge_is_refused():
    # A 125 ns delay puts the trip 1 LSB above the start on the second edge.
    params = dataclasses.replace(cases.read_parameters(IDEAL), delay=(125e-9, 125e-9))
    with pytest.raises(cases.CaseError, match="start_plus_lsb.*clock edge"):
        cases.cases(params, count=0)


@pytest.mark.parametrize("delay", [(-50e-9, -50e-9), (0.0, 0.0)])
def test_comparator_without_delay_is_refused(delay):
    params = dataclasses.replace(cases.read_parameters(IDEAL), delay=delay)
    with pytest.raises(cases.CaseError, match="start_below: the comparator trips"):
        cases.cases(params, count=0)


def test_command_line_fails_without_parameters(tmp_path, capsys):
    assert cases.main([str(tmp_path / "absent.json"), str(tmp_path / "cases.txt")]) == 2
    assert "no such parameter file" in capsys.readouterr().err
    assert not (tmp_path / "cases.txt").exists()


def test_ideal_file_matches_the_model():
    params = cases.read_parameters(IDEAL)
    assert params.slope * params.clock_period == pytest.approx(2.5e-3)
    assert model.convert(params, [0.6])[0][0] == 140

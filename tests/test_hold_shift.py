# ---------------------------------------------------------------- test_hold_shift.py
# Hold-path bow and trip-level measurement
# ----------------------------------------------------------------

import numpy as np
import pytest

from digramp import waveform
from digramp.benches import hold_shift

HIGH = 1.2
SLOPE = 20e3
START = hold_shift.RAMP_START


def synthetic_table(trips, stop=80e-6, held_offset=5e-3, glitch=()):
    """Slices whose ramps start at 0.25 V and whose trip falls at a given time.

    trips maps an input to its trip time, None for a slice tripped from the
    release on; glitch lists inputs whose output dips at the release.
    """
    time = np.linspace(0, stop, 40001)
    table = {"time": time}
    ramp = np.where(time < START, 0.25, 0.25 + SLOPE * (time - START))
    for vin, when in trips.items():
        name = hold_shift.slice_name(vin)
        level = np.full_like(time, HIGH)
        if when is None:
            level[time >= hold_shift.RELEASE] = 0.0
        else:
            level[time >= when] = 0.0
        if vin in glitch:
            level[(time >= hold_shift.RELEASE) & (time < hold_shift.RELEASE + 20e-9)] = 0.0
        table[f"v(trip_{name})"] = level
        table[f"v(ramp_{name})"] = ramp
        table[f"v(hold_{name})"] = np.full_like(time, vin + held_offset)
    return table


def test_bow_of_a_straight_error_is_zero():
    inputs = [0.25, 0.6, 1.0, 1.6]
    levels = [v + 8e-3 + 2e-3 * v for v in inputs]
    assert hold_shift.bow(inputs, levels) == pytest.approx(0, abs=1e-12)


def test_bow_finds_a_bump_with_its_sign():
    inputs = [0.25, 0.45, 0.6, 1.0, 1.6]
    levels = [v + 8e-3 for v in inputs]
    levels[2] += 0.9e-3
    levels[3] -= 0.4e-3
    assert hold_shift.bow(inputs, levels) == pytest.approx(0.9e-3)
    levels[3] -= 1.0e-3
    assert hold_shift.bow(inputs, levels) == pytest.approx(-1.4e-3)


def test_bow_is_the_same_in_either_order():
    inputs = [0.25, 0.45, 0.6, 1.0, 1.6]
    levels = [v + 8e-3 + (1e-3 if v == 0.45 else 0) for v in inputs]
    forward = hold_shift.bow(inputs, levels)
    backward = hold_shift.bow(inputs[::-1], levels[::-1])
    assert forward == pytest.approx(backward) == pytest.approx(1e-3)


def test_bow_needs_three_inputs():
    with pytest.raises(ValueError):
        hold_shift.bow([0.3, 1.5], [0.31, 1.51])


def test_trip_levels_read_the_ramp_at_the_trip():
    trips = {0.35: START + 5.0e-6, 0.85: START + 30.0e-6}
    results, underflows = hold_shift.trip_levels(synthetic_table(trips), trips, HIGH)
    assert underflows == []
    assert [r["vin"] for r in results] == [0.35, 0.85]
    for result, when in zip(results, trips.values()):
        assert result["time"] == pytest.approx(when - START, abs=5e-9)
        assert result["ramp"] == pytest.approx(0.25 + SLOPE * (when - START), abs=0.1e-3)
        assert result["held"] == pytest.approx(result["vin"] + 5e-3)


def test_a_glitch_at_the_release_is_not_a_trip():
    trips = {0.3: START + 2.0e-6, 0.6: START + 17.5e-6}
    table = synthetic_table(trips, glitch=(0.3,))
    results, underflows = hold_shift.trip_levels(table, trips, HIGH)
    assert underflows == []
    assert results[0]["time"] == pytest.approx(2.0e-6, abs=5e-9)


def test_the_lowest_input_may_underflow():
    trips = {0.245: None, 0.3: START + 2.5e-6, 0.6: START + 17.5e-6}
    results, underflows = hold_shift.trip_levels(synthetic_table(trips), trips, HIGH)
    assert underflows == [0.245]
    assert [r["vin"] for r in results] == [0.3, 0.6]


def test_an_underflow_above_a_converted_input_fails():
    trips = {0.3: START + 2.5e-6, 0.6: None}
    with pytest.raises(waveform.WaveformError):
        hold_shift.trip_levels(synthetic_table(trips), trips, HIGH)


def test_a_slice_that_never_trips_fails():
    trips = {0.3: START + 2.5e-6, 1.6: START + 90e-6}
    with pytest.raises(waveform.WaveformError):
        hold_shift.trip_levels(synthetic_table(trips), trips, HIGH)


def test_a_missing_slice_fails():
    trips = {0.3: START + 2.5e-6}
    with pytest.raises(waveform.WaveformError):
        hold_shift.trip_levels(synthetic_table(trips), {0.3: None, 0.6: None}, HIGH)


def test_a_truncated_waveform_fails(tmp_path):
    path = tmp_path / "hold_shift.txt"
    path.write_text("time v(trip_in0300)\n0 1.2\n1e-6 1.2\n2e-6\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, until=hold_shift.STOP)


# ---------------------------------------------------------------- run length

def test_run_ends_after_its_highest_input_trips():
    low = hold_shift.stop_time((0.25, 0.30, 0.35))
    assert low == pytest.approx(hold_shift.RAMP_START + 0.11 / 20e3 + hold_shift.TRIP_MARGIN)
    assert low < hold_shift.stop_time((0.45, 0.60, 0.75)) < hold_shift.STOP


def test_run_ends_at_the_latest_at_the_full_ramp():
    assert hold_shift.stop_time(hold_shift.INPUTS) == hold_shift.STOP
    assert hold_shift.stop_time((1.60, 0.25)) == hold_shift.STOP

# ---------------------------------------------------------------- test_measure.py
# Tests of waveform reading, delay, code capture and linearity
# ----------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from digramp import linearity, waveform
from digramp.benches import conversion

CASES = Path(__file__).parent / "cases"

CROSS_TIME = (0.9 - 0.25) / 20e3
TRIP_DELAY = 42e-9


@pytest.fixture
def ramp():
    return waveform.read_wrdata(CASES / "ramp_delay.txt", until=32.6e-6)


# ---------------------------------------------------------------- crossings and delay

def test_ramp_crosses_hold_at_known_time(ramp):
    t = ramp["time"]
    difference = waveform.signal(ramp, "vramp") - waveform.signal(ramp, "vhold")
    assert waveform.crossing(t, difference, 0.0, "rise") == pytest.approx(CROSS_TIME, abs=1e-11)


def test_trip_delay_is_known(ramp):
    t = ramp["time"]
    difference = waveform.signal(ramp, "vramp") - waveform.signal(ramp, "vhold")
    measured = waveform.delay(t, difference, 0.0, waveform.signal(ramp, "cmp"), 0.6,
                              start_edge="rise", stop_edge="fall")
    assert measured == pytest.approx(TRIP_DELAY, abs=0.1e-9)


def test_trip_delay_on_wrong_edge_fails(ramp):
    t = ramp["time"]
    difference = waveform.signal(ramp, "vramp") - waveform.signal(ramp, "vhold")
    with pytest.raises(waveform.WaveformError):
        waveform.delay(t, difference, 0.0, waveform.signal(ramp, "cmp"), 0.6,
                       start_edge="rise", stop_edge="rise")


def test_falling_ramp_has_no_rising_crossing(ramp):
    t = ramp["time"]
    falling = waveform.signal(ramp, "vhold") - waveform.signal(ramp, "vramp")
    with pytest.raises(waveform.WaveformError):
        waveform.crossing(t, falling, 0.0, "rise")
    assert waveform.crossing(t, falling, 0.0, "fall") == pytest.approx(CROSS_TIME, abs=1e-11)


def test_crossing_after_a_time():
    t = np.arange(6.0)
    y = np.array([0, 1, 0, 1, 0, 1.0])
    assert waveform.crossing(t, y, 0.5, "rise") == pytest.approx(0.5)
    assert waveform.crossing(t, y, 0.5, "rise", after=1.0) == pytest.approx(2.5)
    assert waveform.crossings(t, y, 0.5, "fall") == pytest.approx([1.5, 3.5])


# ---------------------------------------------------------------- code capture

def test_codes_captured_in_order():
    table = waveform.read_wrdata(CASES / "conversions.txt")
    bits = [waveform.signal(table, f"code{weight}") for weight in range(9)]
    codes = waveform.capture_codes(table["time"], waveform.signal(table, "ready"), bits, 1.2)
    assert [code for _, code in codes] == [137, 17, 312]


def test_reversed_bit_order_reads_other_codes():
    table = waveform.read_wrdata(CASES / "conversions.txt")
    bits = [waveform.signal(table, f"code{weight}") for weight in reversed(range(9))]
    codes = waveform.capture_codes(table["time"], waveform.signal(table, "ready"), bits, 1.2)
    assert [code for _, code in codes] != [137, 17, 312]


def test_undecided_bit_fails():
    t = np.linspace(0, 1e-6, 101)
    ready = np.where(t > 0.5e-6, 1.2, 0.0)
    half = np.full_like(t, 0.6)
    with pytest.raises(waveform.WaveformError):
        waveform.capture_codes(t, ready, [half], 1.2)


# ---------------------------------------------------------------- trip times of the conversions

TRIP_CLOCKS = (240.37, 40.81, 140.52)
CLOCK       = 125e-9


@pytest.fixture
def trips():
    return waveform.read_wrdata(CASES / "conversion_trips.txt", until=99e-6)


def test_trip_times_are_known(trips):
    measured = conversion.trip_times(trips, 3.3, 1.2)
    assert measured == pytest.approx([clocks * CLOCK for clocks in TRIP_CLOCKS], abs=0.01e-9)


def test_trip_times_at_the_wrong_levels_move(trips):
    # the release edge takes 2 ns and the trip edge 1 ns, so a threshold at
    # the full swing or at the other rail's half moves each time by 0.3 ns or more
    right = np.array(conversion.trip_times(trips, 3.3, 1.2))
    for analog_high, logic_high in ((6.6, 1.2), (1.2, 1.2), (3.3, 2.4)):
        moved = np.array(conversion.trip_times(trips, analog_high, logic_high))
        assert np.min(np.abs(moved - right)) > 0.3e-9
    with pytest.raises(waveform.WaveformError):
        conversion.trip_times(trips, 3.3, 3.3)


def test_trip_times_on_swapped_signals_fail(trips):
    swapped = {"time": trips["time"], "v(cmp)": waveform.signal(trips, "xanalog.reset_h"),
               "xanalog.reset_h": waveform.signal(trips, "cmp")}
    with pytest.raises(waveform.WaveformError):
        conversion.trip_times(swapped, 3.3, 1.2)


def test_trip_times_without_cmp_fail(trips):
    del trips["v(cmp)"]
    with pytest.raises(waveform.WaveformError):
        conversion.trip_times(trips, 3.3, 1.2)


def test_trip_times_of_missing_conversion_fail(trips):
    with pytest.raises(waveform.WaveformError):
        conversion.trip_times(trips, 3.3, 1.2, count=4)


def test_truncated_trip_waveform_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(CASES / "conversion_trips_truncated.txt")
    lines = (CASES / "conversion_trips.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:113]) + "\n")
    with pytest.raises(waveform.WaveformError):
        conversion.trip_times(waveform.read_wrdata(short), 3.3, 1.2)


# ---------------------------------------------------------------- bad input

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "absent.txt")


def test_truncated_waveform_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(CASES / "ramp_delay_truncated.txt")


def test_waveform_cut_at_a_line_fails_with_end_time(tmp_path):
    lines = (CASES / "ramp_delay.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:200]) + "\n")
    waveform.read_wrdata(short)
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(short, until=32.6e-6)


def test_garbled_waveform_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 nan?\n2e-9 1\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(garbled)


def test_empty_waveform_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(empty)


# ---------------------------------------------------------------- linearity

LSB = 2.5e-3


def staircase(inl):
    codes = np.arange(1, 512)
    return 0.25 + LSB * codes + LSB * np.asarray(inl)


def test_endpoint_inl_of_known_bow():
    codes = np.arange(1, 512)
    bow = 0.4 * np.sin(np.pi * (codes - 1) / 510)
    result = linearity.transition_linearity(staircase(bow))
    assert linearity.worst(result["inl_endpoint"]) == pytest.approx(0.4, abs=0.01)
    assert result["lsb"] == pytest.approx(LSB, rel=1e-9)
    assert np.max(np.abs(result["dnl"])) == pytest.approx(0.4 * np.pi / 510, rel=0.02)


def test_best_fit_inl_is_about_half_the_bow():
    codes = np.arange(1, 512)
    bow = 0.4 * np.sin(np.pi * (codes - 1) / 510)
    result = linearity.transition_linearity(staircase(bow))
    assert np.ptp(result["inl_best"]) == pytest.approx(0.4, abs=0.01)
    assert np.max(np.abs(result["inl_best"])) < 0.3


def test_single_wide_code_gives_dnl():
    inl = np.zeros(511)
    inl[300:] = 0.6
    result = linearity.transition_linearity(staircase(inl))
    assert linearity.worst(result["dnl"]) == pytest.approx(0.6, abs=0.01)


def test_falling_transition_fails():
    levels = staircase(np.zeros(511))
    levels[100], levels[101] = levels[101], levels[100]
    with pytest.raises(ValueError):
        linearity.transition_linearity(levels)


@pytest.mark.parametrize("values", [[0.3, -0.7, 0.5], [0.5, -0.7, 0.3], [-0.7, 0.5, 0.3]])
def test_worst_keeps_sign_in_any_order(values):
    assert linearity.worst(values) == -0.7


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_mid_error_in_any_order(order):
    points = [(0.35, 40), (0.6, 141), (0.85, 240)]
    shuffled = [points[index] for index in order]
    assert linearity.mid_error(shuffled) == pytest.approx(1.0)


def test_mid_error_sign():
    assert linearity.mid_error([(0.35, 40), (0.6, 138), (0.85, 240)]) == pytest.approx(-2.0)


# ---------------------------------------------------------------- gain error

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_gain_error_in_any_order(order):
    # 0.5 V at 20 mV/us and 125 ns a clock is a step of 200 codes
    points = [(0.35, 40), (0.6, 141), (0.85, 243)]
    shuffled = [points[index] for index in order]
    assert linearity.gain_error(shuffled, 20.0) == pytest.approx(3.0)


def test_gain_error_sign_and_slope():
    assert linearity.gain_error([(0.35, 40), (0.85, 235)], 20.0) == pytest.approx(-5.0)
    assert linearity.gain_error([(0.35, 40), (0.85, 240)], 20.5) == pytest.approx(200 - 0.5 / 2.5625e-3)
    assert linearity.gain_error([(0.35, 40), (0.85, 140)], 40.0) == pytest.approx(0.0)


@pytest.mark.parametrize("points, slope", [([(0.35, 40)], 20.0),
                                           ([(0.6, 40), (0.6, 141)], 20.0),
                                           ([(0.35, 40), (0.85, 240)], 0.0)])
def test_gain_error_without_two_inputs_or_a_slope_fails(points, slope):
    with pytest.raises(ValueError):
        linearity.gain_error(points, slope)

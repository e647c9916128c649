# ---------------------------------------------------------------- test_ramp.py
# Tests of the ramp linearity measurement and the trim search
# ----------------------------------------------------------------

import numpy as np
import pytest

from digramp import trim, waveform
from digramp.benches import ramp, trim_range

SLOPE = 20e3


def bowed_ramp(curvature, stop=80e-6):
    time = np.linspace(0, stop, 16001)
    return time, 0.25 + SLOPE * time + curvature * time ** 2


# ---------------------------------------------------------------- linearity

@pytest.mark.parametrize("curvature", [2e6, -2e6])
def test_bow_of_a_parabola(curvature):
    time, voltage = bowed_ramp(curvature)
    deviation, slope = ramp.linearity(time, voltage)
    t_low = waveform.crossing(time, voltage, 0.3)
    t_high = waveform.crossing(time, voltage, 1.5)
    assert deviation == pytest.approx(abs(curvature) * (t_high - t_low) ** 2 / 4, rel=1e-3)
    assert slope == pytest.approx(1.2 / (t_high - t_low), rel=1e-9)


def test_straight_ramp_has_no_bow():
    time, voltage = bowed_ramp(0.0)
    deviation, slope = ramp.linearity(time, voltage)
    assert deviation < 1e-9
    assert slope == pytest.approx(SLOPE, rel=1e-6)


def test_falling_ramp_fails():
    time, voltage = bowed_ramp(0.0)
    with pytest.raises(waveform.WaveformError):
        ramp.linearity(time, 1.85 - voltage + 0.25)


def test_ramp_that_stops_short_fails():
    time, voltage = bowed_ramp(0.0, stop=40e-6)
    with pytest.raises(waveform.WaveformError):
        ramp.linearity(time, voltage)


# ---------------------------------------------------------------- rest and release step

REST = 0.2528
STEP = -0.8e-3


def released_ramp(rest=REST, step=STEP, stop=80e-6):
    time = np.linspace(0, stop, 16001)
    after = time >= ramp.RELEASE_POINT
    voltage = np.full_like(time, rest)
    voltage[after] = rest + step + SLOPE * (time[after] - ramp.RELEASE_POINT)
    return time, voltage


@pytest.mark.parametrize("step", [-0.8e-3, 0.5e-3])
def test_rest_and_step_are_known(step):
    rest, measured = ramp.release_levels(*released_ramp(step=step))
    assert rest == pytest.approx(REST, abs=1e-9)
    assert measured == pytest.approx(step, abs=1e-6)


def test_step_is_not_confused_with_the_slope():
    time, voltage = released_ramp(step=0.0)
    rest, step = ramp.release_levels(time, voltage)
    assert abs(step) < 1e-6
    assert rest == pytest.approx(REST, abs=1e-9)


def test_waveform_cut_before_the_fit_window_ends_fails():
    time, voltage = released_ramp(stop=trim.WINDOW[1] - 1e-6)
    with pytest.raises(waveform.WaveformError):
        ramp.release_levels(time, voltage)


def test_waveform_that_starts_after_the_rest_fails():
    time, voltage = released_ramp()
    keep = time > (trim.RELEASE + ramp.RELEASE_POINT) / 2
    with pytest.raises(waveform.WaveformError):
        ramp.release_levels(time[keep], voltage[keep])


def test_empty_waveform_fails():
    with pytest.raises(waveform.WaveformError):
        ramp.release_levels([], [])


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "ramp.txt", until=ramp.STOP)


# ---------------------------------------------------------------- trim search

def fake_slopes(monkeypatch, slope_of_code):
    runs = []

    def measure(workdir, code, header=None):
        runs.append(code)
        return slope_of_code(code)

    monkeypatch.setattr(trim, "measure_slope", measure)
    return runs


def test_search_finds_lowest_code_at_or_above_target(monkeypatch, tmp_path):
    runs = fake_slopes(monkeypatch, lambda code: 12.0 + 0.5 * code)
    code, slope = trim.search(tmp_path)
    assert (code, slope) == (16, 20.0)
    assert len(set(runs)) <= 7


def test_search_does_not_take_a_code_below_target(monkeypatch, tmp_path):
    fake_slopes(monkeypatch, lambda code: 12.01 + 0.5 * code)
    code, slope = trim.search(tmp_path)
    assert code == 16
    assert slope >= trim.TARGET_SLOPE
    assert 12.01 + 0.5 * (code - 1) < trim.TARGET_SLOPE


@pytest.mark.parametrize("expected", [0, 1, 30, 31])
def test_search_reaches_both_ends(monkeypatch, tmp_path, expected):
    fake_slopes(monkeypatch, lambda code: 20.0 + 0.6 * (code - expected))
    assert trim.search(tmp_path)[0] == expected


def test_search_predicts_a_slope_that_grows_with_base_and_code(monkeypatch, tmp_path):
    runs = fake_slopes(monkeypatch, lambda code: 0.37 * (trim.BASE_UNITS + code))
    code, slope = trim.search(tmp_path)
    assert code == 14
    assert slope >= trim.TARGET_SLOPE > 0.37 * (trim.BASE_UNITS + 13)
    assert len(set(runs)) == 3


@pytest.mark.parametrize("bend", [0.0, 0.003, -0.003])
def test_search_matches_bisection_when_the_prediction_misses(monkeypatch, tmp_path, bend):
    def slope(code):
        return 16.0 + 0.25 * code + bend * code * code
    fake_slopes(monkeypatch, slope)
    expected = min(code for code in range(32) if slope(code) >= trim.TARGET_SLOPE)
    assert trim.search(tmp_path)[0] == expected


def test_search_fails_when_top_code_is_too_slow(monkeypatch, tmp_path):
    fake_slopes(monkeypatch, lambda code: 10.0 + 0.3 * code)
    with pytest.raises(trim.TrimError):
        trim.search(tmp_path)


def test_measure_slope_refuses_codes_outside_the_trim(tmp_path):
    with pytest.raises(ValueError):
        trim.measure_slope(tmp_path, 32)


def test_ramp_needs_the_comparator_as_load(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss vbp vbpc\n.ends\n.subckt ramp_source a\n.ends\n"
                       ".subckt ramp_reference a\n.ends\n.subckt ramp_cap a\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(trim.TrimError):
        trim.ramp_circuit(11, header, netlist)
    netlist.write_text(netlist.read_text() + ".subckt comparator a\n.ends\n")
    assert "xcomparator" in trim.ramp_circuit(11, header, netlist)


# ---------------------------------------------------------------- cells found through the header

def test_cell_in_a_file_that_the_header_includes_is_found(tmp_path):
    fixture = tmp_path / "bias.spice"
    fixture.write_text(".subckt bias vdd vss vbp vbpc\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(f'.temp 27\n.include "{fixture}"\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ramp_source vdd iout\n.ends\n")
    assert trim.defines(netlist, "bias", header)
    assert trim.defines(netlist, "ramp_source", header)
    assert not trim.defines(netlist, "bias")
    assert not trim.defines(netlist, "comparator", header)


# ---------------------------------------------------------------- trim range under mismatch

def test_trim_range_ratios_are_known():
    slopes = {13: 19.0, 14: 19.5, 31: 25.0}
    untrimmed, top = trim_range.ratios(slopes)
    assert untrimmed == pytest.approx(19.25 / 20.0)
    assert top == pytest.approx(1.25)


def test_trim_range_fails_when_the_top_code_falls_short():
    with pytest.raises(trim.TrimError):
        trim_range.ratios({13: 14.0, 14: 14.3, 31: 19.9})


def test_trim_range_needs_every_code():
    with pytest.raises(ValueError):
        trim_range.ratios({13: 19.0, 31: 25.0})

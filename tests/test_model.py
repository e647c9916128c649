# ---------------------------------------------------------------- test_model.py
# Tests of the converter model, its bench's fits and SNDR
# ----------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from digramp import linearity, model, records, spectrum, waveform
from digramp.benches import model as bench

CASES = Path(__file__).parent / "cases"

LSB   = 2.5e-3
CLOCK = 125e-9
IDEAL = LSB / CLOCK


def ideal(**changes):
    terms = dict(start=0.25, slope=IDEAL, curvature=0.0,
                 hold_inputs=(0.25, 1.6), hold_shift=(0.0, 0.0),
                 delay_levels=(0.25, 1.6), delay=(0.0, 0.0))
    terms.update(changes)
    return model.Parameters(**terms)


# ---------------------------------------------------------------- counting

@pytest.mark.parametrize("steps", [1, 2, 17, 240, 510, 511])
def test_vramp0_plus_k_lsb_reads_k(steps):
    params = ideal(delay=(40e-9, 40e-9))
    codes, overflow, underflow = model.convert(params, [0.25 + steps * LSB + 1e-6])
    assert codes[0] == steps and not overflow[0] and not underflow[0]


def test_code_steps_at_the_transition():
    params = ideal()
    codes, _, _ = model.convert(params, [0.25 + LSB - 1e-7, 0.25 + LSB + 1e-7])
    assert list(codes) == [0, 1]


def test_trip_just_after_an_edge_counts_the_next():
    times = np.array([3 * CLOCK - 1e-12, 3 * CLOCK + 1e-12])
    codes, _, _ = model.codes_from_times(times, [False, False])
    assert list(codes) == [2, 3]


def test_input_below_the_start_underflows():
    codes, overflow, underflow = model.convert(ideal(), [0.249, 0.2501])
    assert list(codes) == [0, 0]
    assert list(underflow) == [True, False] and not overflow.any()


def test_input_above_the_ramp_end_overflows():
    codes, overflow, underflow = model.convert(ideal(), [0.25 + 512 * LSB + 1e-4, 1.5])
    assert list(codes) == [511, 500]
    assert list(overflow) == [True, False] and not underflow.any()


def test_positive_hold_shift_raises_the_code():
    params = ideal(hold_shift=(5e-3, 5e-3))
    codes, _, _ = model.convert(params, [0.6 + 1e-6])
    assert codes[0] == 140 + 2


def test_delay_adds_clocks():
    params = ideal(delay=(2 * CLOCK, 2 * CLOCK))
    codes, _, _ = model.convert(params, [0.6 + 1e-6])
    assert codes[0] == 142


def test_fitted_terms_run_on_beyond_their_points():
    params = ideal(hold_inputs=(0.3, 0.6, 1.5), hold_shift=(1e-3, 2e-3, 2e-3))
    assert model.hold_shift(params, [0.2, 0.45, 1.0, 1.6]) == pytest.approx([0.667e-3, 1.5e-3, 2e-3, 2e-3],
                                                                              abs=1e-6)


def test_falling_points_are_refused():
    with pytest.raises(ValueError):
        ideal(hold_inputs=(0.6, 0.3), hold_shift=(0.0, 0.0))


# ---------------------------------------------------------------- linearity of the model

def test_ideal_model_is_linear():
    result = model.static_linearity(ideal(delay=(40e-9, 40e-9)))
    assert result["transitions"][0] == pytest.approx(0.25 + LSB - 40e-9 * IDEAL, abs=1e-7)
    assert np.max(np.abs(result["inl_endpoint"])) < 1e-4
    assert np.max(np.abs(result["dnl"])) < 1e-4


def test_curvature_bows_the_transitions():
    # a ramp that bends by 2.5 mV at mid-range against its chord gives -1 LSB
    span = 511 * CLOCK
    curvature = 4 * 2.5e-3 / span ** 2
    result = model.static_linearity(ideal(curvature=curvature))
    assert linearity.worst(result["inl_endpoint"]) == pytest.approx(-1.0, abs=0.02)
    assert np.ptp(result["inl_best"]) == pytest.approx(1.0, abs=0.02)


def test_hold_path_bow_enters_inl():
    # zero at the ideal transitions into codes 1 and 511, 0.5 LSB at 0.89 V
    params = ideal(hold_inputs=(0.2525, 0.89, 1.5275), hold_shift=(0.0, 1.25e-3, 0.0))
    result = model.static_linearity(params)
    assert linearity.worst(result["inl_endpoint"]) == pytest.approx(-0.5, abs=0.02)


def test_delay_step_gives_dnl():
    # 0.4 clocks more delay above 0.9 V brings every transition there 0.4 LSB
    # lower, so the code that holds 0.9 V narrows by 0.4 LSB
    params = ideal(delay_levels=(0.25, 0.9, 0.9001, 1.6), delay=(0.0, 0.0, 0.4 * CLOCK, 0.4 * CLOCK))
    result = model.static_linearity(params)
    assert linearity.worst(result["dnl"]) == pytest.approx(-0.4, abs=0.05)


# ---------------------------------------------------------------- agreement

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_agreement_picks_the_worst_in_any_order(order):
    points = [(0.35 + 1e-6, 40), (0.6 + 1e-6, 142), (0.85 + 1e-6, 239)]
    shuffled = [points[index] for index in order]
    differences, worst = bench.agreement(ideal(), shuffled)
    assert worst == -2
    assert sorted(differences) == [-2, 0, 1]


def test_offset_and_gain_of_known_transitions():
    levels = 0.25 + 1.5 * LSB + np.arange(511) * LSB * 1.01
    offset, gain = bench.offset_and_gain(levels)
    assert offset == pytest.approx(0.5)
    assert gain == pytest.approx(1.0)


# ---------------------------------------------------------------- ramp fit

def test_ramp_fit_finds_known_terms():
    table = waveform.read_wrdata(CASES / "bowed_ramp.txt", until=75e-6)
    start, slope, curvature, residual = bench.fit_ramp(table, release=1.01e-6)
    assert start == pytest.approx(0.2490, abs=2e-6)
    assert slope == pytest.approx(20.3e3, rel=1e-4)
    assert curvature == pytest.approx(-2e6, rel=1e-3)
    assert residual < 1e-5


def test_truncated_ramp_fails():
    with pytest.raises(waveform.WaveformError):
        table = waveform.read_wrdata(CASES / "bowed_ramp_truncated.txt")
        bench.fit_ramp(table, release=1.01e-6)


def test_missing_ramp_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "ramp.txt", until=75e-6)


# ---------------------------------------------------------------- block runs

def test_delay_run_missing_a_level_fails(monkeypatch):
    figures = {f"delay_ns_{name}": 40.0 for name in bench.DELAY_LEVELS if name != "1p6"}
    monkeypatch.setattr(bench.ngspice, "run", lambda *args, **kwargs: figures)
    monkeypatch.setattr(bench, "block_deck", lambda *args: "")
    with pytest.raises(bench.ngspice.NgspiceError):
        bench.delay_terms("unused", "header", "netlist")


def test_delay_run_keeps_levels_in_order(monkeypatch):
    figures = {f"delay_ns_{name}": 40.0 + level for name, level in bench.DELAY_LEVELS.items()}
    monkeypatch.setattr(bench.ngspice, "run", lambda *args, **kwargs: figures)
    monkeypatch.setattr(bench, "block_deck", lambda *args: "")
    levels, delays = bench.delay_terms("unused", "header", "netlist")
    assert levels == sorted(levels)
    assert delays == pytest.approx([(40.0 + level) * 1e-9 for level in levels])


def test_noise_run_must_be_positive(monkeypatch):
    monkeypatch.setattr(bench.ngspice, "run", lambda *args, **kwargs: {"noise_mv": -0.01})
    monkeypatch.setattr(bench, "block_deck", lambda *args: "")
    with pytest.raises(bench.ngspice.NgspiceError):
        bench.noise_term("unused", "header", "netlist")


def test_kt_over_c():
    assert model.kt_over_c(2e-12, 27) == pytest.approx(45.5e-6, rel=0.01)


# ---------------------------------------------------------------- SNDR

SAMPLES = 4096
CYCLES  = 127


def quantised_sine(noise_lsb=0.0, seed=3):
    vin = model.sine_input(SAMPLES, CYCLES, 0.3, 1.5)
    noise = np.random.default_rng(seed).normal(0.0, noise_lsb * LSB, SAMPLES)
    return np.floor((vin - 0.25 + noise) / LSB)


def test_sndr_of_ideal_quantisation():
    # 240 LSB of amplitude over LSB^2/12 of quantisation noise
    expected = 10 * np.log10(240 ** 2 / 2 * 12)
    assert spectrum.sndr(quantised_sine(), CYCLES) == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("noise_lsb", [0.5, 1.0])
def test_sndr_with_known_noise(noise_lsb):
    expected = 10 * np.log10(240 ** 2 / 2 / (1 / 12 + noise_lsb ** 2))
    assert spectrum.sndr(quantised_sine(noise_lsb), CYCLES) == pytest.approx(expected, abs=0.3)


def test_sndr_of_the_ideal_model_with_noise():
    params = ideal(noise=0.5 * LSB)
    codes = model.sine_codes(params, SAMPLES, CYCLES)
    expected = 10 * np.log10(240 ** 2 / 2 / (1 / 12 + 0.25))
    assert spectrum.sndr(codes, CYCLES) == pytest.approx(expected, abs=0.3)


def test_sndr_needs_a_coherent_record():
    with pytest.raises(ValueError):
        spectrum.sndr(quantised_sine(), 128)


def test_sndr_of_a_short_or_broken_record_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(np.arange(8.0), 3)
    codes = quantised_sine()
    codes[10] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr(codes, CYCLES)



# ---------------------------------------------------------------- code density

def uniform_codes(widths, samples=400_000, seed=5):
    """Codes of an even input over a quantiser whose code k is widths[k] LSB wide."""
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    vin = np.random.default_rng(seed).uniform(0.0, edges[-1], samples)
    return np.searchsorted(edges, vin, side="right") - 1


def test_density_of_an_ideal_quantiser():
    result = linearity.histogram_linearity(uniform_codes(np.ones(40)), 1, 38)
    assert np.max(np.abs(result["dnl"])) < 0.05
    assert result["inl_endpoint"][0] == 0 and result["inl_endpoint"][-1] == pytest.approx(0, abs=1e-9)


def test_density_finds_a_wide_and_a_narrow_code():
    widths = np.ones(40)
    widths[10], widths[25] = 1.5, 0.7
    result = linearity.histogram_linearity(uniform_codes(widths), 1, 38)
    # the mean width over codes 1 to 38 is (38 + 0.2) / 38 LSB
    scale = 38 / 38.2
    assert result["dnl"][10 - 1] == pytest.approx(1.5 * scale - 1, abs=0.03)
    assert result["dnl"][25 - 1] == pytest.approx(0.7 * scale - 1, abs=0.03)
    assert linearity.worst(result["dnl"]) == pytest.approx(1.5 * scale - 1, abs=0.03)
    # into code 11: codes 1 to 10 hold 10.5 LSB of input
    assert result["inl_endpoint"][11 - 1] == pytest.approx(10.5 * scale - 10, abs=0.03)


def test_density_with_a_missing_code_fails():
    widths = np.ones(40)
    widths[12] = 0.0
    with pytest.raises(ValueError):
        linearity.histogram_linearity(uniform_codes(widths), 1, 38)


def test_density_record_of_a_bowed_model():
    span = 511 * CLOCK
    params = ideal(curvature=4 * 2.5e-3 / span ** 2)
    codes = records.density_codes(params, samples=1 << 23)
    result = linearity.histogram_linearity(codes, 1, 510)
    assert linearity.worst(result["inl_endpoint"]) == pytest.approx(-1.0, abs=0.2)
    assert np.max(np.abs(result["dnl"])) < 0.1


def test_records_of_a_missing_run_fail(tmp_path, capsys):
    missing = tmp_path / "tt" / "model_parameters.json"
    assert records.main([str(missing), "--out", str(tmp_path / "records.txt")]) == 1
    assert "tt: failed" in (tmp_path / "records.txt").read_text()


# ---------------------------------------------------------------- trip agreement

def test_trip_agreement_is_known():
    params = ideal(delay=(40e-9, 40e-9))
    vin = 0.25 + 100 * LSB
    differences, worst = bench.trip_agreement(params, [(vin, 100.3 * CLOCK)])
    assert worst == pytest.approx(100.32 - 100.3, abs=1e-6)
    assert differences[0] == pytest.approx(worst)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_trip_agreement_picks_the_worst_in_any_order(order):
    params = ideal()
    trips = [(0.25 + code * LSB, (code + offset) * CLOCK)
             for code, offset in ((40, -0.03), (140, 0.07), (240, -0.05))]
    _, worst = bench.trip_agreement(params, [trips[index] for index in order])
    assert worst == pytest.approx(-0.07, abs=1e-9)


def test_trip_agreement_without_trips_fails():
    with pytest.raises(ValueError):
        bench.trip_agreement(ideal(), [])
    with pytest.raises(ValueError):
        bench.trip_agreement(ideal(), [(0.6, float("nan"))])


# ---------------------------------------------------------------- trip level fit

def test_trip_shift_is_known():
    # on a 20 mV/us ramp from 0.25 V with a 40 ns delay, 0.6 V tripping 141
    # clocks after the release and 0.85 V tripping 239 clocks after it stand
    # one LSB above and one below their inputs
    results = [{"vin": 0.6, "time": 141 * CLOCK + 40e-9}, {"vin": 0.85, "time": 239 * CLOCK + 40e-9}]
    shift = bench.trip_shift(results, 0.25, IDEAL, 0.0, (0.25, 1.6), (40e-9, 40e-9))
    assert shift == pytest.approx([LSB, -LSB], abs=1e-9)


def test_trip_shift_makes_the_model_meet_the_run():
    delays = (38e-9, 41e-9)
    results = [{"vin": vin, "time": time} for vin, time in
               ((0.3, 21.3 * CLOCK), (0.7, 181.9 * CLOCK), (1.5, 501.2 * CLOCK))]
    shift = bench.trip_shift(results, 0.2504, IDEAL * 1.003, -3e4, (0.25, 1.6), delays)
    params = model.Parameters(start=0.2504, slope=IDEAL * 1.003, curvature=-3e4,
                              hold_inputs=(0.3, 0.7, 1.5), hold_shift=tuple(shift),
                              delay_levels=(0.25, 1.6), delay=delays)
    assert model.trip_time(params, [0.3, 0.7, 1.5]) / CLOCK == pytest.approx([21.3, 181.9, 501.2], abs=1e-6)


def test_trip_within_one_delay_fails():
    with pytest.raises(waveform.WaveformError):
        bench.trip_shift([{"vin": 0.25, "time": 30e-9}], 0.25, IDEAL, 0.0, (0.25, 1.6), (40e-9, 40e-9))

# ---------------------------------------------------------------- test_reference.py
# Tests of the reference loop and gain-drift measurements
# ----------------------------------------------------------------

import numpy as np
import pytest

from digramp.benches import gain_drift, reference_loop

HEADER = """* run at ss_hot
.lib models.lib mos_ss
.option seed=1 method=gear reltol=1e-4
.temp 85
.param vdd=3.0
.param vdd_logic=1.08
"""

NETLIST = """* cells
.subckt bias vdd vss vbp vbpc
XM1 vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=2 m=1
.ends
.subckt ramp_reference vdd vss vramp0 vbp vbpc fine_h fine_hb vbpr vbpcr
XM6 amp_out mirror vss vss sg13_hv_nmos w=4u l=8u ng=1 m=1
X7 vsense amp_out vbpr vss sg13_hv_nmos ad=1p w=5u l=2u
X8 vbpr amp_out vsense vss sg13_hv_nmos ad=1p
+ w=5u l=2u
C9 amp_out vss 1.2f
.ends
"""


# ---------------------------------------------------------------- loop response

def two_pole_loop(dc_gain, first_pole, second_pole, sign=1.0):
    frequency = np.logspace(1, 9, 1601)
    s = 1j * frequency
    loop = sign * dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))
    return frequency, np.abs(loop), np.unwrap(np.angle(loop)) * 180 / np.pi


def analytic_margin(dc_gain, first_pole, second_pole):
    unity = np.sqrt((-(second_pole ** 2 + first_pole ** 2)
                     + np.sqrt((second_pole ** 2 + first_pole ** 2) ** 2
                               + 4 * (dc_gain ** 2 - 1) * first_pole ** 2 * second_pole ** 2)) / 2)
    phase = -np.degrees(np.arctan(unity / first_pole) + np.arctan(unity / second_pole))
    return 180 + phase, unity


@pytest.mark.parametrize("second_pole", [2e6, 2e7, 2e8])
def test_margin_of_a_two_pole_loop(second_pole):
    frequency, gain, phase = two_pole_loop(300, 1e3, second_pole)
    margin, unity, dc_gain = reference_loop.margin(frequency, gain, phase)
    expected_margin, expected_unity = analytic_margin(300, 1e3, second_pole)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert dc_gain == pytest.approx(20 * np.log10(300), abs=0.01)


def test_positive_feedback_has_no_margin():
    frequency, gain, phase = two_pole_loop(300, 1e3, 2e7, sign=-1.0)
    margin, _, _ = reference_loop.margin(frequency, gain, phase)
    assert margin <= 0


def test_phase_read_a_turn_away_gives_the_same_margin():
    frequency, gain, phase = two_pole_loop(300, 1e3, 2e7)
    assert reference_loop.margin(frequency, gain, phase + 360)[0] == pytest.approx(
        reference_loop.margin(frequency, gain, phase)[0], abs=1e-9)


def test_loop_that_never_reaches_unity_fails():
    frequency, gain, phase = two_pole_loop(300, 1e3, 2e7)
    with pytest.raises(reference_loop.LoopError):
        reference_loop.margin(frequency[:200], gain[:200], phase[:200])


def test_loop_below_unity_fails():
    frequency, gain, phase = two_pole_loop(0.5, 1e3, 2e7)
    with pytest.raises(reference_loop.LoopError):
        reference_loop.margin(frequency, gain, phase)


def test_empty_or_uneven_response_fails():
    with pytest.raises(reference_loop.LoopError):
        reference_loop.margin([], [], [])
    with pytest.raises(reference_loop.LoopError):
        reference_loop.margin([1, 2, 3], [10, 1, 0.1], [0, -90])


# ---------------------------------------------------------------- opened cell

def test_open_loop_moves_every_pass_gate():
    opened, driver = reference_loop.open_loop(NETLIST)
    lines = opened.splitlines()
    assert driver == "amp_out"
    assert lines[0].split()[1] == reference_loop.OPENED
    assert lines[0].split()[-2:] == ["amp_out", "loop_gate"]
    assert "X7 vsense loop_gate vbpr vss sg13_hv_nmos ad=1p w=5u l=2u" in lines
    assert "X8 vbpr loop_gate vsense vss sg13_hv_nmos ad=1p w=5u l=2u" in lines
    assert any(line.startswith("XM6 amp_out mirror") for line in lines)
    assert "C9 amp_out vss 1.2f" in lines
    assert lines[-1] == ".ends"


def test_open_loop_without_pass_device_fails():
    with pytest.raises(reference_loop.LoopError):
        reference_loop.open_loop(NETLIST.replace("vsense", "other"))


def test_open_loop_with_two_gates_fails():
    with pytest.raises(reference_loop.LoopError):
        reference_loop.open_loop(NETLIST.replace("X8 vbpr amp_out", "X8 vbpr mirror"))


def test_open_loop_without_the_cell_or_its_end_fails():
    with pytest.raises(reference_loop.LoopError):
        reference_loop.open_loop(NETLIST.replace("ramp_reference", "another"))
    with pytest.raises(reference_loop.LoopError):
        reference_loop.open_loop(NETLIST[:NETLIST.rindex(".ends")])


# ---------------------------------------------------------------- gain drift

def test_trim_header_sets_temperature_and_supply():
    header = gain_drift.trim_header(HEADER)
    assert ".temp 27\n" in header
    assert ".param vdd=3.3\n" in header
    assert ".param vdd_logic=1.08\n" in header
    assert ".temp 85" not in header and "vdd=3.0" not in header


@pytest.mark.parametrize("header", [HEADER.replace(".temp 85\n", ""),
                                    HEADER.replace(".param vdd=3.0\n", ""),
                                    HEADER + ".temp 30\n"])
def test_header_without_one_setting_fails(header):
    with pytest.raises(ValueError):
        gain_drift.trim_header(header)


def test_drift_sign_and_size():
    assert gain_drift.drift_pct(20.0, 19.8) == pytest.approx(-1.0)
    assert gain_drift.drift_pct(19.8, 20.0) == pytest.approx(1.0101, rel=1e-4)
    with pytest.raises(ValueError):
        gain_drift.drift_pct(0.0, 20.0)

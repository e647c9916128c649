# ---------------------------------------------------------------- test_ngspice.py
# Tests of the batch runner's figure parsing and set-up checks
# ----------------------------------------------------------------

import pytest

from digramp import ngspice


def test_figures_are_parsed():
    log = "Circuit: x\nslope_mv_per_us = 20.25\nNo. of Data Rows : 101\ntrip = -1.5e-3\n"
    assert ngspice.parse_figures(log) == {"slope_mv_per_us": 20.25, "trip": -1.5e-3}


def test_measure_lines_with_extra_fields_are_not_figures():
    log = "tpd                 =  8.037200e-10 targ=  3.0e-08 trig=  2.0e-08\n"
    assert ngspice.parse_figures(log) == {}


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_header_and_netlist_must_be_set(monkeypatch, tmp_path, missing):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / name
        path.write_text("* x\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.delenv(missing)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.header_and_netlist()


def test_header_file_must_exist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(ngspice.NgspiceError):
        ngspice.header_and_netlist()


@pytest.mark.parametrize("line", ["Error: no such vector trip",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-6",
                                  "meas tran first find v(vramp) at=1u failed!"])
def test_error_lines_are_caught(line):
    assert ngspice.ERROR.search(line)


def test_ordinary_lines_are_not_errors():
    for line in ["Note: Simulation executed from .control section",
                 "Initial Transient Solution", "slope_mv_per_us = 20.1"]:
        assert not ngspice.ERROR.search(line)

# ---------------------------------------------------------------- test_rtl.py
# Control-logic testbench under Icarus
# ----------------------------------------------------------------

import importlib.util
import pathlib
import shutil

import pytest

RUNNER = pathlib.Path(__file__).resolve().parent / "rtl" / "run.py"


def load_runner():
    spec = importlib.util.spec_from_file_location("rtl_run", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def result():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the control logic cannot be checked")
    runner = load_runner()
    return runner.simulate(runner.build())


def test_testbench_passes(result):
    code, log = result
    failures, unknowns = load_runner().figures(log)
    assert failures == 0, log
    assert unknowns == 0, log
    assert code == 0, log


def test_testbench_ran_its_cases(result):
    _, log = result
    passed = int(log.split(" passed, ")[0].rsplit("\n", 1)[-1])
    assert passed >= 100
    for case in ("below vramp0", "at vramp0", "vramp0 + 1 LSB", "mid range", "above ramp end", "held start"):
        assert case in log


def test_figures_need_the_closing_line():
    runner = load_runner()
    assert runner.figures("12 passed, 3 failed\nreset unknowns: 2\n") == (3, 2)
    assert runner.figures("reset unknowns: 0\n") == (None, 0)
    assert runner.figures("") == (None, None)

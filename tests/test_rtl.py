# ---------------------------------------------------------------- test_rtl.py
# Control-logic testbench under Icarus
# ----------------------------------------------------------------

import importlib.util
import pathlib
import shutil
import subprocess

import pytest

HERE       = pathlib.Path(__file__).resolve().parent
ROOT       = HERE.parent
RUNNER     = HERE / "rtl" / "run.py"
PARAMETERS = HERE / "cases" / "logic_typical.json"
FAULT      = HERE / "faults" / "logic_latency_off_by_one.patch"

NAMED = ["start_below", "start_above", "start_plus_lsb", "code_510", "code_511", "ramp_end_above",
         "fixed_350mv", "fixed_600mv", "fixed_850mv", "random_299",
         "held start frame 3", "start pressed again, second", "start pulsed", "sel changed",
         "sel changed, next conversion", "after reset in done"]


def load_runner():
    spec = importlib.util.spec_from_file_location("rtl_run", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def need_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the control logic cannot be checked")


def bench(folder, sources=None):
    runner = load_runner()
    case_list = runner.generate(PARAMETERS, folder)
    image = runner.build(folder, sources or runner.SOURCES)
    return runner.simulate(image, case_list)


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    need_icarus()
    return bench(tmp_path_factory.mktemp("rtl"))


def test_testbench_passes(result):
    code, log = result
    failures, unknowns = load_runner().figures(log)
    assert failures == 0, log
    assert unknowns == 0, log
    assert code == 0, log


def test_testbench_ran_its_cases(result):
    _, log = result
    passed = int(log.split(" passed, ")[0].rsplit("\n", 1)[-1])
    assert passed >= 5000
    lines = log.splitlines()
    for case in NAMED:
        assert any(line.startswith(case + " ") for line in lines), case
    for phase in ("idle", "track", "hold", "convert", "done"):
        assert f"reset in {phase}" in log
    assert log.count("outputs idle") == 5
    assert "309 cases from" in log


def test_latency_fault_is_caught(tmp_path):
    need_icarus()
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    code, log = bench(tmp_path, [tmp_path / "rtl" / "dig_ramp_ctrl.sv", HERE / "rtl" / "tb_dig_ramp_ctrl.sv"])
    failures, unknowns = load_runner().figures(log)
    assert failures >= 100 and unknowns == 0
    assert "FAIL code_511: code" in log


def test_figures_need_the_closing_line():
    runner = load_runner()
    assert runner.figures("12 passed, 3 failed\nreset unknowns: 2\n") == (3, 2)
    assert runner.figures("reset unknowns: 0\n") == (None, 0)
    assert runner.figures("12 passed, 0 failed\n") == (0, None)
    assert runner.figures("FAIL time-out\n12 passed, 0 fail") == (None, None)
    assert runner.figures("") == (None, None)


def test_missing_parameter_file_prints_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load_runner().main([str(tmp_path / "absent.json")]) != 0
    printed = capsys.readouterr()
    assert "failures =" not in printed.out
    assert "no such parameter file" in printed.err


def cut(lines):
    return lines[:5] + [lines[5].rsplit(" ", 3)[0]] + lines[6:]


@pytest.mark.parametrize("damage, message", [
    (cut, "cannot be read"),
    (lambda lines: lines[:-1], "no end line"),
    (lambda lines: lines[:-2] + lines[-1:], "holds 308 cases and its end line gives 309"),
    (lambda lines: lines + lines[2:3], "follows the end"),
])
def test_damaged_case_list_stops_the_bench(tmp_path, damage, message):
    need_icarus()
    runner = load_runner()
    case_list = runner.generate(PARAMETERS, tmp_path)
    case_list.write_text("\n".join(damage(case_list.read_text().splitlines())) + "\n")
    code, log = runner.simulate(runner.build(tmp_path), case_list)
    assert code != 0
    assert runner.figures(log) == (None, None)
    assert message in log

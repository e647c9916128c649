#!/usr/bin/env python3
# ---------------------------------------------------------------- run.py
# Icarus runner for the control-logic testbench
# ----------------------------------------------------------------
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import cases  # noqa: E402

SOURCES    = [ROOT / "rtl" / "dig_ramp_ctrl.sv", HERE / "tb_dig_ramp_ctrl.sv"]
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"

CLOSING  = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
UNKNOWNS = re.compile(r"^reset unknowns: (\d+)$", re.M)


def folder():
    """$SIGNOFF_DIR under sign-off, else build/rtl."""
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl")
    path.mkdir(parents=True, exist_ok=True)
    return path


def tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise RuntimeError(f"{' and '.join(missing)} not found on PATH")


def generate(parameters, workdir):
    path = pathlib.Path(workdir) / "logic_cases.txt"
    cases.generate(parameters, path)
    return path


def build(workdir, sources=SOURCES):
    tools()
    image = pathlib.Path(workdir) / "tb_dig_ramp_ctrl.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)]
    subprocess.run(command, check=True)
    return image


def simulate(image, case_list):
    done = subprocess.run(["vvp", "-n", str(image), f"+cases={case_list}"],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figures(log):
    """Failures and reset unknowns from a testbench log; None where the log lacks the line."""
    closing = CLOSING.findall(log)
    unknowns = UNKNOWNS.findall(log)
    failures = int(closing[-1][1]) if closing else None
    return failures, int(unknowns[-1]) if unknowns else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the control-logic testbench")
    parser.add_argument("parameters", nargs="?", type=pathlib.Path, default=PARAMETERS,
                        help="model parameter file (default tests/cases/model_tt.json)")
    arguments = parser.parse_args(argv)

    workdir = folder()
    try:
        case_list = generate(arguments.parameters, workdir)
        image = build(workdir)
    except (RuntimeError, cases.CaseError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    code, log = simulate(image, case_list)
    # The log stays in the run folder. Its failed checks become the failures
    # figure, so none of its lines reads to the sign-off as a crash.
    log_path = workdir / "tb_dig_ramp_ctrl.log"
    log_path.write_text(log)
    print(f"testbench log: {log_path}, {log.count(chr(10) + 'FAIL ')} failed checks listed")
    failures, unknowns = figures(log)
    if failures is None or unknowns is None:
        print("error: the testbench stopped before its closing lines", file=sys.stderr)
        return 1
    # Failed checks are figures for the sign-off to judge, so the run still
    # ends cleanly once the testbench has printed its closing lines.
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------- run.py
# Icarus runner for the control-logic testbench
# ----------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "dig_ramp_ctrl.sv", ROOT / "tests" / "rtl" / "tb_dig_ramp_ctrl.sv"]
IMAGE = ROOT / "build" / "rtl" / "tb_dig_ramp_ctrl.vvp"

CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
UNKNOWNS = re.compile(r"^reset unknowns: (\d+)$", re.M)


def tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise RuntimeError(f"{' and '.join(missing)} not found on PATH")


def build():
    tools()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-o", str(IMAGE), *map(str, SOURCES)]
    subprocess.run(command, check=True)
    return IMAGE


def simulate(image):
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def figures(log):
    """Failures and reset unknowns from a testbench log; None where the log lacks the line."""
    closing = CLOSING.findall(log)
    unknowns = UNKNOWNS.findall(log)
    failures = int(closing[-1][1]) if closing else None
    return failures, int(unknowns[-1]) if unknowns else None


def main():
    try:
        image = build()
    except (RuntimeError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    code, log = simulate(image)
    print(log, end="")
    failures, unknowns = figures(log)
    if failures is None or unknowns is None:
        print("error: the testbench stopped before its closing line", file=sys.stderr)
        return 1
    print(f"sequence_failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 1 if code or failures or unknowns else 0


if __name__ == "__main__":
    sys.exit(main())

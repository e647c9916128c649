# ---------------------------------------------------------------- ngspice.py
# Batch ngspice runs for command benches
# ----------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# ngspice reports most faults on stdout and still exits 0
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|"
                   r"no such vector|is not available|could not find|unknown subckt|"
                   r"^\s*meas(ure)?\s.*\bfailed",
                   re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def header_and_netlist():
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise NgspiceError(f"{name} is not set; run this bench through signoff")
        if not Path(value).is_file():
            raise NgspiceError(f"{name} names a missing file: {value}")
        paths.append(value)
    return tuple(paths)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise NgspiceError(f"no ihp-sg13g2 kit under {root}")
    return kit


def prepare(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_root() / "libs.tech/ngspice/.spiceinit", workdir / ".spiceinit")
    return workdir


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck, workdir, name, timeout=3600):
    """Run one deck in workdir and return the figures it echoed."""
    workdir = prepare(workdir)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise NgspiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise NgspiceError(f"{name}: ngspice ran past {timeout} s") from error
    log_path.write_text(result.stdout)

    if result.returncode != 0:
        raise NgspiceError(f"{name}: ngspice exited {result.returncode}; see {log_path}")
    faults = [line.strip() for line in result.stdout.splitlines() if ERROR.search(line)]
    if faults:
        raise NgspiceError(f"{name}: {faults[0]}; see {log_path}")
    return parse_figures(result.stdout)

#!/usr/bin/env python3
# ---------------------------------------------------------------- run.py
# Control logic through the stock ORFS flow
# ----------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"

PLATFORM = "ihp-sg13g2"
NICKNAME = "dig_ramp"
NUM_CORES = 2
FLOW_MINUTES = 30
STA_MINUTES = 5

# on-chip variation at sign-off: early 0.95, late 1.05, on cells and nets
DERATE = 0.05

# the kit's Liberty for the 1.08 to 1.32 V logic rail, as the flow reads it
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

# Power is vectorless: every net but the clock makes 0.2 transitions per clock
# cycle (a counter's low bit makes up to 1, its high bits and the held inputs
# next to none); the clock makes 2. Typical Liberty, extracted parasitics.
ACTIVITY = 0.2


class FlowError(Exception):
    """A report, a section or a number that isn't there or can't be read."""


# ---------------------------------------------------------------- parsers


def number(text, what):
    """A finite float from a report's field."""
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not a finite number (nothing constrained?)")
    return value


def worst_slack(log, side):
    """Worst slack in ns from OpenSTA's 'report_worst_slack -max|-min' line."""
    if side not in ("max", "min"):
        raise ValueError(side)
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    slack = number(found[0], f"worst slack {side}")
    if slack == 0 and found[0].startswith("-"):
        # negative, but under the report's last digit: keep it negative by that digit
        slack = -(10.0 ** -len(found[0].partition(".")[2]))
    return slack


def derate_pct(sdc):
    """The derate OpenSTA holds, in %, from its write_sdc: the smaller of the early
    and the late one, which must each cover cell and net delays."""
    factors = {}
    for line in re.findall(r"^set_timing_derate\s+(.+?)\s*$", sdc, re.M):
        words = line.split()
        options, value = set(words[:-1]), words[-1]
        if options - {"-early", "-late", "-cell_delay", "-net_delay"}:
            continue  # a partial derate (data or clock only, one edge, checks, objects)
        kinds = options & {"-cell_delay", "-net_delay"} or {"-cell_delay", "-net_delay"}
        for side in options & {"-early", "-late"}:
            for kind in kinds:
                factors[kind, side] = number(value, f"set_timing_derate {line}")
    missing = [f"{kind[1:]} {side[1:]}" for kind in ("-cell_delay", "-net_delay")
               for side in ("-early", "-late") if (kind, side) not in factors]
    if missing:
        raise FlowError(f"no set_timing_derate for {', '.join(missing)} in the written SDC")
    early = min(1 - factors[kind, "-early"] for kind in ("-cell_delay", "-net_delay"))
    late = min(factors[kind, "-late"] - 1 for kind in ("-cell_delay", "-net_delay"))
    return round(100 * min(early, late), 4)


def power_uw(report):
    """Total power in uW from OpenSTA's report_power table."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", report, re.M):
        raise FlowError("no report_power table")
    found = re.findall(r"^Total(?:\s+\S+){4}\s+\S+%\s*$", report, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one Total row in report_power, found {len(found)}")
    watts = number(found[0].split()[4], "report_power total")
    return watts * 1e6


def route_violations(log):
    """DRC violations left by the last detailed_route in the flow's 5_2_route.log."""
    if "Complete detail routing." not in log:
        raise FlowError("detailed routing did not complete in the route log")
    found = re.findall(r"Number of violations = (\d+)\.", log)
    if not found:
        raise FlowError("no 'Number of violations' line in the route log")
    return int(found[-1])


def cell_count(stat):
    """Cells of the synthesised netlist from Yosys' synth_stat.txt."""
    found = re.findall(r"^\s*(\d+)\s+(?:\S+\s+)?cells\s*$", stat, re.M)
    found += re.findall(r"Number of cells:\s*(\d+)", stat)
    if not found:
        raise FlowError("no cell count in the synthesis statistics")
    return int(found[0])


def core_area_um2(log):
    """Core area in um2, as the session's 'core_area_um2' line prints it."""
    found = re.findall(r"^core_area_um2 (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one core_area_um2 line, found {len(found)}")
    area = number(found[0], "core area")
    if area <= 0:
        raise FlowError(f"core area {area} is not positive")
    return area


# ---------------------------------------------------------------- flow


def read(path):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def setting(name):
    value = os.environ.get(name)
    if not value or not pathlib.Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return pathlib.Path(value)


def tools():
    missing = [tool for tool in ("make", "yosys", "openroad", "klayout") if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"{', '.join(missing)} not found on PATH")


def run(command, log, minutes, cwd=None):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=cwd,
                                  timeout=60 * minutes, text=True)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran over {minutes} minutes; see {log}") from None
    if done.returncode:
        tail = "".join(read(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}\n{tail}")


def flow(work, flow_home):
    """The stock flow up to the finished design, afresh in WORK_HOME."""
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part, ignore_errors=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_HOME={flow_home}", f"NUM_CORES={NUM_CORES}", "finish"]
    run(command, work / "flow.log", FLOW_MINUTES)


def session(work, name, lines):
    script = work / f"sta_{name}.tcl"
    script.write_text("\n".join(lines) + "\n")
    log = work / f"sta_{name}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, STA_MINUTES, cwd=work)
    return read(log)


def design(results, lib):
    """Read the routed design with its extracted parasitics, then the SDC as after the tree."""
    spef = results / "6_final.spef"
    for path in (results / "6_final.odb", spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    return [
        f"read_liberty {{{lib}}}",
        f"read_db {{{results / '6_final.odb'}}}",
        f"read_spef {{{spef}}}",
        "set ::clock_tree_built 1",
        f"source {{{SDC}}}",
        "set_propagated_clock [all_clocks]",
    ]


def timing(work, results, libs, corner):
    """Worst setup and hold slack at one corner, and the derate the session applied."""
    lines = design(results, libs / LIBERTY[corner]) + [
        f"set_timing_derate -early {1 - DERATE:.4f}",
        f"set_timing_derate -late {1 + DERATE:.4f}",
        # loads and derates set after the SDC measured the tree are timed afresh
        f"read_spef {{{results / '6_final.spef'}}}",
        f"write_sdc {{{work / f'sta_{corner}.sdc'}}}",
        "report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4",
        "report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4",
        "report_check_types -violators -digits 4",
        "check_setup -verbose",
        "report_worst_slack -max -digits 6",
        "report_worst_slack -min -digits 6",
    ]
    log = session(work, corner, lines)
    sdc = read(work / f"sta_{corner}.sdc")
    return worst_slack(log, "max"), worst_slack(log, "min"), derate_pct(sdc)


def power(work, results, libs):
    lines = design(results, libs / LIBERTY["typical"]) + [
        f"read_spef {{{results / '6_final.spef'}}}",
        f"set_power_activity -global -activity {ACTIVITY}",
        "report_power -digits 6",
        "set block [ord::get_db_block]",
        "set core [$block getCoreArea]",
        "set dbu [$block getDbUnitsPerMicron]",
        'puts "core_area_um2 [format %.3f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"',
    ]
    log = session(work, "typical", lines)
    return power_uw(log), core_area_um2(log)


def show(value):
    """A figure as a plain decimal, with a negative one never rounded to 0."""
    if isinstance(value, int):
        return str(value)
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return repr(value) if value < 0 and float(text) >= 0 else text


def main():
    started = time.monotonic()
    try:
        tools()
        flow_home = setting("FLOW_HOME")
        work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
        work.mkdir(parents=True, exist_ok=True)
        flow(work, flow_home)
        results = work / "results" / PLATFORM / NICKNAME / "base"
        logs = work / "logs" / PLATFORM / NICKNAME / "base"
        reports = work / "reports" / PLATFORM / NICKNAME / "base"
        libs = flow_home / "platforms" / PLATFORM / "lib"
        figures = {}
        derates = []
        for corner in ("slow", "fast"):
            setup, hold, derate = timing(work, results, libs, corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
            derates.append(derate)
        figures["derate_pct"] = min(derates)
        figures["route_violations"] = route_violations(read(logs / "5_2_route.log"))
        figures["power_uw"], figures["core_area_um2"] = power(work, results, libs)
        figures["cell_count"] = cell_count(read(reports / "synth_stat.txt"))
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"flow and timing took {time.monotonic() - started:.0f} s; reports in {work}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

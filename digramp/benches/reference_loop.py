# ---------------------------------------------------------------- reference_loop.py
# Ramp reference loop gain and phase margin, Tian probe
# ----------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

from digramp import ngspice, waveform
from digramp.benches.model import converter_wire

CELL         = "ramp_reference"
OPENED       = "ramp_reference_opened"
DRAIN        = "vbpr"
SOURCE       = "vsense"
PASS_MODEL   = "sg13_hv_nmos"
RAMP_LEVEL   = 0.9

# fine switch and trim code of each copy; code 0 and code 31 load vbpr least and most
STATES = (("coarse_code00", 0, 0), ("coarse_code31", 0, 31),
          ("fine_code00", 1, 0), ("fine_code31", 1, 31))


class LoopError(ValueError):
    pass


# ---------------------------------------------------------------- opened cell

def subcircuit(text, name):
    """Lines of one .subckt block, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{name}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise LoopError(f"the netlist has no subcircuit {name}")
    stop = next((index for index in range(start + 1, len(lines))
                 if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if stop is None:
        raise LoopError(f"the subcircuit {name} has no .ends")
    return lines[start:stop + 1]


def open_loop(text, cell=CELL, opened=OPENED):
    """The cell with its pass device's gate moved onto a new last port, loop_gate.

    The pass device is every NMOS whose drain and source are vbpr and vsense,
    in either order, as an extraction may give them. The net that drove its
    gate becomes the port before loop_gate. Returns (subcircuit text, that net).
    """
    lines = subcircuit(text, cell)
    gates = set()
    for index, line in enumerate(lines[1:-1], start=1):
        fields = line.split()
        if len(fields) < 6 or fields[0][0].upper() not in "XM" or fields[5] != PASS_MODEL:
            continue
        if {fields[1], fields[3]} != {DRAIN, SOURCE}:
            continue
        gates.add(fields[2])
        fields[2] = "loop_gate"
        lines[index] = " ".join(fields)
    if not gates:
        raise LoopError(f"{cell} has no {PASS_MODEL} between {DRAIN} and {SOURCE}")
    if len(gates) > 1:
        raise LoopError(f"the pass devices of {cell} have different gates: {', '.join(sorted(gates))}")
    driver = gates.pop()
    header = lines[0].split()
    header[1] = opened
    lines[0] = " ".join(header + [driver, "loop_gate"])
    return "\n".join(lines) + "\n", driver


# ---------------------------------------------------------------- deck

def wire(node):
    """The converter's estimated wire capacitance on a node."""
    return converter_wire(node).split()[3]


def copy_lines(name, fine, code):
    trim_level = "0" if code else "{vdd}"
    fine_h, fine_hb = ("{vdd}", "0") if fine else ("0", "{vdd}")
    return f"""
* {name}
rref_{name}    vramp0_src vramp0_{name} 1k
xbias_{name}   vdd 0 vbp_{name} vbpc_{name} bias
xref_{name}    vdd 0 vramp0_{name} vbp_{name} vbpc_{name} fine_h_{name} fine_hb_{name}
+ vbpr_{name} vbpcr_{name} driver_{name} gate_{name} {OPENED}
vfine_{name}   fine_h_{name} 0 {fine_h}
vfineb_{name}  fine_hb_{name} 0 {fine_hb}
vprobe_{name}  driver_{name} gate_{name} dc 0 ac 1
iprobe_{name}  0 driver_{name} dc 0 ac 0
xsource_{name} vdd vbpr_{name} vbpcr_{name} trim_{name} trim_{name} trim_{name} trim_{name} trim_{name}
+ iout_{name} ramp_source
vtrim_{name}   trim_{name} 0 {trim_level}
vout_{name}    iout_{name} 0 {RAMP_LEVEL}
cwire_vbpr_{name}  vbpr_{name} 0 {wire("vbpr")}
cwire_vbpcr_{name} vbpcr_{name} 0 {wire("vbpcr")}
.nodeset v(vbp_{name})={{vdd - 1.25}}    v(vbpc_{name})={{vdd - 2.0}}
.nodeset v(xbias_{name}.vbn)=0.62      v(xbias_{name}.vbnc)=1.45
.nodeset v(xbias_{name}.nd)=0.62       v(xbias_{name}.ns)=0.07
.nodeset v(xbias_{name}.kick)=0        v(vbpr_{name})={{vdd - 1.1}}
.nodeset v(driver_{name})=1.05         v(gate_{name})=1.05
.nodeset v(xref_{name}.vsense)=0.25    v(xref_{name}.mirror)=0.82
"""


def deck(header, netlist, opened_path):
    copies = "".join(copy_lines(name, fine, code) for name, fine, code in STATES)
    first = [f"let driver1_{name} = v(driver_{name})\nlet current1_{name} = i(vprobe_{name})"
             for name, _, _ in STATES]
    swap = [f"alter vprobe_{name} ac = 0\nalter iprobe_{name} ac = 1" for name, _, _ in STATES]
    gains = []
    for name, _, _ in STATES:
        product = (f"2 * (ac1.current1_{name} * v(driver_{name}) - ac1.driver1_{name} * i(vprobe_{name}))"
                   f" + ac1.driver1_{name} + i(vprobe_{name})")
        gains.append(f"let loop_{name} = -1 / (1 - 1 / ({product}))\n"
                     f"let gain_{name} = mag(loop_{name})\n"
                     f"let phase_{name} = cph(loop_{name}) * 180 / pi")
    columns = " ".join(f"gain_{name} phase_{name}" for name, _, _ in STATES)
    return f"""Ramp reference loop, broken at the pass device's gate
.include {header}
.include {netlist}
.include {opened_path.name}

vdd        vdd 0 {{vdd}}
vref0      vramp0_src 0 0.25
{copies}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
ac dec 20 100 1g
{chr(10).join(first)}
{chr(10).join(swap)}
ac dec 20 100 1g
{chr(10).join(gains)}
wrdata loop.txt {columns}
.endc
.end
"""


# ---------------------------------------------------------------- measurement

def margin(frequency, gain, phase):
    """Phase margin in degrees, unity-gain frequency and DC loop gain of one loop.

    The phase is taken continuous from the lowest frequency, where a loop
    that feeds back negatively reads near 0 degrees and one that feeds back
    positively near -180 degrees, so the latter's margin comes out at or
    below zero. The loop gain must start above one and fall through it.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if frequency.size < 2 or not frequency.size == gain.size == phase.size:
        raise LoopError("the loop response is empty or its columns differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequencies do not rise")
    if not gain[0] > 1:
        raise LoopError(f"the loop gain starts at {gain[0]:.4g}, not above one")
    phase = phase - 360 * np.floor((phase[0] + 270) / 360)
    below = np.flatnonzero(gain <= 1)
    if below.size == 0:
        raise LoopError("the loop gain never falls to one")
    after = below[0]
    before = after - 1
    span = np.log(gain[before]) - np.log(gain[after])
    fraction = np.log(gain[before]) / span
    log_unity = np.log(frequency[before]) + fraction * (np.log(frequency[after]) - np.log(frequency[before]))
    unity = float(np.exp(log_unity))
    phase_at_unity = phase[before] + fraction * (phase[after] - phase[before])
    return 180 + float(phase_at_unity), unity, 20 * float(np.log10(gain[0]))


def main():
    header, netlist = ngspice.header_and_netlist()
    workdir = ngspice.prepare(Path(os.environ.get("SIGNOFF_DIR", "build/reference_loop")).resolve())

    opened, driver = open_loop(Path(netlist).read_text())
    opened_path = workdir / "reference_opened.spice"
    opened_path.write_text(f"* {CELL} with its loop opened at the gate of its pass device\n" + opened)

    path = workdir / "loop.txt"
    path.unlink(missing_ok=True)
    ngspice.run(deck(header, netlist, opened_path), workdir, "reference_loop")
    table = waveform.read_wrdata(path)
    frequency = table[next(iter(table))]

    results = {name: margin(frequency, waveform.signal(table, f"gain_{name}"),
                            waveform.signal(table, f"phase_{name}"))
               for name, _, _ in STATES}
    for name, (phase_margin, unity, dc_gain) in results.items():
        print(f"phase_margin_deg_{name} = {phase_margin:.2f}")
        print(f"unity_gain_mhz_{name} = {unity * 1e-6:.4f}")
        print(f"loop_gain_db_{name} = {dc_gain:.2f}")
    worst = min(results, key=lambda name: results[name][0])
    print(f"phase_margin_deg = {results[worst][0]:.2f}")
    print(f"unity_gain_mhz = {results[worst][1] * 1e-6:.4f}")
    print(f"loop_gain_db = {min(result[2] for result in results.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.NgspiceError, waveform.WaveformError, LoopError, OSError) as error:
        print(f"reference_loop: {error}", file=sys.stderr)
        sys.exit(1)

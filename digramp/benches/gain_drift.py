# ---------------------------------------------------------------- gain_drift.py
# Slope drift of a part trimmed once at 27 C
# ----------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

from digramp import ngspice, trim

TRIM_TEMPERATURE = 27
TRIM_SUPPLY      = 3.3

TEMPERATURE = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)
SUPPLY      = re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)


def trim_header(text, temperature=TRIM_TEMPERATURE, supply=TRIM_SUPPLY):
    """The corner's header with its temperature and analog supply set to the trim's.

    The header must set each exactly once, so that nothing else overrides them.
    """
    for pattern, what in ((TEMPERATURE, "temperature (.temp)"), (SUPPLY, "supply (.param vdd=)")):
        count = len(pattern.findall(text))
        if count != 1:
            raise ValueError(f"the header sets the {what} {count} times, expected once")
    text = TEMPERATURE.sub(f".temp {temperature:g}", text)
    return SUPPLY.sub(f".param vdd={supply:g}", text)


def drift_pct(trimmed, corner):
    """Change of the slope from where it was trimmed, in %."""
    if not trimmed > 0 or not corner > 0:
        raise ValueError(f"slopes of {trimmed} and {corner} mV/us: both must be positive")
    return (corner / trimmed - 1) * 100


def main():
    header, _ = ngspice.header_and_netlist()
    workdir = ngspice.prepare(Path(os.environ.get("SIGNOFF_DIR", "build/gain_drift")).resolve())

    room = workdir / "trim_header.spice"
    room.write_text(trim_header(Path(header).read_text()))
    code, trimmed = trim.search(workdir / "trim", header=room)
    corner = trim.measure_slope(workdir / "corner", code)

    print(f"trim_code = {code}")
    print(f"slope_trimmed_mv_us = {trimmed:.4f}")
    print(f"slope_corner_mv_us = {corner:.4f}")
    print(f"gain_drift_pct = {drift_pct(trimmed, corner):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.NgspiceError, trim.TrimError, ValueError, OSError) as error:
        print(f"gain_drift: {error}", file=sys.stderr)
        sys.exit(1)

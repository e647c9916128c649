# ---------------------------------------------------------------- trim_range.py
# Untrimmed slope and the trim's reach, for mismatch samples
# ----------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from digramp import ngspice, trim


def ratios(slopes):
    """Untrimmed slope and the top code's slope over the target, from slopes by code.

    The top code must reach the target, or no code would, and the search fails.
    """
    missing = [code for code in (*trim.REFERENCE_CODES, trim.TOP_CODE) if code not in slopes]
    if missing:
        raise ValueError(f"no slope at code {', '.join(str(code) for code in missing)}")
    if slopes[trim.TOP_CODE] < trim.TARGET_SLOPE:
        raise trim.TrimError(f"code {trim.TOP_CODE} gives {slopes[trim.TOP_CODE]:.3f} mV/us, "
                             f"below {trim.TARGET_SLOPE} mV/us")
    untrimmed = np.mean([slopes[code] for code in trim.REFERENCE_CODES])
    return untrimmed / trim.TARGET_SLOPE, slopes[trim.TOP_CODE] / trim.TARGET_SLOPE


def main():
    ngspice.header_and_netlist()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/trim_range")).resolve()
    slopes = {code: trim.measure_slope(workdir, code) for code in (*trim.REFERENCE_CODES, trim.TOP_CODE)}
    untrimmed, top = ratios(slopes)
    print(f"untrimmed_ratio = {untrimmed:.4f}")
    print(f"top_code_ratio = {top:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.NgspiceError, trim.TrimError, ValueError) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        sys.exit(1)

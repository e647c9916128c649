# ---------------------------------------------------------------- trim.py
# Successive-approximation search for the ramp trim
# ----------------------------------------------------------------

import math
import re
from pathlib import Path

from digramp import ngspice

TARGET_SLOPE        = 20.0                # mV/us
TOP_CODE            = 31
BASE_UNITS          = 40.5                # the ramp source's fixed base, in trim steps
REFERENCE_CODES     = (13, 14)            # 54 units, the untrimmed current, lie halfway between them

START_VOLTAGE       = 0.25
RELEASE             = 1e-6
WINDOW              = (1.5e-6, 4.5e-6)

# vhold sits above the ramp's end, so the comparator loads the ramp as it does
# before a trip, with its ramp-side device on
HOLD_VOLTAGE        = 2.0

CIRCUIT = """\
.include {header}
.include {netlist}
vsupply   supply 0 {{vdd}}
rsupply   supply vdd 1

xbias     vdd 0 vbp vbpc bias
xreference vdd 0 vramp0 vbp vbpc 0 vdd vbpr vbpcr ramp_reference
xsource   vdd vbpr vbpcr trim_h0 trim_h1 trim_h2 trim_h3 trim_h4 vramp ramp_source
xcap      vramp vramp0 reset_h 0 ramp_cap
xcomparator vdd 0 vramp vhold vbp vbpc 0 comparator_out comparator
vhold     hold 0 {hold}
rhold     hold vhold 10k
chold     vhold 0 2p

* trim groups are on while their pin is low
{trim_sources}

vstart    start 0 {start}
rstart    start vramp0 1k
vreset    reset_h 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {fall:.6g} 0)
"""

SLOPE_CONTROL = """\
.control
set num_threads=1
tran 10n {stop:.6g}
meas tran first find v(vramp) at={t1:.6g}
meas tran last find v(vramp) at={t2:.6g}
let slope_mv_per_us = (last - first) / {span_us:.6g} * 1000
echo "slope_mv_per_us = $&slope_mv_per_us"
.endc
.end
"""


class TrimError(RuntimeError):
    pass


INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)


def defines(netlist, cell, header=None):
    """Whether the netlist, or a file that the header includes, defines cell."""
    texts = [Path(netlist).read_text()]
    if header is not None:
        texts += [Path(path).read_text() for path in INCLUDE.findall(Path(header).read_text())
                  if path.endswith(".spice") and Path(path).is_file()]
    subckt = re.compile(rf"^\s*\.subckt\s+{cell}\b", re.IGNORECASE | re.MULTILINE)
    return any(subckt.search(text) for text in texts)


def trim_sources(code):
    return "\n".join(
        f"vtrim{bit}    trim_h{bit} 0 {{{'0' if (code >> bit) & 1 else 'vdd'}}}" for bit in range(5))


def ramp_circuit(code, header, netlist):
    """Bias, reference, ramp source and capacitor at one trim code, loaded by the comparator."""
    for cell in ("bias", "ramp_reference", "ramp_source", "ramp_cap", "comparator"):
        if not defines(netlist, cell, header):
            raise TrimError(f"the bench's cells lack {cell}, which the ramp needs")
    return CIRCUIT.format(header=header, netlist=netlist, hold=HOLD_VOLTAGE,
                          trim_sources=trim_sources(code), start=START_VOLTAGE,
                          release=RELEASE, fall=RELEASE + 20e-9)


def ramp_deck(code, header, netlist):
    t1, t2 = WINDOW
    return (f"Ramp slope at trim code {code}\n" + ramp_circuit(code, header, netlist)
            + SLOPE_CONTROL.format(stop=t2 + 0.1e-6, t1=t1, t2=t2, span_us=(t2 - t1) * 1e6))


def measure_slope(workdir: Path, code: int, header=None) -> float:
    """Slope of the ramp in mV/us at one trim code, from a short transient.

    A header given here takes the place of the bench's, for the same cells.
    """
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"trim code {code} is outside 0 to {TOP_CODE}")
    bench_header, netlist = ngspice.header_and_netlist()
    header = bench_header if header is None else header
    figures = ngspice.run(ramp_deck(code, header, netlist), Path(workdir), f"trim_code{code:02d}")
    if "slope_mv_per_us" not in figures:
        raise TrimError(f"code {code}: the deck printed no slope")
    return figures["slope_mv_per_us"]


def search(workdir: Path, slopes: dict | None = None, header=None) -> tuple[int, float]:
    """Lowest-slope trim code not below 20 mV/us, and its slope in mV/us.

    The slope rises with the code, so each step of the successive
    approximation halves the range of codes. The slope also grows nearly as
    the base plus the code, so the top code's slope first predicts the answer,
    which is taken when it reaches the target and the code below does not;
    otherwise the search runs as usual. Either way the code returned is the
    lowest that reaches the target. Every slope measured is left in slopes
    (code -> mV/us) when one is given.
    """
    slopes = {} if slopes is None else slopes

    def slope(code):
        if code not in slopes:
            slopes[code] = measure_slope(workdir, code, header)
        return slopes[code]

    if slope(TOP_CODE) < TARGET_SLOPE:
        raise TrimError(f"code {TOP_CODE} gives {slopes[TOP_CODE]:.3f} mV/us, "
                        f"below {TARGET_SLOPE} mV/us")

    guess = math.ceil(TARGET_SLOPE * (BASE_UNITS + TOP_CODE) / slope(TOP_CODE) - BASE_UNITS)
    guess = min(max(guess, 0), TOP_CODE)
    if slope(guess) >= TARGET_SLOPE and (guess == 0 or slope(guess - 1) < TARGET_SLOPE):
        return guess, slope(guess)

    low, high = 0, TOP_CODE
    while low < high:
        middle = (low + high) // 2
        if slope(middle) >= TARGET_SLOPE:
            high = middle
        else:
            low = middle + 1
    return low, slope(low)

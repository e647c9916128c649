# ---------------------------------------------------------------- records.py
# Long model records: code density and a long spectrum
# ----------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from digramp import linearity, model, spectrum

DENSITY_SAMPLES = 1 << 26
DENSITY_LOW     = 0.2
DENSITY_HIGH    = 1.65
SPECTRUM_SAMPLES = 16384
SPECTRUM_CYCLES  = 509
SEED            = 7
CHUNK           = 1 << 20


def density_codes(params, samples=DENSITY_SAMPLES, low=DENSITY_LOW, high=DENSITY_HIGH, seed=SEED):
    """Codes of a seeded input spread evenly over low to high, with the model's noise."""
    generator = np.random.default_rng(seed)
    codes = []
    for start in range(0, samples, CHUNK):
        size = min(CHUNK, samples - start)
        vin = generator.uniform(low, high, size)
        noise = generator.normal(0.0, params.noise, size)
        codes.append(model.convert(params, vin, noise)[0])
    return np.concatenate(codes)


def record(params):
    density = linearity.histogram_linearity(density_codes(params), 1, model.LAST_CODE - 1)
    static = model.static_linearity(params)
    codes = model.sine_codes(params, SPECTRUM_SAMPLES, SPECTRUM_CYCLES, seed=SEED)
    sndr = spectrum.sndr(codes, SPECTRUM_CYCLES)
    return {
        "density_inl_lsb": abs(linearity.worst(density["inl_endpoint"])),
        "density_dnl_lsb": abs(linearity.worst(density["dnl"])),
        "fewest_hits": int(density["counts"].min()),
        "static_inl_lsb": abs(linearity.worst(static["inl_endpoint"])),
        "static_dnl_lsb": abs(linearity.worst(static["dnl"])),
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Code density and a 16384-sample spectrum from the model")
    parser.add_argument("parameters", type=Path, nargs="+",
                        help="model_parameters.json files, each in a folder named after its corner")
    parser.add_argument("--out", type=Path, default=Path("build/records/records.txt"))
    arguments = parser.parse_args(argv)

    lines = [f"# {DENSITY_SAMPLES} density samples over {DENSITY_LOW} to {DENSITY_HIGH} V, "
             f"{SPECTRUM_SAMPLES} spectrum samples, seed {SEED}"]
    failed = False
    for path in arguments.parameters:
        corner = path.parent.name
        try:
            figures = record(model.load(path))
        except (OSError, ValueError) as error:
            lines.append(f"{corner}: failed: {error}")
            failed = True
            continue
        lines.append(f"{corner}: " + ", ".join(
            f"{name}={value:.4f}" if isinstance(value, float) else f"{name}={value}"
            for name, value in figures.items()) + f" ({path})")

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

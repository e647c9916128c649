#!/usr/bin/env python3
# ---------------------------------------------------------------- plot_datasheet.py
# Datasheet curves from model bench runs
# ----------------------------------------------------------------
#
# Run from the project root with the model bench's run folders, one for each
# corner and named after it, for example
#   python3 doc/plot_datasheet.py build/signoff/dig_ramp/spec/model/{tt,ss_hot,ss_cold,ff_cold}
# It writes doc/datasheet_*.png.

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from digramp import model, spectrum, waveform  # noqa: E402
from digramp.benches import model as bench, ramp  # noqa: E402

COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
SIZE = (6.4, 3.2)
DPI = 90


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def save(fig, name, out):
    fig.tight_layout()
    fig.savefig(out / name)
    plt.close(fig)
    print(f"wrote {out / name}")


# ---------------------------------------------------------------- curves

def linearity(runs, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=DPI, sharex=True)
    for corner, folder in runs.items():
        table = np.loadtxt(folder / "model_linearity.txt", skiprows=1)
        top.plot(table[:, 0], table[:, 3], color=COLOURS.get(corner), linewidth=0.8, label=corner)
        bottom.plot(table[:-1, 0], table[:-1, 2], color=COLOURS.get(corner), linewidth=0.8)
    top.set_ylabel("INL, end points (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("Model, noiseless transitions into codes 1 to 511", fontsize=10)
    top.legend(fontsize=8, ncol=4)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    save(fig, "datasheet_linearity.png", out)


def sine_spectrum(runs, out, corner="tt"):
    codes = np.loadtxt(runs[corner] / "model_sine.txt")
    power = spectrum.power_spectrum(codes)
    cycles = bench.SINE_CYCLES
    sndr = spectrum.sndr(codes, cycles)
    frequency = np.arange(power.size) * bench.model.SAMPLE_RATE / codes.size
    relative = 10 * np.log10(np.maximum(power, 1e-30) / power[cycles])
    fig, axes = figure(f"Model at {corner}, {codes.size} samples at 8 kS/s, 0.3 to 1.5 V sine, "
                       f"SNDR {sndr:.1f} dB", "frequency (Hz)", "power (dBc)")
    axes.plot(frequency[1:], relative[1:], color="black", linewidth=0.5)
    axes.set_ylim(-120, 5)
    save(fig, "datasheet_spectrum.png", out)


def parameter_curve(runs, out, name, title, xlabel, ylabel, points, values, scale):
    """One fitted term of the model against its points, a curve for each corner."""
    fig, axes = figure(title, xlabel, ylabel)
    for corner, folder in runs.items():
        params = model.load(folder / "model_parameters.json")
        axes.plot(getattr(params, points), np.array(getattr(params, values)) * scale, marker="o",
                  markersize=3, color=COLOURS.get(corner), label=corner)
    axes.legend(fontsize=8, ncol=4)
    save(fig, name, out)


def ramp_deviation(runs, out):
    fig, axes = figure("Trimmed ramp less the line through its 0.3 V and 1.5 V points",
                       "ramp (V)", "deviation (mV)")
    for corner, folder in runs.items():
        table = waveform.read_wrdata(folder / "ramp" / "ramp.txt", until=ramp.STOP)
        time, voltage = table[next(iter(table))], waveform.signal(table, "vramp")
        t_low = waveform.crossing(time, voltage, ramp.LOW, edge="rise")
        t_high = waveform.crossing(time, voltage, ramp.HIGH, edge="rise", after=t_low)
        inside = (voltage >= 0.26) & (voltage <= ramp.END) & (time > t_low - 3e-6)
        line = ramp.LOW + (ramp.HIGH - ramp.LOW) * (time[inside] - t_low) / (t_high - t_low)
        axes.plot(voltage[inside], (voltage[inside] - line) * 1e3, color=COLOURS.get(corner),
                  linewidth=0.8, label=corner)
    axes.legend(fontsize=8, ncol=4)
    save(fig, "datasheet_ramp.png", out)


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from model bench runs")
    parser.add_argument("runs", type=Path, nargs="+", help="model bench run folders, named after their corners")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    runs = {folder.name: folder for folder in arguments.runs}
    missing = [str(folder) for folder in runs.values() if not (folder / "model_parameters.json").is_file()]
    if missing:
        print(f"no model run in {', '.join(missing)}", file=sys.stderr)
        return 1
    linearity(runs, arguments.out)
    sine_spectrum(runs, arguments.out)
    parameter_curve(runs, arguments.out, "datasheet_delay.png",
                    "Comparator delay at 20 mV/us, extracted comparator", "common mode (V)", "delay (ns)",
                    "delay_levels", "delay", 1e9)
    ramp_deviation(runs, arguments.out)
    parameter_curve(runs, arguments.out, "datasheet_hold_path.png",
                    "Ramp level one delay before the trip less the input, p(vin)", "input (V)", "p(vin) (mV)",
                    "hold_inputs", "hold_shift", 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Plots of the datasheet, from the parameter files (params.json) that the model bench writes at each corner.

    python3 doc/datasheet_plots.py RUNS     RUNS holds CORNER/params.json, e.g.
                                            build/signoff/vco_mash/spec/model
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from vcomash import design, model, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
AMPLITUDES_DB = np.arange(-60, 1, 3.0)
OUT = Path(__file__).resolve().parent


def load(runs):
    params = {}
    for corner in CORNERS:
        path = Path(runs) / corner / "params.json"
        params[corner] = model.Params.from_json(path.read_text())
    return params


def calibrated(params):
    converter = model.Converter(params, seed=1)
    gain, _ = model.calibrate(converter, phase_seed=1)
    return converter, gain


def spectrum_plot(params, corner):
    converter, gain = calibrated(params)
    y, signal_bin, _ = model.sine_record(converter, gain)
    power = spectrum.spectrum_db(y, design.FULL_SCALE)
    frequency = np.arange(len(power)) * design.F_S / len(y)
    sndr = spectrum.sndr_db(y, signal_bin, design.F_S, model.BANDWIDTH)
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.semilogx(frequency[1:] / 1e3, power[1:], linewidth=0.6)
    axes.axvline(model.BANDWIDTH / 1e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"Output spectrum, -3 dBFS, {corner} (model, {len(y)} points): SNDR {sndr:.1f} dB", fontsize=9)
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "spectrum.png", dpi=110)
    return sndr


def amplitude_plot(all_params):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner, params in all_params.items():
        converter, gain = calibrated(params)
        values = [model.sndr(converter, gain, amplitude=10 ** (level / 20)) for level in AMPLITUDES_DB]
        best = int(np.argmax(values))
        print(f"sndr {corner}: {values[AMPLITUDES_DB.tolist().index(-3.0)]:.2f} dB at -3 dBFS, "
              f"peak {values[best]:.2f} dB at {AMPLITUDES_DB[best]:.0f} dBFS")
        axes.plot(AMPLITUDES_DB, values, marker=".", label=corner)
    axes.axhline(64, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR over 250 kHz (dB)")
    axes.set_title("SNDR against input amplitude (model, after calibration)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "sndr_amplitude.png", dpi=110)


def tuning_plot(all_params):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner, params in all_params.items():
        vint = 1e3 * np.array(params.vint)
        line = axes.plot(vint, np.array(params.f_p) / 1e6, marker=".", label=f"{corner} ring p")[0]
        axes.plot(vint, np.array(params.f_n) / 1e6, marker="x", color=line.get_color(), linestyle=":",
                  label=f"{corner} ring n")
    axes.set_xlabel("differential Vint (mV)")
    axes.set_ylabel("frequency over the 75 ns window (MHz)")
    axes.set_title("Effective window frequency of each ring (schematic, window deck of the model bench)", fontsize=9)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "vco_tuning.png", dpi=110)


def widths_plot(all_params):
    figure, axes = plt.subplots(figsize=(6, 3.0))
    levels = np.arange(design.LEVELS_PER_CYCLE)
    for index, (corner, params) in enumerate(all_params.items()):
        axes.bar(levels + (index - 1) * 0.27, params.widths_p, width=0.27, label=f"{corner}")
    axes.axhspan(0.9, 1.1, color="0.85", zorder=0, label="+/-10 %")
    axes.set_ylim(0, 1.55)
    axes.set_xticks(levels)
    axes.set_xlabel("phase level of ring p (ring n within 0.03)")
    axes.set_ylabel("width (levels)")
    axes.set_title("Readout level widths in the idle (schematic, window deck of the model bench)", fontsize=9)
    axes.legend(fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(OUT / "readout_widths.png", dpi=110)


def dc_sweep(all_params):
    """Linear input range: no over-range flag and within 0.2 % FS of the line fitted over +/-0.5 FS."""
    inputs = np.round(np.arange(-1.05, 1.0501, 0.01), 4)
    for corner, params in all_params.items():
        converter, gain = calibrated(params)
        means, flags = model.dc_transfer(converter, gain, inputs)
        core = np.abs(inputs) <= 0.5
        slope, offset = np.polyfit(inputs[core], means[core], 1)
        good = (flags == 0) & (np.abs(means - (slope * inputs + offset)) < 0.002)
        low = high = int(np.argmin(np.abs(inputs)))
        while low > 0 and good[low - 1]:
            low -= 1
        while high < len(inputs) - 1 and good[high + 1]:
            high += 1
        print(f"dc {corner}: monotonic {bool(np.all(np.diff(means) >= 0))}, gain {slope:.5f}, "
              f"offset {100 * offset:.3f} % FS, linear {inputs[low]:+.2f} to {inputs[high]:+.2f} FS, "
              f"flagged at -1.05 and +1.05 FS: {bool(flags[0] > 0)}, {bool(flags[-1] > 0)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder holding CORNER/params.json of the model bench")
    parser.add_argument("--worst", default="ff_hot", choices=CORNERS, help="corner of the spectrum plot")
    args = parser.parse_args(argv)
    all_params = load(args.runs)
    sndr = spectrum_plot(all_params[args.worst], args.worst)
    print(f"spectrum at {args.worst}: SNDR {sndr:.2f} dB")
    amplitude_plot(all_params)
    tuning_plot(all_params)
    widths_plot(all_params)
    dc_sweep(all_params)
    return 0


if __name__ == "__main__":
    sys.exit(main())

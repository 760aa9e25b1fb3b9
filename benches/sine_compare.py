"""The model against the transistors on one coherent sine: code by code and by spectrum.

    python3 benches/sine_compare.py TRANSISTOR_RUN MODEL_RUN [--plot doc/sine_compare.png]

TRANSISTOR_RUN holds codes.txt and sine.txt of the sine deck; MODEL_RUN holds params.json of the
model bench at the same corner. Both outputs are combined with the model's calibrated G and the
corner's alpha and p.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from vcomash import chain, combine, design, model, spectrum  # noqa: E402

KEYS = ("cycles", "conversions", "amplitude_fs", "t_fall1", "t_fall2", "t_fall3")
RECORDED = 128                  # conversions compared, the last ones of the run
OFFSETS = range(0, 7)           # model conversion of transistor row 0, candidates


class CompareError(ValueError):
    pass


def read_sine(path):
    """The deck's sine: its frequency from whole periods over whole conversions."""
    try:
        values = chain.read_points(path, KEYS)
    except chain.ChainError as error:
        raise CompareError(str(error)) from None
    if values["conversions"] < 1 or values["cycles"] < 1:
        raise CompareError(f"{path}: {values['cycles']:g} periods in {values['conversions']:g} conversions")
    values["fin_hz"] = values["cycles"] * design.F_S / values["conversions"]
    return values


def sampling_instants(sine, count):
    """The falling edges of smp: the first at reset's end samples nothing, then one a conversion."""
    period = sine["t_fall3"] - sine["t_fall2"]
    if abs(period - model.T_CONVERSION) > 1e-9:
        raise CompareError(f"smp falls {period * 1e9:.2f} ns apart, not once a conversion")
    return sine["t_fall2"] + model.T_CONVERSION * np.arange(count)


def align(transistor, modelled):
    """Offset of the model's conversions against the transistor rows: the one where most SAR codes agree."""
    scores = {}
    for offset in OFFSETS:
        last = offset + len(transistor)
        if last <= len(modelled):
            scores[offset] = float(np.mean(modelled[offset:last] == transistor))
    if not scores:
        raise CompareError("the model record is shorter than the transistor record")
    best = max(scores, key=scores.get)
    ranked = sorted(scores.values(), reverse=True)
    if ranked[0] < 0.5 or (len(ranked) > 1 and ranked[0] - ranked[1] < 0.2):
        raise CompareError(f"no clear alignment of the SAR codes: {scores}")
    return best, scores


def compare(rows, sine, params, plot=None):
    if len(rows) < RECORDED + combine.SETTLING:
        raise CompareError(f"{len(rows)} valid conversions, {RECORDED + combine.SETTLING} needed")
    cycles = round(sine["fin_hz"] * RECORDED * model.T_CONVERSION)
    if cycles < 1 or abs(sine["fin_hz"] * RECORDED * model.T_CONVERSION - cycles) > 1e-6:
        raise CompareError("the sine is not coherent over the recorded conversions")
    if any(row.ovr for row in rows):
        raise CompareError("the transistor run flagged over-range")
    count = len(rows) + max(OFFSETS) + 1
    vin = sine["amplitude_fs"] * design.FULL_SCALE * np.sin(2 * np.pi * sine["fin_hz"] * sampling_instants(sine, count))

    # the transistor run has no mismatch and, as every transient, no noise: the model is compared
    # code by code as the same converter, and its spectrum with its noise and fixed-seed mismatch
    converter = model.Converter(params, seed=1)
    gain, _ = model.calibrate(converter, phase_seed=1)
    nominal = model.Converter(dataclasses.replace(params, unit_sigma=0.0, cmp_offset_sigma=0.0,
                                                  pair_offset_sigma=0.0, ring_sigma=0.0))
    record = nominal.run(vin, quiet=True)
    noisy = converter.run(vin)
    dsar = np.array([row.dsar for row in rows])
    dvco = np.array([row.dvco for row in rows])
    offset, scores = align(dsar, record.dsar)

    window = slice(len(rows) - RECORDED, len(rows))
    modelled = slice(window.start + offset, window.stop + offset)
    transistor_record = model.Record(dsar, dvco, np.zeros(len(rows), bool), np.zeros(len(rows)), np.zeros(len(rows)))
    y_t = model.combine(transistor_record, params.alpha, params.p, gain)[window.start - 1:window.stop - 1]
    y_m = model.combine(record, params.alpha, params.p, gain)[modelled.start - 1:modelled.stop - 1]
    y_noisy = model.combine(noisy, params.alpha, params.p, gain)[modelled.start - 1:modelled.stop - 1]
    x = vin[modelled]

    result = {
        "alignment_offset": offset,
        "dsar_agreement": float(np.mean(dsar[window] == record.dsar[modelled])),
        "dvco_rms_difference_levels": float(np.sqrt(np.mean((dvco[window] - record.dvco[modelled]) ** 2))),
        "y_rms_difference_pct_fs": float(100 * np.sqrt(np.mean((y_t - y_m) ** 2)) / design.FULL_SCALE),
        "y_rms_error_transistor_pct_fs": float(100 * np.sqrt(np.mean((y_t - x) ** 2)) / design.FULL_SCALE),
        "y_rms_error_model_pct_fs": float(100 * np.sqrt(np.mean((y_m - x) ** 2)) / design.FULL_SCALE),
        "sndr_transistor_db": spectrum.sndr_db(y_t, cycles, design.F_S, model.BANDWIDTH),
        "sndr_model_db": spectrum.sndr_db(y_m, cycles, design.F_S, model.BANDWIDTH),
        "sndr_model_with_noise_db": spectrum.sndr_db(y_noisy, cycles, design.F_S, model.BANDWIDTH),
        "gain_estimate": gain,
    }
    if plot:
        draw(y_t, y_m, plot)
    return result, scores


def draw(y_t, y_m, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.arange(len(y_t) // 2 + 1) * design.F_S / len(y_t) / 1e3
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot(frequency, spectrum.spectrum_db(y_t, design.FULL_SCALE), marker=".", label="transistors (schematic, extracted array)")
    axes.plot(frequency, spectrum.spectrum_db(y_m, design.FULL_SCALE), marker="x", linestyle=":", label="model")
    axes.axvline(model.BANDWIDTH / 1e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"-3 dBFS sine at tt, {len(y_t)} conversions: transistors and model", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("transistor_run")
    parser.add_argument("model_run")
    parser.add_argument("--plot", help="PNG of both spectra")
    args = parser.parse_args(argv)
    try:
        rows = combine.read_codes(Path(args.transistor_run) / "codes.txt")
        sine = read_sine(Path(args.transistor_run) / "sine.txt")
        params = model.Params.from_json((Path(args.model_run) / "params.json").read_text())
        result, scores = compare(rows, sine, params, args.plot)
    except (OSError, CompareError, combine.CodesError, model.ParamsError, spectrum.SpectrumError) as error:
        print(f"sine_compare: {error}", file=sys.stderr)
        return 1
    print("alignment: share of equal SAR codes at each offset " +
          ", ".join(f"{offset}: {score:.3f}" for offset, score in scores.items()))
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

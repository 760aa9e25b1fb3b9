"""Model bench: the corner's block runs on transistors, then the numpy model of the whole converter.

Prints model.sndr_db, model.gain_estimate_error_pct, model.gain_estimate_logic_error_pct and
model.gain_agreement_pct, and every parameter with its source. Writes params.json and model.json in
the run's folder.
"""

import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cap_array_post  # noqa: E402
from vcomash import chain, design, model, readout, widths  # noqa: E402

SCHEMATIC, EXTRACTED, ESTIMATE, KIT = "schematic", "extracted array", "estimate", "kit"
BOLTZMANN = model.BOLTZMANN
MODEL_SEED = 1            # DAC mismatch and offsets, fixed before the first result
PHASE_SEED = 1            # rings' phases at the start of the calibration records

# WIRE ESTIMATES
# from the array's pins to the switches, comparator and gm stage, as in the core
WIRE_C1 = 1e-15
WIRE_C2 = 2e-15

# RING JITTER (estimate)
# kappa^2 = 8/(3 eta) kT/P VDD/Vchar, "Jitter and Phase Noise in Ring Oscillators" (IEEE Journal of
# Solid-State Circuits, 1999), Section IV; eta and Vchar of a current-starved inverter
ETA = 0.9
V_CHAR = 0.3


READOUT_FROM = 10e-9        # into each idle: ph_clk fires at 12.5 ns at the earliest (slot 1)
SWEEP_SEEDS = range(1, 41)   # the datasheet's spread of DAC mismatch; the row holds MODEL_SEED


class BenchError(RuntimeError):
    pass


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = {name: float(os.environ["SIGNOFF_" + name.upper()]) for name in ("vdd", "temp", "vref")}
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from None
    return folder, header, netlist, corner


def echoed(log, name):
    """Value of an `echo "name = value"` line of an ngspice log."""
    return chain.log_value(log, name)


# KIT MISMATCH COEFFICIENTS
# read from the corner's model files, as the header includes them

def kit_coefficient(header, name):
    for line in Path(header).read_text().splitlines():
        if line.startswith(".include") and line.endswith("models_global.spice"):
            text = Path(line.split(None, 1)[1]).read_text()
            found = re.search(rf"\b{re.escape(name)}\s*=\s*(\S+)", text)
            if found:
                return float(found[1])
    raise BenchError(f"no {name} in the kit's global parameters")


def pair_area(netlist, cell, gate):
    """W L m of the input devices of a cell whose gates are on the named net (um^2, one side)."""
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no {cell} in the netlist")
    area = 0.0
    for line in found[0].splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "MmXx" and fields[2] == gate:
            values = dict(item.split("=") for item in fields[6:] if "=" in item)
            values = {key.lower(): value for key, value in values.items()}
            area += float(values["w"]) * float(values["l"]) * float(values.get("m", 1))
    if area <= 0:
        raise BenchError(f"no input device on {gate} in {cell}")
    return area


# BLOCK RUNS

def array_capacitances(folder, header, netlist):
    """Capacitance matrix of the netlist's array (extracted once drawn)."""
    run = chain.run_deck(folder / "caps", "caps", ROOT / "benches" / "cap_array.sp", header, netlist)
    matrix, unit = cap_array_post.read_matrix(run.folder)
    figures = cap_array_post.figures(matrix, unit)
    bits = {side: tuple(cap_array_post.coupling(matrix, "t" + side, bit + side) for bit in cap_array_post.BITS)
            for side in "pn"}
    c1 = 0.5 * (matrix["c1p"]["c1p"] + matrix["c1n"]["c1n"]) + WIRE_C1
    c2 = 0.5 * (matrix["c2p"]["c2p"] + matrix["c2n"]["c2n"]) + WIRE_C2
    s = 0.5 * (figures["s_p"] + figures["s_n"])
    return {"bits": bits, "c_unit": unit, "c1": c1, "c2": c2, "s": s}, run.cpu_s


def ntf_run(folder, header, netlist):
    """NTF zero and top-plate attenuation from the ntf deck at this corner."""
    run = chain.run_deck(folder / "ntf", "ntf", ROOT / "benches" / "ntf.sp", header, netlist)
    log = run.folder / "ntf.log"
    return {"p": echoed(log, "zero"), "alpha": echoed(log, "alpha")}, run.cpu_s


def tuning_run(folder, header, netlist, common_mode):
    """Each ring's effective window frequency at each Vint level, its idle frequency, the window
    transient of every window, the readout's level widths in the idle, and the rings' power and
    currents, from the window deck at this corner with Vint about C2's common mode in the chain."""
    run = chain.run_deck(folder / "window", "window", chain.WINDOW_DECK, header, netlist,
                         params={"vint_cm": common_mode})
    curve = chain.window_figures(run.folder)
    log = run.folder / "window.log"
    curve["power_window"] = echoed(log, "power_window_uw_core") * 1e-6
    curve["power_idle"] = echoed(log, "power_idle_uw_core") * 1e-6
    for name in ("ring_current_idle_ua", "ring_current_window_ua", "power_idle_uw_gm", "power_window_uw_gm"):
        curve[name] = echoed(log, name)
    curve["widths"] = readout_widths(run.folder)
    return curve, run.cpu_s


def readout_widths(folder):
    """Each ring's ten level widths at the buffer outputs against the samplers' vcm, over the readout
    slots of every idle after a window (10 ns after the window closes to the next opening)."""
    points = chain.read_points(folder / "window_points.txt", ("period", "window_start", "windows"))
    try:
        wave = readout.read_columns(folder / "window_wave.txt")
        spans = widths.idle_spans(points["period"], points["window_start"], points["windows"],
                                  start=READOUT_FROM)
        return widths.ring_widths(wave, spans)
    except (OSError, readout.ReadoutError, widths.WidthsError) as error:
        raise BenchError(f"readout widths: {error}") from None


# NOISE ESTIMATES

def ring_phase_noise(curve, corner):
    """Phase-difference variance a conversion from both rings' jitter, levels^2 (estimate)."""
    kt = BOLTZMANN * (corner["temp"] + 273.15)
    variance = 0.0
    for state, frequency, duration in (("power_window", np.mean([curve["f_p"], curve["f_n"]]), design.T_WINDOW),
                                       ("power_idle", np.mean([curve["f_idle_p"], curve["f_idle_n"]]),
                                        model.T_CONVERSION - design.T_WINDOW)):
        kappa2 = 8 / (3 * ETA) * kt / (curve[state] / 2) * corner["vdd"] / V_CHAR
        variance += (design.LEVELS_PER_CYCLE * frequency) ** 2 * kappa2 * duration
    return 2 * variance


def main():
    start = time.process_time()
    folder, header, netlist, corner = environment()
    cpu = {}

    # TRANSISTOR RUNS
    array, cpu["caps"] = array_capacitances(folder, header, netlist)
    ntf, cpu["ntf"] = ntf_run(folder, header, netlist)
    measured = chain.measure(folder / "chain", header, netlist)
    curve, cpu["window"] = tuning_run(folder, header, netlist, measured["c2_common_v"][0])
    for name in [name for name in measured if name.startswith("cpu_")]:
        cpu[name[4:-2]] = measured.pop(name)[0]

    # TRANSISTOR GAIN
    # K from a line through every window of the window deck, each Vint level at several opening
    # phases of the rings, times b = (1 - p) s from the chain deck's Vint steps on the extracted
    # array. The chain's own K rests on three windows, which the window transient leaves a few %
    # uncertain; its G_t is printed beside for the record
    k_window, k_sigma = curve["vco_gain"], curve["vco_gain_sigma"]
    gain_t = k_window * measured["sharing_t"][0]
    gain_t_chain = measured.pop("gain_t")[0]

    # WINDOW TRANSIENT
    # one kick against each ring's opening phase, fitted over the windows; what it leaves is noise
    table = np.array(curve["table"], dtype=float)
    kick, w_left = model.fit_kick(table[:, 1], table[:, 2], table[:, 3])

    # ESTIMATES FROM THE KIT
    mim = kit_coefficient(header, "sw_mm_cmim")
    unit_sigma = mim / (3.3 + 0.15)
    lvt = kit_coefficient(header, "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt")
    pair_sigma = lvt * math.sqrt(2 / pair_area(netlist, "gm_stage", "intn"))
    cmp_sigma = lvt * math.sqrt(2 / pair_area(netlist, "comparator", "inp"))
    gm_window = measured["gm_noise_estimate_window_v_rms"][0]

    k_tuning = model.tuning_gain(curve["vint"], curve["f_p"], curve["f_n"])
    ring_variance = ring_phase_noise(curve, corner)
    vco_variance = ring_variance + (k_tuning * gm_window) ** 2
    readout_width = curve["widths"]

    params = model.Params(
        temp_c=corner["temp"], vref=corner["vref"],
        bit_caps_p=array["bits"]["p"], bit_caps_n=array["bits"]["n"], c_unit=array["c_unit"],
        c1=array["c1"], c2=array["c2"], alpha=ntf["alpha"], s=array["s"], p=ntf["p"],
        g=measured["comparator_g"][0], cmp_noise=measured["comparator_noise_estimate_v_rms"][0],
        vint=tuple(curve["vint"]), f_p=tuple(curve["f_p"]), f_n=tuple(curve["f_n"]),
        f_idle_p=curve["f_idle_p"], f_idle_n=curve["f_idle_n"], vco_noise=math.sqrt(vco_variance),
        unit_sigma=unit_sigma, cmp_offset_sigma=cmp_sigma, pair_offset_sigma=pair_sigma, ring_sigma=0.0017,
        widths_p=tuple(float(w) for w in readout_width["widths"]["p"]),
        widths_n=tuple(float(w) for w in readout_width["widths"]["n"]), kick=kick, w_noise=w_left,
        sources={"bit_caps": EXTRACTED, "c_unit": KIT, "c1": EXTRACTED, "c2": EXTRACTED, "alpha": EXTRACTED,
                 "s": EXTRACTED, "p": EXTRACTED, "g": SCHEMATIC, "cmp_noise": ESTIMATE, "tuning": SCHEMATIC,
                 "vco_noise": ESTIMATE + " and " + SCHEMATIC, "unit_sigma": KIT, "cmp_offset_sigma": ESTIMATE,
                 "pair_offset_sigma": ESTIMATE, "ring_sigma": ESTIMATE, "widths": SCHEMATIC, "kick": SCHEMATIC,
                 "w_noise": SCHEMATIC})
    (folder / "params.json").write_text(params.to_json())

    # MODEL
    figures = model.evaluate(params, gain_t, seed=MODEL_SEED, phase_seed=PHASE_SEED)
    split = model.split_by_term(params, figures["gain_estimate"], seed=MODEL_SEED)
    seeds = model.seed_sweep(params, SWEEP_SEEDS, phase_seed=PHASE_SEED)
    model_cpu = time.process_time() - start

    # PARAMETERS
    print(f"alpha = {params.alpha:.5f}   ({EXTRACTED}, ntf deck at this corner)")
    print(f"p = {params.p:.5f}   ({EXTRACTED}, ntf deck at this corner)")
    print(f"s = {params.s:.5f}   ({EXTRACTED}, capacitance matrix)")
    print(f"c_unit_ff = {1e15 * params.c_unit:.3f}   ({KIT} model at this corner)")
    print(f"c_dac_p_ff = {1e15 * sum(params.bit_caps_p):.2f}   ({EXTRACTED})")
    print(f"c_dac_n_ff = {1e15 * sum(params.bit_caps_n):.2f}   ({EXTRACTED})")
    print(f"c1_ff = {1e15 * params.c1:.2f}   ({EXTRACTED} with a {1e15 * WIRE_C1:g} fF wire estimate)")
    print(f"c2_ff = {1e15 * params.c2:.2f}   ({EXTRACTED} with a {1e15 * WIRE_C2:g} fF wire estimate)")
    print(f"g = {params.g:.3f}   ({measured['comparator_g'][1]}, comparator deck)")
    print(f"comparator_noise_mv_estimate = {1e3 * params.cmp_noise:.3f}   ({ESTIMATE}, .noise)")
    print(f"K = {params.k:.2f}   ({SCHEMATIC}, window deck: effective tuning curve with its sign)")
    print(f"f_window_mhz = {np.mean([curve['f_p'], curve['f_n']]) / 1e6:.3f}   ({SCHEMATIC})")
    print(f"f_idle_p_mhz = {params.f_idle_p / 1e6:.3f}   ({SCHEMATIC})")
    print(f"f_idle_n_mhz = {params.f_idle_n / 1e6:.3f}   ({SCHEMATIC})")
    print(f"ring_jitter_levels_estimate = {math.sqrt(ring_variance):.4f}   ({ESTIMATE}: both rings, a conversion)")
    print(f"vco_noise_levels = {params.vco_noise:.4f}   (ring jitter and gm-stage .noise, estimates)")
    print(f"window_w_levels = {curve['w']:.4f}   ({SCHEMATIC}, window deck: each window's advance of ring p less "
          f"ring n about a quadratic in Vint, {len(curve['table'])} windows, rms)")
    print("window_kick_levels = " + " ".join(f"{c:+.4f}" for c in kick) + "   (" + SCHEMATIC +
          ", window deck: cos and sin of each harmonic of a ring's opening phase, fitted)")
    print(f"window_w_left_levels = {w_left:.4f}   ({SCHEMATIC}: w that the kick leaves, taken as noise)")
    for ring in "pn":
        print(f"readout_widths_{ring} = " + " ".join(f"{w:.3f}" for w in readout_width["widths"][ring])
              + f"   ({SCHEMATIC}, window deck: buffer outputs against vcm, readout slots of every idle)")
    print(f"readout_width_deviation_pct = {readout_width['worst_pct']:.2f}   (worst level, ring "
          f"{readout_width['worst_at'][0]} level {readout_width['worst_at'][1]})")
    print(f"c2_common_mode_v = {measured['c2_common_v'][0]:.4f}   ({EXTRACTED} chain: the window deck's Vint common mode)")
    print(f"ring_current_idle_ua = {curve['ring_current_idle_ua']:.3f}   ({SCHEMATIC}, a ring)")
    print(f"ring_current_window_ua = {curve['ring_current_window_ua']:.3f}   ({SCHEMATIC}, a ring)")
    print(f"power_gm_idle_uw = {curve['power_idle_uw_gm']:.3f}   ({SCHEMATIC}, gm stage outside the rings)")
    print(f"power_gm_window_uw = {curve['power_window_uw_gm']:.3f}   ({SCHEMATIC})")
    print(f"unit_sigma_pct = {100 * params.unit_sigma:.4f}   ({KIT} mismatch coefficient)")
    print(f"gm_pair_offset_sigma_mv_estimate = {1e3 * pair_sigma:.3f}   ({ESTIMATE}, kit coefficient)")
    print(f"comparator_offset_sigma_mv_estimate = {1e3 * cmp_sigma:.3f}   ({ESTIMATE}, kit coefficient)")
    for name, (value, source) in sorted(measured.items()):
        print(f"chain_{name} = {value:.6g}   ({source})")

    # FIGURES
    print(f"k_window = {k_window:.3f}   ({SCHEMATIC}, window deck: a line through every window, levels/V)")
    print(f"gain_t = {gain_t:.4f}   (levels per volt of residue: window deck's K, {EXTRACTED} chain's b)")
    print(f"gain_t_uncertainty_pct = {100 * k_sigma / abs(k_window):.3f}   (standard error of the window deck's K)")
    print(f"gain_t_chain = {gain_t_chain:.4f}   ({EXTRACTED} chain: its own K over three windows, for the record)")
    print(f"gain_model = {figures['gain_model']:.4f}   (model: K (1 - p) s)")
    print(f"gain_estimate = {figures['gain_estimate']:.4f}   (model: zero-input calibration, 5000 conversions)")
    print(f"zero_input_upper_share = {figures['zero_upper_share']:.4f}   (model, calibration record)")
    print(f"zero_input_dvco_mean = {figures['zero_dvco_mean']:.4f}   (model, calibration record)")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"gain_estimate_error_pct = {figures['gain_estimate_error_pct']:.4f}")
    print(f"gain_agreement_pct = {figures['gain_agreement_pct']:.4f}")
    print(f"gain_estimate_logic_error_pct = {figures['gain_estimate_logic_error_pct']:.4f}   (model: worst of "
          f"{model.CALIBRATION_DRAWS} draws, 5000 zero-input conversions each as the logic takes them)")
    for name, power in split.items():
        print(f"inband_{name.replace(' ', '_').replace('/', '')}_v2 = {power:.4g}   (model, SNDR by term)")
    print(f"sndr_seeds = {len(seeds)}   (model: DAC-mismatch and offset seeds {SWEEP_SEEDS[0]}-{SWEEP_SEEDS[-1]})")
    print(f"sndr_seed_p10_db = {np.percentile(seeds, 10):.3f}")
    print(f"sndr_seed_median_db = {np.median(seeds):.3f}")
    print(f"sndr_seed_share_64db = {np.mean(seeds >= 64):.3f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_model_s = {model_cpu:.1f}")
    (folder / "model.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "gain_t": gain_t, "gain_t_chain": gain_t_chain,
         "split": split, "sndr_seeds": seeds.tolist(), **figures}, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, chain.ChainError, model.ParamsError,
            cap_array_post.MatrixError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

# Draws doc/model_chain.png from a chain run: python3 doc/model_chain_png.py [RUN FOLDER] (after make chain)
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from vcomash import chain, readout  # noqa: E402

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/chain/chain.tt/spec/chain/tt")
PNG = Path(__file__).resolve().parent / "model_chain.png"
K_VCO = 492.0                 # vco bench, schematic, tt

figures = chain.chain_figures(RUN)
wave = readout.read_columns(RUN / "chain_wave.txt")
time = wave["time"]
conversions = len(figures["vint"])

# PHASE DIFFERENCE OVER THE RUN
instants = np.arange(chain.T_REFERENCE, (conversions - 1) * chain.PERIOD + chain.T_REFERENCE, 0.5e-9)
difference = 0
for ring, sign in (("p", 1), ("n", -1)):
    threshold = chain.phase_threshold(time, wave[f"v(xcore.r{ring})"],
                                      [n * chain.PERIOD + chain.T_REFERENCE for n in range(conversions)])
    running = time >= chain.RING_START
    times, levels = chain.ring_events(time[running], [wave[f"v(xcore.tap{ring}{tap})"][running]
                                                      for tap in range(chain.TAPS)], threshold)
    # crossings counted, straight between them (the plot's resolution is a level)
    difference = difference + sign * np.interp(instants, times, levels[0] + np.arange(len(times)))

fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0))
top.plot(instants * 1e9, difference - difference[0], color="tab:blue")
for n in range(conversions - 1):
    start = n * chain.PERIOD + chain.T_WINDOW_START
    top.axvspan(start * 1e9, (start + chain.T_WINDOW) * 1e9, color="0.9")
top.set_xlabel("time (ns)")
top.set_ylabel("phase_p - phase_n (levels)")
top.set_title("Ring phase difference, windows shaded", fontsize=10)

# ADVANCE AGAINST VINT
vint = np.array(figures["vint"][:conversions - 1]) * 1e3
advance = np.array(figures["advance"])
line = np.linspace(0, vint.max() * 1.05, 20)
bottom.plot(vint, advance, "o", color="tab:blue", label="D, timed")
bottom.plot(vint, figures["decoded"], "x", color="tab:red", label="dvco, decoded from the samplers")
bottom.plot(line, figures["vco_gain"] * line * 1e-3 + figures["vco_offset"], color="tab:blue",
            label=f"fit: K = {figures['vco_gain']:.0f} levels/V")
bottom.plot(line, K_VCO * line * 1e-3 + figures["vco_offset"], "--", color="0.4",
            label=f"vco bench: K = {K_VCO:.0f} levels/V")
bottom.set_xlabel("Vint before the window (mV)")
bottom.set_ylabel("advance over the conversion (levels)")
bottom.legend(fontsize=8)
bottom.set_title(f"G_t = K b = {figures['gain']:.1f} levels/V of residue (b = {figures['sharing']:.4f})",
                 fontsize=10)
fig.suptitle("Model chain, tt, extracted array (make chain)", fontsize=10)
fig.tight_layout()
fig.savefig(PNG, dpi=80)

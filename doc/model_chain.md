# Model chain

The model bench takes its transistor figures from three ngspice decks that vcomash/chain.py writes
and runs at the bench's corner: the inter-stage gain chain (benches/model_chain.sp), the comparator's
noise and integration gain (benches/model_comparator.sp) and the gm stage's noise
(benches/model_gm_noise.sp). Each deck is the body's title line, the corner's header and netlist
from signoff, and the body. `chain.measure(folder, header, netlist)` runs all three and returns every
figure with its source; benches/chain.toml runs the same code alone (`make chain`, `make chain_tight`).

## Gain chain

The deck holds the whole core of circuits/vco_mash_core.spice: bootstrap switches, the drawn array as
extracted, DAC driver, integrator switches, comparator, bias, gm stage, both rings, the 12 phase
buffers, both ring counters, the 18 phase samplers and the control drivers, with the logic's input
loads. The logic's timing comes from pulse sources through 50 Ohm into the core's control drivers:
80 MHz, sampling in cycles 0-2, the comparator clocked in the high halves of cycles 3-7, ns0 in
cycle 8, ns1 in cycle 9 and the window in cycles 10-15. ph_clk fires in cycle 3, one of the slots that
the logic's LFSR can choose. The SAR bits are held at the MSB trial (d = 01111), and C2 is held at vcm
until 90 ns, as in reset.

| conversion | input (differential) | residue r | role |
|---|---|---|---|
| 0 | 52 mV | 15.2 mV | leaves the reset; its window sets the first point of the line |
| 1 | 52 mV | 15.2 mV | before the step |
| 2 | 202 mV | 164.9 mV | the step |
| 3 | 52 mV | 15.2 mV | after the step; its Vint gives p |

The btp drop takes 37.5 mV x alpha off the sampled input, so 52 mV leaves a residue of 15 mV, and the
comparator decides the same way in every cycle of every conversion.

We read r = V(tp) - V(tn) before ns0, Vint = V(c2p) - V(c2n) after ns1, and the sampler outputs at
the end of the readout slot. The ring phases are timed from the tap crossings at half the ring's idle
supply: at 120 ns into each conversion, late in the idle, each ring's phase is that of its last tap 0
rising crossing plus the time since then at the rate of the period that it ends. D[n], the advance of
phase_p - phase_n over conversion n, holds window n. The starved ring's crossings are uneven (1.7 and
3.9 ns in turn over a 30 ns idle period at tt), so a phase interpolated between neighbouring crossings
would err by up to 0.4 level.

With Vint[n] = p Vint[n-1] + b r[n] + e and D[n] = K Vint[n] + d + eps[n]:

- K and d come from a straight line through the three windows, and eps is what the line leaves;
- p = (Vint[3] - Vint[1]) / (Vint[2] - Vint[0]), from conversions 1 and 3, which sample the same
  residue;
- b = (1 - p) s is the change of Vint[n] - p Vint[n-1] over the change of r[n] at the step;
- G_t = K b, in levels per volt of residue.

The direct form, the change of D[n] - p D[n-1] over the change of r[n], is printed as gain_t_step.
It carries eps of three windows: at tt each window departs from the line by about 0.15 level rms, the
same at reltol 1e-5, so the scatter is the circuit's. With the 150 mV step the line leaves G_t about
1.5 % uncertain at tt from eps alone, and the direct form about 3 %. At ss_cold eps is 0.02 level,
at ff_hot 0.30 level.

The logic's decoding of the sampler outputs (tap state with one-bubble majority, direct or retimed
count by state, modulo 40) gives dvco of each window as a cross-check. A readout is truncated to a
level and the uneven crossings move it further, so dvco may lie 2 levels from D; a run fails when it
lies more than 3 levels away, as a misread count would.

## Comparator and gm stage

The comparator's noise is an estimate. At its evaluation operating point (clk high, both pairs at
0.6 V, the integrating nodes held at 0.3 V, halfway from their reset level to the 0.6 V at which T ends) .noise gives the
input-referred density from 1 kHz to 100 GHz. The integration is an integrate-and-dump of length T,
the time from clk at vdd/2 to xb at 0.6 V in the same deck's transient, so the variance is the
integral of the density squared times sinc^2(f T), which is S^2 / (2 T) for a white density S. The deck selects the
sparse solver because ngspice stops .noise under KLU. g is measured as the comparator bench does,
with five comparators on the clock.

The gm stage's noise is an estimate too: .noise with the tail on, Vint = 0 and each output held at the
rings' supply in the window, read from the chain run at the same corner. We print the input-referred
density at 10 MHz and its rms through one 75 ns window (sinc^2, from 1 kHz), without the rings' own
noise.

## Results

`make build/chain/chain.CORNER.log` for each corner, 2026-12-20, with at most two of our runs at a time. The chain
figures come from the extracted array, g from the schematic, the noise figures are estimates.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| G_t = K b (levels/V of residue) | 76.81 | 75.47 | 56.26 |
| direct form, gain_t_step | 78.83 | 75.24 | 60.08 |
| K in the chain (levels/V of Vint) | 492.1 | 481.7 | 362.3 |
| K, vco bench | 492 | 499 | 378 |
| b = (1 - p) s | 0.15609 | 0.15666 | 0.15530 |
| p_t | 0.8048 | 0.8040 | 0.8047 |
| G_t against K (1 - p) s with the vco bench's K and the chain's b | +0.0 % | -3.5 % | -4.2 % |
| G_t against K (1 - p) s with the vco bench's K, p = 0.8003, s = 0.786 | -0.5 % | -3.6 % | -5.2 % |
| eps, rms (levels) | 0.157 | 0.018 | 0.296 |
| D of windows 0-2 (levels) | 1.09, 1.82, 14.21 | 1.21, 2.16, 14.19 | 0.81, 1.11, 10.33 |
| dvco decoded | 1, 3, 13 | 1, 3, 14 | 0, 2, 10 |
| g | 5.033 | 4.777 | 5.094 |
| comparator noise, estimate (mV rms) | 1.32 | 0.86 | 1.84 |
| integration time T (ns) | 0.396 | 0.840 | 0.277 |
| gm stage density at 10 MHz, estimate (nV/rtHz) | 34.0 | 29.5 | 42.2 |
| gm stage rms over a window, estimate (uV) | 94.6 | 83.3 | 115.1 |

![chain at tt](model_chain.png)

The figure comes from the tt run above (`python3 doc/model_chain_png.py`): the rings' phase
difference over the run, and D of each window against Vint with the fitted line and the vco bench's K.

At tt G_t agrees with K (1 - p) s. At ss_cold and ff_hot it lies 3.5 % and 4.2 % under it, because
the chain's K does (482 against 499, 362 against 378), while b stays within about 1 % of (1 - p) s at every
corner. The chain's windows include their opening and closing, which the vco bench leaves out: it
holds the window on and reads each Vint step 18 ns after it. At ss_cold eps is 0.02 level, so the
fit holds K to 0.1 %: the difference is the chain's own, and the window's edges are its likely cause. At ff_hot eps is 0.30 level rms,
which leaves K about 4 % uncertain, as large as the difference.

p_t lies 0.004-0.005 above the ntf bench's zero (0.7997-0.8012 at tt, 8 mismatch samples). The runs
differ in what the comparator sees (here a 15 mV residue and Vint up to 29 mV in conversions 1 and 3;
there bt held high and a zero residue); we have not separated the cause. The ntf bench measures p on
larger Vint differences at reltol 1e-5, and p_t moves G_t here by well under 0.1 %.

Each window's own error eps is a figure for the model as well as a limit on G_t: 0.16 level rms at
tt, 0.02 at ss_cold and 0.30 at ff_hot, from three windows each.

## Tighter rerun

`make chain_tight` runs the chain at reltol 1e-5 in place of the bench's 1e-4, tt, 2026-12-20,
extracted array:

| figure | reltol 1e-4 | reltol 1e-5 | 1e-4 against 1e-5 |
|---|---|---|---|
| G_t (levels/V) | 76.813 | 76.926 | -0.15 % |
| gain_t_step (levels/V) | 78.832 | 78.801 | +0.04 % |
| K (levels/V) | 492.12 | 492.93 | -0.16 % |
| p_t | 0.80478 | 0.80407 | +0.09 % |
| D of window 2 (levels) | 14.209 | 14.226 | -0.12 % |
| CPU of the chain run (s) | 293 | 585 | |

## CPU

CPU seconds of each ngspice process (user and system, model parsing included), from the runs above,
while other simulations shared the machine (load about 4 on 8 cores):

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| chain | 293 | 202 | 302 |
| comparator | 3.5 | 2.4 | 3.8 |
| gm noise | 0.5 | 0.4 | 0.6 |

The chain takes 3.4-5.0 core-minutes a corner against the 2.5 it was aimed at. Each conversion costs
about a core-minute at reltol 1e-4 with the rings, buffers, counters and samplers running, and four
conversions are the fewest that give K, b and p from conversions whose comparator decisions agree.
ngspice's default truncation stays: trtol 20 cut the run by a quarter but moved G_t by 1.1 % from the
reltol 1e-5 figure.

## Interface

`vcomash.chain.measure(folder, header, netlist, reltol=None)` runs the three decks in folder and
returns {name: (value, source)}, source being "schematic", "extracted array" or "estimate". It raises
ChainError on any failed run or unreadable output. The pieces serve other decks too:

| function | returns |
|---|---|
| run_deck(folder, name, body, header, netlist, reltol=None, params=None) | Run(folder, cpu_s) after ngspice -b name.sp -o name.log in folder; the log is checked |
| write_deck(folder, name, body, header, netlist, reltol=None, params=None) | path of the deck: title, .include header, .include netlist, body ($ROOT set, reltol and .param values replaced) |
| check_log(log) | analysis seconds; fails on an error line or a missing `rusage time` |
| chain_figures(folder), comparator_figures(folder), gm_figures(folder) | the figures of one run, in volts, seconds and levels |

| name | unit | source |
|---|---|---|
| gain_t | levels per volt of residue | extracted array |
| gain_t_input, gain_t_step | levels per volt of input step, of residue | extracted array |
| vco_gain_t | levels per volt of Vint | extracted array |
| vco_offset_levels, window_scatter_levels | levels | extracted array |
| sharing_t, zero_t | ratio | extracted array |
| ring_supply_window_v | V | extracted array |
| advance_levels_N, dvco_decoded_N (windows 0-2), decoded_deviation_levels | levels | extracted array |
| vin_v_N, residue_sampled_v_N, residue_v_N, vint_v_N (conversions 0-3) | V | extracted array |
| comparator_g | ratio | schematic |
| comparator_integration_s | s | schematic |
| comparator_noise_estimate_v_rms | V rms | estimate |
| gm_noise_estimate_v_rthz | V/rtHz | estimate |
| gm_noise_estimate_window_v_rms | V rms | estimate |
| cpu_chain_s | s | extracted array |
| cpu_comparator_s, cpu_gm_noise_s | s | schematic |

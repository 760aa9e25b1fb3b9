# elevenbit-vco-mash datasheet

elevenbit-vco-mash is an OTA-free oversampling ADC for SKY130 microcontrollers. A 5-bit passive
noise-shaping SAR samples a +/-1.2 V differential input at 5 MS/s, and an open-loop ring-VCO quantizer
measures its integrated residue. The two codes of each conversion, dsar and dvco, combine in the
system into a 1-1 MASH output:

    y[n] = alpha V(dsar[n]) + (dvco[n] - p dvco[n-1]) / G,    V(c) = 75 mV (c - 15.5)

alpha and p are design constants of the drawn array (0.983 and 0.8003 at tt), and G, the inter-stage
gain in levels per volt of residue, is calibrated once from 5000 conversions at zero input. Over a
250 kHz band (oversampling ratio 10) the model gives 64.4 to 68.5 dB SNDR for a -3 dBFS sine over
the three corners. The analog core draws 164.6 uW at tt. It follows "OTA-Free 1-1 MASH ADC Using
Fully Passive Noise-Shaping SAR & VCO ADC" (IEEE Journal of Solid-State Circuits, Section II).

## Sources of the figures

Each figure names where it comes from:

- **model**: the numpy model of the whole converter (vcomash/model.py), with its parameters from the
  model bench's transistor runs at the same corner (`signoff sim signoff/vco_mash.toml model --corner
  CORNER`, 2026-12-20). The CI run named in the README repeats these runs and gives the same figures.
- **transistors**: ngspice with every analog block as kit transistors, and with the drawn capacitor
  array as Magic extracts it (capacitance only). The other blocks carry estimated junction areas
  and wire loads. These figures come from the CI run named in the README.
- **extracted**: the drawn array alone, extracted.
- **routed logic**: the stock OpenROAD flow on sky130hd (doc/logic_flow.md).

Noise figures from .noise and kT/C are estimates; ngspice's transistors are silent in a transient.

## Pins

| pin | direction | description |
|---|---|---|
| vinp, vinn | analog in | differential input, 0.6 V common mode, +/-1.2 V differential full scale; top-plate sampled through bootstrapped switches |
| vref | analog in | 1.2 V DAC reference, decoupled on the board |
| vref_bias | analog in | 1.2 V reference of the bias (a resistor into a mirror, and the 0.6 V vcm divider) |
| vdd_bias, vdd_dac, vdd_cmp, vdd_vco, vdd_buf, vdd_smpl, vdd_drv | supply | 1.62-1.98 V, one pin a block group |
| vss | ground | common |
| clk | digital in | 80 MHz conversion clock, 16 cycles a conversion |
| rst_n | digital in | active low; the input is tracked while it is low |
| dsar[4:0] | digital out | SAR code of the conversion |
| dvco[5:0] | digital out | signed VCO code, unwrapped around its running mean (levels) |
| valid | digital out | one clock cycle a conversion, low for the first two conversions after reset |
| ovr | digital out | over-range: dsar at an end code and dvco beyond +/-15 levels of its mean |

The analog core (circuits/vco_mash_core.spice) and the logic (rtl/vco_mash_ctrl.sv) connect by the
control and phase nets listed in the README.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| reference vref, vref_bias | | 1.2 | | V |
| clock | | 80 | | MHz |
| conversion rate | | 5 | | MS/s |
| input common mode | | 0.6 | | V |
| source resistance of each input (as simulated) | | 100 | | Ohm |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff,
1.98 V, 125 C, res and cap low).

## Performance

| parameter | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| SNDR, -3 dBFS, 250 kHz, after calibration | 68.5 dB | 66.9 dB | 64.4 dB | >= 64 dB | model |
| peak SNDR (input amplitude) | 68.5 dB (-3 dBFS) | 66.9 dB (-3 dBFS) | 67.1 dB (0 dBFS) | | model |
| gain estimate (5000 zero-input conversions) against G_t | 1.10 % | 3.34 % | 3.93 % | <= 3 % | model, G_t extracted |
| model gain K(1-p)s against G_t | 0.31 % | 4.18 % | 3.80 % | <= 5 % | model, G_t extracted |
| inter-stage gain G_t | 76.8 | 75.5 | 56.3 | levels/V | transistors (chain deck) |
| linear input range | -0.97 to +0.98 FS | -0.97 to +0.99 FS | -0.98 to +0.99 FS | | model, DC sweep |
| offset (fixed-seed gm-pair and comparator offsets) | -0.58 % FS | -0.57 % FS | -0.64 % FS | | model |
| combined-code error at -0.5, 0, +0.5 FS, before trim | 0.214 % FS | 0.161 % FS | 0.421 % FS | <= 1 % FS | transistors |
| NTF zero p, 8 mismatch samples | 0.7997-0.8012 | 0.7995-0.8004 | 0.7992-0.8021 | 0.78-0.82 | transistors |
| comparator delay at 1 mV | 1.22 ns | 2.36 ns | 0.89 ns | <= 4 ns | transistors (schematic) |
| VCO tuning nonlinearity over +/-30 mV | 0.089 % | 0.113 % | 0.089 % | <= 1 % | transistors (schematic) |
| VCO gain K, window deck | 486 | 500 | 370 | levels/V | transistors (schematic) |
| comparator noise | 1.33 mV | 0.86 mV | 1.84 mV | | estimate (.noise) |
| power of the analog core, vdd and vref | 164.6 uW | 110.9 uW | 401.6 uW | <= 500 uW at tt | transistors |
| power of the logic (routed, clock-gated, 80 MHz) | 282 uW | | | | routed logic, tt |
| area of the drawn capacitor array | 8861 um2 | | | | extracted |
| area of the routed logic (150 x 150 um) | 22,388 um2 | | | | routed logic |

The power row of the specification is the analog core at tt, the largest of the three inputs (161.0
uW at zero input). The ss_cold and ff_hot power figures come from the same adc runs at zero input, and the logic's power is listed apart, from its flow: at
tt the converter with its logic draws about 447 uW, of which the logic's clock tree and registers
take most (doc/logic_flow.md).

Two rows miss their limit: the gain estimate at ss_cold and ff_hot. The transistor gain G_t is a fit
over three windows of the chain deck, and each window's phase advance carries a circuit error of
0.16 to 0.30 level rms that the ring's phase at the window's opening sets. The window deck, with
seven windows, puts K 3.7 % above the chain's at ss_cold and 2.2 % above at ff_hot, and 1.2 % below
at tt, which is about the chain's own uncertainty. Three attempts are recorded in the design failures
("Model bench: gain against the chain"); the rows stay open with their best figures.

## Plots

Output spectrum at -3 dBFS at ff_hot, the worst corner (model, 8192 conversions, after calibration):

![spectrum](spectrum.png)

SNDR against input amplitude (model): the fall at 0 dBFS is the over-range clamp, because the
linear range ends near -0.2 dBFS.

![SNDR against amplitude](sndr_amplitude.png)

Effective frequency of each ring over the 75 ns window at seven levels of Vint (transistors,
schematic, window deck of the model bench):

![tuning](vco_tuning.png)

The drawn capacitor array (extracted figures in the README):

![array](cap_array.png)

The plots come from `make datasheet` (doc/datasheet_plots.py on the model bench's parameter files).

## The model against the transistors

`make sine` runs the whole converter on transistors at tt with a coherent -3 dBFS sine (3 periods in
128 conversions, 117.2 kHz) and the model on the same input samples, then compares them code by code
and by spectrum (benches/sine_compare.py).

The run of 2026-12-20 (transistors: schematic blocks with the extracted array, 27.6 us, 166 CPU
minutes on a loaded machine; model: the parameter file of the model bench's tt run) gave:

| figure | transistors | model |
|---|---|---|
| SNDR over the 6 in-band bins of 128 conversions | 59.0 dB | 75.6 dB noiseless, 65.8 dB with its noise and mismatch |
| rms of y less the input, whole band | 1.50 % FS | 0.86 % FS (noiseless) |
| conversions with equal dsar, model noiseless and without mismatch | 82 % | |
| rms difference of dvco | 2.39 levels | |
| rms difference of y, whole band | 1.85 % FS | |

The codes line up at an offset of two conversions (82 % equal dsar against 24 % at the next best
offset). Out of band, where the VCO's shaped quantization noise dominates, both spectra lie at -50 to
-60 dBFS a bin. In band the transistors show a second harmonic at about -66 dBFS (bin 6, 234 kHz) and
bins at -70 to -75 dBFS that the model does not have, so the model is about 7 dB optimistic at tt
on this record. This is a failure of the model against the transistors: the model has no
distortion of the sampling switch, the DAC or the gm stage beyond the ring's fitted curvature, and the
source of the second harmonic was not found here. With 6 in-band bins a record of 128 conversions
measures SNDR to a few dB only; a longer run costs about an hour of one core a hundred conversions.

![model against transistors](sine_compare.png)

The sine deck echoed its frequency to six digits (117188 Hz); the comparison takes the two integers of
the deck, 3 periods in 128 conversions, which the deck now writes. For this run they were read from
its deck and appended to its sine.txt.

## Noise and error budget in the model

The model holds kT/C of sampling, of the reset of C1 and of both charge-sharing phases; DAC unit
mismatch from the kit's MIM coefficient (0.136 % a unit, fixed seed); the comparator's noise (.noise
estimate) and offset; the integration gain g from the comparator deck; each ring's effective window
frequency and idle frequency with their curvature; gm-pair and comparator offsets from the kit's
threshold coefficient (10.9 and 15.0 mV sigma, fixed seed, estimates); the rings' thermal jitter
(estimate) and gm-stage noise (.noise estimate); the window scatter of the window deck (0.14, 0.22
and 0.20 level rms at tt, ss_cold and ff_hot) taken as noise; the readout at the logic's LFSR slot, 40
states, unwrapping around the running mean and the over-range clamp. It does not hold the
sampling switch's distortion or flicker noise.

The window scatter costs most of the margin: without it the model gives 70.1, 71.3 and 68.2 dB at tt,
ss_cold and ff_hot (the same parameter files with that term removed).

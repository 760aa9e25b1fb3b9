# elevenbit-vco-mash datasheet

elevenbit-vco-mash is an OTA-free oversampling ADC for SKY130 microcontrollers. A 5-bit passive
noise-shaping SAR samples a +/-1.2 V differential input at 5 MS/s, and an open-loop ring-VCO quantizer
measures its integrated residue. The two codes of each conversion, dsar and dvco, combine in the
system into a 1-1 MASH output:

    y[n] = alpha V(dsar[n]) + (dvco[n] - p dvco[n-1]) / G,    V(c) = 75 mV (c - 15.5)

alpha and p are design constants of the drawn array (0.983 and 0.8003 at tt), and G, the inter-stage
gain in levels per volt of residue, is calibrated from 5000 conversions at zero input at the
temperature and supply of use. Over a 250 kHz band (oversampling ratio 10) the model gives 67.5 to
71.3 dB SNDR for a -3 dBFS sine over the three corners. The analog core draws 214.8 uW at tt. It
follows "OTA-Free 1-1 MASH ADC Using Fully Passive Noise-Shaping SAR & VCO ADC" (IEEE Journal of
Solid-State Circuits, Section II).

## Sources of the figures

Each figure names where it comes from:

- **model**: the numpy model of the whole converter (vcomash/model.py), with its parameters from the
  model bench's transistor runs at the same corner, in the CI run named in the README (2026-12-21).
  The model bench run outside CI at ff_hot on the same day (`signoff sim signoff/vco_mash.toml model
  --corner ff_hot`) gave the same figures.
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
| rst_n | digital in | active low; held low for at least 10 us after vdd and vref are up ("Power-up"); the input is tracked while it is low |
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
| SNDR, -3 dBFS, 250 kHz, after calibration | 70.3 dB | 71.3 dB | 67.5 dB | >= 64 dB | model |
| peak SNDR (input amplitude) | 70.3 dB (-3 dBFS) | 71.3 dB (-3 dBFS) | 69.9 dB (0 dBFS) | | model |
| SNDR over 40 DAC-mismatch seeds: 10th percentile, median | 67.4, 69.4 dB | 67.9, 70.8 dB | 65.4, 67.0 dB | | model |
| seeds at 64 dB or more | 39 of 40 | 40 of 40 | 39 of 40 | | model |
| gain estimate (5000 zero-input conversions) against G_t | 2.05 % | 0.87 % | 0.60 % | <= 3 % | model, G_t extracted |
| the same, worst of eight draws of the rings' phases and noise (project row) | 2.05 % | 1.81 % | 2.86 % | <= 3 % | model, G_t extracted |
| model gain K(1-p)s against G_t | 0.57 % | 0.61 % | 0.82 % | <= 5 % | model, G_t extracted |
| inter-stage gain G_t (window deck's K, chain's b), its standard error | 76.95, 0.05 % | 80.82, 0.03 % | 54.30, 0.09 % | levels/V | transistors (window and chain decks) |
| linear input range | -0.97 to +0.98 FS | -0.97 to +0.98 FS | -0.98 to +0.99 FS | | model, DC sweep |
| offset (fixed-seed gm-pair and comparator offsets) | -0.57 % FS | -0.56 % FS | -0.60 % FS | | model |
| combined-code error at -0.5, 0, +0.5 FS, before trim | 0.078 % FS | 0.242 % FS | 0.342 % FS | <= 1 % FS | transistors |
| NTF zero p, 8 mismatch samples | 0.8006-0.8010 | 0.8003-0.8012 | 0.8010-0.8015 | 0.78-0.82 | transistors |
| comparator delay at 1 mV | 1.22 ns | 2.36 ns | 0.89 ns | <= 4 ns | transistors (schematic) |
| VCO tuning nonlinearity over +/-30 mV | 0.164 % | 0.192 % | 0.314 % | <= 1 % | transistors (schematic) |
| VCO gain K, window deck at the chain's C2 common mode | 494 | 517 | 351 | levels/V | transistors (schematic) |
| window transient w (project row) | 0.022 level | 0.016 level | 0.029 level | <= 0.07 level | transistors (schematic) |
| widest readout level width from the mean (project row) | 10.9 % | 16.2 % | 26.4 % | <= 10 % | transistors (schematic) |
| comparator noise | 1.33 mV | 0.86 mV | 1.84 mV | | estimate (.noise) |
| power of the analog core, vdd and vref | 214.8 uW | 142.3 uW | 491.2 uW | <= 500 uW at tt | transistors |
| power of the logic (routed, clock-gated, 80 MHz) | 282 uW | | | | routed logic, tt |
| area of the drawn capacitor array | 8861 um2 | | | | extracted |
| area of the routed logic (150 x 150 um) | 22,388 um2 | | | | routed logic |

The power row of the specification is the analog core at tt, the largest of the three inputs
(210.3 uW at zero input). The ss_cold and ff_hot power figures come from the same adc runs at
zero input, and the logic's power is listed apart, from its flow: at tt the converter with its logic
draws about 497 uW. The gm stage now stays on through the idle and its current goes into a
dump outside the window (34.7 uW at tt), and the phase buffers' skew stage adds to the buffers'
power, most at ff_hot.

One row misses its limit: the readout's level widths, 10.9 % (tt), 16.2 % (ss_cold) and 26.4 %
(ff_hot) from their mean against 10 %. Ten attempts are recorded in the design failures ("Readout
level widths"); the model reads with the measured widths, so the SNDR and gain rows above carry them.
The window transient and the gain estimate, open before, are met at every corner since the VCO stage
was mended ("VCO stage" below).

## Calibration of G

G is estimated in the system from the converter's own codes, with no pin of its own. The input is
held at zero (vinp and vinn both at the 0.6 V common mode), rst_n is released after its power-up
hold, and the 5000 conversions from the first with valid high are taken. Then:

1. d2[n] = dvco[n] - p dvco[n-1] and v[n] = alpha V(dsar[n]), each less its mean over the record.
2. G = |sum d2[n] v[n]| / sum v[n]^2.

This is the variance ratio G^2 = (var(d2) - var_own) / var(v). d2 holds G times the residue, which
follows v, and the VCO stage's own error (the readout through its level widths and the rings'
noise), which no SAR code predicts, so var_own is the part of var(d2) that v does not explain and
the same record gives it. The reconstruction keeps the design's sign of G. At zero input dsar runs a
period-5 pattern of codes 15 and 16. A record in which d2 does not follow v (a correlation under
5/sqrt(N)) fails the calibration, and G is not loaded. G is calibrated again whenever temperature or
vdd moves ("VCO stage").

| figure | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| G^, the row's draw | 78.53 | 81.52 | 54.63 | levels/V | model |
| G^ against G_t | 2.05 % | 0.87 % | 0.60 % | <= 3 % | model, G_t extracted |
| worst of eight draws of the rings' starting phases and noise | 2.05 % | 1.81 % | 2.86 % | <= 3 % (project row) | model, G_t extracted |
| inter-stage gain G_t | 76.95 | 80.82 | 54.30 | levels/V | transistors (window and chain decks) |

Over 200 draws with the noise of the plan's review (0.113 level^2 a conversion) and tt's or ff_hot's
measured level widths, every draw at tt lies within 2.4 % of the model's own G and 2 draws at ff_hot
lie beyond 3 % (worst 3.15 %), a listed miss of the unit tests.

## VCO stage

The gm stage's tails and pair stay on at every cycle, and lvt switches at the pair's drains steer
its current into the rings in the window (cycles 10-15) and into a dump diode outside it; the rings
idle on their own tails in the SAR cycles. A 150 fF MIM capacitor on each ring's supply spreads the
window's current step over more than one level. Each counter is clocked from its ring's tap-0 phase
buffer, so every tap carries one buffer, and each buffer's skew stage delays falling taps against
rising ones to even the level widths. The first two tables come from the model bench of the CI run
named in the README.

| parameter | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| window transient w, 20 windows at four opening phases a level | 0.022 level | 0.016 level | 0.029 level | <= 0.07 level (project row) | schematic, window deck |
| w left after the fitted kick against the opening phase | 0.020 level | 0.015 level | 0.026 level | | schematic, window deck |
| widest level width from the mean, both rings | 10.9 % | 16.2 % | 26.4 % | <= 10 % (project row, open) | schematic, window deck |
| VCO gain K at the chain's C2 common mode | 494.1 | 517.0 | 351.3 | levels/V | schematic, window deck |
| K of the chain deck (three windows) | 495.1 | 517.3 | 350.5 | levels/V | extracted array, chain deck |
| C2 common mode in the chain | 0.580 V | 0.587 V | 0.566 V | | extracted array, chain deck |
| ring idle frequency | 36.7 MHz | 31.5 MHz | 36.2 MHz | | schematic, window deck |
| ring window frequency at Vint = 0 | 210.5 MHz | 173.1 MHz | 244.5 MHz | | schematic, window deck |
| a ring's current, idle / window | 1.60 / 11.22 uA | 1.39 / 8.96 uA | 1.71 / 13.68 uA | | schematic, window deck |
| gm stage's dump outside the window | 34.7 uW | 24.6 uW | 47.5 uW | | schematic, window deck |

The level widths of each ring (ring p; ring n within 0.03), in the readout slots of the idle:

| corner | widths of levels 0-9 |
|---|---|
| tt | 0.89 1.10 0.90 1.09 0.92 1.08 0.91 1.10 0.91 1.11 |
| ss_cold | 1.12 0.86 1.14 0.87 1.15 0.85 1.14 0.86 1.14 0.88 |
| ff_hot | 0.75 1.23 0.75 1.24 0.77 1.23 0.76 1.26 0.75 1.26 |

K against supply, window deck alone at 0.6 V common mode (`make supply`):

| process, temperature | K at 1.62 V | K at 1.98 V | change | w at 1.62 / 1.98 V |
|---|---|---|---|---|
| tt, 27 C | 463.4 | 522.3 | +12.7 % | 0.015 / 0.013 level |
| ss, -40 C | 518.7 | 558.7 | +7.7 % | 0.022 / 0.017 level |
| ff, 125 C | 319.1 | 375.9 | +17.8 % | 0.041 / 0.030 level |

K, and with it G, moves 8 to 18 % over the supply range against the plan's 2 % (open in
signoff/pending), while the rings' idle frequency moves 4 to 7 % the other way: the gm pair's headroom
over the ring supply sets the slope. Until G holds within 2 %, a converter that must keep its
calibration over supply is recalibrated when vdd moves. G also moves with temperature (G_t
76.95 levels/V at tt, 54.30 at ff_hot), so G is calibrated again whenever temperature or vdd moves; the
SNDR rows hold with G calibrated at their corner. Figures: `make supply`, schematic, 2026-12-20, 368 to
492 s of CPU a run with six runs and CI on the machine.

## Power-up

The bias has no start-up circuit. vbpi and vbb start at vdd on their 1 pF decoupling and are pulled
down by the mirror's 0.5 uA, so the rings' idle tails and the phase buffers' pull-ups come up some
microseconds after the supplies, and codes taken before then are wrong although valid is high.
rst_n must therefore be held low for at least 10 us after vdd and vref have reached their range;
valid then rises with the third conversion after its release.

The power-up deck (benches/powerup.sp, schematic) ramps every supply pin and vref from 0 V in 20 ns
with rst_n low, so that the logic holds c2rst high and vco_en low, and measures the time after the
ramp until every bias node stays within 5 mV of its final value and each ring's idle period within
1 % of its final one. The rings come last at every corner, 0.2 to 0.6 us after vbpi. The table
comes from the CI run named in the README (reltol 1e-3 with bypass off, a 200 ps step, 9 us).

| figure | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| power-up settle, the later of bias and rings | 5.08 us | 5.82 us | 4.37 us | <= 10 us (project row) | schematic, power-up deck |
| last bias node (vbpi) within 5 mV | 4.55 us | 5.23 us | 3.96 us | | schematic, power-up deck |
| vbb within 5 mV | 3.15 us | 3.81 us | 2.59 us | | schematic, power-up deck |
| final vbpi, vbb | 0.399, 0.651 V | 0.169, 0.384 V | 0.680, 0.973 V | | schematic, power-up deck |
| ring idle frequency at the end | 36.7 MHz | 31.4 MHz | 36.2 MHz | | schematic, power-up deck |

The crossed corners come from one run each of the deck as first built, with a 100 ps step over
12 us (commit fe2b740, 2026-12-21): ff at 125 C and 1.62 V 4.29 us, ss at -40 C and 1.98 V
5.73 us, ff at 125 C with res and cap high 6.41 us, and the same at 1.62 V 6.44 us, the longest;
ss at -40 C with res and cap low 3.57 us, sf 4.84 us and fs 5.00 us. A 1 us ramp at tt settles
4.62 us after its end. The 10 us hold leaves 3.6 us over the longest. `make -j3 powerup_crossed`
reruns the crossings with the deck's present 200 ps step, which reads 0.13 us (ss_cold) and
0.09 us (ff_hot) later than the 100 ps step, and at tt 0.17 us later than reltol 1e-4 with bypass
off and a 50 ps step (5.08 against 4.92 us). No mismatch sample was run.

## Plots

Output spectrum at -3 dBFS at ff_hot, the worst corner (model, 8192 conversions, after calibration):

![spectrum](spectrum.png)

SNDR against input amplitude (model): at tt and ss_cold the peak is at -3 dBFS and the fall at 0
dBFS is the over-range clamp, because the linear range ends near -0.2 dBFS; at ff_hot, whose K is
lower, the peak is at 0 dBFS.

![SNDR against amplitude](sndr_amplitude.png)

Effective frequency of each ring over the 75 ns window at five levels of Vint, each the mean of four
windows (transistors, schematic, window deck of the model bench):

![tuning](vco_tuning.png)

Each ring's level widths in the readout slots of the idle (transistors, schematic, window deck of
the model bench):

![widths](readout_widths.png)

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

### Stage errors on transistors

A piece of sixteen conversions of the sine deck at tt splits the transistors' error by the stage
where it enters (note "Stage errors inside the converter"). Before the VCO stage was mended the
window transient w, 0.20 level rms at reltol 1e-4 and 0.22 level at 1e-5, allowed about 68 dB alone
and the four terms together (white, without noise) 63.5 to 63.8 dB, which the 59.0 dB sine above
fits. At the configuration's settings (reltol 1e-3, device bypass, 200 ps) w moved by 0.49 level a
window between runs, so a transistor SNDR is quoted only from reltol 1e-4, bypass off and a 50 ps
step, which the reltol 1e-5 run holds within about 0.3 dB. On the mended circuit the piece at reltol
1e-4 gives w = 0.058 level and a readout error of 0.45 level (two rings truncated to a level give
0.41), and the four terms allow 65.8 dB together, 69.6 dB with the residue's gain error and sampling
delay taken out, which cost no SNDR on a sine. The segmented transistor sine against the model's band
is not built yet.

## Noise and error budget in the model

The model holds kT/C of sampling, of the reset of C1 and of both charge-sharing phases; DAC unit
mismatch from the kit's MIM coefficient (0.136 % a unit, fixed seed); the comparator's noise (.noise
estimate) and offset; the integration gain g from the comparator deck; each ring's effective window
frequency and idle frequency with their curvature; gm-pair and comparator offsets from the kit's
threshold coefficient (10.9 and 15.0 mV sigma, fixed seed, estimates); the rings' thermal jitter
(estimate) and gm-stage noise (.noise estimate); the window transient as a kick of each ring against
its phase at the window's opening (two harmonics, fitted over the window deck's 20 windows) with what
the fit leaves taken as noise; the readout at the logic's LFSR slot through each ring's measured
level widths, 40 states, unwrapping around the running mean and the over-range clamp. It does not
hold the sampling switch's distortion or flicker noise.

SNDR by term at each corner (model, the model bench's runs in the CI run named in the README,
2026-12-21; in-band power in V^2, with the SNDR that the term alone would allow against the
-3 dBFS sine's 0.361 V^2). Each term is what the model loses when that term alone is taken out, over
four noise seeds with the row's DAC-mismatch seed; taking a term out also moves the quantization
error's realization, so terms under about 2e-9 V^2 are within the split's own scatter, and a
negative figure means that the term is not resolved. The remainder is the readout's quantization
with the tuning curve's bend and the offsets.

| term | tt | ss_cold | ff_hot |
|---|---|---|---|
| kT/C | 1.4e-8 (74.0 dB) | 9.4e-9 (75.9 dB) | 2.1e-8 (72.3 dB) |
| DAC mismatch, seed 1 | -9.6e-10 | -7.6e-10 | -4.5e-9 |
| comparator | -8.3e-10 | 3.2e-10 (90.6 dB) | -6.3e-10 |
| VCO thermal (ring jitter, gm stage; estimates) | 4.7e-9 (78.9 dB) | 4.4e-9 (79.1 dB) | 1.3e-8 (74.5 dB) |
| window transient w | -5.6e-10 | -1.6e-9 | 7.3e-10 (87.0 dB) |
| readout level widths | 2.5e-10 (91.6 dB) | 1.2e-10 (94.8 dB) | 1.8e-9 (83.0 dB) |
| quantization and remainder | 1.8e-8 (73.0 dB) | 1.6e-8 (73.6 dB) | 3.2e-8 (70.5 dB) |
| gain error of the calibration | 4.8e-10 (88.7 dB) | -1.2e-10 | 3.0e-10 (90.8 dB) |
| total | 3.5e-8 (70.1 dB) | 2.7e-8 (71.2 dB) | 6.4e-8 (67.5 dB) |

The specification's row holds the fixed DAC-mismatch seed. Over 40 seeds (the same runs) the 10th
percentile is 67.4, 67.9 and 65.4 dB at tt, ss_cold and ff_hot, and 39, 40 and 39 of the 40 seeds
reach 64 dB: the fixed seed (70.3, 71.3 and 67.5 dB) sits near the median (69.4, 70.8 and 67.0 dB).
The budget's aim of a 10th percentile of at least 64 dB is met at every corner.

The model's DC sweep to +/-1.05 FS flags over-range at both ends at every corner and is monotonic
at tt and ss_cold; at ff_hot it steps back by 0.02 % FS between +1.00 and +1.01 FS, beyond the linear
range (+0.99 FS), with even level widths as with the measured ones.

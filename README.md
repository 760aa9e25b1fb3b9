# elevenbit-vco-mash

elevenbit-vco-mash is an OTA-free oversampling ADC for SKY130 microcontrollers. It is a 1-1 MASH of a
5-bit fully passive noise-shaping SAR and an open-loop ring-VCO quantizer, aimed at 64 dB SNDR over
250 kHz at 5 MS/s, with a +/-1.2 V differential full scale, from 1.62 to 1.98 V and -40 to 125 C. It
follows the design published as "OTA-Free 1-1 MASH ADC Using Fully Passive Noise-Shaping SAR & VCO
ADC" (IEEE Journal of Solid-State Circuits, Section II), with a 5-bit SAR, a = 0.2 and a five-stage ring.

```
vinp/vinn -> bootstrap switches -> tp/tn (DAC top plates, 32 units a side) ------> comparator main pair
                                     | ns0                                          comparator -> logic (SAR)
                                   c1p/c1n (C1, 8 units, reset to vcm)           /
                                     | ns1                                       /
                                   c2p/c2n = Vint (C2, 32 units) --> integration pair (g = 5)
                                     |
                                   gm stage (lvt PMOS pair, steered into the rings in the window) -> ring p, ring n (5 stages)
                                     -> phase buffers (10) -> phase samplers (18: 5 taps + 4 count bits a ring)
                                     -> logic: decode, difference, unwrap
y[n] = alpha V(dsar[n]) + (dvco[n] - p dvco[n-1]) / G,   G = K (1 - p) s
```

## Results

Every figure below comes from the `signoff run` of CI (`.ci/run` on a clean clone of commit 8e00aaf,
2026-12-21), unless its line names another run. The commits after it change README.md and doc/ alone.
The source column says what was simulated: "schematic" is every block as transistors from the kit with
estimated wire loads; "extracted array" is the same with the drawn capacitor array as Magic extracts it
(capacitance only) in place of its schematic, which signoff still labels "on the schematic" because the
other blocks are not drawn; "extracted" is the drawn array alone; "model" is the numpy model with its
parameters from the model bench's transistor runs at the same corner; "logic" and "routed logic" are
the RTL in Icarus and the stock flow's routed block. The datasheet (doc/datasheet.md) gives the same
figures with their plots.

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| sndr: -3 dBFS sine, 250 kHz, after calibration | >= 64 dB | 70.3 dB | 71.3 dB | 67.5 dB | model | met (70 dB stretch missed at ff_hot) |
| sndr_typical (project row, carries the gm-output fault) | >= 64 dB | 70.3 dB | | | model | met |
| gain_estimate: G from 5000 zero-input conversions against G_t | <= 3 % | 2.05 % | 0.87 % | 0.60 % | model, G_t from the window deck's K and the extracted array's b | met |
| gain_estimate_logic: the same as the logic takes it, worst of eight draws (project row) | <= 3 % | 2.05 % | 1.81 % | 2.86 % | model, as above | met |
| gain_agreement: K (1 - p) s against G_t | <= 5 % | 0.57 % | 0.61 % | 0.82 % | model, as above | met |
| transfer_typical: combined-code error at -0.5, 0, +0.5 FS, before trim | <= 1 % FS | 0.078 % | | | extracted array | met |
| transfer: the same at every corner | <= 1 % FS | 0.078 % | 0.242 % | 0.342 % | extracted array | met |
| power from vdd and vref (tt, 1.8 V, 27 C) | <= 500 uW | 214.8 uW | | | extracted array | met (also the 300 uW stretch) |
| comparator_delay at 1 mV, worst polarity | <= 4 ns | 1.22 ns | 2.36 ns | 0.89 ns | schematic | met |
| vco_nonlinearity over +/-30 mV | <= 1 % | 0.164 % | 0.192 % | 0.314 % | schematic | met |
| ntf_zero, 8 fixed-seed mismatch samples a corner | 0.78-0.82 | 0.8006-0.8010 | 0.8003-0.8012 | 0.8010-0.8015 | extracted array | met |
| window_w: each window's advance about a quadratic in Vint, 20 windows (project row) | <= 0.07 level | 0.022 level | 0.016 level | 0.029 level | schematic | met |
| readout_widths: widest level width from the mean (project row) | <= 10 % | 10.86 % | 16.16 % | 26.36 % | schematic | open (signoff/pending) |
| logic_bench: the logic against its reference model (1,020,628 checks) and the reset test | 0 failed checks | 0 | | | logic | met |
| logic_reset: output bits unknown on any clock edge of 49 resets | 0 | 0 | | | logic | met |
| flow_violations, flow_setup_slack, flow_hold_slack: worst of the slow and fast Liberty corners, 5 % derate | 0, >= 0 ns, >= 0 ns | 0, +0.073 ns, +0.117 ns | | | routed logic | met |
| powerup_settle: bias nodes within 5 mV and ring periods within 1 % after a 20 ns supply ramp, rst_n low (project row) | <= 10 us | 5.08 us | 5.82 us | 4.37 us | schematic | met |
| vco_idle_margin: idle ring's high level less the buffers' trip point (project row) | >= 68.6 mV | | | 130.9 mV | schematic | met |
| vco_idle_margin_low_supply: the same at 1.62 V (project row) | >= 75.8 mV | | | 146.5 mV | schematic | met |
| review_stale_count, review_mean_lock (project rows, logic in Icarus) | 0 failed checks | 0, 0 | | | logic | met |

The readout_widths row is the only one open. Each ring's ten phase levels, as the samplers see them
through the phase buffers in the idle, are still 0.75 to 1.26 level wide at ff_hot: the buffer trips
75-95 mV above the level where the starved ring's crossings are evenly spaced, and the skew stage that
makes up for it follows vdd rather than the ring's swing. Ten attempts are recorded in the design
failures ("Readout level widths"). The model reads with the measured widths, so the SNDR and gain
rows carry them; the 200-draw calibration test with ff_hot's widths puts 2 of its draws beyond
3 % and stands as a listed miss in tests/test_model.py.

Since the CI record of 99025ec the calibration takes G from plain zero-input conversions, as the
logic takes them, and finds the VCO stage's own variance in the same record (datasheet, "Calibration
of G"); the record with ns0 held off that it needed before cannot be taken by the logic. The project
row gain_estimate_logic holds the worst of eight such calibrations, which read 6.5 to 15.1 % high
with the plain ratio. The power-up deck shows the bias and both rings settled within 4.4 to 5.8 us
after the supplies at the three corners and 6.4 us at the worst crossing, and the datasheet asks
for rst_n to be held 10 us (datasheet, "Power-up"). G is calibrated at the temperature and supply
of use: held at tt's value, the model gives 60.1 dB at ff_hot.

The planted faults are caught in the same run: the comparator's latch wired to the wrong side
(comparator_delay), the gm stage's steering switches feeding the opposite rings (sndr_typical),
dummy top plates left floating (LVS of the array) and the logic's count copies swapped
(logic_bench).

The array's own configuration, signoff/cap_array.toml, ends in SIGNOFF PASS in the same CI run: no
errors in KLayout's or Magic's DRC, a netgen LVS match, and its planted fault (dummy top plates left
floating) caught by LVS. Its rows, on the extracted array:

| row (cap_array) | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| p_extracted: C2 / (C1 + C2) with the c1 and c2 wiring, p side and n side | 0.795-0.805 | 0.7996, 0.7998 | 0.7997, 0.7998 | 0.7996, 0.7997 | met |
| cp_top: top-plate capacitance beyond its DAC units, p and n side | <= 13 fF | 7.09, 7.52 fF | | | met |
| cp_top_balance | <= 1 fF | 0.43 fF | | | met |
| bit_coupling: any bottom-plate net to a foreign top plate (b4n to c2p) | <= 0.1 fF | 0.093 fF | | | met |
| area (goal) | <= 10000 um2 | 8861 um2 (0.0089 mm2) | | | met |

For the record, from the same CI run:

- Extracted array alone (matrix bench): unit 23.81 fF from the MIM model at tt (28.02 at ss_cold,
  20.04 at ff_hot), 24.82 fF as extracted, because Magic adds about 1 fF between a unit's met4 and
  its own bottom plate; s = 0.7866 and 0.7860 at tt; array-only alpha 0.9912 and 0.9906; static bit
  weight error of the drawn wiring 0.017 to 0.023 % FS at tt. The gradient check of the placement
  (1 % per 100 um) gives 0.0016 % FS and moves neither s nor p (`make`, layout/cap_array.py).
- ntf bench on the extracted array: alpha from a one-unit DAC step 0.9817-0.9835 at tt, 0.9840-0.9858
  at ss_cold and 0.9787-0.9806 at ff_hot. vcomash/design.py reconstructs with alpha 0.983, p 0.8003
  and s 0.786, each citing its run on the array as drawn.
- Whole converter (adc bench): at zero input the share of SAR codes at the upper value is 0.375 at
  every corner and the mean dvco is 2.25 (tt), 3.25 (ss_cold) and 2.50 (ff_hot) levels.
- Power by block group at zero input (uW; the same CI runs):

  | group | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | bias (vdd and its vref pin) | 9.4 | 7.6 | 11.8 |
  | sampling switches, DAC drivers and vref, integrator switches | 13.2 | 15.0 | 15.7 |
  | comparator | 14.2 | 10.8 | 20.2 |
  | gm stage and rings | 40.5 | 28.8 | 54.7 |
  | phase buffers and counters | 104.8 | 58.7 | 255.6 |
  | phase samplers | 6.6 | 4.9 | 11.5 |
  | control drivers | 21.5 | 16.6 | 121.7 |
  | total (power_uw) | 210.3 | 142.3 | 491.2 |

  The gm stage now runs through the idle into its dump (34.7 uW at tt, window deck), and the phase
  buffers' skew stage draws more at 1.98 V: ff_hot comes to 491 uW. Only the tt figure is a row of
  the specification.
- vco bench (schematic): K = +485 levels/V at tt, +498 at ss_cold and +357 at ff_hot (+299 at ff_hot
  and 1.62 V); window centre 210 MHz and idle 36.7 MHz at tt; no counter errors. The comparator's
  integration-pair gain g is 5.04 at tt, 4.78 at ss_cold and 5.10 at ff_hot.
- sampler bench (schematic, `signoff sim signoff/vco_mash.toml sampler`, an earlier run of
  2026-12-20 on the previous buffers; CI does not run it, because no row uses it): the logic's ph_clk
  pin to a phase sampler's output through its ctrl_driver, 1.33 ns at ss_cold, 0.75 ns at tt and
  0.54 ns at ff_hot.
- Routed logic (flow bench): 9,612 um^2 of cells in a 150 x 150 um block, 282 uW at tt from the
  routed netlist's own activity ("Conversion logic: layout and timing").
- Model bench (its own transistor runs at each corner): K from the window deck +494, +517 and +351
  levels/V at tt, ss_cold and ff_hot at the chain's C2 common mode (0.580, 0.587 and 0.566 V), the
  chain's own three-window K within 0.2 %; G_t 76.95, 80.82 and 54.30 levels/V with a standard error
  of 0.03 to 0.09 %; p 0.8008, 0.8005 and 0.8012 and alpha 0.9828, 0.9850 and 0.9798 from its ntf run;
  g 5.03, 4.78 and 5.09. The window transient is a kick of each ring against its opening phase, what
  it leaves 0.020, 0.015 and 0.026 level; the readout reads through each ring's measured widths.
  Estimates: comparator noise 1.33, 0.86 and 1.84 mV rms, gm-stage noise 95, 85 and 119 uV rms over a
  window, ring jitter 0.05 to 0.07 level a conversion, gm-pair and comparator offsets 10.9 and 15.0 mV
  sigma (fixed seed). Over 40 DAC-mismatch seeds the 10th percentile of the SNDR is 67.4, 67.9 and
  65.4 dB. The model's DC sweep flags over-range at both ends and is monotonic at tt and ss_cold; at
  ff_hot it steps back by 0.02 % FS between +1.00 and +1.01 FS, beyond its linear range.
- Stage errors inside the converter (`make piece`, tt, not in CI; note "Stage errors inside the
  converter"): on the mended circuit at reltol 1e-4, bypass off and 50 ps, w 0.058 level, readout
  0.45 level a reading, and the four stage errors together allow 65.8 dB, 69.6 dB with the residue's
  gain and sampling delay out. At the configuration's settings w is mostly the solver's, so no
  transistor SNDR is quoted from them; reltol 1e-5 and 20 ps hold the reltol 1e-4 figures within
  0.3 dB.
- K against supply (window deck alone, `make supply`): 463 to 522 levels/V at tt,
  519 to 559 at ss_cold and 319 to 376 at ff_hot from 1.62 to 1.98 V (+12.7, +7.7 and +17.8 %) against
  the plan's 2 %, open in signoff/pending; w stays at 0.013 to 0.041 level at both supplies.

The crossed corners (ff at 1.62 V, ss at 1.98 V, passives crossed against transistors, sf and fs)
were run once outside CI, before the VCO stage's mend; the note "Crossed corners" in doc/ holds every
figure. Nothing failed there. The smallest idle margin, 85.3 mV at ff, 125 C, 1.98 V with res and cap
high, sets the project's two idle-margin rows above. The crossings have not been run on the mended
gm stage, rings and buffers.

## CPU

Core-minutes of each bench in the CI run on commit 8e00aaf, on 8 cores with up to eight runs at
once (`make cpu`, benches/cpu_table.py: ngspice's analysis time of each run, and the CPU that the
model and flow benches print of their own runs), beside the CI run on commit 99025ec:

| bench | runs | core-min | largest run | core-min (99025ec) |
|---|---|---|---|---|
| adc | 9 | 307.4 | 40.3 | 198.6 |
| model (caps, ntf, chain, window, comparator and gm-noise decks, numpy) | 3 | 69.9 | 25.1 | 44.4 |
| ntf | 24 | 28.7 | 1.42 | 17.2 |
| powerup | 3 | 14.7 | 5.53 | |
| vco | 4 | 10.9 | 2.81 | 6.6 |
| flow (stock OpenROAD flow, OpenSTA, gate-level activity) | 1 | 10.0 | 10.0 | 5.8 |
| comparator | 3 | 0.6 | 0.21 | 0.3 |
| cap_array matrix | 3 | 0.0 | 0.00 | 0.0 |
| planted faults (signoff's faults check, wall time) | | 1441 s | | 807 s |

The whole CI, every process that `.ci/run` started, used 463.8 core-minutes (461 min 15 s user, 2 min
33 s system) and took 5731 s on 8 cores with nothing else on the machine. The yardstick, the comparator
deck alone on the idle machine after the run, took 7.8 s of analysis CPU (2026-12-21, `signoff sim
signoff/vco_mash.toml comparator --corner tt`), against 5.4 s with five other runs on the machine of
the 99025ec record, and the same decks took 1.5 to 2.0 times their CPU of that record, so most of the
rise is the machine's speed; the power-up deck adds 14.7 core-minutes, and the calibration's eight
draws take under 4 s a corner (the model alone on the bench's parameter files). The run misses the
specification's 30 minutes and the plan's 200 core-minutes, and at this machine's speed a 2-core
machine would need about 230 minutes, over CI's 120-minute stop. The model bench takes 20.6 to 25.1
core-minutes a corner against its 10: the window deck's 20 windows take 10.0 to 12.6 and the chain 7.9
to 10.1 of it.

Checks that were reduced, with their reason:

- The vco bench loads the 18 sampled nets with 2 fF each in place of the phase samplers, to keep it
  under one core-minute a corner. `make vco_loaded` runs it with the real samplers at the three
  corners: K within 0.2 % and nonlinearity within 0.02 points of the reduced bench
  ("Crossed corners", loaded bench, 2026-12-20, schematic, on the gm stage and buffers before their
  mend; not run again since). The adc bench has the real samplers.
- The drawn array does not keep every top-plate wire away from other top plates. Point symmetry puts
  each net's halves on opposite sides of the centre, so some top-plate links must cross: tp (met4)
  under tn (met5) at the centre, and the c1 and c2 links round the array, with no layer between met4
  and met5 for a shield. The extracted top-to-top couplings are tp-tn 1.60 fF, c1p-c1n 1.13 fF,
  c2p-c2n 1.05 fF, tp-c2n and tn-c2p 0.98 fF and c1p-c2p 0.54 fF. The bottom-plate nets, whose
  coupling to a top plate would be a DAC weight error, are held to 0.093 fF. The top-to-top couplings
  are linear and fixed, so they are part of the extracted p and alpha that the ntf and adc benches
  measure.
- The chain deck runs three windows, because each conversion costs about a core-minute. G_t takes K
  from the window deck's 20 windows instead (standard error 0.03 to 0.09 %) and b from the chain; the
  chain's own three-window K agrees within 0.2 % at every corner.
- `make sine` compares 128 conversions, 6 bins in band: SNDR is measured there to a few dB only.

## Commands

| command | what it does |
|---|---|
| `make` | main job: builds the logic and the drawn array, and runs the whole converter (adc bench) at the typical corner, then prints its table |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd into build/flow, then OpenSTA at the slow, fast and typical corners; prints violations, slacks, area and power |
| `make test` | what CI runs: the project's own tests (pytest, Icarus), `signoff run` on every configuration in signoff/, then prints signoff/pending and each bench's core-minutes |

Both work on a fresh machine of this kind; `.ci/run` installs what is missing and calls `make test`.
Records too long for CI are make targets whose results are kept in the notes of doc/:

| command | record |
|---|---|
| `make -j2 crossed`, `make -j2 crossed_adc`, `make -j2 vco_loaded` | comparator, vco and ntf at seven crossed corners, the whole converter at the worst crossing, the vco bench with the real samplers ("Crossed corners") |
| `make chain`, `make chain_tight` | the model bench's chain, comparator and gm-noise decks at the three corners, and the chain at reltol 1e-5 ("Model chain") |
| `make sine` | the whole converter on transistors and the model on one coherent -3 dBFS sine at tt, about an hour of one core (datasheet, "The model against the transistors") |
| `make piece`, `make piece_tighter` | sixteen conversions of the sine deck at tt with the stage errors saved, at the configuration's settings and at reltol 1e-4 side by side, and the tighter check at reltol 1e-5 ("Stage errors inside the converter") |
| `make supply` | the window deck alone at 1.62 and 1.98 V at each corner's process and temperature: K against supply |
| `make -j3 powerup_crossed` | the power-up deck once at each crossed corner (datasheet, "Power-up") |
| `make datasheet` | the datasheet's plots from the model bench's parameter files of the last `make test` |

`make sine` and `make datasheet` draw with matplotlib, which they need beside the packages below.

The project needs `signoff` (the sign-off command on PATH), ngspice 45 with XSPICE d_cosim, Icarus
Verilog 13, Magic, netgen and KLayout for the drawn array, OpenROAD, Yosys and OpenROAD-flow-scripts
under `$FLOW_HOME` for the logic's flow, the sky130A kit under `$PDK_ROOT`, and
Python 3 with numpy, pytest and gdstk. signoff's last line is its verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Layout

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; `vco_mash_core.spice` is the top; `cap_array.spice` is written by `cap_array.py` |
| layout/ | `cap_array.py`, the gdstk script that draws the capacitor array (build/gds/cap_array.gds, not committed) and prints its gradient check |
| rtl/ | conversion logic (SystemVerilog) and its d_cosim wrapper |
| flow/ | the logic's stock-flow configuration, constraints, post-tree repair, OpenSTA script, activity testbench and the script that runs them |
| benches/ | ngspice decks, one a row of the specification, their post-processing, and the crossed-corner configuration |
| vcomash/ | Python product code: design constants, code combination, frequency and linearity measurement, the model (`model.py`), its spectrum measurement, the model bench's transistor runs (`chain.py`), the readout level widths (`widths.py`) and the stage errors of a piece run (`stage_errors.py`) |
| sizing/ | gm/Id, current-density, gain and inverter-delay tables from ngspice, and their generator |
| signoff/ | the locked limits, the converter's and the array's configurations, and the pending list |
| tests/ | pytest and Icarus tests; self-written inputs in tests/cases/; planted faults in tests/faults/ |
| doc/ | the datasheet and its plots, design review table, design failures, crossed corners, the model chain, the stage errors and the logic's flow notes, the pictures of the array and the routed logic and their scripts |

![drawn capacitor array](doc/cap_array.png)

## Changes to the plan's ports

The blocks keep the plan's ports except where a later finding or a simulation asked otherwise:

| block | change | reason |
|---|---|---|
| ring_counter | ports `in q0 q1 r0 r1`: the count is also retimed on tap 0's falling edge | a count sampled within one flip-flop delay of tap 0's edge read 10 levels off; the decoder reads the copy half a cycle from its step (review case R2-1) |
| core, logic | 18 phase samplers; `cntp[3:0]`, `cntn[3:0]` | the retimed count bits |
| bias | port `c2rst` | while C2 is reset a 2 x 11 kOhm divider charges vcm and both C2 from 0 V in the reset; the 0.9 MOhm string alone needs about 2 us |
| bootstrap_switch | no `smpb` port | the complement is made inside, beside the switch that uses it |
| phase_sampler | `inb` tied to vcm | every decision sees at least 0.6 V, so one small pair serves |
| core | supply pins `vdd_bias vdd_dac vdd_cmp vdd_vco vdd_buf vdd_smpl vdd_drv` in place of `vdd`, and `vref_bias` beside `vref` | one pin a block group, as an analog macro keeps quiet and noisy supplies apart; the adc bench feeds each through its own ammeter and prints each group's power |
| logic | smp, bt and c1rst high and every d low while rst_n is low | with the sampling switches off in reset the top plates floated below ground (tn -0.64 V at tt) |
| gm_stage | tails and pair on at every cycle; `en` steers the pair's drains into the rings in the window and into a dump diode outside it | the switched tails kicked vbp by 67 mV and the ring supplies stepped within 2 ns at each opening: w 0.14 to 0.27 level (Design failures, "Window transient") |
| ring_vco | a 150 fF MIM capacitor on each ring's supply | spreads the window's current step over more than a level |
| core | 10 phase buffers in place of 12: each counter is clocked from its ring's tap-0 buffer, the one that feeds the tap-0 sampler | a tap 0 with two buffers made its levels 1.3 and 0.9 against the others (Design failures, "Readout level widths") |
| phase_buffer | a skew stage and two restoring inverters after the starved stage | delays falling taps against rising ones to even the level widths |

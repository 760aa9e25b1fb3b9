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
                                   gm stage (lvt PMOS pair, on in the window) -> ring p, ring n (5 stages)
                                     -> phase buffers (12) -> phase samplers (18: 5 taps + 4 count bits a ring)
                                     -> logic: decode, difference, unwrap
y[n] = alpha V(dsar[n]) + (dvco[n] - p dvco[n-1]) / G,   G = K (1 - p) s
```

## Results

Every figure below comes from the `signoff run` of CI (`.ci/run` on a clean clone, 2026-12-20), on the
schematic: every block is transistors from the kit with estimated wire loads, nothing is drawn or
extracted yet. Nothing here comes from a model, because the model is not built yet.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| transfer_typical: combined-code error at -0.5, 0, +0.5 FS, before trim | <= 1 % FS | 0.067 % | | | met |
| transfer: the same at every corner | <= 1 % FS | 0.067 % | 0.113 % | 0.250 % | met |
| power from vdd and vref (tt, 1.8 V, 27 C) | <= 500 uW | 160.4 uW | | | met (also the 300 uW stretch) |
| comparator_delay at 1 mV, worst polarity | <= 4 ns | 1.22 ns | 2.36 ns | 0.89 ns | met |
| vco_nonlinearity over +/-30 mV | <= 1 % | 0.108 % | 0.121 % | 0.078 % | met |
| ntf_zero, 8 fixed-seed mismatch samples a corner | 0.78-0.82 | 0.8001-0.8013 | 0.7999-0.8007 | 0.7994-0.8021 | met |
| review_stale_count, review_mean_lock (the project's own rows, logic in Icarus) | 0 failed checks | 0, 0 | | | met |
| sndr, gain_estimate, gain_agreement | model rows | | | | pending: the model is not built |
| logic_bench, logic_reset, flow_* | logic rows | | | | pending: bench, reset row and flow not built |

For the record (the same CI run unless said): the whole converter at tt uses dsar 7-8, 15-16 and
23-24 and dvco from 0 to 7 levels at the three inputs; power is 104.9-111.8 uW at ss_cold and
395-401 uW at ff_hot (where only the specification's tt figure is judged). From signoff sim runs of
the same benches on 2026-12-20 (schematic): integration-pair gain g = 5.04 at tt; K = +492 levels/V at
tt, +499 at ss_cold and +378 at ff_hot, window centre 189 MHz and idle 33 MHz at tt. The ntf bench
of the CI run measures alpha from a one-unit DAC step: 0.987-0.989 over the tt samples and
0.985-0.991 over all corners; the reconstruction uses 0.987. The comparator noise (1.6 mV rms at tt,
2.35 mV at ff_hot) is an estimate from a .noise run made while sizing, which is not kept as a bench;
it is not a transient figure.

Checks that were reduced, with their reason:

- The vco bench loads the 18 sampled nets with 2 fF each in place of the phase samplers, to keep it
  near one core-minute a corner. A run with the real samplers (clock held low) on an earlier ring
  gave the same K and nonlinearity to four digits; it was not repeated on the final ring. The adc
  bench has the real samplers.
- The whole-converter bench is the longest run: 7 to 17 core-minutes a point depending on the load
  of the machine, nine points in all. The CPU budget of the plan (about 5 core-minutes a point,
  90 core-minutes for CI) is exceeded. `.ci/run` took 1286 s on 8 cores (2026-12-20), 1260 s of it in
  the signoff spec check; a 2-core machine needs roughly two and a half times as long.

## Commands

| command | what it does |
|---|---|
| `make` | main job: builds the logic and runs the whole converter (adc bench) at the typical corner, then prints its table |
| `make test` | what CI runs: the project's own tests (pytest, Icarus), `signoff run` on every configuration in signoff/, then prints signoff/pending |

Both work on a fresh machine of this kind; `.ci/run` installs what is missing and calls `make test`.

The project needs `signoff` (the sign-off command on PATH), ngspice 45 with XSPICE d_cosim, Icarus
Verilog 13, the sky130A kit under `$PDK_ROOT`, and Python 3 with numpy and pytest. signoff's last
line is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which CI prints.

## Layout

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; `vco_mash_core.spice` is the top; `cap_array.spice` is written by `cap_array.py` |
| rtl/ | conversion logic (SystemVerilog) and its d_cosim wrapper |
| benches/ | ngspice decks, one a row of the specification, and their post-processing |
| vcomash/ | Python product code: design constants, code combination, frequency and linearity measurement |
| sizing/ | gm/Id, current-density, gain and inverter-delay tables from ngspice, and their generator |
| signoff/ | the locked limits, the configuration, and the pending list |
| tests/ | pytest and Icarus tests; self-written inputs in tests/cases/ |
| doc/ | design review table, design failures |

## Changes to the plan's ports

The blocks keep the plan's ports except where a later finding or a simulation asked otherwise:

| block | change | reason |
|---|---|---|
| ring_counter | ports `in q0 q1 r0 r1`: the count is also retimed on tap 0's falling edge | a count sampled within one flip-flop delay of tap 0's edge read 10 levels off; the decoder reads the copy half a cycle from its step (review case R2-1) |
| core, logic | 18 phase samplers; `cntp[3:0]`, `cntn[3:0]` | the retimed count bits |
| bias | port `c2rst` | while C2 is reset a 2 x 11 kOhm divider charges vcm and both C2 from 0 V in the reset; the 0.9 MOhm string alone needs about 2 us |
| bootstrap_switch | no `smpb` port | the complement is made inside, beside the switch that uses it |
| phase_sampler | `inb` tied to vcm | every decision sees at least 0.6 V, so one small pair serves |

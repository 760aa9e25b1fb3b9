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

RESULTS_TABLE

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

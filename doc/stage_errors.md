# Stage errors inside the converter

A transient of the whole converter has no thermal noise, so what it shows beyond the noiseless model
is an error of the circuit or of the simulator. We take sixteen conversions of the sine deck at tt
(the piece: reset, two conversions before the first valid code, twelve recorded), save each ring's
taps, the phase buffers' outputs, c2p - c2n and tp - tn, and split the error of every recorded
conversion into the four places where it can enter:

| term | definition | reaches y through | in-band factor (white, OSR 10) |
|---|---|---|---|
| e_r, residue | r - (x - alpha V(dsar)), r = tp - tn before ns0 | 1 | 0.1 |
| e_i, integrator | Vint[n] - p Vint[n-1] - (1 - p) s r[n] | 1 / ((1 - p) s) | 0.1 |
| w, window transient | D[n] - K Vint[n] - c, D the advance of phase_p - phase_n over a conversion from the tap crossings | (1 - p z^-1) / G | 0.0066 |
| readout | dvco[n] less the timed advance between the two ph_clk instants | (1 - z^-1)(1 - p z^-1) / G, a reading's own error | 2.85e-4 |

K and c are a line through the twelve windows, G = K (1 - p) s. The decks are benches/piece.sp
(the configuration's settings), benches/piece_tight.sp and benches/piece_tighter.sp; `make piece`
runs the first two side by side and prints their stage errors (benches/stage_errors.py, product code
in vcomash/stage_errors.py with its tests). Every figure below is from the schematic blocks with the
extracted array, logic in Icarus by d_cosim, at tt, 2026-12-20. The machine's yardstick, the comparator
deck alone (`signoff sim signoff/vco_mash.toml comparator --corner tt`), took 5.4 s of analysis
CPU with five other runs on the machine.

## Before the mend of the VCO stage

| figure | reltol 1e-3, bypass, 200 ps | reltol 1e-4, no bypass, 50 ps |
|---|---|---|
| analysis CPU | 661 s | 2339 s |
| K over the twelve windows (levels/V) | 475.0 | 458.4 |
| e_r rms (uV), of it gain and delay | 720 (+0.14 %, 1.5 ns) | 800 (+0.17 %, 0.6 ns) |
| e_r left after gain and delay (uV rms) | 248 | 300 |
| e_i rms (uV), referred to y | 61, 387 | 56, 356 |
| w (level rms, two degrees of freedom out) | 0.27 | 0.20 |
| readout, a reading's own error (level rms) | 0.54 | 0.64 |
| SNDR that each term alone allows: e_r, e_i, w, readout | 68.4, 73.8, 66.1, 73.9 dB | 67.5, 74.5, 68.4, 72.1 dB |
| all four, white | 63.2 dB | 63.8 dB |
| all four with e_r's gain and delay taken out | 64.6 dB | 65.7 dB |

Two rings truncated to a level read with 0.41 level rms, so the readout's excess (0.54 to 0.64) is
the uneven level widths and the samplers' decisions. e_r follows x (correlation 0.94): a gain error
of +0.14 % and a sampling delay, neither of which costs SNDR; what is left allows 77.7 dB.

## What the simulator contributes

The two runs take the same SAR codes for six conversions and part after that. Over those six:

- Vint and r agree within 0.02 mV rms, and e_r moves by 19 uV rms a conversion: the residue error is
  the circuit's.
- e_i moves by 26 uV rms on about 60 uV: partly the solver's. Referred to y it allows 74 dB in either
  run, so it does not set the SNDR.
- Each window's timed advance moves by 0.49 level rms and K by -3.5 %: at the configuration's
  settings w is mostly the solver's. At the tighter settings w is 0.20 level, close to the window
  deck's 0.19 level on the same circuit (reltol 1e-4, 20 windows).
- The readout depends on the rings' absolute phases, which part between runs, so only its rms can
  be compared: 0.54 against 0.64 level, within the 20 % that twelve readings resolve.

So a transistor SNDR, or any figure that rests on w, cannot be quoted from the configuration's
settings (reltol 1e-3, device bypass, 200 ps): w moves by more than its own budget. The transfer
rows, which average eight conversions of a DC input, are not affected (R3-5 and the Model chain
note hold them). The piece at reltol 1e-5, bypass off and a 20 ps step checks the tighter settings:
the same twelve conversions at reltol 1e-5, bypass off and a 20 ps step (5529 s of analysis CPU,
`make piece_tighter`) take the same SAR code at every conversion as the reltol 1e-4 run; each
window's timed advance moves by 0.055 level rms, Vint by 0.007 mV and r by 0.012 mV, e_r by 7 uV and
e_i by 1.5 uV rms a conversion. w goes from 0.203 to 0.216 level, the readout from 0.640 to 0.655 level,
K by -0.4 %, and the four terms together allow 63.77 and 63.50 dB (65.72 and 65.34 dB with the
residue's gain and delay out). A transistor SNDR may therefore be quoted from reltol 1e-4, bypass off
and a 50 ps step, with about 0.3 dB of uncertainty from the simulator; not from the configuration's
settings.

## After the mend

The piece was run again at tt on the mended VCO stage (gm stage steered, ring supplies decoupled,
counters clocked from the tap-0 buffers, buffers with their skew stage), at the configuration's
settings (730 s of analysis CPU, `make piece`, out build/piece_mended). The rings' idle now settles
over the first conversions after reset (their supplies carry 150 fF), so the first three recorded
windows have no whole idle period to be timed from and nine conversions are analysed.

| figure | before, reltol 1e-3 | after, reltol 1e-3 |
|---|---|---|
| K over the recorded windows (levels/V) | 475.0 | 499.1 |
| e_r rms (uV), left after gain and delay | 720, 248 | 531, 271 |
| e_i rms (uV), referred to y | 61, 387 | 82, 526 |
| w (level rms) | 0.27 | 0.044 |
| readout, a reading's own error (level rms) | 0.54 | 0.67 |
| SNDR that each term alone allows: e_r, e_i, w, readout | 68.4, 73.8, 66.1, 73.9 dB | 71.1, 71.2, 82.4, 72.3 dB |
| all four, white | 63.2 dB | 66.6 dB |
| all four with e_r's gain and delay taken out | 64.6 dB | 67.9 dB |

w inside the converter fell from 0.27 to 0.044 level at the same solver settings, close to the window
deck's 0.022 level at tt: with the window's current step spread over more than a level, the solver's
part has gone as well. The residue, the integrator and the readout are now the three terms of like
size. The integrator error grew from 61 to 82 uV rms; at the configuration's settings half of it was
the solver's before the mend, so it is not yet known how much of the growth is the circuit's.

The same piece at reltol 1e-4, bypass off and a 50 ps step (6511 s of analysis CPU, with the machine
shared; its operating point alone took about an hour) times all twelve recorded windows:

| figure | before, reltol 1e-4 | after, reltol 1e-4 |
|---|---|---|
| K over the recorded windows (levels/V) | 458.4 | 481.7 |
| e_r rms (uV), left after gain and delay | 800, 300 | 800, 299 |
| e_i rms (uV), referred to y | 56, 356 | 64, 407 |
| w (level rms) | 0.20 | 0.058 |
| readout, a reading's own error (level rms) | 0.64 | 0.45 |
| SNDR that each term alone allows: e_r, e_i, w, readout | 67.5, 74.5, 68.4, 72.1 dB | 67.5, 73.4, 79.7, 75.6 dB |
| all four, white | 63.8 dB | 65.8 dB |
| all four with e_r's gain and delay taken out | 65.7 dB | 69.6 dB |

At these settings the mend takes w from 0.20 to 0.058 level and the readout from 0.64 to 0.45 level,
near the 0.41 level of two rings truncated to a level; the residue error's gain and delay are now the
largest term, and with them out the four terms allow 69.6 dB, against the noiseless model's 70 to
75 dB. Over the six conversions where the two settings take the same SAR code, Vint moves by 0.054 mV
rms, r by 0.030 mV, each window's advance by 0.08 level and e_i by 32 uV rms a conversion: e_i is
still partly the solver's at the configuration's settings, which is why its 82 uV there stands
against 64 uV here. The figures of record for the mended circuit are those at reltol 1e-4.

Correlation of each term with x and with x^2 over the recorded conversions, reltol 1e-4 (x spans
-0.64 to +0.33 FS over the piece, so x and x^2 are not independent; twelve conversions resolve a
correlation to about +/-0.3):

| term | before: with x, with x^2 | after: with x, with x^2 |
|---|---|---|
| e_r after its gain and delay | 0.00, 0.00 | 0.00, 0.00 |
| e_i | 0.25, -0.10 | 0.24, -0.08 |
| w | -0.50, 0.45 | -0.32, 0.28 |
| readout | 0.15, -0.17 | 0.14, -0.36 |

No term follows x or x^2 beyond what twelve conversions resolve, except w before the mend, whose
error then moved with the opening phase that the input sets; a bow of the front end (an even-order
term of e_r) does not show at this resolution, and the front-end deck that would measure it is not
built yet.

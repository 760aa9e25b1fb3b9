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

AFTER_MEND_RESULT

# Crossed corners

The sign-off holds three corners (tt, ss_cold, ff_hot), each with process, supply, temperature and
passives moving together. We ran each block's shortest bench once more at seven crossings of those
settings, which CI does not run. benches/crossed.toml includes the sign-off configuration and adds the
crossings as corners, so CI never sees them. `make -j2 crossed` runs the comparator, vco and ntf benches
at every crossing, nominal only (`--samples 0`), and `make -j2 crossed_adc` runs the whole converter at
the worst crossing for the VCO readout.

Every figure on this page comes from the schematic (transistors from the kit with estimated wire
loads), from `signoff sim benches/crossed.toml BENCH --corner CROSSING --samples 0` run on 2026-12-20.
These runs came before the array was drawn and before two bench changes: the ntf figures are from the
earlier ntf deck (four conversions, the zero from p squared), and the adc figures from the first
cut's adc deck and logic (top plates floating in reset, one supply pin).

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ff_hot_vdd_low | ff | 1.62 V | 125 C | low |
| ss_cold_vdd_high | ss | 1.98 V | -40 C | high |
| ff_hot_rc_high | ff | 1.98 V | 125 C | high |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| sf_typical | sf | 1.8 V | 27 C | nominal |
| fs_typical | fs | 1.8 V | 27 C | nominal |
| ff_hot_rc_high_vdd_low | ff | 1.62 V | 125 C | high |

## Results

Nothing failed, so nothing was mended. The limits are the specification's, except the idle margin,
whose 50 mV floor is the project's own.

| block | bench | crossing | figure | limit | result | mended |
|---|---|---|---|---|---|---|
| comparator | comparator | ff_hot_vdd_low | delay 1.185 ns (g 5.10) | <= 4 ns | pass | none |
| comparator | comparator | ss_cold_vdd_high | delay 1.325 ns (g 4.94) | <= 4 ns | pass | none |
| comparator | comparator | ff_hot_rc_high | delay 0.962 ns (g 5.10) | <= 4 ns | pass | none |
| comparator | comparator | ss_cold_rc_low | delay 2.084 ns (g 4.77) | <= 4 ns | pass | none |
| comparator | comparator | sf_typical | delay 1.362 ns (g 5.00) | <= 4 ns | pass | none |
| comparator | comparator | fs_typical | delay 1.155 ns (g 5.06) | <= 4 ns | pass | none |
| comparator | comparator | ff_hot_rc_high_vdd_low | delay 1.291 ns (g 5.10) | <= 4 ns | pass | none |
| VCO quantizer | vco | ff_hot_vdd_low | nonlinearity 0.067 %, K +315, idle margin 127.3 mV, 0 counter errors | <= 1 %, >= 50 mV, 0 | pass | none |
| VCO quantizer | vco | ss_cold_vdd_high | nonlinearity 0.038 %, K +559, idle margin 164.6 mV, 0 counter errors | <= 1 %, >= 50 mV, 0 | pass | none |
| VCO quantizer | vco | ff_hot_rc_high | nonlinearity 0.127 %, K +377, idle margin 85.3 mV, 0 counter errors | <= 1 %, >= 50 mV, 0 | pass | none |
| VCO quantizer | vco | ss_cold_rc_low | nonlinearity 0.045 %, K +560, idle margin 253.2 mV, 0 counter errors | <= 1 %, >= 50 mV, 0 | pass | none |
| VCO quantizer | vco | sf_typical | nonlinearity 0.043 %, K +514, idle margin 246.6 mV, 0 counter errors | <= 1 %, >= 50 mV, 0 | pass | none |
| VCO quantizer | vco | fs_typical | nonlinearity 0.110 %, K +411, idle margin 129.8 mV, 0 counter errors | <= 1 %, >= 50 mV, 0 | pass | none |
| VCO quantizer | vco | ff_hot_rc_high_vdd_low | nonlinearity 0.057 %, K +325, idle margin 101.6 mV, 0 counter errors | <= 1 %, >= 50 mV, 0 | pass | none |
| integrator | ntf | ff_hot_vdd_low | zero 0.8002 (alpha 0.985) | 0.78-0.82 | pass | none |
| integrator | ntf | ss_cold_vdd_high | zero 0.8005 (alpha 0.989) | 0.78-0.82 | pass | none |
| integrator | ntf | ff_hot_rc_high | zero 0.8010 (alpha 0.989) | 0.78-0.82 | pass | none |
| integrator | ntf | ss_cold_rc_low | zero 0.8000 (alpha 0.985) | 0.78-0.82 | pass | none |
| integrator | ntf | sf_typical | zero 0.8008 (alpha 0.988) | 0.78-0.82 | pass | none |
| integrator | ntf | fs_typical | zero 0.8006 (alpha 0.987) | 0.78-0.82 | pass | none |
| integrator | ntf | ff_hot_rc_high_vdd_low | zero 0.7998 (alpha 0.989) | 0.78-0.82 | pass | none |
| converter | adc | ff_hot_rc_high, vin -0.5 | code error 0.111 % FS | <= 1 % FS | pass | none |
| converter | adc | ff_hot_rc_high, vin 0.0 | code error 0.120 % FS | <= 1 % FS | pass | none |
| converter | adc | ff_hot_rc_high, vin +0.5 | code error 0.338 % FS | <= 1 % FS | pass | none |

The ring counters' keepers, which the plan names as exposed at sf and fs, counted with no error at
both. K spans +315 to +560 levels/V over the crossings, against +378 to +499 at the locked corners.
The adc bench reconstructs with K_nom before trim, so its code errors below include this gain
error on the VCO part of y.

## Idle margin

Outside the window each ring runs on its idle tail alone, and its taps swing from 0 V to a high level
well under vdd. The phase buffers must still trip on that level, or every tap sample reads 0 and only
the counts move. The vco bench measures the margin in the same run. A replica phase_buffer on the
same vbb and supply is ramped slowly from 0.1 to 0.9 V, and its input where its output crosses vdd/2
is the trip point. A check run with the ramp falling instead (ff_hot_rc_high) gave 412.1 mV against
413.4 mV rising, so the buffer's own delay moves the figure by about 1 mV. The high level is the mean of the cycle peaks of each tap between 60 ns and the
window's lead, and the margin is the lowest tap of both rings less the trip point.

| corner or crossing | vdd | res, cap | high level (p, n) | trip point | margin |
|---|---|---|---|---|---|
| tt | 1.8 V | nominal | 688.7, 688.5 mV | 536.1 mV | 152.4 mV |
| ss_cold | 1.62 V | high | 807.0, 807.0 mV | 572.7 mV | 234.3 mV |
| ff_hot | 1.98 V | low | 528.8, 528.8 mV | 424.9 mV | 103.9 mV |
| ff_hot_vdd_low | 1.62 V | low | 524.3, 524.3 mV | 397.0 mV | 127.3 mV |
| ff_hot_rc_high | 1.98 V | high | 498.8, 498.9 mV | 413.4 mV | 85.3 mV |
| ff_hot_rc_high_vdd_low | 1.62 V | high | 494.8, 494.9 mV | 393.2 mV | 101.6 mV |

The locked corners are from `signoff sim signoff/vco_mash.toml vco --corner CORNER` (tt and ff_hot)
and `signoff sim benches/crossed.toml vco --corner ss_cold`, 2026-12-20, schematic.

Res and cap high cost 25.8 mV of margin at ff, 125 C and 1.62 V (127.3 against 101.6 mV), and 18.5 mV
at 1.98 V (103.9 against 85.3 mV). The higher reference resistance lowers the idle current and with it
the rings' high level by 30 mV, while the trip point, which follows the same reference current
through the buffers' starving device, falls by only 4-12 mV. The supply acts the other way round
from what one would first expect. The idle high level hardly moves with vdd (the ring runs from its
own current-fed supply), but the trip point rises 28 mV from 1.62 to 1.98 V, so the high supply is
the smaller margin. The smallest margin of all the crossings is 85.3 mV, at ff, 125 C, 1.98 V and
res high, which is also the crossing we chose for the whole-converter runs.

Two of the project's rows hold this margin at ff_hot in CI, each with its measured res-high loss
added to 50 mV: vco_idle_margin_low_supply (at 1.62 V, at least 75.8 mV) and vco_idle_margin (at
ff_hot's own 1.98 V, at least 68.6 mV).

## Whole converter at the worst crossing

`make -j2 crossed_adc` (WORST_CROSSING = ff_hot_rc_high) ran the adc bench at -0.5, 0.0 and +0.5 FS.
Each point took 9 to 11 minutes of wall time, two at a time on a machine shared with other work.

| vin | code error | dsar | dvco | power |
|---|---|---|---|---|
| -0.5 FS | 0.111 % FS | 7-8 | -1 to 5 | 389.8 uW |
| 0.0 | 0.120 % FS | 15-16 | 0 to 5 | 386.1 uW |
| +0.5 FS | 0.338 % FS | 23-24 | 0 to 5 | 382.1 uW |

The dvco range (-1 to 5 levels) is well inside the +/-20 levels that the readout resolves.

## The vco bench with its real loads

The vco bench stands 2 fF in for each of the 18 phase samplers. benches/vco_loaded.sp shares the vco
bench's body (benches/vco_common.inc) and puts the real phase_sampler cells on the final ring's
buffers and counters instead, with inb on vcm and the sample clock held low through a ctrl_driver, as
the logic holds it through the window. `make -j2 vco_loaded` runs both at the locked corners
(`signoff sim benches/crossed.toml vco_loaded --corner CORNER` and the same for vco, 2026-12-20,
schematic).

| corner | bench | K (levels/V) | nonlinearity | centre | idle p, n | idle margin | analysis CPU |
|---|---|---|---|---|---|---|---|
| tt | vco | +492.2 | 0.089 % | 189.31 MHz | 33.15, 33.14 MHz | 152.4 mV | 72.6 s |
| tt | vco_loaded | +492.5 | 0.072 % | 189.29 MHz | 33.15, 33.16 MHz | 152.5 mV | 221.5 s |
| ss_cold | vco | +499.4 | 0.113 % | 157.24 MHz | 28.30, 28.29 MHz | 234.3 mV | 47.4 s |
| ss_cold | vco_loaded | +500.1 | 0.102 % | 157.25 MHz | 28.30, 28.30 MHz | 234.3 mV | 268.4 s |
| ff_hot | vco | +377.8 | 0.089 % | 217.50 MHz | 32.69, 32.67 MHz | 103.9 mV | 72.7 s |
| ff_hot | vco_loaded | +377.4 | 0.101 % | 217.56 MHz | 32.68, 32.68 MHz | 103.9 mV | 265.8 s |

The stand-ins give K within 0.15 %, the frequencies within 0.05 % and the nonlinearity within 0.02
points of the real loads, at every locked corner. The buffers draw 3-7 % less in the window with the
real samplers than with 2 fF, so the stand-ins err slightly on the heavy side.

Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below was shown with a failing case; the plan was fixed and no requirement was eased.
A second review of the plan added R2-1 and R2-2, a review of the first cut added R3-1 to R3-7, and a
review of the built specification against the one transistor sine added R4-1 to R4-12.
The last column names the test or run that covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Complementary switching moves tp - tn by a whole 75 mV unit, so the SAR residue is one-sided
       (0 to 75 mV); Vint reaches 12.8 mV, d_vco wraps and SNDR falls to 43.6 dB.
     - serious
     - The P-side termination unit follows smp (btp drops when smp falls), a fixed half-unit shift
       that places each code's level at the centre of its step. It does not centre the residue
       (R3-1): the fifth decision is applied to the DAC, so the residue still lies in 0 to 75 mV, the
       loop settles with a mean Vint of about 6 mV, and the MASH cancels the one-sided residue at a
       cost of 3 of the 20 levels of range.
     - adc bench: dsar and dvco ranges, the share of dsar codes at the upper value and the mean
       dvco at zero input (R3-1); tests/rtl/tb_phases.sv checks that bt follows smp; the model's
       sndr row, met at every corner (model bench). The transistor runs also showed that btp must step after
       the sampling switches open (Design failures, "Termination unit timing").
   * - DR2
     - The top-plate parasitic attenuates DAC steps but not the input: 15 fF gives 1.17 % FS at
       +0.5 FS at ff_hot, over the 1 % transfer row.
     - serious
     - alpha = Cdac/(Cdac + Cp_top) from the netlist capacitances is a design constant of the
       reconstruction; Cp_top is held to 13 fF a side.
     - transfer and transfer_typical rows; the ntf bench prints alpha from a one-unit DAC step.
   * - DR3
     - A PMOS pair wired intp to ring p gives K < 0; the calibration returns only the magnitude and
       SNDR falls to 45 dB while the transfer rows still pass.
     - serious
     - gm pair cross-coupled (intn drives ring p); K is taken with its sign from the vco bench.
     - vco bench prints K with its sign; the planted fault gm_outputs_swapped fails the sndr_typical
       row (model bench); tests/test_model.py holds a K of the wrong sign and a K twice too large
       against the rows.
   * - DR4
     - At zero input d_sar is a period-2 cycle, so the readout error is deterministic and the gain
       estimate errs by -3.2 to +8.5 %.
     - serious
     - ph_clk on an LFSR-chosen idle cycle whitens the readout; the known readout variance is removed
       in the calibration.
     - tests/rtl/tb_slots.sv (slot use over a whole LFSR period); tests/test_model.py calibrates over
       200 ring-phase draws (every one within 3 %); the gain_estimate row, met at tt and open at
       ss_cold and ff_hot (signoff/pending).
   * - DR5
     - The tuning gain of a 100 MHz ring with gm/Id 5 reaches only K = 375/V; the quantization line of
       the budget was half its two-ring value.
     - serious
     - Ring centre near 200 MHz in the window, lvt pair near gm/Id 8, K_nom = 500.
     - vco_nonlinearity row; the vco bench prints K from interpolated crossings over 20 periods.
   * - DR6
     - A mod-10 phase difference holds only +/-5 levels; readout and offsets exceed it and the VCO
       stage alone limits SNDR to 52.7 dB.
     - serious
     - A 2-bit cycle count per ring (40 states, +/-20 levels), unwrapped around a running mean.
     - tests/rtl/tb_decode.sv (all 40 states); adc bench dvco range; the model's sndr row with
       fixed-seed gm-pair, comparator and ring offsets.
   * - DR7
     - Above 0.975 FS the SAR saturates, Vint climbs and d_vco wraps: non-monotonic codes.
     - serious
     - The count absorbs the residue just past the SAR range; y is clamped and flagged (ovr) at
       over-range; the datasheet states the linear input range.
     - tests/rtl/tb_mean.sv (over-range flag); tests/rtl/tb_logic.sv against its reference model;
       tests/test_model.py sweeps DC to +/-1.05 FS (monotonic, flagged at both ends); the datasheet
       states the linear range from the same sweep (-0.97 to +0.98 FS at tt).
   * - DR8
     - C1 and C2 near 0 V at power-up make the integration pair's gain 12-22 and the loop unstable for
       the first conversions.
     - serious
     - C1 reset to vcm each conversion, C2 reset to vcm while rst_n is low, valid low for two
       conversions.
     - adc bench starts from rst_n with no .ic; tests/rtl/tb_reset.sv; the logic_reset row (reset
       asserted in every cycle and both clock phases).
   * - DR9
     - pfet_01v8 has |Vt| of 0.95 to 1.1 V, so a regular PMOS pair at 0.6 V common mode needs 1.9 to
       2.2 V.
     - serious
     - pfet_01v8_lvt input pairs (L >= 0.35 um); each block states its stack at ss_cold.
     - comparator_delay and vco_nonlinearity rows at ss_cold.
   * - DR10
     - kT/C at cap-low, p away from its design value and DAC mismatch over seeds leave 1.7 dB of
       margin at ff_hot, not 4.4 dB.
     - serious
     - Budget at cap low; p landed within 0.005 and estimated in the calibration; DAC line as the
       90th percentile; the model's seed fixed before its first result.
     - ntf_zero row (8 mismatch samples a corner); the sndr row at ff_hot (64.4 dB, model); the
       model bench prints the p and alpha it uses.
   * - DR11
     - The CPU estimate counted only the adc runs; the whole run is 157 core-minutes.
     - minor
     - A budget for each bench; faults aimed at short benches.
     - CI time and core-minutes recorded in the README (254.6 core-minutes in the last run, over
       the budget).
   * - R2-1
     - One cycle count per ring changes one flip-flop delay after tap 0's edge; a ring sampled in that
       delay reads 10 levels off, and about 1.1 % of samples per ring add 1.0e-7 V^2 in band.
     - serious
     - Each ring_counter also retimes its count on tap 0's falling edge; the decoder reads the copy
       that is half a cycle away from changing (4 more samplers, 18 in all).
     - the project's row review_stale_count (tests/rtl/tb_decode.sv: all 40 states, stale counts at
       states 0 and 5, single bubbles), run by signoff.
   * - R2-2
     - After a full-scale input the running mean follows a wrapped d_vco and locks 40 levels off,
       leaving every later code 8 % FS low until reset.
     - serious
     - The mean is frozen while dsar sits at an end code and clamped to +/-8 levels; the over-range
       flag holds until dsar leaves the end code.
     - the project's row review_mean_lock (tests/rtl/tb_mean.sv: over-range at +1.3 V, slow return,
       clamp in both directions), run by signoff. No transistor row applies more than 0.5 FS yet.
   * - R3-1
     - The fifth decision is applied to the DAC, so the residue lies in 0 to 75 mV whatever the btp
       shift: at zero input dsar runs a period-5 pattern (about 40 % of codes at 16) and the mean
       dvco is 2 to 3 levels. A model of an alternating pattern calibrates G to -5.9 to +6.6 %.
     - serious
     - The plan states the as-built behaviour (DR1 corrected); the model steps the SAR as built and
       is checked against the adc bench's zero-input pattern.
     - adc bench prints dsar_upper_share and dvco_mean at every corner; tests/test_model.py holds the
       model's zero-input pattern to those figures at each corner; the gain_estimate row.
   * - R3-2
     - A joint fit of p and G returns p from 0.77 to 1.00, and G up to 19 % off.
     - serious
     - Only G is estimated; p is taken from the corner's ntf run on the extracted array.
     - ntf bench prints the zero on the extracted array at every corner; the model bench takes p
       from its own ntf run; the sndr and gain_estimate rows.
   * - R3-3
     - Subtracting only the readout variance biases the gain estimate by +3.3 % at tt and +5.5 % at
       ff_hot once the rings' thermal noise is present.
     - serious
     - The VCO stage's own variance is the part of var(d2) that the SAR codes do not explain, taken
       from the same zero-input record (R6-1).
     - gain_estimate and gain_estimate_logic rows at every corner; tests/test_model.py shows the bias
       of the plain ratio and checks the own variance against a record with ns0 held off.
   * - R3-4
     - The first cut's CI used about 275 core-minutes with the later parts still to come, so a
       2-core machine would pass CI's 120-minute stop.
     - serious
     - Whole CI held to 150 core-minutes; adc and ntf decks shortened without changing what they
       measure; each bench's core-minutes recorded.
     - the README's CPU table, from the CI runs. The CI run with the model, the logic bench and the
       flow used 254.6 core-minutes, over the 150, on a machine that ran the unchanged decks at half
       the speed of the earlier run (about 130 core-minutes at that speed, an estimate); the adc deck
       misses its share (8.5 to 12.0 core-minutes a point then, 18.1 to 22.2 now, against 6), because
       ngspice runs the co-simulated converter at a truncation tolerance of 1 and a looser one
       corrupts the loop.
   * - R3-5
     - The configuration's KLU stops .noise, and at reltol 1e-3 a gain from 6 mV Vint steps errs by
       10 to 16 %.
     - serious
     - The .noise deck uses the sparse solver; the G_t chain holds Vint to 0.05 mV, shown by one
       tighter rerun.
     - model bench: the comparator's .noise deck uses the sparse solver; the chain at reltol 1e-4 and
       its rerun at 1e-5 give G_t 76.81 and 76.93 at tt (note "Model chain"); gain_agreement row, met
       at every corner.
   * - R3-6
     - The capm spacing puts the four single units 2.4 um off centre, so a 0.01 % weight-shift test
       fails by design.
     - minor
     - The gradient test is held in % of full scale, with one b4 unit moved to a corner as the known
       answer that must fail.
     - tests/test_cap_array_layout.py.
   * - R3-7
     - The worst crossing for the idle swing (ff, 125 C, res high, 1.62 V) is not a locked corner, and
       a new corner would rerun every locked row.
     - minor
     - The crossing is measured once and recorded; a project row at ff_hot and 1.62 V holds the
       idle-swing margin with the measured res-high sensitivity added to its limit.
     - the crossed-corner record ("Crossed corners"); the project rows on the idle margin.
   * - R4-1
     - One 128-conversion transistor sine (6 in-band bins) read 59.0 dB, while the noiseless model
       alone spreads 62.4 to 77.9 dB (5-95 %) over signal and ring phases on such a record.
     - serious
     - Segments side by side, each analysed on its error sequence, pooled, and held against the
       model's band for the same segments.
     - not built yet: the segmented transistor sine at tt and ff_hot (a make target outside CI).
       Until then the piece of sixteen conversions splits the transistors' error by stage (note
       "Stage errors inside the converter").
   * - R4-2
     - The sine run's excess needs about 0.6 level rms of ring phase error a conversion; the decks
       run with device bypass and a 200 ps step, so the error may be the simulator's.
     - serious
     - Stage errors from a 16-conversion piece at the configuration's settings and at reltol 1e-4,
       bypass off, 50 ps; a transistor SNDR only from settings that this supports.
     - `make piece` and the piece at reltol 1e-5 and 20 ps, recorded in the note "Stage errors
       inside the converter": at the configuration's settings w is mostly the solver's (each
       window moves 0.49 level between the runs), so no SNDR is quoted from them.
   * - R4-3
     - No bench separates residue, integrator and VCO errors, whose in-band cost differs by 16 dB
       for the same rms.
     - serious
     - e_r, e_i, w and the readout error per conversion with their in-band shares.
     - vcomash/stage_errors.py (benches/stage_errors.py) and tests/test_stage_errors.py; the note
       "Stage errors inside the converter".
   * - R4-4
     - btp falls 0.4 to 0.5 ns after smp while the bootstrap gate may need about 0.6 ns to discharge:
       an even-order bow below what the DC rows resolve.
     - minor
     - Front-end deck at reltol 1e-5, nine DC inputs, with and without a longer btp delay.
     - not built yet: the front-end deck. The piece's residue error (248 to 300 uV rms after its
       gain and delay, 77.7 dB alone) bounds it for now.
   * - R4-5
     - The idle ring's crossings alternate 1.7 and 3.9 ns; a record with ns0 held off over-subtracts
       the readout's variance and G errs by -1.8 % at tt and -3.0 % on average at G = 58.
     - serious
     - Level widths within +/-10 % at every corner or a code-density map in the decoder; the model
       reads with the measured widths and its calibration test runs with them.
     - the project row readout_widths at every corner (model bench); the model reads each ring's
       measured widths; tests/test_model.py runs the 200-draw calibration with tt's and ff_hot's
       measured widths (ff_hot a listed miss: 2 of 200 draws beyond 3 %); gain_estimate, met at every
       corner. The widths row is open (signoff/pending, Design failures "Readout level widths").
   * - R4-6
     - Level widths, bubbles and sampler decisions counted as w would cost 3.6 dB at ff_hot and
       make w <= 0.07 unreachable.
     - serious
     - w is the window transient alone, from tap crossings; the readout is its own line.
     - the project row window_w (model bench's window deck, 20 windows at four opening phases a
       level) and the model's kick against each ring's opening phase; the readout widths apart.
   * - R4-7
     - The monitor's threshold has no single value: supply moves K by 17 % while the idle frequency
       hardly moves.
     - serious
     - Threshold from temperature and supply steps at each process corner; G within 2 % over the
       supply range, or a timed recalibration recorded as a miss.
     - the window deck at 1.62 and 1.98 V at each corner (`make supply`, datasheet "VCO stage"):
       K still moves 7.7 to 17.8 %, so the RTL monitor must add a timed recalibration; the monitor
       and its logic bench case are not built yet.
   * - R4-8
     - At K = 370 y peaks at 32,789 codes inside the linear range, and the clamp reaches 33,437.
     - serious
     - y saturates at +/-32767 and sets ovr; the bench ramps to +/-1.05 FS.
     - not built yet: the reconstruction in RTL and its logic bench ramp.
   * - R4-9
     - A 150 uW logic budget is below today's 282 uW, and the calibration adds about 450 flip-flops.
     - serious
     - Calibration and monitor behind their own clock gates; logic in conversion within 300 uW.
     - not built yet: the flow's power figure of the logic with reconstruction and calibration.
   * - R4-10
     - kv within 3 % of G_t already fails in floating point at ss_cold and ff_hot.
     - minor
     - kv bit-exact to a fixed-point twin and within 0.1 % of the float estimate of the same records.
     - not built yet: the logic bench against the fixed-point twin.
   * - R4-11
     - 8 segments of 128 conversions cost 18 to 54 core-hours a corner.
     - minor
     - 8 segments of 40 recorded conversions, 6 to 18 core-hours.
     - not built yet: the segmented sine's recorded CPU.
   * - R4-12
     - The top plate already carries 14.1 fF (alpha 0.9798 at ff_hot), so a zero switch cannot be
       added within 13 fF.
     - minor
     - alpha >= 0.975 at every corner, re-measured with the switch in place.
     - not built yet: the zero switch and the ntf bench's alpha with it.
   * - R6-1
     - The calibration needs an ns0-off record that the logic cannot take; 5000 plain zero-input
       conversions read G 7-15 % high.
     - serious
     - G from the part of var(d2) that follows alpha V(dsar), in one record.
     - gain_estimate_logic row, every corner.
   * - R6-2
     - Supplies up in 20 ns, rst_n released 200 ns later: a code 139 mV off while valid is
       high; vbpi and vbb settle microseconds late.
     - minor
     - rst_n held 10 us after supplies are up.
     - powerup_settle row, every corner.

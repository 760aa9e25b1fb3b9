# Design failures

Each failure met while designing, with its cause and fix. Figures are from schematic runs at the corner
named.

## Comparator

- **Integration too short, noise too high.** The first cut integrated for 0.13 ns and its .noise estimate
  was 2.4 mV rms at tt and 3.5 mV at ff_hot. Cause: the tail switch dumped 250-380 uA into about 20 fF
  of drain capacitance. Fix: a 40 fF MIM capacitor on each integrating node and a wider pair.
- **Integration-pair gain low.** Five equal units gave g = 4.5-4.75. Cause: the clock edge kicks the
  integration gates about five times harder than the main gates (same 0.8 pF source, five times the
  Cgs), so that pair runs at less overdrive. Fix: integration units 7 % wider (3.2 um against 3.0 um),
  giving g = 4.78-5.10.
- **Slow regeneration at ss_cold.** Over 2 ns after the integrating nodes had tripped. Cause: a
  regular-threshold NMOS cross pair with Vt near 0.7 V. Fix: lvt NMOS and PMOS cross pair, W 2 um.
- **Bench: unequal kickback.** Gain copies shared input nodes. Fix: each input pin has its own source
  resistance and capacitance, and the integration inputs float behind 100 kOhm as C2 does.

## Logic

- **Count selection misread a bubble.** Reading the retimed count in tap states 0-4 and the direct count
  in 5-9 misread a one-tap bubble at tap 0 in states 0 and 5 by a whole ring cycle (9-10 levels). Fix:
  the retimed count is read in states 8-2 and the direct count in 3-7, each away from its own step.
- **Clock-gate latches kept their state through reset.** An asynchronous reset during a cmp_clk high
  phase let the pulse run on to the falling edge. Fix: reset clears the latches.
- **Unwrap and mean update too slow.** In a first rough synthesis, unwrapping and a 16-bit mean update
  in one cycle took 27.6 ns against 12.5 ns at the slow corner. Fix: one step a cycle over cycles 10-2,
  a 6-bit fraction in the mean, registered cycle decodes for the falling-edge flops.
- **Over-range flag from the reset contents.** After a reset with the input at code 0 inside the SAR's
  range (-1.15 V) and the rings 20 levels apart, every valid result was flagged, though each read
  4-5 levels against a mean of 0 (tb_logic, reference model). Cause: the issue in conversion 0
  differences the first readout against the reset phase 0 with the reset code 0, an end code, and
  the flag holds while the code stays at an end code. Fix: that issue's flag is not kept; a case in
  tb_reset covers it.

## Bias and power-up

- **C2 far below vcm after reset.** In the first whole-converter run C2 sat at 0.04-0.47 V when the
  first conversion started, and the integration pair decided wrongly (a top plate swung to -0.65 V).
  Cause: vcm comes from a 0.9 MOhm string with 1.8 pF, which needs about 2 us to charge both C2 from
  0 V. Fix: a 2 x 22 kOhm divider that the bias switches in only while c2rst is high.
- **vcm left the reset at 0.53 V.** Cause: the booster's lvt PMOS switch (4 kOhm) against its NMOS
  switch (0.5 kOhm) unbalanced the divider. Fix: a wider PMOS switch and a lower leg 1 um longer.
- **Codes flagged valid before the bias had settled.** A whole-converter run with every supply and
  vref ramped from 0 V in 20 ns and rst_n released 200 ns after the ramp read frozen phase samples
  and conversions up to 139 mV off at tt while valid was high (a run outside the project's benches,
  not repeated here). Cause: the bias has no start-up state. vbpi and vbb start at vdd on their 1 pF
  decoupling and are pulled down by about 0.5 uA, so the rings' idle tails and the buffers'
  pull-ups come up microseconds after the supplies, while the logic raises valid from the third
  conversion after rst_n; no deck ramped a supply. Fix: the power-up deck and its row
  powerup_settle, and a stated rst_n hold of 10 us after the supplies are up; the bias is unchanged.
- **Power-up deck read late with device bypass.** With the configuration's bypass=1 vbpi slewed
  late (16 mV behind at 2 us at tt), settle read 5.03 us against 4.92 us at reltol 1e-4, bypass off
  and a 50 ps step, and vbb ended about 1.2 mV off (tt, ss_cold and ff_hot read 5.03, 5.87 and
  4.39 us). Cause: the solver's device bypass. Fix: the deck sets bypass=0, at about 1.3 to 1.5
  times the CPU, and then agrees with the tighter run within one ring period. For CI's CPU a 1 ns
  step was tried and left ring periods off by more than 1 % at the run's end, so the post refused
  the run; the deck takes 200 ps over 9 us (5.08 us at tt, 228 s) against 100 ps over 12 us
  (4.94 us, about 550 s).

## Termination unit timing

- **Combined code 5.6 mV high at zero input (0.29-0.57 % FS at tt).** The VCO part of y averaged
  +5.6 mV where the residue averages zero. Cause: btp fell with smp, through drivers as fast as the
  bootstrap switches' turn-off, so part of the half-unit shift drained into the input source while
  the switches still conducted. Fix: two long-channel inverters hold btp back by about 0.4 ns; the
  code error at tt fell to 0.01-0.28 % FS.

## VCO readout at ff_hot

- **Taps lost in idle at ff_hot.** At ff_hot the combined code erred by up to 1.96 % FS and dvco took
  only whole multiples of 10 levels (-10 to 20). Cause: with 1 uA of idle current the rings swung only
  0-0.49 V at 125 C, under the phase buffers' trip point (0.51 V), so the buffered taps stayed low
  through the idle phase and every tap sample read 0; only the counts moved. The VCO bench did not
  show it because its figures come from the window. Fix: twice the idle current (the idle ring now
  reaches 0.53 V) and a wider lvt input in the buffer (trip point 0.42 V at ff_hot); the heavier taps
  lowered K to 428 at tt, so the gm degeneration went from 26 to 19 kOhm (K = 492 at tt). The worst
  code error at ff_hot is now 0.25 % FS.

## Integrator bench

- **Timestep collapse at the sampling edge.** The ntf bench stopped with "timestep too small" when smp
  fell in the second conversion while C2 was preset by .ic and the control driver was a weak stand-in.
  Fix: Vint is now set by a 150 mV input in the first conversion with C2 reset before it, so the bench
  has no .ic; with the real control driver the run is clean.
- **NTF zero scattered from 0.76 to 0.86 under mismatch at ss_cold.** The ratios of successive Vint
  changed by +/-0.02 from one conversion to the next, with or without the VCO window. Cause: numerical,
  not the circuit: reltol = 1e-3 lets each node voltage err by about 0.6 mV, against Vint steps of
  3 mV. Fix: the deck sets reltol = 1e-5 and vntol = 0.1 uV; the nominal zero is then 0.8005 at tt
  with no residual offset, and identical with the window held off.

## Drawn array

Figures from `signoff extract signoff/cap_array.toml`, `signoff run signoff/cap_array.toml --only drc,lvs`
and `signoff sim signoff/cap_array.toml matrix --corner tt` on the extracted layout, 2026-12-20;
figures over the three corners from `signoff run signoff/cap_array.toml` the same day.

- **Units lost their top plate in extraction.** LVS found c1 and c2 two units short and the two tn centre
  units on nets of their own. Cause: a via4 drawn straight over the via3 of a unit; Magic keeps no
  via stacked on a capm contact and dropped the contact. Fix: the two via3 of every unit sit on its
  left arm, and the pad at the centre is free for a via4.
- **Port with no units.** The c2p label sat below the end of its track, so the port was a net of its
  own and the 32 c2p units an unnamed net. Fix: labels placed on the tracks.
- **via2 too near the capm in Magic (capm.8).** Drawn 0.12 um away, but Magic grows via2 by 0.04 um.
  Fix: 0.15 um, a 0.435 um met3 strip for the via2 and a 5.1 um pitch.
- **Slanted centre links.** The 45-degree met5 link snapped under 1.6 um wide, and the met4 link made
  acute notches with the unit arms (met4 spacing). Fix: the met5 link is 1.7 um wide; small met4 fills
  close the notches.
- **Substrate left floating.** The extraction held an untied substrate node coupled to every net.
  Fix: three p+ taps to vss under the c2 strip.
- **p low, 0.7925.** C1's route round the array to its other half (a half ring, about 150 um) weighed
  as much as C2's, where p = C2 / (C1 + C2) needs C2's wiring four times C1's. Fix: the c1 tracks run
  next to the array, alone; the c2 tracks run outside them, 2.5 um wide over a vss met3 strip between
  vss met4 shields, and the c1 exits no longer cross them: p = 0.7996 (p side) and 0.7998 (n side) at
  tt, 0.79955-0.79980 over the three corners.
- **Shielding rule not held at the crossings.** Point symmetry puts each net's halves on opposite
  sides of the centre, and the four centre units put tp and tn on crossing diagonals, so some top-plate
  links must cross another top plate's link: tp (met4) under tn (met5) at the centre, and the c1 and c2
  links round the array (met5 exits over met4 tracks). No layer lies between met4 and met5 for a
  shield. The bottom-plate nets are kept from foreign top plates (at most 0.093 fF, b4n to c2p);
  top-to-top couplings are extracted and printed: tp-tn 1.60 fF, c1p-c1n 1.13 fF, c2p-c2n 1.05 fF,
  tp-c2n and tn-c2p 0.98 fF (units side by side at the edge of the core), c1p-c2p 0.54 fF.

## Whole-converter bench

Figures from the adc bench on the schematic, 2026-12-20: `signoff sim signoff/vco_mash.toml adc
--corner C --at vin=V`, and plain ngspice runs of the same deck at tt for the solver trials.

- **Top plates below ground from power-up.** With the sampling switches off in reset the top plates
  floated: at tt tn started at -0.64 V and stayed near -0.35 V through the reset, forward-biasing the
  junctions of every switch on it, while tp sat at 0.65 V. Fix: smp, bt and c1rst are high while
  reset is held, so the top plates track the input and C1 sits at vcm; they fall as reset ends, one
  cycle before cycle 0, which charges the bootstrap capacitors for the first sample.
- **A 0.2 ns dip to -0.64 V remained at t = 0.** Cause: the DAC inputs stepped from all low (the
  logic outputs before their first event) to the MSB trial before the switches closed. Fix: every d
  is low in reset; the MSB trial is loaded on the falling edge of cycle 0, as in every conversion.
  Over the whole run the top plates now stay within -0.013 to 1.013 V at tt, the lowest being a DAC
  step in a conversion (`signoff sim signoff/vco_mash.toml adc --corner tt --at vin=-0.5,0.0,0.5`,
  2026-12-20, schematic).
- **Looser truncation broke the loop.** With XSPICE bridges in the circuit ngspice cuts trtol from 7
  to 1 for the whole circuit; restoring 7 (`set xtrtol=7`) ran the tt point in 4.5-6 core-minutes
  instead of 11, but the SAR codes at a DC input spread over four codes instead of two (21-25 at
  +0.5 FS, first-cut deck and logic), mean dvco at zero input fell from 3.1 to 1.6 levels against the
  2.95 that 6 mV x K predicts, and at ff_hot, zero input, the combined code erred by 4.57 % FS with
  dvco from -19 to 15. trtol 3 spread the codes as well (22-25). The first conversion alone agreed
  within 30 uV, so the error builds up over the loop. Fix: none; the deck keeps ngspice's trtol of 1.
- **A 1 ns maximum step broke the readout.** With trtol 7 and the step limit raised from 200 ps to
  1 ns the code error at tt, zero input, rose to 2.99 % FS with dvco from -16 to 19 levels, for no
  gain in time. Fix: the limit stays at 200 ps.
- **Trapezoidal steps collapsed at clock edges.** With the reset change, the trapezoidal rule stopped
  with "timestep too small" at a clock edge: at 0.599 us at +0.5 FS, and, with the step limited to
  150 ps, at 2.13 us at zero input (tt). Fix at first: Gear integration, which passes both points, at
  about 1.4 times the CPU time. The cause was the bridges' timing (below), and the deck is back on the
  trapezoidal rule.
- **Gear steps collapsed too, at ss_cold.** At +0.5 FS the Gear run stopped with "timestep too small"
  (step 2.5e-22 s) at 1.19885 us, the end of a clock fall. Cause: the clock edge (100 ps) is crossed
  half-way and the bridge into the logic added 50 ps, so the logic event fell on the edge's corner,
  a breakpoint of the clock source, within rounding of it. Fix at first: 60 ps into the logic; that
  point then ran through, but tt at zero input stopped the same way at 1.830 us (below).
- **A false operating point at ss_cold, +0.5 FS.** Dynamic gmin stepping failed and true gmin stepping
  ended with the control drivers and DAC bottom plates at mid-rail (smp_d 0.26 V, b4p 0.57 V) and
  current drawn from the input (vinp 0.76 V), so tp fell to -0.56 V for the first 0.3 ns until the
  logic's first events set every node. Fix: a nodeset holds the control driver outputs low, as their
  inputs are at the operating point; dynamic gmin stepping then converges and the top plates stay
  within -0.3 mV to 0.99 V over that run.
- **Gear stopped at 1.83019 us at tt, zero input.** With the 60 ps bridge the Gear run stopped with a
  step of 2.5e-22 s, one rounding step of a time near 1.8 us, and "cause unrecorded": no device failed
  to converge. A rerun of the same netlist stopped at the same point, with or without a larger
  iteration limit (itl4 50), while the trapezoidal rule passed it. Cause: an event of the logic's
  bridges landed within one rounding step of another breakpoint (the clock edge starts at 1830.00 ns,
  is crossed at 1830.05 ns, and 61 ps plus 80 ps of bridge delay and ramp end at 1830.19 ns), and
  ngspice stepped onto it with a step below its minimum. Fix: the bridge delays and ramps are odd
  fractions of a picosecond (61.37, 47.13, 81.71 and 78.93 ps), so no sum of them meets a corner of
  the clock or reset sources, and the deck is back on the trapezoidal rule, whose collapses at clock
  edges had the same cause.
- **A clock made in the logic broke the co-simulation.** Replacing the analog clock and its bridge by
  an XSPICE digital oscillator (d_osc) stopped every run with "time reversal" in Icarus's VPI shim at
  the first rejected time point after a clock event, because the oscillator's events are scheduled
  ahead of the analog solution. Fix: none; the clock stays an analog source through the bridge.


## Model bench: gain chain

Figures from runs of benches/model_chain.sp through vcomash/chain.py with the corner's header and
netlist (extracted array) at tt, 2026-12-20: plain ngspice runs while designing, and
`signoff sim benches/chain.toml` for the note "Model chain".

- **Two threads a run.** The first chain run took 181 % of a core. Cause: the plain runs had no
  start-up file, so ngspice used its default thread count. Fix: `set num_threads=1` in every deck's
  control block.
- **Plain runs and signoff's disagreed.** The same deck gave G_t 77.47 and 77.36 levels/V, and the
  comparator deck g 5.035 and 4.992. Cause: signoff's start-up file sets ngbehavior=hsa, which the
  plain runs lacked. Fix: plain runs take the same start-up file (SPICE_USERINIT_DIR); every figure
  in the note comes from signoff's runs.
- **g 1 % under the comparator bench's.** The comparator deck gave 4.99 against the bench's 5.04 at
  tt. Cause: its clock driver drove three comparators where the bench's drives five, and the clock
  edge's speed moves g. Fix: two more comparators load the clock; g is 5.033.
- **Window advance off by up to 0.4 level.** Ring phases counted crossing by crossing and interpolated
  between neighbouring crossings gave K = 447 levels/V against the vco bench's 492. Cause: the
  starved ring's crossings are uneven (1.7 and 3.9 ns in turn over a 30 ns idle period), so the
  fraction between two crossings is no measure of phase. Fix: the phase is taken at the last tap 0
  rising crossing and advanced at the rate of the whole period that it ends; D then moves by under
  0.003 level when the reading moves from 70 to 124 ns into the conversion.
- **Offset of Vint changed with the comparator's decisions.** With the residue held near zero
  (0.2 mV), the decisions changed sign with Vint from one conversion to the next, and the offset e of
  Vint[n] = p Vint[n-1] + b r[n] + e moved by 0.06 mV. The first conversion, with C2 still in reset
  while the comparator works, had an offset 0.2 mV from the others. Fix: the baseline residue is
  15 mV, so every decision has the same sign, and b and p come from conversions 1-3.
- **Six conversions took 6.2 core-minutes.** Each conversion costs about one core-minute at reltol
  1e-4 with the rings, buffers, counters and samplers running. Fix: four conversions, the fewest
  that give K, b and p from conversions with equal decisions. The chain still takes 3.4-5.0
  core-minutes a corner, over the 2.5 it was aimed at.
- **Looser truncation moved G_t by 1.1 %.** trtol 20 cut the run by a quarter, but G_t fell from
  77.77 (reltol 1e-5) to 76.88 levels/V, against 77.47 with ngspice's default (plain runs, 100 mV
  step). Fix: the default truncation stays.
- **G_t from one step scattered by 8 %.** The direct form, the step of D[n] - p D[n-1], gave 74.2
  levels/V with the residue held near zero and 80.7 with a 15 mV baseline (100 mV steps). Cause:
  each window's advance departs from K Vint + d by up to 0.12 level (0.16 level rms, the same at
  reltol 1e-5), and the direct form carries that of three windows. Fix: G_t = K b, K fitted over
  every window and b from the Vint steps, with a 150 mV step; the direct form is printed for the
  record. The scatter still leaves G_t about 1.5 % uncertain at tt and 4 % at ff_hot.

## Logic flow

Figures from `python3 flow/flow.py` (stock OpenROAD flow on sky130hd, then OpenSTA on the routed
block at each corner alone, kit RC rules), 2026-12-20, unless a line names the flow's own report.

- **Reset release delayed by six delay cells.** The flow's hold repair put six dlygate4sd3 cells
  (about 6 ns at ss_cold) on sync_rst_n. Cause: OpenSTA infers a clock-gating check on the NAND of clk
  and sync_rst_n that opens the enable latches, and sync_rst_n rises while clk is high. The latches
  hold 0 on either side of that edge, because every enable is low at the release. Fix: a hold false
  path through that NAND pin, found from the latches' gate pins, with its reason in the SDC.
- **Strobes 3.1 ns behind clk, phase inputs -1.6 ns.** The tree builder balanced the four strobe AND
  gates against the registers with 16 delay buffers, and the port buffer was a clkdlybuf4s15_1
  (0.6 ns, 0.47 ns slew). Fix: `-no_insertion_delay` for the tree (`-delay_buffer_derate 0` changed
  nothing) and buf_4 port buffers. ph_clk now leaves 1.3 ns after clk at ss_cold.
- **Phase inputs -0.11 ns at ss_cold with the comparator's budget.** The samplers were first given
  the comparator's 4.3 ns. They see 0.6 V or more of overdrive, and the sampler bench measures 1.33 ns
  from the ph_clk pin at ss_cold (0.54 ns at ff_hot), so their budget is 2.0 ns; the worst setup
  slack is now the comparator's own path into the SAR register (+0.23 ns).
- **Hold buffers on the switch outputs.** With the switch controls timed against the comparator
  strobe, the flow inserted 13 to 22 hold buffers on vco_en and its neighbours. Cause: with both
  corners in one session, a generated clock's latency came from the slow corner against fast data;
  each corner alone met hold. Fix: the switch controls count from clk; no switch edge moves a node
  that a strobe of the same clock edge samples.
- **Flow's own report at -0.29 ns.** The stock flow's final report (both corners in one session)
  shows d[3] at -0.29 ns: its strobe latency is the fast corner's against slow data. At the slow
  corner alone that path has +0.66 ns. The flow's numbers are not used; flow.py times each corner
  alone.
- **Flow at 11 core-minutes.** The router's pin access ran twice, in the global route step and again
  in detailed routing, about 2.5 core-minutes each. Fix: detailed routing with `-no_pin_access` keeps
  the global route step's access points, and nothing changes the netlist after that step
  (SKIP_INCREMENTAL_REPAIR): 9.3 and 9.9 core-minutes in two runs, against 11.2 without it, with the
  same slacks. The plan's 5 is still not met.
- **Logic power 1.18 mW at tt.** Gate-level activity over 32 conversions gives 1.18 mW: the clock
  tree 0.51 mW and the flip-flops' clock pins most of the 0.60 mW of sequential power, at 80 MHz into
  174 flip-flops. Data switching is 75 uW. Fix: ten kit clock gates (dlclkp_1) on the 150
  registers that load once a conversion, cycle decodes for the SAR in place of eight flag registers,
  and clkbuf_2/clkbuf_4 tree buffers in place of clkbuf_16: 282 uW (`signoff sim ... flow`, out
  build/power/flow). The plan's 60 uW is still not met.
- **Setup slack 0.00 with a latch gating the phase samples.** The first gate of the phase samples'
  falling-edge clock latched readout_cycle while clk was high. Data launched on the rising edge always
  arrives while such a latch is open, so OpenSTA borrows time and reports 0.00 ns as the worst setup
  slack. Fix: the kit's clock gate, which latches its enable while clk is low (below).
- **Gate-level codes differ from the RTL's with hand-built stage gates.** With one latch of the count
  and an AND per stage, the routed netlist's activity run logged an extra result, then wrong dvco.
  Causes: synthesis merged clk into the count's decode (a nand3 of clk and two count bits, then NORs),
  which made full-rate clock nets of their own, each with a tree; a stage clock rose on the edge that
  ends reset, together with the release of its registers' reset; and a reset value in the count's
  latch let it pass part of a changing count as the NAND of clk and sync_rst_n closed it. Fix: the
  flow's OPENROAD_CLKGATE (the kit's dlclkp_1, VERILOG_DEFINES = -D OPENROAD_CLKGATE) for every stage
  clock, with the decode only in its enable, and fall_rst_n in each enable.
- **Detailed route stopped on an antenna diode.** With a clkbuf_4 as the tree's root, the wire from the
  clk pin exceeded the antenna limit after routing; the repair added a diode, and the second detailed
  route, run with -no_pin_access, had no access to its pin (DRT-0218). A clkbuf_16 root avoided the
  diode but the tree builder then took clkbuf_16 throughout (382 uW). The layout kept has a clkbuf_4
  root and needed no diode; a change that brings the diode back needs the router's own pin access.
- **SAR clock gate broke the DAC outputs' timing.** A clock gate on the SAR register (it loads in six
  cycles of 16) put 0.8 ns of gate and tree before its clock at the slow corner: d[1] at -0.43 ns
  against the comparator strobe, and the comparator input path repaired with a chain of 20 buffers
  (-1.10 ns). Fix: the SAR stays on clk.

## Model bench: gain against the chain

Figures from `signoff sim signoff/vco_mash.toml model --corner CORNER` runs, 2026-12-20; the model
is vcomash/model.py with parameters from that run's own decks, and G_t comes from the chain deck.

- **kT/C of charge sharing counted as a tie to a source.** The first model added kT/(C1 + C2) to Vint
  after ns1, and kT/(Ctop + C1) after ns0, which gave 66.7 dB at ff_hot with the other noise off, 3 dB
  under the plan's budget. Cause: two floating plates that share charge keep their total charge, so
  only the loop between them takes kT Cseries. Fix: kT Cseries / C^2 on each plate; kT/C stays on the
  sampled top plate and on C1 at its reset.
- **Readout error not white with noiseless rings.** With ideal blocks the in-band noise came out 1.6
  to 2.4 dB over the textbook second-order figure, depending on the noise seed. Cause: two noiseless
  rings floored to a level repeat their fractions with the signal, so the readout error has in-band
  tones. It is not a fault of the circuit, whose rings have jitter; the model test keeps 0.03 level
  of ring noise a conversion and then agrees within 1 dB.
- **Gain estimate and agreement off at ss_cold and ff_hot (three attempts).** The gain_estimate row
  asks for G from 5000 zero-input conversions within 3 % of the transistor chain's G_t.
  - Attempt 1: K from the vco deck's tuning curve, the window held on. G_t came out 3.5 % (ss_cold)
    and 4.2 % (ff_hot) under K (1 - p) s: gain_estimate 6.72 % and 5.98 %, gain_agreement 5.52 % and
    5.86 %, against 0.25 % and 0.19 % at tt.
  - Attempt 2: K from a window deck that runs the gm stage and rings with the logic's 75 ns window
    at seven Vint levels, so the window's opening and closing are in each ring's advance (configuration
    reltol 1e-3): gain_estimate 5.96 % and 3.01 %, gain_agreement 5.12 % and 3.52 %.
  - Attempt 3: the window deck at reltol 1e-4, its scatter about the fitted curve taken into the
    model as VCO-stage noise: gain_estimate 3.34 % and 3.93 %, gain_agreement 4.18 % and 3.80 %; at
    tt 1.10 % and 0.31 %.
  - Cause, as far as the runs show: each window's advance departs from a smooth curve in Vint by 0.14
    to 0.22 level rms in the window deck and 0.02 to 0.30 level in the chain, the same at reltol 1e-5
    (0.13 to 0.22 level), so it comes from the circuit: the ring's phase at the window's opening
    sets part of each advance. The chain fits G_t over three windows, which leaves G_t about 1.5 % to
    4 % uncertain, and the window deck's K differs from the chain's by +3.7 % (ss_cold), +2.2 %
    (ff_hot) and -1.2 % (tt). A G_t held to 1 % would take about four times the chain's windows, some
    12 more core-minutes a corner, which CI's budget does not have.
  - The gain_estimate row stays open at ss_cold and ff_hot with its best figures, 3.34 % (attempt 3)
    and 3.01 % (attempt 2); gain_agreement is met at every corner in attempt 3.
- **The window scatter costs SNDR.** Taken as noise, the 0.20 level rms of the window deck at ff_hot
  brings the model from 68.2 to 64.4 dB there (70.1 to 68.5 dB at tt). Not fixed: a ring that starts
  its window at a defined phase, or a gm stage whose tail stays on at a low current through the idle
  so that the ring supply does not slew at the window's edges, would be the places to look.
- **The model is optimistic against the transistors on a sine.** `make sine` at tt (128 conversions,
  -3 dBFS, 117 kHz) gave 59.0 dB on transistors against 65.8 dB from the model with its noise and
  75.6 dB noiseless; the transistors show a second harmonic near -66 dBFS and in-band bins at -70 to
  -75 dBFS. Not fixed: the model holds no distortion of the sampling switch, the DAC or the gm stage
  beyond the ring's fitted curvature, and the source of the second harmonic is not found.
- **The sine deck's frequency lost digits.** ngspice's echo printed 117187.5 Hz as 117188, and the
  comparison refused the record as not coherent. Fix: the deck writes the periods and conversions.
- **Gain estimate met after the VCO stage's mend (attempt 4).** With the gm stage steered and the ring
  supplies decoupled (w 0.02 to 0.03 level, "Window transient") and the counters clocked from the
  tap-0 buffers ("Readout level widths"), G_t is K from the window deck's 20 windows at several
  opening phases times the chain's b, with a standard error of 0.08 to 0.24 %, and the chain's own
  three-window G_t agrees within 0.2 %: gain_estimate 1.53, 0.41 and 0.18 % at tt, ss_cold and
  ff_hot (`signoff sim signoff/vco_mash.toml model`, out build/model3, 2026-12-20).
- **Window deck's K 6.6 % over the chain's at ff_hot.** With the steered gm stage the window deck
  gave K = 369.0 levels/V at ff_hot against the chain's 346.0 (491.4 against 481.5 at tt), and
  gain_agreement came to 7.5 %. Vint does not move inside the chain's window (2.038 mV before it,
  2.035 mV on average in it), but C2's common mode sits at 0.566 V in the chain (0.580 V at tt)
  against the deck's 0.6 V, and the pair's headroom over the ring supply moves K with it, as it does
  with supply. Fix: the chain prints C2's common mode and the window deck takes it; K then agrees
  with the chain's within 0.1 to 0.4 % at every corner. The sensitivity itself is not mended
  ("Window transient", K against supply).
- **Uneven widths in the model biased the calibration by -9 % at ff_hot.** With the first measured
  widths (0.49 to 1.75 level, 76 % from the mean) the model's G^ came out 9.0 % under G_t and the
  sndr row at ff_hot fell to 63.5 dB. The ns0-off record sees the readout error of a difference
  that moves by about a fixed step a conversion, the zero-input record one that moves with the
  residue, and with uneven levels their variances differ. Fix: the widths' mend brought them to
  26 % at ff_hot, G^ within 0.2 % and 67.5 dB; the 200-draw calibration test with ff_hot's widths
  still puts 6 % of its draws beyond 3 % (a listed miss in tests/test_model.py).
- **The calibration needed a record that the logic cannot take.** G^2 was (var(d2) - var(d2 of a
  second, 1000-conversion record with ns0 held off)) / var(alpha V(dsar)), 6000 conversions in all,
  while the logic pulses ns0 in every conversion and has no input that holds it off. From 5000 plain
  zero-input conversions the ratio keeps the VCO stage's own variance (the readout through uneven
  level widths and the rings' noise, about a fifth of G^2 var(alpha V(dsar)) at ff_hot's G of 54):
  the project row gain_estimate_logic, worst of eight draws of the rings' phases and noise, read
  7.03 % (tt), 6.50 % (ss_cold) and 15.05 % (ff_hot) (`signoff sim signoff/vco_mash.toml model`,
  commit a09287a, 2026-12-21). Fix: the own variance is the part of var(d2) that alpha V(dsar)
  does not explain, taken from the same record, so the calibration needs plain conversions alone;
  the row then reads 2.05, 1.81 and 2.86 %, and gain_estimate 2.05, 0.87 and 0.60 % (model, on the
  parameter files of the same runs). Filtering both sequences toward low frequencies before the fit
  was tried and not kept: the readout error depends on the rings' phase difference, which integrates
  the residue, and the fit moved by up to 1.4 % with the filter. The 200-draw test with ff_hot's
  widths now puts 2 of its draws beyond 3 % (worst 3.15 %), against 6 % before.

## Stage errors

Figures from `python3 benches/stage_errors.py` on the two piece runs at tt (`make piece`: the whole
converter on the extracted array, logic in Icarus, twelve recorded conversions of the -3 dBFS sine,
2026-12-20): the configuration's settings (reltol 1e-3, device bypass, 200 ps; 661 s of analysis
CPU) and reltol 1e-4, bypass off, 50 ps (2339 s). No other corner was run. Both runs take the same
SAR codes for six conversions and part after that.

- **w inside the converter is three to four times its budget.** w = 0.27 level rms at the
  configuration's settings and 0.20 level at the tighter ones, against 0.07; alone it allows 66.1 and
  68.4 dB (K fitted over the windows 474.9 and 458.4 levels/V). Over the six shared conversions Vint
  agrees within 0.02 mV rms, yet each window's timed advance moves by 0.49 level rms and K by -3.5 %:
  at the configuration's settings w is mostly the solver's. The tighter run's 0.20 level is near the
  window deck's scatter (0.14 level at tt, 0.13 to 0.22 over the corners, the same at reltol 1e-5),
  so most of it is likely the circuit's; no tighter piece was run to confirm it. Cause of the circuit's part, as in the window
  deck: the rings' periods settle over the first 15 ns of each window (4.4, 4.6, 5.1, 5.2 ns against
  5.26 ns, configuration's run), and the kick depends on each ring's phase at the opening. Not fixed:
  the levers are the gm stage's and the logic's ("Architecture and budgets", VCO-stage error). With
  all four terms taken as white the piece allows 63.2 dB (configuration's settings) and 63.8 dB
  (tighter), 64.6 and 65.7 dB with the residue's gain and delay taken out, before any noise.
- **The readout misses the phase-quantization budget.** Each reading's own error is 0.54 and
  0.64 level rms against 0.41 for two rings truncated to a level; through (1 - z^-1)(1 - p z^-1)/G
  its in-band power is 1.5e-8 and 2.3e-8 V^2 against the 7.4e-9 V^2 budgeted. Cause: the excess is
  the level widths and the samplers' decisions; twelve readings leave each rms about 20 % uncertain.
  Not fixed: widths within +/-10 %, or a code-density table in the decoder.
- **Measurement: a gain error taken for a sampling delay.** The first cut fitted the residue error
  against the input's slope alone and gave a 5.0 ns delay. Over this piece the input and its slope
  vary together, so the residue's gain error (e_r correlates 0.94 with x) went into the delay. Fix:
  one fit of e_r on a constant, x and the slope: gain +0.14 % and +0.17 %, delay 1.5 and 0.6 ns, what
  is left 248 and 300 uV rms. The delay is not well fixed by twelve conversions (it moves by 0.9 ns
  between runs while each e_r moves by 19 uV rms).

## Readout level widths

Figures from the readout widths deck (`benches/readout_widths.sp`, schematic, idle after each window
at zero-centred Vint, buffer outputs against vcm = 0.6 V) or from a copy of it with the phase samplers
replaced by their 2 fF stand-ins and the buffer under test renamed ("scratch"), configuration
settings (reltol 1e-3), 2026-12-20. A width of 1.00 is a tenth of the idle ring period; the worst
deviation is over both rings and all ten levels, 25-125 ns after the window closes (around readout
slots 3-9) unless named; "early" is 5-25 ns (around slot 1, the only earlier slot the logic uses).

- **Present buffer: widths far from even.** Deck with the real samplers, ring p, late slots: tt 0.73
  1.26 0.66 1.17 0.76 1.11 0.66 1.13 0.66 1.86 (86 %; early 85 %), ss_cold 0.98 1.00 0.84 0.99 0.91
  0.94 0.83 0.97 0.84 1.69 (70 %; early 74 %), ff_hot 0.33 1.65 0.42 1.39 0.56 1.35 0.47 1.29 0.44
  2.10 (110 %; early 108 %); ring n within 0.05 of ring p. The samplers add nothing that shows: their
  aperture delay on rising and on falling buffer edges differs by -55 to +48 ps at the three corners,
  under 2 % of a level, and no decision away from an edge was wrong. Two causes. (1) The trip point
  sits above the level where the taps' rising and falling crossings are evenly spaced: from the taps alone
  that level is 0.45 V at tt and 0.35 V at ff_hot, 0.65 of the idle high level at both, and the
  buffer trips at 0.535 V and 0.421 V (trip deck below); its falling-input delay (1.21 ns at the
  window's rate against 0.34 ns rising, tt) makes up only part of it. (2) Tap 0 drives two buffers
  (its sampler's and its counter's) and the other taps one: its edges are slower, and levels 9 and
  0 (which it ends and begins) take 1.3 against 0.9 even at the best threshold. Not fixed.
- **Present buffer: slower than a level in the window.** From a tap's crossing of the trip point to
  its buffer's crossing of vcm, in the window: 0.34 ns for a rising tap and 1.21 ns for a falling one
  at tt (0.47 and 1.99 ns at ss_cold, 0.27 and 0.88 ns at ff_hot), against a level of about 0.53 ns
  at the window's rate at tt. The buffer outputs leave the ring's order there (tap 3's rising output
  before tap 2's falling one, 1.8 ns after a window opens, tt). Cause: the 3 uA starved rise of the
  first stage's output. Not fixed; the readout in the idle is not reached by it.
- **Counter clocked from tap 0's sampled buffer (core change, scratch only).** With the counter's
  buffer removed and the counter on bufp0/bufn0, every tap carries one buffer: tap widths become a pure
  alternation, 1.01/0.99 at 0.35 V (ff_hot) and 0.99/1.01 at 0.45 V (tt), and +/-10 % holds for a
  threshold within about +/-15 mV (ff_hot) to +/-20 mV (tt) of that level. Through the present buffer
  the widths are then 0.67-0.78/1.23-1.33 at tt (33 %) and 0.45-0.52/1.48-1.55 at ff_hot (55 %): the
  trip point remains. The core is not this part's to change; the change is reported.
- **Attempt 1: first stage on a local rail from a self-biased replica, then a level shifter.** Trip
  set by the replica's NMOS current density, away from the tap. Trip deck (a slow ramp into each
  variant, schematic): with 2 to 8 replica copies the trip came out 0.52-0.58 V at tt and 0.63-0.68 V
  at ss_cold, higher than the present buffer's 0.535 and 0.569 V, and at ff_hot the local rail was
  0.47-0.81 V, too low for the level shifter, which did not switch with 8 copies. Cause: narrow lvt
  NMOS (W 0.42-1 um) have a higher threshold than the present W 2 um device, and the rail falls with
  temperature faster than the ring's own supply. Dropped.
- **Attempt 2: pull-up series device shortened (W 0.42 L 0.15 for L 1).** Scratch, tt: 0.33 1.67 0.40
  1.47 0.50 1.41 0.43 1.41 0.41 1.97 (97 %), buffer power 54 uW in the idle against 25 uW. Cause: the
  stronger pull-up raises the trip point and lets the whole 3 uA flow while a tap is high. Dropped.
- **Attempt 3: pull-up series device removed, input NMOS W 3 um.** Less input capacitance (tap 0's
  second buffer matters less) and a trip about 15 mV lower. Scratch: tt 0.79 1.28 0.82 1.04 0.93 0.97
  0.85 0.97 0.83 1.53 (53 %); ff_hot 1.05 1.08 0.98 0.88 1.14 0.82 1.01 0.78 1.00 1.26 (26 %). Buffer
  power (average over a conversion) 91 uW at tt and 182 uW at ff_hot against 50 and 152 uW; the idle
  ring runs 7 % faster at tt (39.3 against 36.7 MHz), so K would move. Better, still out of the
  budget, and not taken: its power and its shift of K need the owner of the ring and gm stage.
- **Attempt 4: as attempt 3 with 2 uA of pull-up (m = 2).** Scratch, tt: 1.25 0.84 1.22 0.64 1.33
  0.57 1.24 0.58 1.23 1.12 (43 %), 60 uW. The slower rise of the first stage now over-corrects: the
  levels that a rising tap begins, short at 3 uA, come out long at 2 uA. Between the two the tt
  widths would even out, but ff_hot asks for at least 3 uA: a pull-up current set from the bias
  does not follow the ring's edges over the corners. Not taken.
- **Attempt 5: counters clocked from the tap-0 buffers, present buffer.** Core and deck: Xbpc and
  Xbnc removed, each counter on its ring's bufp0/bufn0 (in the deck bp0/bn0). Scratch, ring p, late
  slots: tt 0.67 1.27 0.73 1.27 0.77 1.22 0.73 1.27 0.73 1.33 (33 %), ff_hot 0.45 1.52 0.48 1.52 0.52
  1.48 0.48 1.52 0.48 1.55 (55 %), ss_cold 0.87 1.07 0.93 1.07 0.97 1.03 0.93 1.07 0.93 1.13 (13 %);
  ring n within 0.01. Tap 0's levels now match the others'. From the taps alone the widths are even at
  0.65 of the idle high level at tt (451 mV) and ff_hot (349 mV) and at about 0.58 at ss_cold (472
  mV), and stay within +/-10 % for a threshold within about +/-23 mV (tt), +/-15 mV (ff_hot) and
  +/-34 mV (ss_cold) of it. The buffer trips 84, 74 and 97 mV above. Idle ring 36.7, 36.5 and 31.1
  MHz; counters without error. Kept: the wiring goes into every attempt below.
- **Attempt 6: PMOS pair against a self-biased replica.** A PMOS lvt pair (tail 3 uA from vbb) compares
  the tap with vr from a shorted ratio inverter (regular PMOS diode W 0.42 L 8, lvt NMOS diode W 2), so
  that the trip is vr and both edges move the output with the tail current. Scratch, tt: 0.09/1.88
  (91 %), idle ring at 64.4 MHz (the pair's gate carries no Miller charge: the ring sees less load),
  buffer power 137 uW. A deck of one buffer on shaped taps (0-0.69 V, 27 ns) showed the causes: the
  tail node follows a low tap down and must be recharged by the tail current before the reference
  side conducts (1.8 ns rising against 0.66 ns falling at tt), and the pair's output reaches only the
  tail voltage (0.82 V at ff_hot), under the trip of a regular restoring inverter, which never switched
  in the idle at ff_hot. A replica that follows the even level was found (regular PMOS diode W 0.42
  L 4, lvt NMOS diode W 8, operating point: 450, 356 and 496 mV against 451, 349 and 472), but the
  pair needs a restoring stage for a 0.8-1.0 V swing. Not carried further.
- **Attempt 7: trip lowered through the input devices.** Series pull-up Mp1 at L 8 (dc trip 467, 345,
  529 mV): tt 1.30 0.67 1.33 0.67 ... (36 %, now over-corrected) and its 3.4 um2 gate loads each tap.
  Mp1 at L 2: tt 18 %, ff_hot 41 %, idle ring 29.0 MHz. Input NMOS at W 4: ff_hot 29 % (13 % with a
  restoring stage of W 0.84 PMOS and W 0.42 NMOS), idle ring 28.9 MHz. Regular or hvt PMOS ratio
  inverters (dc trip table, 30 sizes): hvt devices trip at 0.58-0.89 V, over the ring, and rise with
  temperature. Cause: a trip 80 mV lower at the same gate area needs a current density ten times
  lower, and the pull-up then sets a falling delay of several ns. Dropped: every variant moves the
  idle frequency by about 21 %.
- **Attempt 8: attempt 3 with the new wiring.** Scratch: tt 25 %, ff_hot 8 %, but the counters took
  2-7 wrong steps in the window and the idle ring ran at 42.8 MHz (tt). Dropped.
- **Attempt 9: delay skew from a stage after the starved one.** The trip stays where it is (84, 74, 97
  mV above the even level) and the falling tap is made to reach the output later. A restoring stage
  with a high trip on mid (strong PMOS, weak NMOS) adds delay only to falling taps, and more at ff_hot
  (1.98 V) than at ss_cold. Scratch: PMOS W 1.26, NMOS W 0.42 as the output: tt 12 %, ff_hot 29 %,
  buffer 54 uW at tt and 207 uW at ff_hot. NMOS at L 0.5 or L 1 as the output: ff_hot 18-19 %, but the
  counters took 7-14 wrong steps and tap 0's levels (which also drive the counter) moved to 1.19/0.81.
  The skew stage (PMOS W 0.84, NMOS W 0.42 L 0.5) followed by two restoring inverters: tt 0.86 1.12
  0.88 1.12 0.89 1.11 0.88 1.12 0.88 1.14 (14 %), ff_hot 0.77 1.22 0.78 1.22 0.79 1.21 0.78 1.22 0.78
  1.23 (23 %), counters without error, idle ring unchanged (36.6 and 36.6 MHz), buffers 81 uW at tt.
  Deck with the real samplers: late slots tt 14 %, ff_hot 24 %, ss_cold 8.1 % (1.05-1.08/0.92-0.95;
  early 18 %), ff_hot at 1.62 V 7.8 %; but at ss_cold each counter took 2 wrong steps (falling delay
  2.6 ns in the window). With the skew NMOS at L 1 the widths came to 5.8 % (tt) and 7.6 % (ff_hot,
  scratch), but the counters took 3-6 wrong steps at tt and about 100 at ff_hot: the falling delay,
  2.1 ns in the window, leaves the counter's clock about 1 ns low. Cause: one delay serves both the
  readout in the idle and the counter clock in the window; the counter needs it short.
- **Attempt 10: skew NMOS at L 0.35 (taken).** Scratch, ss_cold: 1.01 0.97 1.03 0.97 1.04 0.96 1.03
  0.97 1.03 0.99 (3.8 %; early 7.1 %), counters without error, falling delay 2.4 ns in the window.
- **Attempt 10 in the deck with the real samplers (2026-12-20).** `signoff sim benches/widths.toml
  widths --corner C`, schematic. Ring p, late slots: tt 0.82 1.17 0.84 1.17 0.85 1.15 0.84 1.16 0.84
  1.18 (17.8 %; early 17.2 %), ss_cold 1.01 0.97 1.03 0.97 1.04 0.96 1.03 0.97 1.03 0.99 (3.7 %; early
  9.3 %), ff_hot 0.68 1.31 0.69 1.31 0.70 1.30 0.69 1.31 0.69 1.32 (32.1 %; early 31.9 %), ff_hot at
  1.62 V 2.4 % (early 6.1 %); ring n within 0.01. Trip 529, 568, 401 and 385 mV; idle margin 164.8,
  248.8, 134.2 and 146.7 mV; counters and samplers without error; no output out of the ring's order.
  Idle ring 36.60, 30.97, 36.51 and 39.39 MHz (before: 33.10 MHz at tt with the second tap-0 buffer,
  the present buffer and the real samplers; the rise is the wiring's, the buffer's input is unchanged).
  Buffers 80.0 uW average at tt (35.2 idle, 154.7 window; before 50.5), 43.0 at ss_cold, 217.5 at
  ff_hot; counters 29.4 uW at tt. CPU 545, 582, 468 and 495 s. Unmet: tt and ff_hot at 1.98 V. Cause:
  the skew grows with vdd but not with the ring's swing, and the trip stays 75-95 mV high; the
  counter's clock bounds the skew (attempt 9).
- **What would reach +/-10 %.** Equal loads on the five taps (the counter clocked from tap 0's
  buffered output, or a dummy buffer input on taps 1-4) and a trip point held at 0.65 of the ring's
  idle high level within about 15 mV, with a buffer delay that is the same for both edges. A
  threshold that follows the ring so closely needs a reference from the ring's own supply (its tail
  node, which the buffer does not reach); the alternative named in the architecture, a code-density
  map of the ten states in the decoder, needs no analog change. Two leads from attempts 6-10, not
  yet run: the skew of attempt 9 at L 1 (5.8 % at tt, 7.6 % at ff_hot) with the counter clocked from
  a second, fast output of the tap-0 buffer (mid through a plain inverter), a sixth port on every
  buffer so that the taps keep equal loads; or the pair of attempt 6 on its replica with a restoring
  stage made for a 0.8-1.0 V swing. Neither has been simulated; mismatch has not been run for any
  attempt.

## Window transient

Figures from `signoff sim benches/window.toml window --corner CORNER --out build/window/...` (the
window deck alone: five Vint levels, four windows each in a mixed order, reltol 1e-4, schematic) and
`signoff sim signoff/vco_mash.toml vco --corner CORNER [--at vdd=V]`, 2026-12-20, one ngspice
thread a run. w is each window's advance of ring p less ring n about a quadratic in Vint through all
20 windows, rms over 17 degrees of freedom; "split" reads the phase also 50 ns into the window, where
the supply has settled, and takes w of the opening and of the closing apart.

- **The seven-window deck hid the spread.** The earlier deck (one window a level) gave 0.136, 0.217
  and 0.200 level at tt, ss_cold and ff_hot; the 20-window deck on the same circuit gives 0.193, 0.159
  and 0.268 (K 486.8, 497.6, 371.8 levels/V; 196, 181 and 208 s of CPU). Each ring's phase at the
  opening explains part of it (a first harmonic of the phase over 10 levels takes 0.180 to 0.116 at
  tt); the previous window's Vint explains none (under 0.01 level).
- **Crossings out of order at ff_hot.** At the window's opening a slow idle edge was still under way
  when the supply stepped from 0.52 to 0.93 V, and one threshold (half the idle supply) read tap 2's
  rise before tap 1's fall. Fix: each tap against half its own ring supply at that instant, and an
  edge that the step carries back over that threshold and on again (two crossings of one tap with
  none between) is dropped.
- **Mechanism.** Outside the window each ring runs on its 1.6 uA idle tail at 0.66 V (tt); the
  window adds 9.6 uA and the supply (3 fF of wire and the stages) steps to 0.94 V within 2 ns, with
  a 0.07-0.12 V overshoot while vbp recovered from a 67 mV kick: the switched tails' drains fell from
  vdd to 1.39 V as the window opened. The starved ring draws supply charge only on its rising levels
  (every other one), so a step within a level lands on a rising or a falling one, part charged at
  the idle supply: up to (1 - 0.66/0.94) = 0.3 level at each edge. Split at tt: opening 0.159,
  closing 0.136 level.
- **Idle current tripled (attempt 1).** Ring idle tails m=3: w 0.137 level at tt, idle 85.6 MHz,
  rings' idle power 17.3 uW against 5.8. Not kept.
- **Supply capacitor alone (attempts 2-4).** A MIM capacitor on each ring supply at tt: 150 fF gave
  0.096 level (split: opening 0.094, closing 0.022), 300 fF 0.086 and 600 fF 0.149. From 300 fF up the
  ring was still slowing 100 ns after the window closed: w read 25 and 35 ns before the opening was
  0.36 and 0.57 level against 0.086 at 15 ns, so those figures are not w. 300 fF at ff_hot: 0.111.
- **Phase read otherwise (measurement, not kept).** The phase taken linear in time between two rising
  crossings, or from a line through the last ten crossings, moved by up to 0.2 level with the reading
  instant on the unchanged circuit (whose tap-0 reading does not move at all): the levels are uneven
  and each ring's tap 0 carries two buffers. The deck keeps the tap-0 reading, taken 5 ns before each
  opening, where the logic reads.
- **Pair at L 1 for K against supply.** K at ff_hot: 341.6 and 391.3 levels/V at 1.62 and 1.98 V
  (14.5 %) against 315.9 and 378.8 (20 %) at L 0.5, the pair's Vsd 0.41-0.45 V against 0.27-0.30 V.
  At ss_cold the sources rose 0.14 V, the tails lost their headroom and the window's ring ran at
  130 MHz: the vco bench found 19 periods where it needs 20. Not kept.
- **Tails and pair always on, current steered at the pair's drains (attempt 5, kept).** The pair's
  drains go to the rings through lvt PMOS switches in the window and to a diode dump in the idle, so
  the tails, their sources and vbp no longer move (vbp within 0.2 mV over an opening at ff_hot).
  Without a supply capacitor: 0.129 level at tt (split: opening 0.081, closing 0.135). With 150 fF:
  0.041 at tt (read 15 ns before the opening); 100 fF 0.085, 300 fF 0.186 with a ring still slowing
  at the reading.
- **The dump starved the tails at ss_cold.** Regular W 1 dump switches into a regular diode: at
  ss_cold their gate drive (1.62 V against a source at ~0.86 V) was too small, the pair's drains
  rose, the tails fell to 5 uA in the idle (gm stage 8.2 uW idle against 29 uW in the window) and
  kicked again at each opening: w 0.071 at ss_cold. Fix: lvt W 2 switches (24.5 uW in both states).
  An lvt dump diode as well (0.45 V at ff_hot, under the idle supply) gave 0.082 at ff_hot; the
  regular diode is kept (0.077). lvt W 1 switches: 0.073 at ff_hot, and the tails at ss_cold fell
  to 20.4 uW in the idle; not kept.
- **w at ff_hot stays near the budget.** With the kept circuit w is 0.043 (tt), 0.041 (ss_cold) and
  0.077 (ff_hot) level. Each figure is an rms over 17 degrees of freedom of one set of opening
  phases, about +/-17 % (one sigma) by itself: the ff_hot figures of the dump variants above
  (0.058 to 0.082; regular W 2 switches 0.082) are within two sigma of one another. The supply
  still steps by 41 % of its window value at ff_hot (0.51 to 0.86 V) against 30 % at tt. Not fixed:
  a slower ramp at the opening alone (a larger capacitor slows the ring's settling after the
  closing) is the next place to look.
- **Power.** The stage now runs through the idle: gm stage and rings 40.4 uW at tt in both states
  (rings 5.8 uW idle, 40.4 uW window; stage 34.6 uW idle into the dump) against 18.7 uW on average
  before (5.8 idle, 40.3 window, 75 of 200 ns).
- **K against supply not mended.** K from the window deck on the kept circuit (levels/V):

  | corner's process and temperature | 1.62 V | 1.80 V | 1.98 V | 1.62 to 1.98 V |
  |---|---|---|---|---|
  | tt, 27 C | 461.3 | 491.4 | 514.3 | +11.5 % |
  | ss, -40 C | 504.4 | | 557.6 | +10.5 % |
  | ff, 125 C | 306.4 | | 369.0 | +20.4 % |

  The vco bench (window held on) gives 450.3 and 483.5 at tt (1.62, 1.80 V) and 291.1 and 354.9 at
  ff_hot (1.62, 1.98 V). The centre frequency moves by under 2 % over the same range (213.7 and 217.5
  MHz at ff_hot), so it is the slope, not the current, that moves. At ff_hot the pair's sources sit
  44 mV lower at 1.62 V (1.122 against 1.166 V; the pair's n-well is on vdd, so its threshold falls
  with vdd), which leaves the pair 0.25 V of Vsd against 0.28 V; that this sets the slope is not
  shown; the pair at L 1 (above) gave more headroom and less movement but
  no headroom to the tails at ss_cold. A run with the phase buffers alone at 1.98 V moved K from 342
  to 262 at ff_hot, but their starving bias stayed on the 1.62 V bias block, so it separates nothing.
  The 2 % goal is not met at any corner. On the circuit as kept, with the tap-0 buffers and the skew
  stage, `make supply` gives +12.7 % (tt), +7.7 % (ss_cold) and +17.8 % (ff_hot) over 1.62-1.98 V,
  the rings' idle frequency 4 to 7 % the other way (schematic, 2026-12-20).

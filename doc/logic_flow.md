# Conversion logic: layout and timing

The conversion logic (rtl/vco_mash_ctrl.sv) goes through the kit's stock OpenROAD flow on sky130hd,
from SystemVerilog to a routed block, by one script: `make flow` runs flow/flow.py, which calls the
flow's Makefile with flow/config.mk and flow/constraint.sdc and writes everything under build/flow/.
We then time the routed block with OpenSTA at each corner alone, with parasitics extracted afresh by
the kit's RC rules, and take the power from a gate-level run of the routed netlist. The signoff bench
`flow` runs the same script and holds its three figures to the specification's rows.

Every figure below comes from `signoff sim signoff/vco_mash.toml flow --corner tt --out
build/power/flow` on 2026-12-20, on the routed layout of the clock-gated RTL ("extracted" in the
table means OpenRCX on that layout, not Magic). The figures of the first, ungated RTL (same command,
out build/flow_sim, the same day) are in the last column where they differ.

## Results

| figure | value | source | ungated RTL |
|---|---|---|---|
| detailed-route violations (flow_violations) | 0 | router's last count, equal to its DRC report | 0 |
| worst setup slack, slow and fast corners, 5 % derate (flow_setup_slack) | +0.07 ns, slow (cmp into the SAR register) | OpenSTA, extracted | +0.23 ns |
| worst hold slack, slow and fast corners, 5 % derate (flow_hold_slack) | +0.12 ns, fast (sync_rst_n release into the cycle counter, removal) | OpenSTA, extracted | +0.10 ns |
| setup and hold slack at the typical corner (record) | +0.99 ns, +0.22 ns | OpenSTA, extracted | +1.07 ns, +0.21 ns |
| standard cells (no fill, tap or decap) | 920 | routed layout | 1061 |
| cell area | 9,612 um^2 | routed layout | 11,235 um^2 |
| core area, die area | 21,220 um^2, 22,388 um^2 (150 x 150 um) | routed layout | 24,462 um^2, 25,670 um^2 |
| power at tt, 1.8 V, 25 C (record) | 282 uW | OpenSTA, extracted, activity of the gate-level run | 1.18 mW |
| flow wall time, CPU | 5.9 min, 8.3 core-minutes (two threads) | `time` of the signoff run | 6.5 min, 9.9 |

Power at tt by group: flip-flops and latches 115 uW, clock tree and clock gates 111 uW,
combinational logic 56 uW. The converter's own power is 164.6 uW at tt (specification row,
transistors), so the logic still takes 1.7 times as much; the plan's 60 uW is not met. At 80 MHz
each flip-flop on clk costs about 3.5 uW and each clock-tree buffer 3.5 to 12 uW (typical Liberty).
Of the 166 flip-flops, 16 stay on clk: the cycle counter, the reset synchroniser, the SAR register
(a gate put 0.8 ns before its clock and broke the DAC outputs' timing) and the registered control
outputs. The other 150 sit behind ten clock gates (the kit's dlclkp_1): one for each cycle whose end
loads a pipeline stage (cycles 9-15, 0 and 1), and one for the phase samples in the readout cycle.

![routed logic block](logic_layout.png)

The picture shows the routed block (li1 to met4) of the clock-gated RTL from build/flow, drawn by
doc/layout_png.py (`-rd picture=logic_layout`).

## Corners

| corner | Liberty | RC rules | judged for |
|---|---|---|---|
| slow | ss, -40 C, 1.60 V | kit's OpenRCX max | setup |
| fast | ff, -40 C, 1.95 V | kit's OpenRCX min | hold |
| typical | tt, 25 C, 1.80 V | kit's OpenRCX nom | power, record |

The specification's supply runs from 1.62 to 1.98 V. 1.60 V is the nearest ss Liberty below 1.62 V,
and 1.95 V the highest ff Liberty in the kit, 30 mV under the top of the range. On this layout ss at 100 C gives +0.44 ns of setup slack against
+0.23 ns at -40 C, and ff at 100 C +0.12 ns of hold slack against +0.10 ns at -40 C, so the cold
libraries are the worse of each pair. Every session applies a 5 % derate, early and late, to cells
and nets.

Each corner is timed alone. The flow's own final report, with both corners in one session, shows
d[3] at -0.29 ns: a generated clock's latency there comes from the fast corner while the data comes
from the slow one. The same path has +0.66 ns at the slow corner alone.

## Clocks and port budgets

clk is 12.5 ns (80 MHz). The falling-edge flip-flops (sar, the phase samples, sample_open and
fall_rst_n) take half-cycle paths, timed by the clock's waveform with no exception. The stage and
phase-sample clocks come from the kit's clock gate (dlclkp_1), whose enable checks OpenSTA takes
from its Liberty; the tree builder gives each gated clock a tree of its own. The four gated
outputs (cmp_clk, ns0, ns1, ph_clk, each clk AND a latch) are generated clocks on their ports, so
the core's pins count from the strobe that the core actually sees. After the tree is built the SDC
is read again with the clocks propagated (SKIP_CTS_REPAIR_TIMING and POST_CTS_TCL), and the repair
runs on that.

| pins | counted from | max | min | reason |
|---|---|---|---|---|
| cmp (in) | cmp_clk port | 4.3 ns | 0.3 ns | comparator decision at 1 mV within 4 ns (specification) behind its ctrl_driver; its SR latch holds until the next strobe |
| php, phn, cntp, cntn (in) | ph_clk port | 2.0 ns | 0.3 ns | sampler bench: 1.33 ns at ss_cold and 0.54 ns at ff_hot from the logic's pin through the ctrl_driver (schematic) |
| d (out) | cmp_clk port | 4.3 ns | -1.0 ns | DAC settles to 0.1 LSB in 4 ns behind its ctrl_driver before the next strobe; d holds through the strobe's first 1 ns |
| smp, bt, c1rst, c2rst, vco_en (out) | clk | 2.0 ns | 0 ns | ctrl_driver and switch before the next clock edge's strobes |
| dsar, dvco, valid, ovr (out) | clk | 2.0 ns | 0 ns | host register on the next rising edge |
| rst_n (in) | none | 6.25 ns max delay | no hold | asserted at any time, released through the two-flop synchroniser |

Inputs are driven by an inv_1 (the latches' minimum devices) and control outputs carry 23 fF (a
ctrl_driver's gate and wire), code outputs 10 fF. Setup uncertainty is 0.2 ns and hold 0.05 ns.

The one other exception is a hold false path through the reset pin of the NAND that opens the enable
latches (clk NAND sync_rst_n). sync_rst_n rises once, just after a rising edge, while every enable is
low, so the latches hold 0 on either side of it. The SDC finds that pin from the latches' gate pins
and stops if it does not find exactly one.

## Flow settings

| setting | value | reason |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, as above | the flow repairs both corners |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair with margin at the fast corner |
| VERILOG_DEFINES | -D OPENROAD_CLKGATE | the RTL's OPENROAD_CLKGATE instances become the kit's dlclkp_1 (the flow's own map) |
| CTS_ARGS | stock, with -no_insertion_delay, clkbuf_4 root, clkbuf_2 and clkbuf_4 buffers | no delay buffers ahead of the strobe gates; the default clkbuf_16 burns 14 uW each at 80 MHz |
| BUFFER_PORTS_ARGS | -buffer_cell buf_4 | the default pick, clkdlybuf4s15_1, added 0.6 ns to each strobe |
| SKIP_INCREMENTAL_REPAIR | 1 | the repair after global routing chased the mixed-corner latency above |
| SYNTH_HDL_FRONTEND, SYNTH_ARGS | slang, -noabc | SystemVerilog front end; the flow's own abc pass maps |
| DETAILED_ROUTE_ARGS | stock, with -no_pin_access | the router keeps the global route step's pin access (nothing changes after it) rather than redo it |
| NUM_CORES, OR_SEED | 2, 1 | shared machine; repeatable placement and routing |

The flow's `make lvs` is not run. Equivalence of the routed netlist is shown instead by the activity
run: the gate-level netlist with the kit's functional cell models gives the same dsar, dvco and ovr
as the RTL over 35 conversions, or the script stops.

## Power

The activity comes from flow/activity_tb.sv in Icarus (zero-delay cell models) on the routed netlist:
reset, six conversions to settle, then 32 conversions of a -3 dBFS sine at 156.25 kHz with the
testbenches' comparator and ring models, dumped to a VCD that OpenSTA reads at the typical corner.
Every pin is annotated from the VCD, or the script stops. Zero-delay simulation leaves out glitches,
so data switching is a lower bound; the clock power does not depend on it.

## CPU

Of the 8.3 core-minutes of the clock-gated RTL, global routing takes 3.4 (its pin access most of it)
and detailed routing 2.7. Synthesis, placement, tree, fill, reports and the GDS take 1.2 together, and
the three OpenSTA sessions, the two Icarus runs and signoff the rest. The ungated RTL took 9.9, and
11.2 with the router's own pin access. The plan's 5 core-minutes for the logic and its flow is not
met. With -no_pin_access a diode that the antenna repair adds after detailed routing cannot be
reached (DRT-0218): one run with a clkbuf_4 tree root stopped so, and this layout needed no diode.

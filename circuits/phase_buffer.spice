* Headroom at ss_cold: the starved stage trips where Id,n(lvt) meets its 3 uA limit, ~0.55 V,
* inside the ring's swing of 0 to 0.78 V (idle) or 1.01 V (window); the restoring stage is rail to rail.

.subckt phase_buffer in out vbp vdd vss

* STARVED STAGE
* 3 units of the bias unit (W 0.5 L 1), gm/Id 8 (pfet_01v8 tt): 3 uA pull-up, sets a low trip point
Ms st vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* long L: nearly off with its gate at the ring's high level (Vsg 0.9-1.1 V), so little static current
Mp1 mid in st vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* lvt, wide: trips low, under the ring's idle high level at ff_hot (0.5 V). At W 0.84 the trip point
* was 0.51 V there and the buffer missed the idle ring; W 2 trips at 0.42 V (0.53 V at tt, 0.55 V ss_cold)
Mn1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESTORING STAGE
* trips low (~0.6 V) so that the slow starved rise of mid costs less of the output's low half:
* at ff_hot the low pulse shrank to 1 ns and the counter took a runt at the window's start
Mp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* WIRES
Cw_mid mid vss 1f $ wire estimate
Cw_st st vss 1f $ wire estimate
Cw_out out vss 3f $ wire estimate

.ends phase_buffer

* Headroom at ss_cold: the starved stage trips where Id,n(lvt) meets its 3 uA limit, ~0.57 V,
* inside the ring's swing of 0 to 0.82 V (idle) or 1.01 V (window); the later stages are rail to rail.

.subckt phase_buffer in out vbp vdd vss

* STARVED STAGE
* 3 units of the bias unit (W 0.5 L 1), gm/Id 8 (pfet_01v8 tt): 3 uA pull-up, sets a low trip point
Ms st vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 m=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* long L: nearly off with its gate at the ring's high level (Vsg 0.9-1.1 V), so little static current
Mp1 mid in st vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* lvt, wide: trips low, under the ring's idle high level at ff_hot (0.54 V). At W 0.84 the trip point
* was 0.51 V there and the buffer missed the idle ring; W 2 trips at 0.40 V (0.53 V at tt, 0.57 V ss_cold).
* Its gate and Mp1's are the ring's load: with W 4 the idle ring fell from 36.7 to 28.9 MHz
Mn1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SKEW STAGE
* The trip point sits 75-95 mV above the level where the taps' crossings are evenly spaced (0.65 of
* the idle high level at tt and ff_hot); a falling tap must therefore reach the output later than a
* rising one. A weak pull-down (L 0.35) and a strong pull-up put this stage's trip high on mid, which
* the starved stage raises slowly: falling taps wait for mid to climb to it and then for the slow
* fall of a, rising taps see a fast fall of mid and a fast rise of a. The trip scales with vdd, so
* ff_hot (1.98 V) gets the most delay, which its smaller idle swing asks for. The falling delay also
* shortens the counter clock's low half in the window: with L 0.5 the counters took 2 wrong steps a
* ring at ss_cold (2.6 ns falling delay), with L 1 about 100 at ff_hot
Mpa a mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Mna a mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT STAGES
* restore fast edges for the tap-0 buffer's second load, the ring counter: driven from the skew
* stage itself the counter lost counts and tap 0's levels moved by 0.15 against the other taps'
Mpb b a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Mnb b a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpc out b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Mnc out b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* WIRES
Cw_mid mid vss 1f $ wire estimate
Cw_st st vss 1f $ wire estimate
Cw_a a vss 1f $ wire estimate
Cw_b b vss 1f $ wire estimate
Cw_out out vss 3f $ wire estimate

.ends phase_buffer

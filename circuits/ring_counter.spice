* Headroom at ss_cold: every stack is at most three devices switched by full 1.62 V edges
* from the phase buffer (Vt,n 0.6 V, Vt,p 1.1 V); no node works at an analog level.

.subckt ring_counter in q0 q1 r0 r1 vdd vss

* COUNT STAGE
* The weak keepers hold each output node through its clock-low half, where it floats: without
* them, at ff_hot idle (20 MHz, 25 ns halves), the counter drew 40 % more idle current and q0
* spent ten times longer between the rails.
* q0 takes the complement of q1
Mf0a1 f0_a q1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf0a2 f0_x in f0_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf0a3 f0_x q1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf0b1 f0_y in vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf0b2 f0_y f0_x f0_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf0b3 f0_b in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf0c1 q0b f0_y vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wins over the keeper
Mf0c2 q0b in f0_c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf0c3 f0_c f0_y vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf0o1 q0 q0b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Mf0o2 q0 q0b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf0k1 q0b q0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, L 1.5: weak
Mf0k2 q0b q0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, L 1.5: weak
Cw_f0x f0_x vss 1f $ wire estimate
Cw_f0y f0_y vss 1f $ wire estimate
Cw_q0b q0b vss 1f $ wire estimate

* q1 takes q0
Mf1a1 f1_a q0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf1a2 f1_x in f1_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf1a3 f1_x q0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf1b1 f1_y in vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf1b2 f1_y f1_x f1_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf1b3 f1_b in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf1c1 q1b f1_y vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wins over the keeper
Mf1c2 q1b in f1_c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf1c3 f1_c f1_y vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf1o1 q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Mf1o2 q1 q1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf1k1 q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, L 1.5: weak
Mf1k2 q1b q1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, L 1.5: weak
Cw_f1x f1_x vss 1f $ wire estimate
Cw_f1y f1_y vss 1f $ wire estimate
Cw_q1b q1b vss 1f $ wire estimate

* RETIMING STAGE
Mci1 inb in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Mci2 inb in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_inb inb vss 2f $ wire estimate

* r0 takes q0 on the falling edge
Mf2a1 f2_a q0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf2a2 f2_x inb f2_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf2a3 f2_x q0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf2b1 f2_y inb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf2b2 f2_y f2_x f2_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf2b3 f2_b inb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf2c1 r0b f2_y vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wins over the keeper
Mf2c2 r0b inb f2_c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf2c3 f2_c f2_y vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf2o1 r0 r0b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Mf2o2 r0 r0b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf2k1 r0b r0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, L 1.5: weak
Mf2k2 r0b r0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, L 1.5: weak
Cw_f2x f2_x vss 1f $ wire estimate
Cw_f2y f2_y vss 1f $ wire estimate
Cw_r0b r0b vss 1f $ wire estimate

* r1 takes q1 on the falling edge
Mf3a1 f3_a q1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf3a2 f3_x inb f3_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf3a3 f3_x q1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf3b1 f3_y inb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf3b2 f3_y f3_x f3_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf3b3 f3_b inb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf3c1 r1b f3_y vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wins over the keeper
Mf3c2 r1b inb f3_c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf3c3 f3_c f3_y vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf3o1 r1 r1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Mf3o2 r1 r1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mf3k1 r1b r1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, L 1.5: weak
Mf3k2 r1b r1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, L 1.5: weak
Cw_f3x f3_x vss 1f $ wire estimate
Cw_f3y f3_y vss 1f $ wire estimate
Cw_r1b r1b vss 1f $ wire estimate

* WIRES
Cw_in in vss 3f $ wire estimate
Cw_q0 q0 vss 3f $ wire estimate
Cw_q1 q1 vss 3f $ wire estimate
Cw_r0 r0 vss 3f $ wire estimate
Cw_r1 r1 vss 3f $ wire estimate

.ends ring_counter

* Headroom at ss_cold: V(sup) = 1.01 V at the window centre (180 MHz) stays 0.41 V under the gm
* pair's sources (1.42 V); the idle tail keeps 1.62 - 1.01 = 0.61 V.

.subckt ring_vco sup vbpi ph0 ph1 ph2 ph3 ph4 vdd vss

* IDLE TAIL
* long L for output resistance; four times the bias diode (W 0.5 L 8): I_B ~ 2 uA. With 1 uA the idle
* ring swung only to 0.47 V at ff_hot, under the phase buffers' trip point
Mtail sup vbpi vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGES
* lvt on both sides keeps sup low (0.93 V at tt, 0.84 V at ff_hot in the window), so the gm pair
* stays saturated: with a regular NMOS sup reached 0.93 V at ff_hot and K fell to 0.67 K_nom.
* L 0.5 on the PMOS keeps the idle ring rail to rail at ff_hot (sup 0.47 V, 125 C): with L 0.35
* it fell to a 0.1 V sine there, crowbar-limited. NMOS 2 x 0.42 um (inverter tt, L 0.15: 53 ps
* FO4) evens the edges against the long PMOS; ~14 uA for 215 MHz at tt with the buffer loads.
Mp1 ph1 ph0 sup sup sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Mn1 ph1 ph0 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Mp2 ph2 ph1 sup sup sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Mn2 ph2 ph1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Mp3 ph3 ph2 sup sup sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Mn3 ph3 ph2 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Mp4 ph4 ph3 sup sup sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Mn4 ph4 ph3 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Mp0 ph0 ph4 sup sup sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
Mn0 ph0 ph4 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* WIRES
Cw_sup sup vss 3f $ wire estimate
* SUPPLY CAPACITOR
* 150 fF MIM: the supply steps 0.28 V (tt) at the window's edges, and a step within one level left
* each window's advance 0.13 level rms off its curve by where the ring stood in its cycle; at
* 12 uA the supply now ramps over ~4 ns. 100 fF left 0.085 level, 300 fF a ring still slowing
* 100 ns after the window closed
Xcsup sup vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
Cw0 ph0 vss 2f $ wire estimate
Cw1 ph1 vss 2f $ wire estimate
Cw2 ph2 vss 2f $ wire estimate
Cw3 ph3 vss 2f $ wire estimate
Cw4 ph4 vss 2f $ wire estimate

.ends ring_vco

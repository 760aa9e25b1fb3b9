* Headroom at ss_cold (vco bench): Vcm + Vsg,lvt + Vsd,tail = 0.6 + 0.82 + 0.20 = 1.62 V; the ring
* supply (1.02 V at the window centre) and the ring switch's 0.02 V leave the pair 0.39 V of Vsd.

.subckt gm_stage intp intn en vbp rp rn vdd vss

* ENABLE
Mien enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mipn enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SPLIT TAIL, ALWAYS ON
* gm/Id 10, L 1 (pfet_01v8 tt): 1.1 uA/um; 11 units (W 1) a side against 3 in the bias diode,
* I_T/2 ~ 12 uA at tt. The tails and the pair run through the idle as well, their current steered
* to a dump at the pair's drains: switched tails kicked vbp by 67 mV as the window opened, and the
* ring supply overshot while vbp recovered
Mtp csp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mtn csn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PAIR
* gm/Id 6-8, L 0.5 (pfet_01v8_lvt tt): 5.2-2.5 uA/um, here 3.1 uA/um; narrower than gm/Id 10 so
* that the sources sit 0.1 V higher. L 1 raised them 0.14 V more and left the tails no headroom at
* ss_cold (the window's ring ran at 130 MHz). Cross-coupled so that f_p rises with Vint
Mpn xp intn csn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Mpp xn intp csp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration: gm ~90 uS to ~48 uS a side (R ~19 kOhm, for K = 500 with the phase buffers' load); carries
* no DC, and narrows the spread of K
Xrdeg csp csn vss sky130_fd_pr__res_high_po_0p35 l=16

* STEERING
* to the rings in the window: lvt PMOS (shortest L 0.35), Vsg = the ring supply (0.85-1.01 V); W 6
* drops ~20 mV at 12 uA
Msrp xp enb rp vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Msrn xn enb rn vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* to the dump in the idle: lvt, W 2, so that at ss_cold (gate 1.62 V, source ~0.86 V) they still
* pass 12 uA with little drop. Regular W 1 switches into a regular diode left the pair's drains so
* high at ss_cold that the tails fell to 5 uA in the idle and kicked again at the window's opening
Mskp xp enb dump vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mskn xn enb dump vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dump diode: gm/Id ~11 at L 0.5 (nfet_01v8: 6 uA/um, Vgs 0.78 tt, 0.68 ff_hot, 0.86 ss_cold) for
* both sides' 24 uA, a little over the idle ring supply (0.66, 0.53, 0.80 V), so that the pair's
* drains give the ring supply a little charge as they change path. An lvt diode (Vgs ~0.45 V at
* ff_hot, under the supply) took charge from it instead: w 0.082 level at ff_hot against 0.058
Mdump dump dump vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRES
Cw_enb enb vss 2f $ wire estimate
Cw_csp csp vss 2f $ wire estimate
Cw_csn csn vss 2f $ wire estimate
Cw_xp xp vss 1f $ wire estimate
Cw_xn xn vss 1f $ wire estimate
Cw_dump dump vss 1f $ wire estimate
Cw_rp rp vss 3f $ wire estimate
Cw_rn rn vss 3f $ wire estimate

.ends gm_stage

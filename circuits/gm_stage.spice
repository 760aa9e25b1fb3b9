* Headroom at ss_cold: Vcm + Vsg,lvt + Vsd,switch + Vsd,tail = 0.6 + 0.82 + 0.02 + 0.18 = 1.62 V;
* the ring supply (1.01 V at the window centre) leaves the pair 0.41 V of Vsd.

.subckt gm_stage intp intn en vbp rp rn vdd vss

* ENABLE
Mien enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mipn enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SPLIT TAIL
* gm/Id 10, L 1 (pfet_01v8 tt): 1.1 uA/um; 11 units (W 1) a side against 3 in the bias diode,
* I_T/2 ~ 12 uA at tt for a ring centre of 215 MHz
Mtp tp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mtn tn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switches below the tails: a switch above them swung their sources by 0.7 V, and the
* channel charge kicked vbp by ~0.3 V, so the tails took 60 ns of the 75 ns window to recover
Mswp csp enb tp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mswn csn enb tn vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* idle clamps: the switches' off current (~0.1 uA at ff_hot) otherwise reached the rings
* through the pair, steered by Vint, and moved their idle frequencies 4 % apart
Mdp csp enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mdn csn enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PAIR
* gm/Id 6-8, L 0.5 (pfet_01v8_lvt tt): 5.2-2.5 uA/um, here 3.1 uA/um; narrower than gm/Id 10 so
* that the sources sit 0.1 V higher, leaving the pair 0.32 V of Vsd over the ring supply at ff_hot.
* Cross-coupled so that f_p rises with Vint
Mpn rp intn csn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Mpp rn intp csp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration: gm ~90 uS to ~48 uS a side (R ~19 kOhm, for K = 500 with the phase buffers' load); carries
* no DC, and narrows the spread of K
Xrdeg csp csn vss sky130_fd_pr__res_high_po_0p35 l=16

* WIRES
Cw_enb enb vss 1f $ wire estimate
Cw_tp tp vss 1f $ wire estimate
Cw_tn tn vss 1f $ wire estimate
Cw_csp csp vss 2f $ wire estimate
Cw_csn csn vss 2f $ wire estimate
Cw_rp rp vss 3f $ wire estimate
Cw_rn rn vss 3f $ wire estimate

.ends gm_stage

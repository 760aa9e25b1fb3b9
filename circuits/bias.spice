* Headroom at ss_cold: Vgs,n(1 uA) + R Iref = vref = 1.2 V sets Iref with no loop;
* each PMOS diode needs Vsg,p + Vds,n(sat 0.15) = 1.2 + 0.15 <= 1.62 V.

.subckt bias vref vcm vbp vbpi vbb c2rst vdd vss

* REFERENCE CURRENT
* 4 x 146 um of 0p35 poly, ~650 kOhm: Iref = (1.2 - 0.55) / 650k = 1 uA at tt
Xr1 vref r1 vss sky130_fd_pr__res_high_po_0p35 l=146
Xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=146
Xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=146
Xr4 r3 vbn vss sky130_fd_pr__res_high_po_0p35 l=146
* gm/Id 14, L 2 (nfet_01v8 tt): 0.97 uA/um; long L for mirror accuracy, low Vgs
Mnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS MIRRORS
* 3 units into vbp, so that it recovers within ~15 ns from the kick that the gm tails give
* it as the window opens; half a unit (L 4) into each of the others to save power
Mnp vbp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mni vbpi vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mnb vbb vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS DIODES
* gm tail unit W 1 L 1, gm/Id 10 (pfet_01v8 tt): 1.1 uA/um; 3 of them, the tails copy 11 a side
Mpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a quarter of the ring idle tail (W 1 L 4, long for output resistance with V(sup) swinging)
Mpi vbpi vbpi vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half the buffer starving unit (W 0.5 L 1)
Mpb vbb vbb vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS DECOUPLING
* 1 pF MIM each: the buffers' starving gates and the idle tails couple both rings' edges onto
* vbb and vbpi, and a shared line pulled the rings toward each other (0.8 % nonlinearity at
* ff_hot); vbp stays light so that it recovers quickly from the window's opening kick
Xcbb vbb vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcbi vbpi vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* COMMON MODE
* 8 x 100 um of 0p35 poly, ~0.9 MOhm from vref: 1.6 uW
Xd1 vref d1 vss sky130_fd_pr__res_high_po_0p35 l=100
Xd2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=100
Xd3 d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=100
Xd4 d3 vcm vss sky130_fd_pr__res_high_po_0p35 l=100
Xd5 vcm d5 vss sky130_fd_pr__res_high_po_0p35 l=100
Xd6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=100
Xd7 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=100
Xd8 d7 vss vss sky130_fd_pr__res_high_po_0p35 l=100
* POWER-UP CHARGE
* while c2rst is high a 2 x 22 kOhm divider (27 uA) takes vcm and both C2 (1.5 pF) from 0 V to vref/2
* within the reset (tau 40 ns); the string alone needs 2 us. The lower leg is 1 um longer to match the
* upper switch's extra 1 kOhm, so vcm leaves the reset within a few mV of vref/2
XFP vref rstb f1 vref sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xf1 f1 vcm vss sky130_fd_pr__res_high_po_0p35 l=20
Xf2 vcm f2 vss sky130_fd_pr__res_high_po_0p35 l=21
XFN f2 c2rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRI rstb c2rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP rstb c2rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* 1.8 pF MIM: a C1 reset (2 x 192 fF, differential) moves vcm well under 1 mV
Xcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIRES
Cw_vbn vbn vss 2f $ wire estimate
Cw_vbp vbp vss 5f $ wire estimate
Cw_vbpi vbpi vss 5f $ wire estimate
Cw_vbb vbb vss 5f $ wire estimate
Cw_vcm vcm vss 5f $ wire estimate
Cw_rstb rstb vss 1f $ wire estimate
Cw_f1 f1 vss 1f $ wire estimate
Cw_f2 f2 vss 1f $ wire estimate

.ends bias

* ss_cold headroom: inb 0.60 + |Vt| lvt 0.60 + Vov 0.10 + Vsd tail 0.20 = 1.50 <= 1.62 V
* inb is tied to vcm (0.6 V): in swings rail to rail, so every decision has 0.6 V or more overdrive

.subckt phase_sampler in inb clk out vdd vss

* CLOCK INVERSION
* the only load on clk: 2 fF of gate, so 18 samplers stay within one driver
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum (76 ps FO4 at ss_cold, inverter table)
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* TAIL SWITCH
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum: 40 uA at tt is ample at 0.6 V overdrive

* INPUT PAIR
* gm/Id 6, L 0.35 (pfet_01v8_lvt tt): 6.1 uA/um; speed comes from overdrive, not gain
xinp xa in tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn xb inb tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CROSS-COUPLED LATCH
* xb rises first when in is high, so ob sets out
xlatpa oa ob xa vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatpb ob oa xb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatna oa ob vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatnb ob oa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESET SWITCHES
xrsta oa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstb ob clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstxa xa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstxb xb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SET AND RESET INVERTERS
xsetn setb ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsetp setb ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclrn clrb oa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclrp clrb oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR LATCH
* out = nand(setb, outb), outb = nand(clrb, out); holds from one sample to the next
xsetpa out setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsetpb out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsetna out setb stackp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsetnb stackp outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclrpa outb clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclrpb outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclrna outb clrb stackn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclrnb stackn out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
cwclkb clkb vss 1f   $ wire estimate
cwtail tail vss 1f   $ wire estimate
cwxa xa vss 1f       $ wire estimate
cwxb xb vss 1f       $ wire estimate
cwoa oa vss 1f       $ wire estimate
cwob ob vss 1f       $ wire estimate
cwsetb setb vss 1f   $ wire estimate
cwclrb clrb vss 1f   $ wire estimate
cwout out vss 2f     $ wire estimate
cwoutb outb vss 1f   $ wire estimate

.ends phase_sampler

* ss_cold headroom: Vcm 0.60 + |Vt| lvt 0.60 + Vov 0.10 + Vsd tail 0.20 = 1.50 <= 1.62 V
* (pair Vsg 0.70 at gm/Id 10, pfet_01v8_lvt ss_cold; n-wells on the tail node, so no body effect)

.subckt comparator inp inn intp intn clk outp outn vdd vss

* CLOCK INVERSION
* clkb low turns the tail on while clk is high, and resets the latch while clk is low
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 67 ps FO4 at ss_cold (inverter table)
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ clkb falls in 40 ps at ss_cold

* TAIL SWITCH
* gm/Id 4, L 0.15 (pfet_01v8 tt) at full gate drive: 240 uA tt, 115 uA ss_cold, 370 uA ff_hot
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MAIN PAIR
* gm/Id 6, L 0.35 (pfet_01v8_lvt tt): 6.1 uA/um, 20 uA a device; gm/Id 10 at ss_cold
* W 3 keeps the gate within 6 fF of the top-plate parasitic budget
xmainp xa inp tail tail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmainn xb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* INTEGRATION PAIR
* five units a side at equal Vgs and Vds as the main pair. The clock edge kicks these gates
* five times harder than the main ones (same 0.8 pF source, five times the Cgs), so they run
* about 25 mV less overdrive; units 7 % wider bring g back to 5
xintp1 xa intp tail tail sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.93 as=0.93 pd=6.98 ps=6.98
xintp2 xa intp tail tail sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.93 as=0.93 pd=6.98 ps=6.98
xintp3 xa intp tail tail sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.93 as=0.93 pd=6.98 ps=6.98
xintp4 xa intp tail tail sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.93 as=0.93 pd=6.98 ps=6.98
xintp5 xa intp tail tail sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.93 as=0.93 pd=6.98 ps=6.98
xintn1 xb intn tail tail sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.93 as=0.93 pd=6.98 ps=6.98
xintn2 xb intn tail tail sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.93 as=0.93 pd=6.98 ps=6.98
xintn3 xb intn tail tail sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.93 as=0.93 pd=6.98 ps=6.98
xintn4 xb intn tail tail sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.93 as=0.93 pd=6.98 ps=6.98
xintn5 xb intn tail tail sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.93 as=0.93 pd=6.98 ps=6.98

* INTEGRATION CAPACITORS
* 40 fF lengthens integration to 0.25 ns at tt: 1.6 mV rms input noise (.noise estimate)
xcxa xa vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xcxb xb vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* CROSS-COUPLED LATCH
* xb rises first when inp > inn, so ob is the positive decision
xlatpa oa ob xa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt: conducts once xa passes 0.6 V at ss_cold
xlatpb ob oa xb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatna oa ob vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt: regenerates from 0.5 V at ss_cold
xlatnb ob oa vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET SWITCHES
xrsta oa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ minimum: clears 15 fF within 1 ns
xrstb ob clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstxa xa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ clears 60 fF within 2 ns at ss_cold
xrstxb xb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SET AND RESET INVERTERS
* equal loads on oa and ob keep the latch balanced
xsetn setb ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsetp setb ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak pull-up: trips early on a rising ob
xclrn clrb oa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclrp clrb oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR LATCH
* outp = nand(setb, outn), outn = nand(clrb, outp); holds through reset, when setb = clrb = 1
xsetpa outp setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 67 ps FO4 at ss_cold
xsetpb outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetna outp setb stackp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetnb stackp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclrpa outn clrb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclrpb outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclrna outn clrb stackn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclrnb stackn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cwclkb clkb vss 3f   $ wire estimate
cwtail tail vss 3f   $ wire estimate
cwxa xa vss 2f       $ wire estimate
cwxb xb vss 2f       $ wire estimate
cwoa oa vss 2f       $ wire estimate
cwob ob vss 2f       $ wire estimate
cwsetb setb vss 1f   $ wire estimate
cwclrb clrb vss 1f   $ wire estimate
cwoutp outp vss 2f   $ wire estimate
cwoutn outn vss 2f   $ wire estimate

.ends comparator

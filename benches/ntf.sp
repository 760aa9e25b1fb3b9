* ntf: NTF zero of the passive integrator, with the DAC, switches and their loads on transistors

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefsrc vref_board 0 {vref}
Rref vref_board vref 10
Cref vref_board 0 100n

* INPUT
* 300 mV differential in the first conversion sets Vint near 40 mV, then zero residue; 100 Ohm a side
Vinp vinp_src 0 pwl(0 {vref/2+0.15} 40n {vref/2+0.15} 40.1n {vref/2})
Vinn vinn_src 0 pwl(0 {vref/2-0.15} 40n {vref/2-0.15} 40.1n {vref/2})
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

* CONTROL
* the logic's timing at 80 MHz, 200 ns a conversion; 100 ps edges and 50 Ohm sources into the
* control drivers, as from the logic's output cells
Vsmp smp_src_gen 0 pulse(0 {vdd} 0 100p 100p 31.15n 200n)
Vc1r c1rst_src_gen 0 pulse(0 {vdd} 0 100p 100p 37.4n 200n)
Vcmp cmp_clk_src_gen 0 pwl(0 0 37.5n 0 37.6n {vdd} 43.65n {vdd} 43.75n 0 50n 0 50.1n {vdd}
+ 56.15n {vdd} 56.25n 0 62.5n 0 62.6n {vdd} 68.65n {vdd} 68.75n 0 75n 0 75.1n {vdd} 81.15n {vdd}
+ 81.25n 0 87.5n 0 87.6n {vdd} 93.65n {vdd} 93.75n 0 237.5n 0 237.6n {vdd} 243.65n {vdd} 243.75n 0
+ 250n 0 250.1n {vdd} 256.15n {vdd} 256.25n 0 262.5n 0 262.6n {vdd} 268.65n {vdd} 268.75n 0 275n 0
+ 275.1n {vdd} 281.15n {vdd} 281.25n 0 287.5n 0 287.6n {vdd} 293.65n {vdd} 293.75n 0 437.5n 0
+ 437.6n {vdd} 443.65n {vdd} 443.75n 0 450n 0 450.1n {vdd} 456.15n {vdd} 456.25n 0 462.5n 0
+ 462.6n {vdd} 468.65n {vdd} 468.75n 0 475n 0 475.1n {vdd} 481.15n {vdd} 481.25n 0 487.5n 0
+ 487.6n {vdd} 493.65n {vdd} 493.75n 0 637.5n 0 637.6n {vdd} 643.65n {vdd} 643.75n 0 650n 0
+ 650.1n {vdd} 656.15n {vdd} 656.25n 0 662.5n 0 662.6n {vdd} 668.65n {vdd} 668.75n 0 675n 0
+ 675.1n {vdd} 681.15n {vdd} 681.25n 0 687.5n 0 687.6n {vdd} 693.65n {vdd} 693.75n 0)
Vns0 ns0_src_gen 0 pulse(0 {vdd} 100n 100p 100p 6.15n 200n)
Vns1 ns1_src_gen 0 pulse(0 {vdd} 112.5n 100p 100p 6.15n 200n)
Ven vco_en_src_gen 0 pulse(0 {vdd} 125n 100p 100p 74.9n 200n)
Vc2r c2rst_src_gen 0 pwl(0 {vdd} 90n {vdd} 90.1n 0)
Vbt bt_gen 0 {vdd}
* SAR bits held at mid code; d0 drops for two half-cycles of the first conversion to read alpha, and
* is back before ns0, so that the first residue is that of the mid code
Vd4 d4_gen 0 0
Vd3 d3_gen 0 {vdd}
Vd2 d2_gen 0 {vdd}
Vd1 d1_gen 0 {vdd}
Vd0 d0_gen 0 pwl(0 {vdd} 68.75n {vdd} 68.85n 0 81.25n 0 81.35n {vdd})
Rsmp smp_src_gen smp_src 50
Rc1r c1rst_src_gen c1rst_src 50
Rcmp cmp_clk_src_gen cmp_clk_src 50
Rns0 ns0_src_gen ns0_src 50
Rns1 ns1_src_gen ns1_src 50
Ren vco_en_src_gen vco_en_src 50
Rc2r c2rst_src_gen c2rst_src 50
Rbt bt_gen bt 50
Rd4 d4_gen d4 50
Rd3 d3_gen d3 50
Rd2 d2_gen d2 50
Rd1 d1_gen d1 50
Rd0 d0_gen d0 50
Xdsmp smp_src smp vdd vss ctrl_driver
Xdc1r c1rst_src c1rst vdd vss ctrl_driver
Xdcmp cmp_clk_src cmp_clk vdd vss ctrl_driver
Xdns0 ns0_src ns0 vdd vss ctrl_driver
Xdns1 ns1_src ns1 vdd vss ctrl_driver
Xden vco_en_src vco_en vdd vss ctrl_driver
Xdc2r c2rst_src c2rst vdd vss ctrl_driver

* DEVICE UNDER TEST
Xbias vref vcm vbp vbpi vbb c2rst vdd vss bias
Xswp vinp tp smp vdd vss bootstrap_switch
Xswn vinn tn smp vdd vss bootstrap_switch
Xdac d4 d3 d2 d1 d0 bt b4p b3p b2p b1p b0p btp b4n b3n b2n b1n b0n btn vref vdd vss dac_driver
Xarr tp tn b4p b3p b2p b1p b0p btp b4n b3n b2n b1n b0n btn c1p c1n c2p c2n vss cap_array
Xint tp tn c1p c1n c2p c2n vcm ns0 ns1 c1rst c2rst vdd vss int_switches

* LOADS
Xcmp tp tn c2p c2n cmp_clk cmpp cmpn vdd vss comparator
Ccmpp cmpp 0 3f
Ccmpn cmpn 0 3f
Xgm c2p c2n vco_en vbp rp rn vdd vss gm_stage
Xrp rp vbpi rp0 rp1 rp2 rp3 rp4 vdd vss ring_vco
Xrn rn vbpi rn0 rn1 rn2 rn3 rn4 vdd vss ring_vco

* WIRE ESTIMATES
* the extracted array holds every wire inside it; these are the runs from its pins to the switches,
* the comparator and the gm stage (about 25 um each at 0.08 fF/um, 12 um for c1)
Cwtp tp 0 2f
Cwtn tn 0 2f
Cwc1p c1p 0 1f
Cwc1n c1n 0 1f
Cwc2p c2p 0 2f
Cwc2n c2n 0 2f

* charge sharing is judged to 0.1 mV on 0.6 V nodes: tight tolerances
.option reltol=1e-5 vntol=1e-7 abstol=1e-13
* tmax is left to the truncation error: a 20 ps cap doubled the time points and moved nothing
.tran 100p 725n
.save v(tp) v(tn) v(c2p) v(c2n)

* VINT AFTER EACH NS1
* Vint[n] = p Vint[n-1] + e: switch charge and kickback add a constant e under mismatch, so the zero
* comes from differences, p = (V3 - V2) / (V2 - V1), conversions 1 to 3
* ALPHA FROM ONE UNIT
* d0 falls in the low half of cycle 5 of the first conversion: tp - tn moves by -alpha x 75 mV; read in
* reset halves of the comparator

.control
run
rusage time
meas tran c2p1 find v(c2p) at=322n
meas tran c2n1 find v(c2n) at=322n
meas tran c2p2 find v(c2p) at=522n
meas tran c2n2 find v(c2n) at=522n
meas tran c2p3 find v(c2p) at=722n
meas tran c2n3 find v(c2n) at=722n
meas tran tp0 find v(tp) at=62.4n
meas tran tn0 find v(tn) at=62.4n
meas tran tp1 find v(tp) at=74.9n
meas tran tn1 find v(tn) at=74.9n
let vint1 = c2p1 - c2n1
let vint2 = c2p2 - c2n2
let vint3 = c2p3 - c2n3
let zero = (vint3 - vint2) / (vint2 - vint1)
let offset_mv = (vint2 - zero * vint1) * 1e3
let alpha = ((tp0 - tn0) - (tp1 - tn1)) / 0.075
let vint1_mv = vint1 * 1e3
echo "zero = $&zero"
echo "alpha = $&alpha"
echo "vint1_mv = $&vint1_mv"
echo "offset_mv = $&offset_mv"
.endc
.end

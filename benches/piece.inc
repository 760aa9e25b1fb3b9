* SUPPLIES AND REFERENCE
* vref from the board through 10 Ohm, decoupled on the board
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefsrc vref_board 0 {vref}
Rref vref_board vref 10
Cref vref_board 0 100n

* SUPPLY AMMETERS
* one a supply pin of the core; vss is common
Vabias vdd vdd_bias 0
Vadac vdd vdd_dac 0
Vacmp vdd vdd_cmp 0
Vavco vdd vdd_vco 0
Vabuf vdd vdd_buf 0
Vasmpl vdd vdd_smpl 0
Vadrv vdd vdd_drv 0
Varef vref vref_dac 0
Varefb vref vref_bias 0

* INPUT
* the sine deck's -3 dBFS, 3 periods in 128 conversions (117.19 kHz), 100 Ohm a side; started at
* -92.8 degrees so that the recorded conversions (about 1.2 to 3.2 us) straddle a zero crossing
.param cycles=3 conversions=128 amplitude=0.7079 phase=-92.8
.param fin={cycles*5e6/conversions}
Vinp vinp_src 0 sin({vref/2} {amplitude*0.6} {fin} 0 0 {phase})
Vinn vinn_src 0 sin({vref/2} {-amplitude*0.6} {fin} 0 0 {phase})
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

* CLOCK AND RESET
* 80 MHz with 100 ps edges; reset held for the first conversion
Vclk clk_a 0 pulse(0 {vdd} 5n 100p 100p 6.15n 12.5n)
Vrst rst_a 0 pwl(0 0 200n 0 200.1n {vdd})

* CORE
.include $ROOT/circuits/vco_mash_core.spice
Xcore vinp vinn vref_dac vref_bias vss
+ vdd_bias vdd_dac vdd_cmp vdd_vco vdd_buf vdd_smpl vdd_drv
+ smp c1rst c2rst ns0 ns1 cmp_clk vco_en ph_clk bt d4 d3 d2 d1 d0
+ cmpp cmpn php0 php1 php2 php3 php4 phn0 phn1 phn2 phn3 phn4
+ cntp0 cntp1 cntp2 cntp3 cntn0 cntn1 cntn2 cntn3
+ vco_mash_core

* LOGIC INPUT LOAD
* pin and wire of each logic input
Ccmpp cmpp 0 3f
Ccmpn cmpn 0 3f
Cphp0 php0 0 3f
Cphp1 php1 0 3f
Cphp2 php2 0 3f
Cphp3 php3 0 3f
Cphp4 php4 0 3f
Cphn0 phn0 0 3f
Cphn1 phn1 0 3f
Cphn2 phn2 0 3f
Cphn3 phn3 0 3f
Cphn4 phn4 0 3f
Ccp0 cntp0 0 3f
Ccp1 cntp1 0 3f
Ccp2 cntp2 0 3f
Ccp3 cntp3 0 3f
Ccn0 cntn0 0 3f
Ccn1 cntn1 0 3f
Ccn2 cntn2 0 3f
Ccn3 cntn3 0 3f

* LOGIC
* conversion control in Icarus through d_cosim; bridges with 80 ps edges at vdd levels. The delays
* are odd fractions of a picosecond on purpose: where an event landed within one rounding step of a
* source's corner (an edge crossed half-way plus 50 ps, or a 60 + 80 ps chain from a clock edge),
* ngspice took a step of 2.5e-22 s and stopped with "timestep too small"
aadc [clk_a rst_a cmpp php4 php3 php2 php1 php0 phn4 phn3 phn2 phn1 phn0
+ cntp3 cntp2 cntp1 cntp0 cntn3 cntn2 cntn1 cntn0]
+ [dclk drst dcmp dphp4 dphp3 dphp2 dphp1 dphp0 dphn4 dphn3 dphn2 dphn1 dphn0
+ dcp3 dcp2 dcp1 dcp0 dcn3 dcn2 dcn1 dcn0] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=61.37p fall_delay=61.37p
actl [dclk drst dcmp dphp4 dphp3 dphp2 dphp1 dphp0 dphn4 dphn3 dphn2 dphn1 dphn0
+ dcp3 dcp2 dcp1 dcp0 dcn3 dcn2 dcn1 dcn0]
+ [lsmp lc1r lc2r lns0 lns1 lcmp len lph lbt ld4 ld3 ld2 ld1 ld0] null ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vco_mash_ctrl.vvp"] delay=47.13p
adac [lsmp lc1r lc2r lns0 lns1 lcmp len lph lbt ld4 ld3 ld2 ld1 ld0]
+ [smp c1rst c2rst ns0 ns1 cmp_clk vco_en ph_clk bt d4 d3 d2 d1 d0] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=81.71p t_fall=78.93p

* OPERATING POINT
* the logic outputs are low until their first event; without a start there the driver outputs came out
* at mid-rail at ss_cold, +0.5 FS
.nodeset v(xcore.smp_d)=0 v(xcore.c1rst_d)=0 v(xcore.c2rst_d)=0 v(xcore.ns0_d)=0 v(xcore.ns1_d)=0
+ v(xcore.cmp_clk_d)=0 v(xcore.vco_en_d)=0 v(xcore.ph_clk_d)=0 v(xcore.bt_d)=0


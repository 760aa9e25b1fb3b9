* model chain: inter-stage gain from residue steps to ring phase advance, SAR bits held

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefsrc vref_board 0 {vref}
Rref vref_board vref 10
Cref vref_board 0 100n

* INPUT
* the btp drop takes 37.5 mV x alpha off tp - tn after sampling, so 52 mV in leaves a residue of
* about 15 mV, on which every comparator decision has the same sign; conversion 2 samples vstep
* more. The input moves in the window before each sample; 100 Ohm a side
.param vbase=52m vstep=150m
Vinp vinp_src 0 pwl(0 {vref/2+vbase/2} 350n {vref/2+vbase/2} 350.1n {vref/2+(vbase+vstep)/2}
+ 550n {vref/2+(vbase+vstep)/2} 550.1n {vref/2+vbase/2})
Vinn vinn_src 0 pwl(0 {vref/2-vbase/2} 350n {vref/2-vbase/2} 350.1n {vref/2-(vbase+vstep)/2}
+ 550n {vref/2-(vbase+vstep)/2} 550.1n {vref/2-vbase/2})
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

* CONTROL
* the logic's timing at 80 MHz, 200 ns a conversion: sample 0-2, SAR 3-7, ns0 8, ns1 9, window 10-15;
* 100 ps edges and 50 Ohm sources, as from the logic's output cells, into the core's control drivers
Vsmp smp_gen 0 pulse(0 {vdd} 0 100p 100p 31.15n 200n)
Vbt bt_gen 0 pulse(0 {vdd} 0 100p 100p 31.15n 200n)
Vc1r c1rst_gen 0 pulse(0 {vdd} 0 100p 100p 37.4n 200n)
Vns0 ns0_gen 0 pulse(0 {vdd} 100n 100p 100p 6.15n 200n)
Vns1 ns1_gen 0 pulse(0 {vdd} 112.5n 100p 100p 6.15n 200n)
Ven vco_en_gen 0 pulse(0 {vdd} 125n 100p 100p 74.9n 200n)
* C2 at vcm until the first ns0, as in reset
Vc2r c2rst_gen 0 pwl(0 {vdd} 90n {vdd} 90.1n 0)
* comparator clock: high halves of cycles 3-7, one source a cycle in series
Vcmp3 cmp_clk_gen cmp4 pulse(0 {vdd} 37.5n 100p 100p 6.15n 200n)
Vcmp4 cmp4 cmp5 pulse(0 {vdd} 50n 100p 100p 6.15n 200n)
Vcmp5 cmp5 cmp6 pulse(0 {vdd} 62.5n 100p 100p 6.15n 200n)
Vcmp6 cmp6 cmp7 pulse(0 {vdd} 75n 100p 100p 6.15n 200n)
Vcmp7 cmp7 0 pulse(0 {vdd} 87.5n 100p 100p 6.15n 200n)
* phase samplers at a fixed readout slot, cycle 3
Vph ph_clk_gen 0 pulse(0 {vdd} 37.5n 100p 100p 6.15n 200n)
* SAR bits held at the MSB trial (d = 01111) through every conversion
Vd4 d4_gen 0 0
Vd3 d3_gen 0 {vdd}
Vd2 d2_gen 0 {vdd}
Vd1 d1_gen 0 {vdd}
Vd0 d0_gen 0 {vdd}
Rsmp smp_gen smp 50
Rbt bt_gen bt 50
Rc1r c1rst_gen c1rst 50
Rc2r c2rst_gen c2rst 50
Rns0 ns0_gen ns0 50
Rns1 ns1_gen ns1 50
Ren vco_en_gen vco_en 50
Rcmp cmp_clk_gen cmp_clk 50
Rph ph_clk_gen ph_clk 50
Rd4 d4_gen d4 50
Rd3 d3_gen d3 50
Rd2 d2_gen d2 50
Rd1 d1_gen d1 50
Rd0 d0_gen d0 50

* CORE
* switches, array, DAC driver, integrator switches, comparator, bias, gm stage, rings, buffers,
* counters, samplers and control drivers, with the core's wire estimates
.include $ROOT/circuits/vco_mash_core.spice
Xcore vinp vinn vref vref vss
+ vdd vdd vdd vdd vdd vdd vdd
+ smp c1rst c2rst ns0 ns1 cmp_clk vco_en ph_clk bt d4 d3 d2 d1 d0
+ cmpp cmpn php0 php1 php2 php3 php4 phn0 phn1 phn2 phn3 phn4
+ cntp0 cntp1 cntp2 cntp3 cntn0 cntn1 cntn2 cntn3
+ vco_mash_core

* LOGIC INPUT LOAD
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

* a defined start for the rings
.ic v(xcore.tapp0)=0 v(xcore.tapn0)=0

* RUN
* four conversions: the windows of 0-2 are timed, Vint of 0-3 read. Charge sharing is judged to
* 0.05 mV on 0.6 V nodes: tight tolerances (the tighter rerun replaces reltol)
.option reltol=1e-4 vntol=1e-7 abstol=1e-13
.param conversions=4
.csparam conversions={conversions}
.csparam supply={vdd}
.csparam vbase={vbase}
.csparam vstep={vstep}
.tran 100p 723n
.save v(xcore.tapp0) v(xcore.tapp1) v(xcore.tapp2) v(xcore.tapp3) v(xcore.tapp4)
+ v(xcore.tapn0) v(xcore.tapn1) v(xcore.tapn2) v(xcore.tapn3) v(xcore.tapn4) v(xcore.rp) v(xcore.rn)
+ v(xcore.tp) v(xcore.tn) v(xcore.c2p) v(xcore.c2n) v(vinp) v(vinn)
+ v(php0) v(php1) v(php2) v(php3) v(php4) v(phn0) v(phn1) v(phn2) v(phn3) v(phn4)
+ v(cntp0) v(cntp1) v(cntp2) v(cntp3) v(cntn0) v(cntn1) v(cntn2) v(cntn3)

* READINGS A CONVERSION
* tp - tn after sampling (cycle 3 start) and before ns0; Vint after ns1, before the window; the
* sampler outputs at the end of the readout slot. Taps and ring supplies go to chain_wave.txt
.control
set num_threads=1
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata chain_wave.txt v(xcore.tapp0) v(xcore.tapp1) v(xcore.tapp2) v(xcore.tapp3) v(xcore.tapp4)
+ v(xcore.tapn0) v(xcore.tapn1) v(xcore.tapn2) v(xcore.tapn3) v(xcore.tapn4) v(xcore.rp) v(xcore.rn)
echo "conversions $&conversions" > chain_points.txt
echo "supply $&supply" >> chain_points.txt
echo "vbase $&vbase" >> chain_points.txt
echo "vstep $&vstep" >> chain_points.txt
let n = 0
while n < conversions
  let start = n * 200e-9
  let t_sampled = start + 37.4e-9
  let t_residue = start + 99.9e-9
  let t_vint = start + 122e-9
  let t_readout = start + 43.6e-9
  meas tran vin_p find v(vinp) at=$&t_sampled
  meas tran vin_n find v(vinn) at=$&t_sampled
  meas tran tp_s find v(xcore.tp) at=$&t_sampled
  meas tran tn_s find v(xcore.tn) at=$&t_sampled
  meas tran tp_r find v(xcore.tp) at=$&t_residue
  meas tran tn_r find v(xcore.tn) at=$&t_residue
  meas tran c2p_v find v(xcore.c2p) at=$&t_vint
  meas tran c2n_v find v(xcore.c2n) at=$&t_vint
  let vin = vin_p - vin_n
  let r_sampled = tp_s - tn_s
  let r = tp_r - tn_r
  let vint = c2p_v - c2n_v
  echo "vin$&n $&vin" >> chain_points.txt
  echo "r_sampled$&n $&r_sampled" >> chain_points.txt
  echo "r$&n $&r" >> chain_points.txt
  echo "vint$&n $&vint" >> chain_points.txt
  let c2_common = (c2p_v + c2n_v) / 2
  echo "c2cm$&n $&c2_common" >> chain_points.txt
  foreach net php0 php1 php2 php3 php4 phn0 phn1 phn2 phn3 phn4 cntp0 cntp1 cntp2 cntp3 cntn0 cntn1 cntn2 cntn3
    meas tran bit find v($net) at=$&t_readout
    echo "$net$&n $&bit" >> chain_points.txt
  end
  let n = n + 1
end
.endc
.end

* piece_tighter: the piece at reltol 1e-5, device bypass off and a 20 ps step, to check the tighter settings

.include $ROOT/benches/piece.inc
* TIGHTER SOLVER
.options reltol=1e-5 bypass=0

* RUN
* reset, two conversions before the first valid code, then twelve valid ones
.tran 20p 3.22u
.save v(vinp_src) v(vinn_src) v(xcore.smp_d) v(xcore.ns0_d) v(xcore.ns1_d) v(xcore.vco_en_d) v(xcore.ph_clk_d)
+ v(xcore.tp) v(xcore.tn) v(xcore.c2p) v(xcore.c2n)
+ v(xcore.tapp0) v(xcore.tapp1) v(xcore.tapp2) v(xcore.tapp3) v(xcore.tapp4)
+ v(xcore.tapn0) v(xcore.tapn1) v(xcore.tapn2) v(xcore.tapn3) v(xcore.tapn4)
+ v(xcore.bufp0) v(xcore.bufp1) v(xcore.bufp2) v(xcore.bufp3) v(xcore.bufp4)
+ v(xcore.bufn0) v(xcore.bufn1) v(xcore.bufn2) v(xcore.bufn3) v(xcore.bufn4)
.csparam cycles_n={cycles}
.csparam conversions_n={conversions}
.csparam amplitude_fs={amplitude}
.csparam phase_deg={phase}
.csparam supply={vdd}

.control
run
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata piece_wave.txt v(vinp_src) v(vinn_src) v(xcore.smp_d) v(xcore.ns0_d) v(xcore.ns1_d) v(xcore.vco_en_d) v(xcore.ph_clk_d) v(xcore.tp) v(xcore.tn) v(xcore.c2p) v(xcore.c2n) v(xcore.tapp0) v(xcore.tapp1) v(xcore.tapp2) v(xcore.tapp3) v(xcore.tapp4) v(xcore.tapn0) v(xcore.tapn1) v(xcore.tapn2) v(xcore.tapn3) v(xcore.tapn4) v(xcore.bufp0) v(xcore.bufp1) v(xcore.bufp2) v(xcore.bufp3) v(xcore.bufp4) v(xcore.bufn0) v(xcore.bufn1) v(xcore.bufn2) v(xcore.bufn3) v(xcore.bufn4)
echo "cycles $&cycles_n" > piece.txt
echo "conversions $&conversions_n" >> piece.txt
echo "amplitude_fs $&amplitude_fs" >> piece.txt
echo "phase_deg $&phase_deg" >> piece.txt
echo "supply $&supply" >> piece.txt
.endc
.end

* SCHEDULE
* idle first (window off), then the window held on from t_enable - t_lead while Vint steps
.param t_enable=320n t_lead=40n t_step=165n t_settle=18n points=7 vint_max=30m
.param s2={t_enable+t_step} s3={t_enable+2*t_step} s4={t_enable+3*t_step}
.param s5={t_enable+4*t_step} s6={t_enable+5*t_step} s7={t_enable+6*t_step}
.param t_stop={t_enable+7*t_step}
.param v1={-vint_max} v2={-vint_max*2/3} v3={-vint_max/3} v4=0 v5={vint_max/3} v6={vint_max*2/3} v7={vint_max}
.csparam t_enable={t_enable}
.csparam t_step={t_step}
.csparam t_lead={t_lead}
.csparam t_settle={t_settle}
.csparam points={points}
.csparam supply={vdd}
.csparam t_stop={t_stop}

* WINDOW ENABLE
Ven en_src 0 PWL(0 0 {t_enable-t_lead-100p} 0 {t_enable-t_lead} {vdd})
Ren en_src en 100

* INTEGRATOR NODES
* Vint = intp - intn around 0.6 V, each side through 1 kOhm onto a C2 stand-in (0.8 pF MIM)
Vip ip_src 0 PWL(0 {0.6+v1/2} {s2} {0.6+v1/2} {s2+100p} {0.6+v2/2} {s3} {0.6+v2/2} {s3+100p} {0.6+v3/2}
+ {s4} {0.6+v3/2} {s4+100p} {0.6+v4/2} {s5} {0.6+v4/2} {s5+100p} {0.6+v5/2} {s6} {0.6+v5/2} {s6+100p} {0.6+v6/2}
+ {s7} {0.6+v6/2} {s7+100p} {0.6+v7/2})
Vin in_src 0 PWL(0 {0.6-v1/2} {s2} {0.6-v1/2} {s2+100p} {0.6-v2/2} {s3} {0.6-v2/2} {s3+100p} {0.6-v3/2}
+ {s4} {0.6-v3/2} {s4+100p} {0.6-v4/2} {s5} {0.6-v4/2} {s5+100p} {0.6-v5/2} {s6} {0.6-v5/2} {s6+100p} {0.6-v6/2}
+ {s7} {0.6-v6/2} {s7+100p} {0.6-v7/2})
Rip ip_src intp 1k
Rin in_src intn 1k
Xc2p intp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xc2n intn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* BLOCKS
.include $ROOT/benches/vco_blocks.inc

* BUFFER TRIP POINT
* a replica phase buffer on the same vbb and vdd: its output crosses vdd/2 where its input is
* the buffers' trip point. The ramp (0.54 mV/ns) is slow against the buffer's own delay; its own
* supply branch keeps it out of the buffers' power
Vdd_trip vdd vdd_trip 0
Vtrip trip_src 0 PWL(0 0.1 {t_stop} 0.9)
Rtrip trip_src trip_in 1k
Xtrip trip_in trip_out vbb vdd_trip 0 phase_buffer
Cs_trip trip_out 0 2f

.options klu
.tran 50p {t_stop}
.save v(cp) v(cn) v(intp) v(intn) v(en) v(q0p) v(q1p) v(r0p) v(r1p) v(q0n) v(q1n) v(r0n) v(r1n) v(rp) v(rn) v(pp0) v(pp1) v(pp2) v(pp3) v(pp4) v(pn0) v(pn1) v(pn2) v(pn3) v(pn4) v(trip_in) v(trip_out) v(xgm.csn) v(xgm.xp) i(Vdd_bias) i(Vdd_core) i(Vdd_ring) i(Vgp) i(Vgn) i(Vdd_buf) i(Vdd_cnt) i(Vref)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata vco_wave.txt v(cp) v(cn) v(intp) v(intn) v(en) v(q0p) v(q1p) v(r0p) v(r1p) v(q0n) v(q1n) v(r0n) v(r1n) v(rp) v(pp0) v(pp1) v(pp2) v(pp3) v(pp4) v(pn0) v(pn1) v(pn2) v(pn3) v(pn4) v(trip_in) v(trip_out)
echo "t_enable $&t_enable" > vco_schedule.txt
echo "t_lead $&t_lead" >> vco_schedule.txt
echo "t_step $&t_step" >> vco_schedule.txt
echo "t_settle $&t_settle" >> vco_schedule.txt
echo "points $&points" >> vco_schedule.txt
echo "supply $&supply" >> vco_schedule.txt
let t_idle = t_enable/4
let t_on = t_enable+t_settle
let t_off = t_enable-t_lead
let total_idle = 0
let total_on = 0
foreach block bias core ring buf cnt
 meas tran i_idle avg i(Vdd_$block) from=$&t_idle to=$&t_off
 meas tran i_on avg i(Vdd_$block) from=$&t_on to=$&t_stop
 let p_idle = i_idle*supply*1e6
 let p_on = i_on*supply*1e6
 echo "power_idle_uw_$block = $&p_idle"
 echo "power_window_uw_$block = $&p_on"
 let total_idle = total_idle+p_idle
 let total_on = total_on+p_on
end
meas tran iref avg i(Vref) from=$&t_on to=$&t_stop
let p_ref = -iref*1.2e6
echo "power_vref_uw = $&p_ref"

* a conversion holds the window 75 ns of 200 ns
let p_average = p_ref+0.375*total_on+0.625*total_idle
echo "power_average_uw = $&p_average"

* headroom of the pair and its tail at the window's centre point
let t_mid = t_enable+3*t_step+t_settle
let t_mid_end = t_enable+4*t_step
meas tran v_sup avg v(rp) from=$&t_mid to=$&t_mid_end
meas tran v_source avg v(xgm.csn) from=$&t_mid to=$&t_mid_end
meas tran v_drain avg v(xgm.xp) from=$&t_mid to=$&t_mid_end
let vsd_pair = v_source-v_drain
let vsd_tail = supply-v_source
echo "v_sup_window_v = $&v_sup"
echo "vsd_pair_v = $&vsd_pair"
echo "vsd_tail_v = $&vsd_tail"
.endc

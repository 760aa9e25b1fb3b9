* readout widths: each ring's ten level widths at the phase samplers' inputs, in the idle after each window

* BLOCKS
* as benches/vco_blocks.inc, with the core's wiring of the counters: each counter is clocked from its
* ring's tap-0 buffer, the one that feeds the tap-0 sampler, so that every tap carries one buffer
Vdd vdd 0 {vdd}
* ammeters a block group
Vdd_bias vdd vdd_bias 0
Vdd_core vdd vdd_core 0
Vdd_buf vdd vdd_buf 0
Vdd_cnt vdd vdd_cnt 0
Vref vref_src 0 {vref}
Rref vref_src vref 100
Xbias vref vcm vbp vbpi vbb 0 vdd_bias 0 bias
Xgm intp intn en vbp rp rn vdd_core 0 gm_stage
Xrp rp vbpi pp0 pp1 pp2 pp3 pp4 vdd_core 0 ring_vco
Xrn rn vbpi pn0 pn1 pn2 pn3 pn4 vdd_core 0 ring_vco
* a defined start: the rings leave their operating point in a few ns instead of 150 ns at ff_hot
.ic v(pp0)=0 v(pn0)=0
Xbp0 pp0 bp0 vbb vdd_buf 0 phase_buffer
Xbp1 pp1 bp1 vbb vdd_buf 0 phase_buffer
Xbp2 pp2 bp2 vbb vdd_buf 0 phase_buffer
Xbp3 pp3 bp3 vbb vdd_buf 0 phase_buffer
Xbp4 pp4 bp4 vbb vdd_buf 0 phase_buffer
Xbn0 pn0 bn0 vbb vdd_buf 0 phase_buffer
Xbn1 pn1 bn1 vbb vdd_buf 0 phase_buffer
Xbn2 pn2 bn2 vbb vdd_buf 0 phase_buffer
Xbn3 pn3 bn3 vbb vdd_buf 0 phase_buffer
Xbn4 pn4 bn4 vbb vdd_buf 0 phase_buffer
Xcp bp0 q0p q1p r0p r1p vdd_cnt 0 ring_counter
Xcn bn0 q0n q1n r0n r1n vdd_cnt 0 ring_counter

* SCHEDULE
* one conversion 200 ns: idle in cycles 0-9 (the readout slots), the window in cycles 10-15, as the
* logic runs it. The first conversion lets the rings start; the idle after each later window is read.
* The 18 phase samplers are strobed every STROBE (not a multiple of the ring period), through the idle
* and the window alike, so that each decision can be held against the buffer outputs
.param period=200n window_start=125n conversions=10 strobe=5.3n
.param t_stop={conversions*period+window_start}
.csparam period={period}
.csparam window_start={window_start}
.csparam conversions={conversions}
.csparam supply={vdd}
.csparam t_stop={t_stop}
.csparam strobe={strobe}

* WINDOW ENABLE
* 100 ps edges from a 50 Ohm source into a control driver with its wire, as the core drives the gm stage
Ven en_gen 0 pulse(0 {vdd} {period+window_start} 100p 100p 74.9n {period})
Ren en_gen en_src 50
Xden en_src en vdd 0 ctrl_driver
Cwen en 0 5f

* INTEGRATOR NODES
* Vint = intp - intn around 0.6 V, each side through 1 kOhm onto a C2 stand-in (0.8 pF MIM). Vint moves
* 10 ns into each idle, to one of nine levels over +/-24 mV in a scrambled order, so that each window
* leaves the rings at a different phase and the early readout slots see every state
.param v1=0 v2=18m v3=-12m v4=6m v5=-24m v6=24m v7=-6m v8=12m v9=-18m
Vip ip_src 0 PWL(0 {0.6+v1/2} {2*period+10n} {0.6+v1/2} {2*period+10.1n} {0.6+v2/2} {3*period+10n} {0.6+v2/2}
+ {3*period+10.1n} {0.6+v3/2} {4*period+10n} {0.6+v3/2} {4*period+10.1n} {0.6+v4/2} {5*period+10n} {0.6+v4/2}
+ {5*period+10.1n} {0.6+v5/2} {6*period+10n} {0.6+v5/2} {6*period+10.1n} {0.6+v6/2} {7*period+10n} {0.6+v6/2}
+ {7*period+10.1n} {0.6+v7/2} {8*period+10n} {0.6+v7/2} {8*period+10.1n} {0.6+v8/2} {9*period+10n} {0.6+v8/2}
+ {9*period+10.1n} {0.6+v9/2})
Vin in_src 0 PWL(0 {0.6-v1/2} {2*period+10n} {0.6-v1/2} {2*period+10.1n} {0.6-v2/2} {3*period+10n} {0.6-v2/2}
+ {3*period+10.1n} {0.6-v3/2} {4*period+10n} {0.6-v3/2} {4*period+10.1n} {0.6-v4/2} {5*period+10n} {0.6-v4/2}
+ {5*period+10.1n} {0.6-v5/2} {6*period+10n} {0.6-v5/2} {6*period+10.1n} {0.6-v6/2} {7*period+10n} {0.6-v6/2}
+ {7*period+10.1n} {0.6-v7/2} {8*period+10n} {0.6-v7/2} {8*period+10.1n} {0.6-v8/2} {9*period+10n} {0.6-v8/2}
+ {9*period+10.1n} {0.6-v9/2})
Rip ip_src intp 1k
Rin in_src intn 1k
Xc2p intp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xc2n intn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* BUFFER TRIP POINT
* a replica phase buffer on the same vbb, its input ramped slowly (0.4 mV/ns), as in the vco bench;
* its own supply branch keeps it out of the buffers' power
Vdd_trip vdd vdd_trip 0
Vtrip trip_src 0 PWL(0 0.1 {t_stop} 0.9)
Rtrip trip_src trip_in 1k
Xtrip trip_in trip_out vbb vdd_trip 0 phase_buffer
Cs_trip trip_out 0 2f

* PHASE SAMPLERS
* the core's 18, inb on vcm from the bias, clocked from their own ctrl_driver with the core's wire
Vdd_smpl vdd vdd_smpl 0
Vph ph_gen 0 pulse(0 {vdd} 2n 100p 100p {strobe/2-100p} {strobe})
Xdph ph_gen ph_clk_d vdd_smpl 0 ctrl_driver
Cw_phclk ph_clk_d 0 20f $ wire estimate
Xsp0 bp0 vcm ph_clk_d sp0 vdd_smpl 0 phase_sampler
Xsp1 bp1 vcm ph_clk_d sp1 vdd_smpl 0 phase_sampler
Xsp2 bp2 vcm ph_clk_d sp2 vdd_smpl 0 phase_sampler
Xsp3 bp3 vcm ph_clk_d sp3 vdd_smpl 0 phase_sampler
Xsp4 bp4 vcm ph_clk_d sp4 vdd_smpl 0 phase_sampler
Xspq0 q0p vcm ph_clk_d cntp0 vdd_smpl 0 phase_sampler
Xspq1 q1p vcm ph_clk_d cntp1 vdd_smpl 0 phase_sampler
Xspr0 r0p vcm ph_clk_d cntp2 vdd_smpl 0 phase_sampler
Xspr1 r1p vcm ph_clk_d cntp3 vdd_smpl 0 phase_sampler
Xsn0 bn0 vcm ph_clk_d sn0 vdd_smpl 0 phase_sampler
Xsn1 bn1 vcm ph_clk_d sn1 vdd_smpl 0 phase_sampler
Xsn2 bn2 vcm ph_clk_d sn2 vdd_smpl 0 phase_sampler
Xsn3 bn3 vcm ph_clk_d sn3 vdd_smpl 0 phase_sampler
Xsn4 bn4 vcm ph_clk_d sn4 vdd_smpl 0 phase_sampler
Xsnq0 q0n vcm ph_clk_d cntn0 vdd_smpl 0 phase_sampler
Xsnq1 q1n vcm ph_clk_d cntn1 vdd_smpl 0 phase_sampler
Xsnr0 r0n vcm ph_clk_d cntn2 vdd_smpl 0 phase_sampler
Xsnr1 r1n vcm ph_clk_d cntn3 vdd_smpl 0 phase_sampler

.tran 50p {t_stop}
.save v(en) v(rp) v(rn) v(vcm) v(pp0) v(pp1) v(pp2) v(pp3) v(pp4) v(pn0) v(pn1) v(pn2) v(pn3) v(pn4)
+ v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bn0) v(bn1) v(bn2) v(bn3) v(bn4)
+ v(q0p) v(q1p) v(r0p) v(r1p) v(q0n) v(q1n) v(r0n) v(r1n) v(trip_in) v(trip_out)
+ i(Vdd_core) i(Vdd_buf) i(Vdd_cnt)
.save v(ph_clk_d) v(sp0) v(sp1) v(sp2) v(sp3) v(sp4) v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) i(Vdd_smpl)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata widths_wave.txt v(en) v(rp) v(rn) v(vcm) v(pp0) v(pp1) v(pp2) v(pp3) v(pp4) v(pn0) v(pn1) v(pn2) v(pn3) v(pn4) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bn0) v(bn1) v(bn2) v(bn3) v(bn4) v(q0p) v(q1p) v(r0p) v(r1p) v(q0n) v(q1n) v(r0n) v(r1n) v(trip_in) v(trip_out)
wrdata widths_samples.txt v(ph_clk_d) v(sp0) v(sp1) v(sp2) v(sp3) v(sp4) v(sn0) v(sn1) v(sn2) v(sn3) v(sn4)
echo "period $&period" > widths_points.txt
echo "window_start $&window_start" >> widths_points.txt
echo "conversions $&conversions" >> widths_points.txt
echo "supply $&supply" >> widths_points.txt
echo "strobe $&strobe" >> widths_points.txt

* POWER
* buffers (12) and counters in the idle and the window of the last whole conversion; the average
* holds the window 75 ns of 200 ns
let t_idle = (conversions-1)*period+5n
let t_idle_end = (conversions-1)*period+window_start
let t_window = (conversions-2)*period+window_start+5n
let t_window_end = (conversions-1)*period
foreach block buf cnt core smpl
 meas tran i_idle avg i(Vdd_$block) from=$&t_idle to=$&t_idle_end
 meas tran i_window avg i(Vdd_$block) from=$&t_window to=$&t_window_end
 let p_idle = i_idle*supply*1e6
 let p_window = i_window*supply*1e6
 let p_average = 0.625*p_idle+0.375*p_window
 echo "power_idle_uw_$block = $&p_idle"
 echo "power_window_uw_$block = $&p_window"
 echo "power_average_uw_$block = $&p_average"
end
.endc
.end

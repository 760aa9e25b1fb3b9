* powerup: bias and VCO stage from 0 V supplies with rst_n held low, to the settled idle

* SCHEDULE
* every supply pin and vref ramp from 0 V together; the run ends with each node final
.param t_start=10n t_ramp=20n t_stop=9u
.csparam t_start={t_start}
.csparam t_ramp={t_ramp}
.csparam t_stop={t_stop}
.csparam supply={vdd}

* SUPPLIES AND REFERENCE
* vref from the board through 10 Ohm, as in the adc bench
Vdd vdd 0 PWL(0 0 {t_start} 0 {t_start+t_ramp} {vdd})
Vrefsrc vref_board 0 PWL(0 0 {t_start} 0 {t_start+t_ramp} {vref})
Rref vref_board vref 10
Vdd_bias vdd vdd_bias 0
Vdd_vco vdd vdd_vco 0
Vdd_buf vdd vdd_buf 0
Vdd_drv vdd vdd_drv 0
Varefb vref vref_bias 0

* RESET LEVELS OF THE LOGIC
* rst_n low: c2rst high, so its output follows the supply; vco_en low
Xdc2r vdd_drv c2rst_d vdd_drv 0 ctrl_driver
Xden 0 vco_en_d vdd_drv 0 ctrl_driver
Cwen vco_en_d 0 5f $ wire estimate, as in the core

* BIAS
Xbias vref_bias vcm vbp vbpi vbb c2rst_d vdd_bias 0 bias
Cwvcm vcm 0 5f $ wire estimate, as in the core

* LOADS OF VCM IN RESET
* both C2 and both C1 on vcm through their reset switches, 1 kOhm each
Rc2p vcm intp 1k
Rc2n vcm intn 1k
Xc2p intp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xc2n intn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Rc1p vcm c1p 1k
Rc1n vcm c1n 1k
Xc1p c1p 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xc1n c1n 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* GM STAGE AND RINGS
Xgm intp intn vco_en_d vbp rp rn vdd_vco 0 gm_stage
Cwrp rp 0 3f $ wire estimate, as in the core
Cwrn rn 0 3f $ wire estimate, as in the core
Xrp rp vbpi pp0 pp1 pp2 pp3 pp4 vdd_vco 0 ring_vco
Xrn rn vbpi pn0 pn1 pn2 pn3 pn4 vdd_vco 0 ring_vco

* PHASE BUFFERS
* one a tap; each counter is clocked from its ring's tap-0 buffer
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

* COUNTERS
Xcp bp0 q0p q1p r0p r1p vdd_buf 0 ring_counter
Xcn bn0 q0n q1n r0n r1n vdd_buf 0 ring_counter

* PHASE SAMPLER LOADS
.include $ROOT/benches/vco_sampler_loads.inc

* bypass off: with the configuration's device bypass vbpi slewed late (16 mV behind at 2 us, settle
* 0.11 us late at tt) and vbb ended 1.4 mV off. A 200 ps step reads the rings 0.17 us later than
* reltol 1e-4 with a 50 ps step at tt (5.08 against 4.92 us); 1 ns left periods off by over 1 %
.options klu bypass=0
.tran 200p {t_stop}
.save v(xbias.vbn) v(vbp) v(vbpi) v(vbb) v(vcm) v(bp0) v(bn0)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata powerup_wave.txt v(xbias.vbn) v(vbp) v(vbpi) v(vbb) v(vcm) v(bp0) v(bn0)
echo "t_start $&t_start" > powerup_schedule.txt
echo "t_ramp $&t_ramp" >> powerup_schedule.txt
echo "t_stop $&t_stop" >> powerup_schedule.txt
echo "supply $&supply" >> powerup_schedule.txt
.endc

.end

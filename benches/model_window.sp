* model window: each ring's phase advance over the logic's 75 ns window, four windows at each of five Vint levels

.include $ROOT/benches/vco_blocks.inc
.include $ROOT/benches/vco_sampler_loads.inc

* SCHEDULE
* one conversion a window, 200 ns: idle, then the window in cycles 10-15 as the logic runs it. The
* first conversion lets the rings start; Vint moves early in each idle, 10 ns after the last window.
* Five levels, each in four windows, in a mixed order: the rings' phases at the window's opening
* differ from window to window (the deck records them), and each level follows several others
* vint_cm: C2's common mode, from the chain run at the same corner; the pair's headroom, and with it
* K, moves with it (-6.6 % for 40 mV at ff_hot)
.param vint_cm=0.6
.param period=200n window_start=125n vint_max=30m levels=5 windows=20
.param v1={-vint_max} v2={-vint_max/2} v3=0 v4={vint_max/2} v5={vint_max}
.param u1={v3} u2={v1} u3={v5} u4={v2} u5={v4} u6={v4} u7={v2} u8={v1} u9={v3} u10={v5} u11={v5}
+ u12={v3} u13={v2} u14={v4} u15={v1} u16={v1} u17={v4} u18={v3} u19={v5} u20={v2}
.param t_stop={(windows+1)*period+window_start-2n}
.csparam period={period}
.csparam window_start={window_start}
.csparam levels={levels}
.csparam windows={windows}
.csparam supply={vdd}

* WINDOW ENABLE
* 100 ps edges from a 50 Ohm source into a control driver with its wire, as the core drives the gm stage
Ven en_gen 0 pulse(0 {vdd} {period+window_start} 100p 100p 74.9n {period})
Ren en_gen en_src 50
Xden en_src en vdd 0 ctrl_driver
Cwen en 0 5f

* INTEGRATOR NODES
* Vint = intp - intn around 0.6 V, each side through 1 kOhm onto a C2 stand-in (0.8 pF MIM)
Vip ip_src 0 PWL(0 {vint_cm+u1/2} {2*period+10n} {vint_cm+u1/2} {2*period+10.1n} {vint_cm+u2/2}
+ {3*period+10n} {vint_cm+u2/2} {3*period+10.1n} {vint_cm+u3/2}
+ {4*period+10n} {vint_cm+u3/2} {4*period+10.1n} {vint_cm+u4/2}
+ {5*period+10n} {vint_cm+u4/2} {5*period+10.1n} {vint_cm+u5/2}
+ {6*period+10n} {vint_cm+u5/2} {6*period+10.1n} {vint_cm+u6/2}
+ {7*period+10n} {vint_cm+u6/2} {7*period+10.1n} {vint_cm+u7/2}
+ {8*period+10n} {vint_cm+u7/2} {8*period+10.1n} {vint_cm+u8/2}
+ {9*period+10n} {vint_cm+u8/2} {9*period+10.1n} {vint_cm+u9/2}
+ {10*period+10n} {vint_cm+u9/2} {10*period+10.1n} {vint_cm+u10/2}
+ {11*period+10n} {vint_cm+u10/2} {11*period+10.1n} {vint_cm+u11/2}
+ {12*period+10n} {vint_cm+u11/2} {12*period+10.1n} {vint_cm+u12/2}
+ {13*period+10n} {vint_cm+u12/2} {13*period+10.1n} {vint_cm+u13/2}
+ {14*period+10n} {vint_cm+u13/2} {14*period+10.1n} {vint_cm+u14/2}
+ {15*period+10n} {vint_cm+u14/2} {15*period+10.1n} {vint_cm+u15/2}
+ {16*period+10n} {vint_cm+u15/2} {16*period+10.1n} {vint_cm+u16/2}
+ {17*period+10n} {vint_cm+u16/2} {17*period+10.1n} {vint_cm+u17/2}
+ {18*period+10n} {vint_cm+u17/2} {18*period+10.1n} {vint_cm+u18/2}
+ {19*period+10n} {vint_cm+u18/2} {19*period+10.1n} {vint_cm+u19/2}
+ {20*period+10n} {vint_cm+u19/2} {20*period+10.1n} {vint_cm+u20/2})
Vin in_src 0 PWL(0 {vint_cm-u1/2} {2*period+10n} {vint_cm-u1/2} {2*period+10.1n} {vint_cm-u2/2}
+ {3*period+10n} {vint_cm-u2/2} {3*period+10.1n} {vint_cm-u3/2}
+ {4*period+10n} {vint_cm-u3/2} {4*period+10.1n} {vint_cm-u4/2}
+ {5*period+10n} {vint_cm-u4/2} {5*period+10.1n} {vint_cm-u5/2}
+ {6*period+10n} {vint_cm-u5/2} {6*period+10.1n} {vint_cm-u6/2}
+ {7*period+10n} {vint_cm-u6/2} {7*period+10.1n} {vint_cm-u7/2}
+ {8*period+10n} {vint_cm-u7/2} {8*period+10.1n} {vint_cm-u8/2}
+ {9*period+10n} {vint_cm-u8/2} {9*period+10.1n} {vint_cm-u9/2}
+ {10*period+10n} {vint_cm-u9/2} {10*period+10.1n} {vint_cm-u10/2}
+ {11*period+10n} {vint_cm-u10/2} {11*period+10.1n} {vint_cm-u11/2}
+ {12*period+10n} {vint_cm-u11/2} {12*period+10.1n} {vint_cm-u12/2}
+ {13*period+10n} {vint_cm-u12/2} {13*period+10.1n} {vint_cm-u13/2}
+ {14*period+10n} {vint_cm-u13/2} {14*period+10.1n} {vint_cm-u14/2}
+ {15*period+10n} {vint_cm-u14/2} {15*period+10.1n} {vint_cm-u15/2}
+ {16*period+10n} {vint_cm-u15/2} {16*period+10.1n} {vint_cm-u16/2}
+ {17*period+10n} {vint_cm-u16/2} {17*period+10.1n} {vint_cm-u17/2}
+ {18*period+10n} {vint_cm-u17/2} {18*period+10.1n} {vint_cm-u18/2}
+ {19*period+10n} {vint_cm-u18/2} {19*period+10.1n} {vint_cm-u19/2}
+ {20*period+10n} {vint_cm-u19/2} {20*period+10.1n} {vint_cm-u20/2})
Rip ip_src intp 1k
Rin in_src intn 1k
Xc2p intp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xc2n intn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* each window's advance is timed to a hundredth of a level: at the configuration's reltol of 1e-3 the
* tap crossings moved by up to 0.2 level from window to window
.options reltol=1e-4
.tran 50p {t_stop}
.save v(intp) v(intn) v(en) v(rp) v(rn) v(pp0) v(pp1) v(pp2) v(pp3) v(pp4) v(pn0) v(pn1) v(pn2) v(pn3) v(pn4)
+ v(vbp) i(Vdd_core) i(Vdd_ring) i(Vgp) i(Vgn)
+ v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bn0) v(bn1) v(bn2) v(bn3) v(bn4)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata window_wave.txt v(intp) v(intn) v(en) v(rp) v(rn) v(pp0) v(pp1) v(pp2) v(pp3) v(pp4) v(pn0) v(pn1) v(pn2) v(pn3) v(pn4) v(vbp) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bn0) v(bn1) v(bn2) v(bn3) v(bn4)
echo "period $&period" > window_points.txt
echo "window_start $&window_start" >> window_points.txt
echo "levels $&levels" >> window_points.txt
echo "windows $&windows" >> window_points.txt
echo "supply $&supply" >> window_points.txt

* POWER
* in the last idle and the last whole window. The rings burn their own idle tails and what the gm
* stage steers into them; the stage runs through the idle into its dump. power_*_uw_core is the
* rings' power, the figure that the model bench's ring-jitter estimate takes; power_*_uw_gm is the
* rest of the stage's
let t_idle = windows*period+20n
let t_idle_end = windows*period+window_start-5n
let t_window = (windows-1)*period+window_start+20n
let t_window_end = windows*period-2n
let i_rings = i(Vdd_ring)+i(Vgp)+i(Vgn)
let i_gm = i(Vdd_core)-i(Vgp)-i(Vgn)
meas tran i_rings_idle avg i_rings from=$&t_idle to=$&t_idle_end
meas tran i_rings_window avg i_rings from=$&t_window to=$&t_window_end
meas tran i_gm_idle avg i_gm from=$&t_idle to=$&t_idle_end
meas tran i_gm_window avg i_gm from=$&t_window to=$&t_window_end
let p_idle = i_rings_idle*supply*1e6
let p_window = i_rings_window*supply*1e6
let p_gm_idle = i_gm_idle*supply*1e6
let p_gm_window = i_gm_window*supply*1e6
let i_ring_idle_ua = i_rings_idle*0.5e6
let i_ring_window_ua = i_rings_window*0.5e6
echo "power_idle_uw_core = $&p_idle"
echo "power_window_uw_core = $&p_window"
echo "power_idle_uw_gm = $&p_gm_idle"
echo "power_window_uw_gm = $&p_gm_window"
echo "ring_current_idle_ua = $&i_ring_idle_ua"
echo "ring_current_window_ua = $&i_ring_window_ua"
.endc
.end

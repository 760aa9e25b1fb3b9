* Headroom at ss_cold: the gate rides at vin + 0.9 vdd, so Vgs = 1.46 V against Vt 0.75 V (lvt, body effect
* at vin = 1.2 V) leaves 0.7 V of overdrive.
.subckt bootstrap_switch in out smp vdd vss

* CLOCK INVERTER
XMI1 smpb smp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2 smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MAIN SWITCH
* Ron 0.35 kOhm at ss_cold, tau 0.3 ns on 0.8 pF; L 0.15 row of nfet_01v8_lvt, gm/Id 4 (109 uA/um)
XM1 in gate out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BOOTSTRAP CAPACITOR
* 206 fF against ~20 fF on the gate node keeps 0.91 vdd across the switch
XCB top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CHARGE PHASE
* top to vdd while the gate is low; n-well on the top node, which rises to vin + vdd
XM3 top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bottom to ground
XM12 bot smpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRACK PHASE
* capacitor onto the gate; its own gate is pulled to the bottom plate, so |Vgs| stays at vdd
XM4 top ctl gate top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate follows the input
XM11 in gate bot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ctl low at the start of tracking, then held at the bottom plate
XM6 ctl smp bot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 ctl gate bot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ctl at vdd in hold keeps XM4 off
XM5 ctl smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HOLD PHASE
* gate discharge; XM7 with its gate at vdd keeps XM10's drain below vdd
XM7 gate vdd mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 mid smpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
Cwg gate vss 2f
Cwt top vss 2f
Cwb bot vss 2f
Cwc ctl vss 1f
Cwm mid vss 0.5f
Cwi smpb vss 1f
.ends bootstrap_switch

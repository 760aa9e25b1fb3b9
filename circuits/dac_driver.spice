* Headroom at ss_cold: the output stages run from vref = 1.2 V; the lvt pull-up sees |Vgs| = 1.2 V against
* |Vt| 0.65 V, and its gate at vdd (1.62 V) holds it off by 0.42 V.
.subckt dac_driver d4 d3 d2 d1 d0 bt b4p b3p b2p b1p b0p btp b4n b3n b2n b1n b0n btn vref vdd vss

* INPUT INVERTERS
* vdd-level complements; light, they only drive the output gates
XI4 d4 d4b vdd vss dac_input_inverter
XI3 d3 d3b vdd vss dac_input_inverter
XI2 d2 d2b vdd vss dac_input_inverter
XI1 d1 d1b vdd vss dac_input_inverter
XI0 d0 d0b vdd vss dac_input_inverter
* the termination unit steps only after the sampling switches are off: two long-channel stages hold
* btp back by about 0.4 ns, or part of the half-unit shift leaks into the input source
XDT1 bt btd1 vdd vss dac_delay_inverter
XDT2 btd1 btd2 vdd vss dac_delay_inverter
XIT btd2 btb vdd vss dac_input_inverter

* P SIDE FOLLOWS d
* tau <= 0.8 ns on each bit's share of the array settles 0.1 LSB in 4 ns; 16 units need 1.8 kOhm at ss_cold
XP4 d4b b4p vref vss dac_output_stage wn=2 wp=8
XP3 d3b b3p vref vss dac_output_stage wn=1 wp=4
XP2 d2b b2p vref vss dac_output_stage wn=0.5 wp=2
XP1 d1b b1p vref vss dac_output_stage wn=0.42 wp=1
XP0 d0b b0p vref vss dac_output_stage wn=0.42 wp=1
XPT btb btp vref vss dac_output_stage wn=0.42 wp=1

* N SIDE FOLLOWS NOT d
XN4 d4 b4n vref vss dac_output_stage wn=2 wp=8
XN3 d3 b3n vref vss dac_output_stage wn=1 wp=4
XN2 d2 b2n vref vss dac_output_stage wn=0.5 wp=2
XN1 d1 b1n vref vss dac_output_stage wn=0.42 wp=1
XN0 d0 b0n vref vss dac_output_stage wn=0.42 wp=1

* N-SIDE TERMINATION HELD AT VREF
* same stage as its twin so both termination units see the same source impedance
XNT vss btn vref vss dac_output_stage wn=0.42 wp=1

* WIRE ESTIMATES
Cw4p b4p vss 4f
Cw3p b3p vss 3f
Cw2p b2p vss 2f
Cw1p b1p vss 2f
Cw0p b0p vss 2f
Cwtp btp vss 2f
Cw4n b4n vss 4f
Cw3n b3n vss 3f
Cw2n b2n vss 2f
Cw1n b1n vss 2f
Cw0n b0n vss 2f
Cwtn btn vss 2f
Cwd1 btd1 vss 1f
Cwd2 btd2 vss 1f
.ends dac_driver

.subckt dac_input_inverter in out vdd vss
* 0.42 / 0.84: FO4 delay 53 ps at tt (inverter table)
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwo out vss 1f
.ends dac_input_inverter

.subckt dac_delay_inverter in out vdd vss
* L 1: about 0.2 ns a stage at tt into the next stage's gate
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends dac_delay_inverter

.subckt dac_output_stage in out vref vss wn=0.42 wp=1
* pull-up lvt, L 0.35: |Vt| 0.49-0.65 V leaves 0.55 V of overdrive from vref at ss_cold (pfet_01v8_lvt table)
XMP out in vref vref sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* pull-down, gate at vdd: Ron about a quarter of the pull-up's at the same width
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends dac_output_stage

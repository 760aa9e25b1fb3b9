comparator: decision delay at 1 mV overdrive, both polarities, and integration-pair gain

.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.param vcm=0.6 vmain=1m vmeas=10m vintm=2m
.csparam halfvdd={vdd/2}
.csparam supply={vdd}
.csparam mainstep={vmeas}
.csparam intstep={vintm}

* SUPPLIES
* each instance under test has its own supply branch for its energy
vsup vdd 0 {vdd}
vpos vdd vddpos 0
vneg vdd vddneg 0
vgnd vss 0 0

* CLOCK
* 80 MHz, high for 6.25 ns, through the logic bridge's source resistance and a ctrl_driver
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 6.15n 12.5n)
rclk clksrc clkin 100
xdrv clkin clk vdd vss ctrl_driver
cwclk clk vss 10f   $ wire estimate

* MAIN INPUTS
* DAC top plates: 0.8 pF each, floating during the SAR cycles
vtpp tppsrc 0 {vcm+vmain/2}
vtpn tpnsrc 0 {vcm-vmain/2}
rtpp tppsrc tpp 100k
rtpn tpnsrc tpn 100k
ctpp tpp vss 0.8p
ctpn tpn vss 0.8p
vtnp tnpsrc 0 {vcm-vmain/2}
vtnn tnnsrc 0 {vcm+vmain/2}
rtnp tnpsrc tnp 100k
rtnn tnnsrc tnn 100k
ctnp tnp vss 0.8p
ctnn tnn vss 0.8p

* INTEGRATOR INPUTS
* C2 nodes: 0.8 pF each, also floating while the comparator works
vint intsrc 0 {vcm}
ripp intsrc ipp 100k
ripn intsrc ipn 100k
cipp ipp vss 0.8p
cipn ipn vss 0.8p
rinp intsrc inp 100k
rinn intsrc inn 100k
cinp inp vss 0.8p
cinn inn vss 0.8p

* COMPARATORS FOR DELAY
xpos tpp tpn ipp ipn clk outp1 outn1 vddpos vss comparator
xneg tnp tnn inp inn clk outp2 outn2 vddneg vss comparator
cloadp1 outp1 vss 5f   $ logic input and wire
cloadn1 outn1 vss 5f
cloadp2 outp2 vss 5f
cloadn2 outn2 vss 5f

* COMPARATORS FOR GAIN
* one driven on the main pair, one on the integration pair, one at zero to remove the
* latch's memory of its last decision; all start from the same held decision
vgmp gmpsrc 0 {vcm+vmeas/2}
vgmn gmnsrc 0 {vcm-vmeas/2}
rgmp gmpsrc gmp 100k
rgmn gmnsrc gmn 100k
cgmp gmp vss 0.8p
cgmn gmn vss 0.8p
vgip gipsrc 0 {vcm+vintm/2}
vgin ginsrc 0 {vcm-vintm/2}
rgip gipsrc gip 100k
rgin ginsrc gin 100k
cgip gip vss 0.8p
cgin gin vss 0.8p
vzero zsrc 0 {vcm}
rz1 zsrc z1 100k
rz2 zsrc z2 100k
rz3 zsrc z3 100k
rz4 zsrc z4 100k
rz5 zsrc z5 100k
rz6 zsrc z6 100k
rz7 zsrc z7 100k
rz8 zsrc z8 100k
cz1 z1 vss 0.8p
cz2 z2 vss 0.8p
cz3 z3 vss 0.8p
cz4 z4 vss 0.8p
cz5 z5 vss 0.8p
cz6 z6 vss 0.8p
cz7 z7 vss 0.8p
cz8 z8 vss 0.8p
xgm gmp gmn z1 z2 clk gmo1 gmo2 vdd vss comparator
xgi z3 z4 gip gin clk gio1 gio2 vdd vss comparator
xgz z5 z6 z7 z8 clk gzo1 gzo2 vdd vss comparator
cgmo1 gmo1 vss 5f
cgmo2 gmo2 vss 5f
cgio1 gio1 vss 5f
cgio2 gio2 vss 5f
cgzo1 gzo1 vss 5f
cgzo2 gzo2 vss 5f

* DEFINED START
* each latch holds the opposite of the decision that it is about to make
.ic v(outp1)=0 v(outn1)={vdd} v(outp2)={vdd} v(outn2)=0
.ic v(gmo1)=0 v(gmo2)={vdd} v(gio1)=0 v(gio2)={vdd} v(gzo1)=0 v(gzo2)={vdd}

.control
tran 5p 18n 0 5p
rusage time

* MEASUREMENTS
meas tran dpos trig v(clk) val=$&halfvdd rise=1 targ v(outp1) val=$&halfvdd rise=1
meas tran dneg trig v(clk) val=$&halfvdd rise=1 targ v(outp2) val=$&halfvdd fall=1
meas tran vpos_held find v(outp1) at=17n
meas tran vneg_held find v(outp2) at=17n
meas tran vpos_pre find v(outp1) at=5n
meas tran vneg_pre find v(outp2) at=5n
meas tran tgain when v(xgm.xb)=0.6 rise=1
meas tran xma find v(xgm.xa) at=$&tgain
meas tran xmb find v(xgm.xb) at=$&tgain
meas tran xia find v(xgi.xa) at=$&tgain
meas tran xib find v(xgi.xb) at=$&tgain
meas tran xza find v(xgz.xa) at=$&tgain
meas tran xzb find v(xgz.xb) at=$&tgain
meas tran qpos integ i(vpos) from=5n to=17.5n
meas tran qneg integ i(vneg) from=5n to=17.5n
meas tran ileak avg i(vpos) from=15n to=17n

* DECISION CHECK
* a wrong or lost decision reports 99 ns
let ok = (vpos_held gt halfvdd) & (vneg_held lt halfvdd) & (vpos_pre lt halfvdd) & (vneg_pre gt halfvdd)
if ok
  let delay = max(dpos, dneg) * 1e9
else
  let delay = 99
end
* g from the X-node split halfway through integration, against a zero-input copy
let g = ((xib - xia - xzb + xza) / intstep) / ((xmb - xma - xzb + xza) / mainstep)
let energy = 0.5 * (qpos + qneg) * supply * 1e15
let power = (5 * energy * 1e-15 + 11 * 12.5e-9 * ileak * supply) / 200e-9 * 1e6
let dposns = dpos * 1e9
let dnegns = dneg * 1e9
echo "delay_pos_ns = $&dposns"
echo "delay_neg_ns = $&dnegns"
echo "delay_ns = $&delay"
echo "g = $&g"
echo "energy_fj = $&energy"
echo "power_uw = $&power"
.endc

.end

* model comparator: input-referred noise estimate (.noise) and integration-pair gain g

* ngspice stops .noise under KLU, which the corner's options select
.options sparse
.param vcm=0.6 vx=0.3 vmeas=10m vintm=2m
.csparam halfvdd={vdd/2}
.csparam mainstep={vmeas}
.csparam intstep={vintm}

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0

* NOISE: EVALUATION OPERATING POINT
* tail on (clk high), both pairs at vcm, the integrating nodes held at vx, halfway to the latch's trip
* point, by 0 V sources whose current difference a noiseless transresistance turns into v(nout)
vnclk nclk 0 {vdd}
vnin nin 0 dc {vcm} ac 1
vninb ninb 0 {vcm}
vnint nint 0 {vcm}
xnoise nin ninb nint nint nclk noutp noutn vdd vss comparator
vnxa xnoise.xa nxa 0
vnxb xnoise.xb nxb 0
vnhold nxa 0 {vx}
vnholdb nxb 0 {vx}
hna nout nmid vnxa 1k
hnb nmid 0 vnxb -1k

* GAIN: CLOCK
* 80 MHz, high for 6.25 ns, through the logic bridge's source resistance and a ctrl_driver
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 6.15n 12.5n)
rclk clksrc clkin 100
xdrv clkin clk vdd vss ctrl_driver
cwclk clk vss 10f

* GAIN: INPUTS
* one comparator driven on the main pair, one on the integration pair, one at zero to remove the
* latch's memory, and two more at zero that load the clock as the comparator bench's delay pair
* does (the clock edge's speed moves g by about 1 %); every input floats on 0.8 pF behind 100 kOhm,
* as the top plates and C2 do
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
rz9 zsrc z9 100k
rz10 zsrc z10 100k
cz1 z1 vss 0.8p
cz2 z2 vss 0.8p
cz3 z3 vss 0.8p
cz4 z4 vss 0.8p
cz5 z5 vss 0.8p
cz6 z6 vss 0.8p
cz7 z7 vss 0.8p
cz8 z8 vss 0.8p
cz9 z9 vss 0.8p
cz10 z10 vss 0.8p
xgm gmp gmn z1 z2 clk gmo1 gmo2 vdd vss comparator
xgi z3 z4 gip gin clk gio1 gio2 vdd vss comparator
xgz z5 z6 z7 z8 clk gzo1 gzo2 vdd vss comparator
xload1 z9 z10 z9 z10 clk lo1 lo2 vdd vss comparator
xload2 z10 z9 z10 z9 clk lo3 lo4 vdd vss comparator
cgmo1 gmo1 vss 5f
cgmo2 gmo2 vss 5f
cgio1 gio1 vss 5f
cgio2 gio2 vss 5f
cgzo1 gzo1 vss 5f
cgzo2 gzo2 vss 5f
clo1 lo1 vss 5f
clo2 lo2 vss 5f
clo3 lo3 vss 5f
clo4 lo4 vss 5f
.ic v(gmo1)=0 v(gmo2)={vdd} v(gio1)=0 v(gio2)={vdd} v(gzo1)=0 v(gzo2)={vdd}

* RUNS
* .noise: input-referred density from 1 kHz to 100 GHz, written for the integration in the post-
* processing (an integrate-and-dump window of the integration time, sinc^2 weighted). The transient
* gives g as the comparator bench does, and the integration time: clk at vdd/2 to xb at 0.6 V
.control
set num_threads=1
noise v(nout) vnin dec 20 1k 100G
rusage time
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata comparator_noise.txt inoise_spectrum
tran 5p 3.5n 0 5p
rusage time
meas tran tclk when v(clk)=$&halfvdd rise=1
meas tran tgain when v(xgm.xb)=0.6 rise=1
meas tran xma find v(xgm.xa) at=$&tgain
meas tran xmb find v(xgm.xb) at=$&tgain
meas tran xia find v(xgi.xa) at=$&tgain
meas tran xib find v(xgi.xb) at=$&tgain
meas tran xza find v(xgz.xa) at=$&tgain
meas tran xzb find v(xgz.xb) at=$&tgain
let g = ((xib - xia - xzb + xza) / intstep) / ((xmb - xma - xzb + xza) / mainstep)
let t_integration = tgain - tclk
echo "g $&g" > comparator_points.txt
echo "t_integration $&t_integration" >> comparator_points.txt
.endc
.end

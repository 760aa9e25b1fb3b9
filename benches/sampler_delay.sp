phase sampler: logic's ph_clk pin to sampler output, both output edges, for the logic's input budget

.csparam halfvdd={vdd/2}

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0
vcm inb 0 0.6

* STROBE
* the logic's ph_clk pin with its output buffer's edge, through a ctrl_driver that feeds 18 samplers
vclk ph 0 pulse(0 {vdd} 1n 100p 100p 6.15n 12.5n)
xdrv ph clk vdd vss ctrl_driver
cothers clk vss 34f   $ 17 more sampler clock inputs
cwclk clk vss 10f     $ wire estimate

* TAP
* a buffered ring tap, rail to rail, that flips between the first and second strobes
vrise tapr 0 pwl(0 0 7n 0 7.1n {vdd})
vfall tapf 0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
xrise tapr inb clk outr vdd vss phase_sampler
xfall tapf inb clk outf vdd vss phase_sampler
cloadr outr vss 8f   $ logic input buffer (buf_6, 4.3 fF) and wire
cloadf outf vss 8f

.control
tran 5p 26n 0 5p
rusage time

* MEASUREMENTS
* the second strobe's output edge; a lost decision reports 99 ns
meas tran drise trig v(ph) val=$&halfvdd rise=2 targ v(outr) val=$&halfvdd rise=1
meas tran dfall trig v(ph) val=$&halfvdd rise=2 targ v(outf) val=$&halfvdd fall=1
meas tran vrise_held find v(outr) at=25n
meas tran vfall_held find v(outf) at=25n
let ok = (vrise_held gt halfvdd) & (vfall_held lt halfvdd)
if ok
  let delay = max(drise, dfall) * 1e9
else
  let delay = 99
end
let risens = drise * 1e9
let fallns = dfall * 1e9
echo "delay_rise_ns = $&risens"
echo "delay_fall_ns = $&fallns"
echo "delay_ns = $&delay"
.endc

.end

VCO quantizer tuning curve with the 18 phase samplers in place of their 2 fF stand-ins

.include $ROOT/benches/vco_common.inc

* SAMPLE CLOCK
* held low through the window as the logic holds it, from its own ctrl_driver
Vphclk ph_clk 0 0
Xdph ph_clk ph_clk_d vdd 0 ctrl_driver
Cw_phclk ph_clk_d 0 20f $ wire estimate

* PHASE SAMPLERS
* inb on vcm from the bias, as in the core
Xsp0 bp0 vcm ph_clk_d php0 vdd 0 phase_sampler
Xsp1 bp1 vcm ph_clk_d php1 vdd 0 phase_sampler
Xsp2 bp2 vcm ph_clk_d php2 vdd 0 phase_sampler
Xsp3 bp3 vcm ph_clk_d php3 vdd 0 phase_sampler
Xsp4 bp4 vcm ph_clk_d php4 vdd 0 phase_sampler
Xspq0 q0p vcm ph_clk_d cntp0 vdd 0 phase_sampler
Xspq1 q1p vcm ph_clk_d cntp1 vdd 0 phase_sampler
Xspr0 r0p vcm ph_clk_d cntp2 vdd 0 phase_sampler
Xspr1 r1p vcm ph_clk_d cntp3 vdd 0 phase_sampler
Xsn0 bn0 vcm ph_clk_d phn0 vdd 0 phase_sampler
Xsn1 bn1 vcm ph_clk_d phn1 vdd 0 phase_sampler
Xsn2 bn2 vcm ph_clk_d phn2 vdd 0 phase_sampler
Xsn3 bn3 vcm ph_clk_d phn3 vdd 0 phase_sampler
Xsn4 bn4 vcm ph_clk_d phn4 vdd 0 phase_sampler
Xsnq0 q0n vcm ph_clk_d cntn0 vdd 0 phase_sampler
Xsnq1 q1n vcm ph_clk_d cntn1 vdd 0 phase_sampler
Xsnr0 r0n vcm ph_clk_d cntn2 vdd 0 phase_sampler
Xsnr1 r1n vcm ph_clk_d cntn3 vdd 0 phase_sampler

.end

* Headroom at ss_cold: each block states its own stacks; the core adds only wiring.
* One supply pin a block group, as an analog macro keeps quiet and noisy supplies apart: vdd_bias;
* vdd_dac (sampling switches, DAC drivers, integrator switches); vdd_cmp; vdd_vco (gm stage and
* rings); vdd_buf (phase buffers and counters); vdd_smpl (phase samplers); vdd_drv (control
* drivers). vref feeds the DAC, vref_bias the bias. vss is common.
.subckt vco_mash_core vinp vinn vref vref_bias vss
+ vdd_bias vdd_dac vdd_cmp vdd_vco vdd_buf vdd_smpl vdd_drv
+ smp c1rst c2rst ns0 ns1 cmp_clk vco_en ph_clk bt d4 d3 d2 d1 d0
+ cmpp cmpn php0 php1 php2 php3 php4 phn0 phn1 phn2 phn3 phn4
+ cntp0 cntp1 cntp2 cntp3 cntn0 cntn1 cntn2 cntn3

* CONTROL DRIVERS
* one after each logic output bridge
Xdsmp smp smp_d vdd_drv vss ctrl_driver
Xdc1r c1rst c1rst_d vdd_drv vss ctrl_driver
Xdc2r c2rst c2rst_d vdd_drv vss ctrl_driver
Xdns0 ns0 ns0_d vdd_drv vss ctrl_driver
Xdns1 ns1 ns1_d vdd_drv vss ctrl_driver
Xdcmp cmp_clk cmp_clk_d vdd_drv vss ctrl_driver
Xden vco_en vco_en_d vdd_drv vss ctrl_driver
Xdph ph_clk ph_clk_d vdd_drv vss ctrl_driver
Xdbt bt bt_d vdd_drv vss ctrl_driver

* BIAS
Xbias vref_bias vcm vbp vbpi vbb c2rst_d vdd_bias vss bias

* SAMPLING AND DAC
Xswp vinp tp smp_d vdd_dac vss bootstrap_switch
Xswn vinn tn smp_d vdd_dac vss bootstrap_switch
Xdac d4 d3 d2 d1 d0 bt_d b4p b3p b2p b1p b0p btp b4n b3n b2n b1n b0n btn vref vdd_dac vss dac_driver
Xarr tp tn b4p b3p b2p b1p b0p btp b4n b3n b2n b1n b0n btn c1p c1n c2p c2n vss cap_array

* PASSIVE INTEGRATOR
Xint tp tn c1p c1n c2p c2n vcm ns0_d ns1_d c1rst_d c2rst_d vdd_dac vss int_switches

* COMPARATOR
* main pair on the top plates, integration pair on C2
Xcmp tp tn c2p c2n cmp_clk_d cmpp cmpn vdd_cmp vss comparator

* VCO QUANTIZER
Xgm c2p c2n vco_en_d vbp rp rn vdd_vco vss gm_stage
Xrp rp vbpi tapp0 tapp1 tapp2 tapp3 tapp4 vdd_vco vss ring_vco
Xrn rn vbpi tapn0 tapn1 tapn2 tapn3 tapn4 vdd_vco vss ring_vco

* PHASE BUFFERS
* one a tap: each counter is clocked from its ring's tap-0 buffer, the one that feeds the tap-0
* sampler, so that tap 0 carries no second buffer and its edges are as fast as the other taps'
Xbp0 tapp0 bufp0 vbb vdd_buf vss phase_buffer
Xbp1 tapp1 bufp1 vbb vdd_buf vss phase_buffer
Xbp2 tapp2 bufp2 vbb vdd_buf vss phase_buffer
Xbp3 tapp3 bufp3 vbb vdd_buf vss phase_buffer
Xbp4 tapp4 bufp4 vbb vdd_buf vss phase_buffer
Xbn0 tapn0 bufn0 vbb vdd_buf vss phase_buffer
Xbn1 tapn1 bufn1 vbb vdd_buf vss phase_buffer
Xbn2 tapn2 bufn2 vbb vdd_buf vss phase_buffer
Xbn3 tapn3 bufn3 vbb vdd_buf vss phase_buffer
Xbn4 tapn4 bufn4 vbb vdd_buf vss phase_buffer

* CYCLE COUNTERS
Xcntp bufp0 qp0 qp1 rp0 rp1 vdd_buf vss ring_counter
Xcntn bufn0 qn0 qn1 rn0 rn1 vdd_buf vss ring_counter

* PHASE SAMPLERS
XSP0 bufp0 vcm ph_clk_d php0 vdd_smpl vss phase_sampler
XSP1 bufp1 vcm ph_clk_d php1 vdd_smpl vss phase_sampler
XSP2 bufp2 vcm ph_clk_d php2 vdd_smpl vss phase_sampler
XSP3 bufp3 vcm ph_clk_d php3 vdd_smpl vss phase_sampler
XSP4 bufp4 vcm ph_clk_d php4 vdd_smpl vss phase_sampler
XSPQ0 qp0 vcm ph_clk_d cntp0 vdd_smpl vss phase_sampler
XSPQ1 qp1 vcm ph_clk_d cntp1 vdd_smpl vss phase_sampler
XSPR0 rp0 vcm ph_clk_d cntp2 vdd_smpl vss phase_sampler
XSPR1 rp1 vcm ph_clk_d cntp3 vdd_smpl vss phase_sampler
XSN0 bufn0 vcm ph_clk_d phn0 vdd_smpl vss phase_sampler
XSN1 bufn1 vcm ph_clk_d phn1 vdd_smpl vss phase_sampler
XSN2 bufn2 vcm ph_clk_d phn2 vdd_smpl vss phase_sampler
XSN3 bufn3 vcm ph_clk_d phn3 vdd_smpl vss phase_sampler
XSN4 bufn4 vcm ph_clk_d phn4 vdd_smpl vss phase_sampler
XSNQ0 qn0 vcm ph_clk_d cntn0 vdd_smpl vss phase_sampler
XSNQ1 qn1 vcm ph_clk_d cntn1 vdd_smpl vss phase_sampler
XSNR0 rn0 vcm ph_clk_d cntn2 vdd_smpl vss phase_sampler
XSNR1 rn1 vcm ph_clk_d cntn3 vdd_smpl vss phase_sampler

* WIRE ESTIMATES
* the extracted array holds every wire inside it; these are the runs from its pins to the switches,
* the comparator and the gm stage (about 25 um each at 0.08 fF/um, 12 um for c1)
Cwtp tp vss 2f
Cwtn tn vss 2f
Cwc1p c1p vss 1f
Cwc1n c1n vss 1f
Cwc2p c2p vss 2f
Cwc2n c2n vss 2f
Cwvcm vcm vss 5f
Cwrp rp vss 3f
Cwrn rn vss 3f
* clock lines fanned out to their blocks
Cwsmp smp_d vss 8f
Cwcmp cmp_clk_d vss 5f
Cwph ph_clk_d vss 20f
Cwen vco_en_d vss 5f
.ends vco_mash_core

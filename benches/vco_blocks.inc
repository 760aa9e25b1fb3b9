* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
* ammeters a block group
Vdd_bias vdd vdd_bias 0
Vdd_core vdd vdd_core 0
Vdd_ring vdd vdd_ring 0
Vdd_buf vdd vdd_buf 0
Vdd_cnt vdd vdd_cnt 0
Vref vref_src 0 {vref}
Rref vref_src vref 100

* DEVICE UNDER TEST
Xbias vref vcm vbp vbpi vbb 0 vdd_bias 0 bias
* the gm stage's current into each ring through an ammeter, the rings' own idle tails on vdd_ring:
* the stage runs through the idle, its current steered to a dump, so the rings' power is their
* own supply branch plus what the stage delivers to them
Xgm intp intn en vbp rp_g rn_g vdd_core 0 gm_stage
Vgp rp_g rp 0
Vgn rn_g rn 0
Xrp rp vbpi pp0 pp1 pp2 pp3 pp4 vdd_ring 0 ring_vco
Xrn rn vbpi pn0 pn1 pn2 pn3 pn4 vdd_ring 0 ring_vco

* a defined start: the rings leave their operating point in a few ns instead of 150 ns at ff_hot
.ic v(pp0)=0 v(pn0)=0

* PHASE BUFFERS
* one a tap, as in the core: each counter is clocked from its ring's tap-0 buffer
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
* clocked from the tap-0 buffers; cp and cn keep the names that the benches read
Vcp bp0 cp 0
Vcn bn0 cn 0
Xcp cp q0p q1p r0p r1p vdd_cnt 0 ring_counter
Xcn cn q0n q1n r0n r1n vdd_cnt 0 ring_counter


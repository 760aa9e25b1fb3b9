* Headroom at ss_cold: every switch passes about 0.6 V with its gate at vdd = 1.62 V; nfet_01v8_lvt with Vt
* 0.55 V (body effect at 0.6 V) keeps 0.45 V of overdrive.
.subckt int_switches tp tn c1p c1n c2p c2n vcm ns0 ns1 c1rst c2rst vdd vss

* RESIDUE TO C1
* Ron 1.2 kOhm at ss_cold on 154 fF (32 units in series with 8): tau 0.2 ns against 0.7 ns; L 0.15, gm/Id 4 row
XS0P tp ns0 c1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0N tn ns0 c1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C1 INTO C2
XS1P c1p ns1 c2p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1N c1n ns1 c2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C1 RESET TO VCM
* three cycles to settle 192 fF: minimum width
XR1P c1p c1rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1N c1n c1rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* C2 RESET TO VCM
* only while rst_n is low
XR2P c2p c2rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2N c2n c2rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends int_switches

* ss_cold headroom: one device per rail, |Vt| pfet_01v8 1.10 + Vov 0.30 = 1.40 <= 1.62 V for the pull-up drive

.subckt ctrl_driver in out vdd vss

* FIRST STAGE
* fanout about 4 into the output stage
xinn mid in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinp mid in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT STAGE
* 200 fF in under 150 ps at ss_cold: 350 uA/um n, 100 uA/um p at full gate drive (Wp/Wn 2.7 evens the edges)
xoutn out mid vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xoutp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* WIRE LOADS
cwmid mid vss 2f   $ wire estimate
cwout out vss 3f   $ wire estimate

.ends ctrl_driver

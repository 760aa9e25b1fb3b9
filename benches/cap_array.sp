* cap_array: capacitance matrix of the array at 1 MHz, each port driven in turn with the others grounded

* PORTS
* 0 V dc, 1 V ac on the driven port only; the currents give one column of the matrix
Vtp tp 0 dc 0 ac 0
Vtn tn 0 dc 0 ac 0
Vb4p b4p 0 dc 0 ac 0
Vb3p b3p 0 dc 0 ac 0
Vb2p b2p 0 dc 0 ac 0
Vb1p b1p 0 dc 0 ac 0
Vb0p b0p 0 dc 0 ac 0
Vbtp btp 0 dc 0 ac 0
Vb4n b4n 0 dc 0 ac 0
Vb3n b3n 0 dc 0 ac 0
Vb2n b2n 0 dc 0 ac 0
Vb1n b1n 0 dc 0 ac 0
Vb0n b0n 0 dc 0 ac 0
Vbtn btn 0 dc 0 ac 0
Vc1p c1p 0 dc 0 ac 0
Vc1n c1n 0 dc 0 ac 0
Vc2p c2p 0 dc 0 ac 0
Vc2n c2n 0 dc 0 ac 0
Vvss vss 0 dc 0 ac 0

* REFERENCE UNIT
* one kit unit of the array's size, apart from it: the model's unit capacitance at this corner
Vunit unit 0 dc 0 ac 1
Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3

* DEVICE UNDER TEST
Xarr tp tn b4p b3p b2p b1p b0p btp b4n b3n b2n b1n b0n btn c1p c1n c2p c2n vss cap_array

.control
set wr_singlescale
set wr_vecnames
foreach port tp tn b4p b3p b2p b1p b0p btp b4n b3n b2n b1n b0n btn c1p c1n c2p c2n vss
  alter v$port acmag = 1
  ac lin 1 1meg 1meg
  let k = -1 / (2 * pi * 1e6)
  let c_tp = k * imag(i(vtp))
  let c_tn = k * imag(i(vtn))
  let c_b4p = k * imag(i(vb4p))
  let c_b3p = k * imag(i(vb3p))
  let c_b2p = k * imag(i(vb2p))
  let c_b1p = k * imag(i(vb1p))
  let c_b0p = k * imag(i(vb0p))
  let c_btp = k * imag(i(vbtp))
  let c_b4n = k * imag(i(vb4n))
  let c_b3n = k * imag(i(vb3n))
  let c_b2n = k * imag(i(vb2n))
  let c_b1n = k * imag(i(vb1n))
  let c_b0n = k * imag(i(vb0n))
  let c_btn = k * imag(i(vbtn))
  let c_c1p = k * imag(i(vc1p))
  let c_c1n = k * imag(i(vc1n))
  let c_c2p = k * imag(i(vc2p))
  let c_c2n = k * imag(i(vc2n))
  let c_vss = k * imag(i(vvss))
  let c_unit = k * imag(i(vunit))
  wrdata cap_$port c_tp c_tn c_b4p c_b3p c_b2p c_b1p c_b0p c_btp c_b4n c_b3n c_b2n c_b1n c_b0n c_btn c_c1p c_c1n c_c2p c_c2n c_vss c_unit
  alter v$port acmag = 0
end
rusage time
.endc
.end

* model gm noise: input-referred noise density of the gm stage at its window operating point (.noise)

* ngspice stops .noise under KLU, which the corner's options select
.options sparse
* vsup: the rings' supply nodes in the window, from the chain run at the same corner
.param vsup=0.95

* SUPPLIES AND REFERENCE
vsup vdd 0 {vdd}
vgnd vss 0 0
vrefsrc vref 0 {vref}

* BIAS
xbias vref vcm vbp vbpi vbb vss vdd vss bias

* GM STAGE IN THE WINDOW
* en high, Vint = 0 at vcm; each output held at the rings' supply by a 0 V source, whose current
* difference a noiseless transresistance turns into v(out). The rings' own noise is not included
ven en 0 {vdd}
vinp intp 0 dc {vref/2} ac 1
vinn intn 0 {vref/2}
xgm intp intn en vbp rp rn vdd vss gm_stage
vrp rp rph 0
vrn rn rnh 0
vrph rph 0 {vsup}
vrnh rnh 0 {vsup}
hp out mid vrp 1k
hn mid 0 vrn -1k

* RUN
* input-referred density from 1 kHz to 10 GHz, on intp against intn
.control
set num_threads=1
noise v(out) vinp dec 10 1k 10G
rusage time
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata gm_noise.txt inoise_spectrum
.endc
.end

first integrator loop gain, normal and reset mode

* SUPPLY, BIAS AND REFERENCES
vsup sup 0 {vdd}
rsup sup vdd 1
vss vss 0 0
ibias vdd ib1 10u
vh vhs 0 1.043
rh vhs vh 2k
vl vls 0 0.757
rl vls vl 2k
vcmx cmxs 0 0.9
rcmx cmxs vcmx 500
vcma cmas 0 0.9
rcma cmas vcma 1k

* PHASES
* Held in phi2 with D = 1, so plate B of C_R hangs on IIN through R_R and plate A sits on VCMX.
.param reset_mode = 0
vp1 p1s 0 0
rp1 p1s p1 50
vp1b p1bs 0 {vdd}
rp1b p1bs p1b 50
vp2d p2ds 0 {vdd}
rp2d p2ds p2d 50
vp2db p2dbs 0 0
rp2db p2dbs p2db 50
vp2x p2xs 0 0
rp2x p2xs p2x 50
vp2xb p2xbs 0 {vdd}
rp2xb p2xbs p2xb 50
vp2dl p2dls 0 {vdd}
rp2dl p2dls p2dl 50
vp2dlb p2dlbs 0 0
rp2dlb p2dlbs p2dlb 50
vp2xl p2xls 0 0
rp2xl p2xls p2xl 50
vp2xlb p2xlbs 0 {vdd}
rp2xlb p2xlbs p2xlb 50
vrst rsts 0 {vdd*reset_mode}
rrst rsts rst 50
vrstb rstbs 0 {vdd*(1-reset_mode)}
rrstb rstbs rstb 50

* CORE
xcore vdd vss vh vl vcmx vcma iin v1 rst rstb p1 p1b p2d p2db p2x p2xb p2dl p2dlb p2xl p2xlb ib1 zanscr_core

* ELECTRODE AND NEXT STAGE
.param electrode = 5p
vcell cell 0 0.9
cel iin cell {electrode}
rel iin cell 10meg
vg2 vg2 0 0.9
rnext v1 vg2 200k

* LOOP PROBES
* V1 is tied to IIN at DC only, because C_I leaves the integrator without a DC operating point.
* Unit currents are injected into IIN and into V1 in turn. The loop is broken at the OTA1 input
* by taking its transadmittance from the difference of the two transfer impedances, which holds
* because the rest of the network is reciprocal.
.param inject_iin = 1 inject_v1 = 0
lfeed v1 iin 1e6
iin_probe 0 iin dc 0 ac {inject_iin}
iv1_probe 0 v1 dc 0 ac {inject_v1}

.control
set num_threads=1

* TRANSFER IMPEDANCES
ac dec 100 10k 1g
alterparam inject_iin = 0
alterparam inject_v1 = 1
reset
ac dec 100 10k 1g
alterparam reset_mode = 1
reset
ac dec 100 10k 1g
alterparam inject_iin = 1
alterparam inject_v1 = 0
reset
ac dec 100 10k 1g

* RETURN RATIO
* ac1 and ac4 take the IIN injection, ac2 and ac3 the V1 injection
let znn = ac1.v(iin)
let zon = ac1.v(v1)
let zno = ac2.v(iin)
let zoo = ac2.v(v1)
let znnr = ac4.v(iin)
let zonr = ac4.v(v1)
let znor = ac3.v(iin)
let zoor = ac3.v(v1)

let det = znn*zoo - zno*zon
let yno = -zno/det
let gm = (zno - zon)/det
let loop = gm*(-yno)/((znn/det)*(zoo/det) - yno*yno)
let detr = znnr*zoor - znor*zonr
let ynor = -znor/detr
let gmr = (znor - zonr)/detr
let loopr = gmr*(-ynor)/((znnr/detr)*(zoor/detr) - ynor*ynor)

let fmhz = ac1.frequency/1e6
let mag = db(loop)
let margin = 180 + 180/pi*cph(loop)
let magr = db(loopr)
let marginr = 180 + 180/pi*cph(loopr)
meas ac ugf_mhz find fmhz when mag=0 fall=1
meas ac pm_deg find margin when mag=0 fall=1
meas ac ugf_reset_mhz find fmhz when magr=0 fall=1
meas ac pm_reset_deg find marginr when magr=0 fall=1

* LOOP GAIN FOR THE DATASHEET
set wr_singlescale
wrdata loop1_gain.txt mag margin
.endc

.end

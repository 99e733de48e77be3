first integrator input-referred noise, 100 Hz to 100 kHz

* The figure is an estimate: .noise of the core held in phi2 with D = 1, plus the sampled kT/C of
* the SCR-DAC added in quadrature, since ngspice has no periodic noise analysis.
.options sparse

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
vrst rsts 0 0
rrst rsts rst 50
vrstb rstbs 0 {vdd}
rrstb rstbs rstb 50

* CORE
xcore vdd vss vh vl vcmx vcma iin v1 rst rstb p1 p1b p2d p2db p2x p2xb p2dl p2dlb p2xl p2xlb ib1 zanscr_core

* ELECTRODE, INPUT AND NEXT STAGE
* The 10 Mohm of the electrode stays noisy, which adds about 14 pA at 85 C.
vcell cell 0 0.9
cel iin cell 5p
rel iin cell 10meg
iin_source 0 iin dc 0 ac 1
vg2 vg2 0 0.9
rnext v1 vg2 200k

* DC FEEDBACK
* V1 is tied to IIN at DC only. The inductor is large enough to stay out of the band at 100 Hz.
lfeed v1 iin 1e9

* KT/C PROBES
* Two C_R units give the capacitance of this corner, and a behavioural source its temperature.
* The plate parasitics add about 8% to the transferred charge and are left out, which is 4% of this term.
xcr_probe1 cr_probe vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr_probe2 cr_probe vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
vcr_probe cr_probe 0 dc 0 ac 1
btemp kelvin 0 v = temper + 273.15

.control
set num_threads=1

* OTA AND RESISTOR NOISE
noise v(v1) iin_source dec 50 100 100k

* SAMPLED KT/C
* Each clock leaves kT*C_R on C_R in phi1 and again in phi2, so the DAC charge has a variance of
* 2kT*C_R per clock. White charge at fs gives a one-sided current density of 2*(2kT*C_R)*fs, so
* in_ktc = sqrt(4*k*T*C_R*fs*(f_high - f_low)).
op
set kelvin = $&v(kelvin)
ac lin 1 1meg 1meg
let in_ota_pa = noise2.inoise_total*1e12
let c_r = abs(i(vcr_probe))/(2*pi*1meg)
let t_k = $kelvin
let in_ktc_pa = sqrt(4*1.380649e-23*t_k*c_r*20e6*(100e3 - 100))*1e12

let in_rms_pa = sqrt(in_ota_pa^2 + in_ktc_pa^2)
print in_ota_pa in_ktc_pa in_rms_pa
.endc

.end

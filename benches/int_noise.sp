integrators 2 and 3, input-referred noise at the virtual grounds, 100 Hz to 100 kHz

* The figures are estimates from .noise at each integrator's operating point. With its DAC off (phi1)
* the figure is the int_rc block's own noise, its resistor and OTA. The DAC conducts in phi2 alone,
* so the figures with the DAC are the mean over phi1 for half the clock and phi2 with D = 1 and with
* D = 0 for a quarter each, which holds for white noise and overstates the DAC's flicker noise.
.options sparse

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias ib1 ib2 ib3 id2 id3 bias
vcmb vcmb 0 0.9
vdump dump0 0 0.9
rdump dump0 dump 1k
cdump dump 0 1p
vrst rst 0 0
vrstb rstb 0 {vdd}

* PHASES, HELD IN PHI1
vp2d p2d 0 0
vp2db p2db 0 {vdd}
vp2x p2x 0 0
vp2xb p2xb 0 {vdd}

* INTEGRATOR 2
* V1 is OTA1's output, so R2 starts at a stiff node. The inductor holds OUT at VG at DC only, and R3
* into integrator 3's virtual ground loads OUT noiselessly, since its noise is integrator 3's.
vv1 v1 0 0.9
xint2 vdd 0 v1 vg2 v2 vcmb rst rstb ib2 int_rc
lhold2 v2 vg2 1e9
xdac2 vdd 0 id2 p2d p2db p2x p2xb vg2 dump dac_rz
rnext2 v2 vcmb 400k noisy=0
cw_v2 v2 0 10f
iprobe2 0 vg2 dc 0 ac 1

* INTEGRATOR 3
vv2 v2s 0 0.9
xint3 vdd 0 v2s vg3 v3 vcmb rst rstb ib3 int_rc cside=10.67
lhold3 v3 vg3 1e9
xdac3 vdd 0 id3 p2x p2xb p2d p2db vg3 dump dac_rz
cnext3 v3 0 25f
iprobe3 0 vg3 dc 0 ac 1
.csparam rail = {vdd}

.control
set num_threads=1

* The model's terms are white, so each density is the white one that gives the same share of the
* modulator's in-band noise. That weights the spectrum by f^2 for integrator 2, which has one
* integrator ahead of it, and by f^4 for integrator 3. Each noise run opens new plots, so the
* figures are carried in set variables.

* BLOCK ALONE, PHI1
noise v(v2) iprobe2 lin 1000 100 100k
set int2_block = "$&inoise_total"
setplot previous
let shaped = mean(inoise_spectrum^2*real(frequency)^2)/mean(real(frequency)^2)
set int2_block_shaped = "$&shaped"
noise v(v3) iprobe3 lin 1000 100 100k
set int3_block = "$&inoise_total"
setplot previous
let shaped = mean(inoise_spectrum^2*real(frequency)^4)/mean(real(frequency)^4)
set int3_block_shaped = "$&shaped"

* PHI2, D = 1
alter vp2d dc=$&rail
alter vp2db dc=0
noise v(v2) iprobe2 lin 1000 100 100k
set int2_one = "$&inoise_total"
setplot previous
let shaped = mean(inoise_spectrum^2*real(frequency)^2)/mean(real(frequency)^2)
set int2_one_shaped = "$&shaped"
noise v(v3) iprobe3 lin 1000 100 100k
set int3_one = "$&inoise_total"
setplot previous
let shaped = mean(inoise_spectrum^2*real(frequency)^4)/mean(real(frequency)^4)
set int3_one_shaped = "$&shaped"

* PHI2, D = 0
alter vp2d dc=0
alter vp2db dc=$&rail
alter vp2x dc=$&rail
alter vp2xb dc=0
noise v(v2) iprobe2 lin 1000 100 100k
set int2_zero = "$&inoise_total"
setplot previous
let shaped = mean(inoise_spectrum^2*real(frequency)^2)/mean(real(frequency)^2)
set int2_zero_shaped = "$&shaped"
noise v(v3) iprobe3 lin 1000 100 100k
set int3_zero = "$&inoise_total"
setplot previous
let shaped = mean(inoise_spectrum^2*real(frequency)^4)/mean(real(frequency)^4)
set int3_zero_shaped = "$&shaped"

* FIGURES
let int2_in_pa = $int2_block*1e12
let int3_in_pa = $int3_block*1e12
let int2_density_fa = sqrt($int2_block_shaped)*1e15
let int3_density_fa = sqrt($int3_block_shaped)*1e15
print int2_in_pa int2_density_fa int3_in_pa int3_density_fa
let int2_dac_in_pa = sqrt($int2_block^2/2 + $int2_one^2/4 + $int2_zero^2/4)*1e12
let int3_dac_in_pa = sqrt($int3_block^2/2 + $int3_one^2/4 + $int3_zero^2/4)*1e12
let int2_dac_density_fa = sqrt($int2_block_shaped/2 + $int2_one_shaped/4 + $int2_zero_shaped/4)*1e15
let int3_dac_density_fa = sqrt($int3_block_shaped/2 + $int3_one_shaped/4 + $int3_zero_shaped/4)*1e15
print int2_dac_in_pa int2_dac_density_fa int3_dac_in_pa int3_dac_density_fa
.endc
.end

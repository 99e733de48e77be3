Integrator 2 loop gain with integrator 3 as load

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vin vin 0 dc 0.9 ac 0
ib vdd ib 5u
vrst rst 0 0
vrstb rstb 0 {vdd}
.csparam supply = {vdd}

* INTEGRATOR 2 WITH A PROBE AT THE OTA OUTPUT
* The two halves of int_rc are placed separately so that Tian's probe can sit between the OTA output and the feedback network.
xota vdd 0 vcm vg oa ib int_rc_ota
xnet vdd 0 vin vg out rst rstb int_rc_net rlen=99.39 cside=11.23
vt out oa dc 0 ac 1
it 0 out dc 0 ac 0
cw_vg vg 0 10f                  $ dac_rz output and wire

* The inductor closes the loop at DC only and holds OUT at VG, offset by vshift.
vshift out dcfb dc 0
ldc dcfb vg 1e9

* INTEGRATOR 3 AS LOAD
* Its VG is held at 0.9 V and it is kept in reset, so its input resistor loads OUT as a virtual ground would.
xint3 vdd 0 out vg3 out3 vcm vdd 0 ib3 int_rc rlen=99.39 cside=10.67
ib3 vdd ib3 5u
vg3 vg3 0 0.9
cw_out out 0 15f                $ route to integrator 3

.control
set num_threads=1
let reset_mode = 0

* VOLTAGE INJECTION, THEN CURRENT INJECTION
label measure
alter vt acmag=1
alter it acmag=0
ac dec 20 1k 10g
set voltage_run = $curplot
let tv = -v(oa)/v(out)
alter vt acmag=0
alter it acmag=1
ac dec 20 1k 10g
let iab = -i(vt)
let ti = -iab/(iab + 1)
let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
let logf = log10(real(frequency))

* LAST FALLING CROSSING OF 0 dB
let k = length(loop_db) - 1
while k > 1 and loop_db[k-1] < 0
  let k = k - 1
end
let share = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
let ugf = 10^(logf[k-1] + share*(logf[k] - logf[k-1]))
let margin = 180 + loop_phase[k-1] + share*(loop_phase[k] - loop_phase[k-1])
if reset_mode = 0
  let pm_deg = margin
  let ugf_mhz = ugf/1e6
  print pm_deg ugf_mhz
  let reset_mode = 1
  alter vrst dc=$&supply
  alter vrstb dc=0
  goto measure
end
let pm_reset_deg = margin
print pm_reset_deg

* GAIN FROM VG TO OUT, DRIVEN FROM VIN
alter vrst dc=0
alter vrstb dc=$&supply
alter it acmag=0
alter vin acmag=1
ac lin 1 1k 1k
let dc_gain_db = db(-v(out)/v(vg))
print dc_gain_db
alter vshift dc=-0.3
ac lin 1 1k 1k
let gain = db(-v(out)/v(vg))
set gain_low = "$&gain"
alter vshift dc=0.3
ac lin 1 1k 1k
let dc_gain_swing_db = db(-v(out)/v(vg))
if dc_gain_swing_db > $gain_low
  let dc_gain_swing_db = $gain_low
end
print dc_gain_swing_db
.endc
.end

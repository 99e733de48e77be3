OTA1 input-referred offset and open-loop gain

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 1
ibias vdd ib 10u
vcma cmas 0 dc 0.9 ac 0
rcma cmas inp 1k

* DUT
xota vdd 0 inp inn out ib ota_miller

* The inductor closes the loop at DC only, so the operating point is that of the integrator with
* OUT held at INN plus vshift, and INN is grounded by the capacitor for the gain runs.
vshift out dcfb dc 0
ldc dcfb inn 1e9
cac inn 0 1

* LOAD
* Integrator 2's input resistor to its virtual ground, and C_I in series with the electrode.
vg2 vg2 0 0.9
rnext out vg2 200k
cload out 0 1.8p
cw_inn inn 0 150f

.control
set num_threads=1

* OFFSET AND OPERATING POINT
* vos_mv is the virtual ground's error against VCMA, with the sign that the SCR-DAC's offset term
* takes. supply_ua includes the 10 uA of IB.
op
let vos_mv = 1000*(v(inn) - v(inp))
let supply_ua = -1e6*i(vsup)
print vos_mv supply_ua

* HEADROOM
let v_tail = v(xota.tail)
let v_d1 = v(xota.d1)
let v_x = v(xota.x)
print v_tail v_d1 v_x

* GAIN AT 0.9 V AND AT THE ENDS OF THE SWING
alter vcma acmag=1
ac lin 1 10 10
let dc_gain_db = db(v(out)/v(inp))
print dc_gain_db
alter vshift dc=-0.3
ac lin 1 10 10
let gain = db(v(out)/v(inp))
set gain_low = "$&gain"
alter vshift dc=0.3
ac lin 1 10 10
let dc_gain_swing_db = db(v(out)/v(inp))
if dc_gain_swing_db > $gain_low
  let dc_gain_swing_db = $gain_low
end
print dc_gain_swing_db
.endc

.end

bias outputs settling after a supply ramp

* SUPPLY RAMP AND MASTER CURRENT
* VDD rises from 0 in 100 ns with IBIAS present from the start and no initial condition, so every
* gate line of the bias block and of the cells that it feeds charges from zero.
vsup sup 0 pwl(0 0 100n {vdd})
rsup sup vdd 1
imaster vdd ibias 10u
cmaster ibias 0 1p
ecm vcm 0 vdd 0 0.5

* DUT
xdut vdd 0 ibias ib1s ib2s ib3s id2s id3s bias

* LOADS
* Each output feeds the bias input of the cell that it feeds in the macro, with the integrators in
* reset and the return-to-zero DACs between pulses.
vib1 ib1s ib1 0
vib2 ib2s ib2 0
vib3 ib3s ib3 0
vid2 id2s id2 0
vid3 id3s id3 0
xota1 vdd 0 vcm vcm v1 ib1 ota_miller
xint2 vdd 0 vcm vg2 v2 vcm vdd 0 ib2 int_rc
xint3 vdd 0 vcm vg3 v3 vcm vdd 0 ib3 int_rc cside=10.67
xdac2 vdd 0 id2 0 vdd 0 vdd vg2 vcm dac_rz
xdac3 vdd 0 id3 0 vdd 0 vdd vg3 vcm dac_rz

* Gear, because the trapezoidal rule rings on IB1 by up to 1% from one step to the next
.option method=gear

.control
save i(vib1)
tran 10n 10u

* SETTLING OF IB1
* The final value is IB1's mean over the last 2 us. The figure is the last time that IB1 comes
* within 1% of it, counted from the start of the ramp. No figure is printed unless IB1 is within
* 1% over the whole of that last stretch.
let ib1 = i(vib1)
meas tran ib1_final avg ib1 from=8u to=10u
let error = abs(ib1/ib1_final - 1)
meas tran tail_error max error from=8u to=10u
meas tran settle when error=0.01 fall=last
if tail_error < 0.01 and ib1_final > 0
  let settle_us = settle*1e6
  let final_ua = ib1_final*1e6
  echo "ib1_final_ua = $&final_ua"
  echo "settle_us = $&settle_us"
end
.endc

.end

dac_rz injected and pulled current

* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* CLOCK AND BIT
* V3 changes sign in every phi2, so the DAC injects in one cycle and pulls in the next.
vclk clk0 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rclk clk0 clk 50
vrst rst0 0 0
rrst rst0 rst 50
xclk vddc 0 clk rst q qb pc p1 p1b p2d p2db p2x p2xb p2dl p2dlb p2xl p2xlb rsti rstib dout clockgen
vcm vcmb0 0 0.9
rcm vcmb0 vcmb 10k
ccm vcmb 0 2p
vv3 v30 0 pwl(0 0.85 35n 0.85 36n 0.95 85n 0.95 86n 0.85 135n 0.85 136n 0.95 185n 0.95 186n 0.85)
rv3 v30 v3 10k
cv3 v3 0 500f
xcmp vddc 0 vcmb v3 pc q qb comparator
cp1 p1 0 25f
cp1b p1b 0 25f
cp2d p2d 0 30f
cp2db p2db 0 30f
cp2x p2x 0 30f
cp2xb p2xb 0 30f
cp2dl p2dl 0 25f
cp2dlb p2dlb 0 25f
cp2xl p2xl 0 25f
cp2xlb p2xlb 0 25f
cdout dout 0 30f

* BIAS AND NODES
* The dump node stands for a stiff 0.9 V common mode, because it takes the full DAC current in every phi2.
iref vdd iref 2u
cref iref 0 1p
vout out 0 0.9
vdump dump0 0 0.9
rdump dump0 dump 1k
cdump dump 0 1p

* DUT
xdut vdd 0 iref p2d p2db p2x p2xb out dump dac_rz

.options method=gear
.control
tran 10p 235n
let half = v(vdd)[0]/2

* CHARGE PER PULSE
meas tran up_start when v(p2d)=$&half rise=1 td=130n > /dev/null
meas tran up_end when v(p2d)=$&half fall=1 td=130n > /dev/null
meas tran down_start when v(p2x)=$&half rise=1 td=130n > /dev/null
meas tran down_end when v(p2x)=$&half fall=1 td=130n > /dev/null
meas tran cycle_a when v(clk)=$&half fall=1 td=100n > /dev/null
meas tran cycle_b when v(clk)=$&half fall=2 td=100n > /dev/null
meas tran cycle_c when v(clk)=$&half fall=3 td=100n > /dev/null
meas tran charge_ab integ i(vout) from=cycle_a to=cycle_b > /dev/null
meas tran charge_bc integ i(vout) from=cycle_b to=cycle_c > /dev/null
if up_start < cycle_b
  let charge_up = charge_ab
  let charge_down = charge_bc
else
  let charge_up = charge_bc
  let charge_down = charge_ab
end

* CURRENTS
* Each current is the charge that reaches OUT between two falling clock edges divided by its pulse width.
let dac_inject_ua = charge_up/(up_end - up_start)*1e6
let dac_pull_ua = -charge_down/(down_end - down_start)*1e6
let dac_mismatch_pct = 200*(dac_inject_ua - dac_pull_ua)/(dac_inject_ua + dac_pull_ua)
echo "dac_inject_ua = $&dac_inject_ua"
echo "dac_pull_ua = $&dac_pull_ua"
echo "dac_mismatch_pct = $&dac_mismatch_pct"
.endc

.end

clockgen non-overlap and supply current

* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddq vddq 0 {vdd}

* CLOCK AND RESET
vclk clk0 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rclk clk0 clk 50
vrst rst0 0 0
rrst rst0 rst 50

* QUANTIZER
* The input changes sign every cycle in phi2, so Q toggles and both bit phases are seen.
vcm vcmb0 0 0.9
rcm vcmb0 vcmb 10k
ccm vcmb 0 2p
vv3 v30 0 pwl(0 0.85 30n 0.85 31n 0.95 80n 0.95 81n 0.85 130n 0.85 131n 0.95 180n 0.95 181n 0.85 230n 0.85 231n 0.95 280n 0.95 281n 0.85)
rv3 v30 v3 10k
cv3 v3 0 500f
xcmp vddq 0 vcmb v3 pc q qb comparator

* DUT
xdut vddc 0 clk rst q qb pc p1 p1b p2d p2db p2x p2xb rsti rstib dout clockgen

* LOADS
* Every phase carries two SCR-DAC gate sides of 10 fF and 20 fF of wire, and each bit phase
* also two dac_rz switch gates of 1 fF.
cp1 p1 0 40f
cp1b p1b 0 40f
cp2d p2d 0 42f
cp2db p2db 0 42f
cp2x p2x 0 42f
cp2xb p2xb 0 42f
crsti rsti 0 35f
crstib rstib 0 35f
cdout dout 0 30f

.control
tran 10p 310n
let half = v(vdd)[0]/2

* GAPS
* Each edge pair takes the later of a phase and its complement turning off and the earlier turning on.
meas tran p1_off_d when v(p1)=$&half fall=1 td=130n > /dev/null
meas tran p1b_off_d when v(p1b)=$&half rise=1 td=130n > /dev/null
meas tran p2d_on when v(p2d)=$&half rise=1 td=130n > /dev/null
meas tran p2db_on when v(p2db)=$&half fall=1 td=130n > /dev/null
meas tran p2d_off when v(p2d)=$&half fall=1 td=150n > /dev/null
meas tran p2db_off when v(p2db)=$&half rise=1 td=150n > /dev/null
meas tran p1_on_d when v(p1)=$&half rise=1 td=150n > /dev/null
meas tran p1b_on_d when v(p1b)=$&half fall=1 td=150n > /dev/null
meas tran p1_off_x when v(p1)=$&half fall=1 td=180n > /dev/null
meas tran p1b_off_x when v(p1b)=$&half rise=1 td=180n > /dev/null
meas tran p2x_on when v(p2x)=$&half rise=1 td=180n > /dev/null
meas tran p2xb_on when v(p2xb)=$&half fall=1 td=180n > /dev/null
meas tran p2x_off when v(p2x)=$&half fall=1 td=200n > /dev/null
meas tran p2xb_off when v(p2xb)=$&half rise=1 td=200n > /dev/null
meas tran p1_on_x when v(p1)=$&half rise=1 td=200n > /dev/null
meas tran p1b_on_x when v(p1b)=$&half fall=1 td=200n > /dev/null
let on1 = (p2d_on + p2db_on - abs(p2d_on - p2db_on))/2
let off1 = (p1_off_d + p1b_off_d + abs(p1_off_d - p1b_off_d))/2
let on2 = (p1_on_d + p1b_on_d - abs(p1_on_d - p1b_on_d))/2
let off2 = (p2d_off + p2db_off + abs(p2d_off - p2db_off))/2
let on3 = (p2x_on + p2xb_on - abs(p2x_on - p2xb_on))/2
let off3 = (p1_off_x + p1b_off_x + abs(p1_off_x - p1b_off_x))/2
let on4 = (p1_on_x + p1b_on_x - abs(p1_on_x - p1b_on_x))/2
let off4 = (p2x_off + p2xb_off + abs(p2x_off - p2xb_off))/2
let gaps = vector(4)
let gaps[0] = on1 - off1
let gaps[1] = on2 - off2
let gaps[2] = on3 - off3
let gaps[3] = on4 - off4
let gap_min_ns = vecmin(gaps)*1e9
echo "gap_min_ns = $&gap_min_ns"

* CURRENT
meas tran iclk avg i(vddc) from=105n to=305n > /dev/null
let clk_current_ua = -iclk*1e6
echo "clk_current_ua = $&clk_current_ua"
.endc

.end

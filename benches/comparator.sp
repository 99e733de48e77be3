comparator decision time and supply current

* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* CLOCK
vclk clk0 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rclk clk0 clk 50
vrst rst0 0 0
rrst rst0 rst 50
xclk vddc 0 clk rst q qb pc p1 p1b p2d p2db p2x p2xb p2dl p2dlb p2xl p2xlb rsti rstib dout clockgen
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

* INPUTS
* VCMB is the filtered ladder tap and V3 an OTA output. V3 steps by 2 mV in every phi2, so the
* decisions alternate at 1 mV of overdrive and each starts from the opposite state.
vcm vcmb0 0 0.9
rcm vcmb0 vcmb 10k
ccm vcmb 0 2p
vv3 v30 0 pwl(0 0.901 35n 0.901 35.2n 0.899 85n 0.899 85.2n 0.901 135n 0.901 135.2n 0.899 185n 0.899 185.2n 0.901)
rv3 v30 v3 10k
cv3 v3 0 500f

* DUT
xdut vdd 0 vcmb v3 pc q qb comparator

.options method=gear
.control
tran 10p 205n
let half = v(vdd)[0]/2

* DECISION TIME
meas tran pc_up when v(pc)=$&half rise=1 td=150n > /dev/null
meas tran q_up when v(q)=$&half rise=1 td=150n > /dev/null
meas tran pc_down when v(pc)=$&half rise=1 td=100n > /dev/null
meas tran q_down when v(q)=$&half fall=1 td=100n > /dev/null
let rise_delay = q_up - pc_up
let fall_delay = q_down - pc_down
let cmp_delay_ns = (rise_delay + fall_delay + abs(rise_delay - fall_delay))/2*1e9
echo "cmp_delay_ns = $&cmp_delay_ns"

* CURRENT
meas tran icmp avg i(vdd) from=55n to=155n > /dev/null
let cmp_current_ua = -icmp*1e6
echo "cmp_current_ua = $&cmp_current_ua"
.endc

.end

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
* The input changes sign every cycle in phi2, so Q toggles and both bit phases are seen. It steps
* by 300 mV about VCMB, well beyond any sample's comparator offset.
vcm vcmb0 0 0.9
rcm vcmb0 vcmb 10k
ccm vcmb 0 2p
vv3 v30 0 pwl(0 0.6 30n 0.6 31n 1.2 80n 1.2 81n 0.6 130n 0.6 131n 1.2 180n 1.2 181n 0.6 230n 0.6 231n 1.2 280n 1.2 281n 0.6)
rv3 v30 v3 10k
cv3 v3 0 500f
xcmp vddq 0 vcmb v3 pc q qb comparator

* DUT
xdut vddc 0 clk rst q qb pc p1 p1b p2d p2db p2x p2xb p2dl p2dlb p2xl p2xlb rsti rstib dout clockgen

* LOADS
* Each phase carries the SCR-DAC gates it drives, about 5 fF, and 20 fF of wire. The early phi2
* phases also drive two dac_rz switch gates.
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
crsti rsti 0 35f
crstib rstib 0 35f
cdout dout 0 30f

.options method=gear
.control
tran 10p 310n
let half = v(vdd)[0]/2

* GAPS
* A gap runs from the later of a phase's lines turning off to the earlier of the next phase's lines
* turning on. Phase 2 has four lines, the VCMX-side pair and the late R_R-side pair. D = 1 is decided
* at 130 ns and D = 0 at 180 ns.
meas tran p1_off_d when v(p1)=$&half fall=1 td=130n > /dev/null
meas tran p1b_off_d when v(p1b)=$&half rise=1 td=130n > /dev/null
meas tran p2d_on when v(p2d)=$&half rise=1 td=130n > /dev/null
meas tran p2db_on when v(p2db)=$&half fall=1 td=130n > /dev/null
meas tran p2dl_on when v(p2dl)=$&half rise=1 td=130n > /dev/null
meas tran p2dlb_on when v(p2dlb)=$&half fall=1 td=130n > /dev/null
meas tran p2d_off when v(p2d)=$&half fall=1 td=150n > /dev/null
meas tran p2dl_off when v(p2dl)=$&half fall=1 td=150n > /dev/null
meas tran p2dlb_off when v(p2dlb)=$&half rise=1 td=150n > /dev/null
meas tran p1_on_d when v(p1)=$&half rise=1 td=150n > /dev/null
meas tran p1b_on_d when v(p1b)=$&half fall=1 td=150n > /dev/null
meas tran p1_off_x when v(p1)=$&half fall=1 td=180n > /dev/null
meas tran p1b_off_x when v(p1b)=$&half rise=1 td=180n > /dev/null
meas tran p2x_on when v(p2x)=$&half rise=1 td=180n > /dev/null
meas tran p2xb_on when v(p2xb)=$&half fall=1 td=180n > /dev/null
meas tran p2xl_on when v(p2xl)=$&half rise=1 td=180n > /dev/null
meas tran p2xlb_on when v(p2xlb)=$&half fall=1 td=180n > /dev/null
meas tran p2xl_off when v(p2xl)=$&half fall=1 td=200n > /dev/null
meas tran p2xlb_off when v(p2xlb)=$&half rise=1 td=200n > /dev/null
meas tran p1_on_x when v(p1)=$&half rise=1 td=200n > /dev/null
meas tran p1b_on_x when v(p1b)=$&half fall=1 td=200n > /dev/null
let off1 = (p1_off_d + p1b_off_d + abs(p1_off_d - p1b_off_d))/2
let early1 = (p2d_on + p2db_on - abs(p2d_on - p2db_on))/2
let late1 = (p2dl_on + p2dlb_on - abs(p2dl_on - p2dlb_on))/2
let on1 = (early1 + late1 - abs(early1 - late1))/2
let off2 = (p2dl_off + p2dlb_off + abs(p2dl_off - p2dlb_off))/2
let on2 = (p1_on_d + p1b_on_d - abs(p1_on_d - p1b_on_d))/2
let off3 = (p1_off_x + p1b_off_x + abs(p1_off_x - p1b_off_x))/2
let early3 = (p2x_on + p2xb_on - abs(p2x_on - p2xb_on))/2
let late3 = (p2xl_on + p2xlb_on - abs(p2xl_on - p2xlb_on))/2
let on3 = (early3 + late3 - abs(early3 - late3))/2
let off4 = (p2xl_off + p2xlb_off + abs(p2xl_off - p2xlb_off))/2
let on4 = (p1_on_x + p1b_on_x - abs(p1_on_x - p1b_on_x))/2
let gaps = vector(4)
let gaps[0] = on1 - off1
let gaps[1] = on2 - off2
let gaps[2] = on3 - off3
let gaps[3] = on4 - off4
let gap_min_ns = vecmin(gaps)*1e9
echo "gap_min_ns = $&gap_min_ns"

* LATE PHASE DELAY
let late_delay_ns = (p2dl_off - p2d_off)*1e9
echo "late_delay_ns = $&late_delay_ns"

* CURRENT
meas tran iclk avg i(vddc) from=105n to=305n > /dev/null
let clk_current_ua = -iclk*1e6
echo "clk_current_ua = $&clk_current_ua"
.endc

.end

comparator input-referred noise, estimate

* ngspice has no periodic noise analysis, so the figure is an estimate. A transient of the cell gives
* the integration time T, from the latch clock's edge until the cross-coupled pairs take over. .noise
* of the input pair and tail, held where they sit during T, gives the input-referred density, which
* is integrated from 100 Hz to 1/(2 T), the noise bandwidth of an integration over T. The latch's own
* noise after T is left out.

* SUPPLY AND CLOCK
* PC gets the clock generator's edges (about 0.1 ns into the latch clock) from a source through 200 Ohm.
vdd vdd 0 {vdd}
vpc pc0 0 pulse(0 {vdd} 5n 0.1n 0.1n 24.9n 50n)
rpc pc0 pc 200

* INPUTS AT ZERO DIFFERENCE
vcm vcmb0 0 0.9
rcm vcmb0 vcmb 10k
ccm vcmb 0 2p
vv3 v30 0 0.9
rv3 v30 v3 10k
cv3 v3 0 500f

* DUT
xdut vdd 0 vcmb v3 pc q qb comparator
cq q 0 10f
cqb qb 0 10f

* INPUT PAIR AND TAIL DURING THE INTEGRATION
* These are the cell's xtail, xinp and xinn, with CLK high and the drains held at their mean over T.
* The held drain currents are differenced into v(difference), so the tail's noise cancels as in the latch.
vclock clock 0 {vdd}
vinp inp 0 dc 0.9 ac 1
vinn inn 0 0.9
xtail tail clock 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp dp inp tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dn inn tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
vholdp dp 0 1.5
vholdn dn 0 1.5
hplus difference middle vholdp 1
hminus middle 0 vholdn -1

.options method=gear sparse
.control
set num_threads=1
save vdd pc xdut.dp xdut.dn xdut.outm xdut.outp

* INTEGRATION TIME
* The first decision starts from the reset state of the operating point. T ends where the mean of
* the latch outputs has fallen by a tenth of the supply.
tran 2p 5.6n
let half = v(vdd)[0]/2
let start_level = 0.9*v(vdd)[0]
let outputs = (v(xdut.outm) + v(xdut.outp))/2
meas tran clock_edge when v(pc)=$&half rise=1
meas tran latch_start when outputs=$&start_level fall=1
meas tran dp_mean avg v(xdut.dp) from=$&clock_edge to=$&latch_start
meas tran dn_mean avg v(xdut.dn) from=$&clock_edge to=$&latch_start
let t_int_ps = (latch_start - clock_edge)*1e12
let drain_v = (dp_mean + dn_mean)/2
let bandwidth = 1/(2*(latch_start - clock_edge))
print t_int_ps drain_v

* INPUT-REFERRED NOISE
save all
alter vholdp dc=$&drain_v
alter vholdn dc=$&drain_v
noise v(difference) vinp dec 20 100 $&bandwidth
let comparator_noise_uv = inoise_total*1e6
print comparator_noise_uv
.endc
.end

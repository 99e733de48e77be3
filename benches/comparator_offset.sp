comparator input-referred offset by bisection

* SUPPLY AND CLOCK
* PC gets the clock generator's edges (about 0.1 ns into the latch clock) from a source through 200 Ohm.
vdd vdd 0 {vdd}
vpc pc0 0 pulse(0 {vdd} 5n 0.1n 0.1n 24.9n 50n)
rpc pc0 pc 200

* INPUTS
* VCMB is the filtered ladder tap and V3 an OTA output, so both keep their own impedance and any
* kickback left at the decision counts in the offset. Each trial starts from an operating point
* with the inputs at DC.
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
.csparam rail = {vdd}

.options method=gear
.control
set num_threads=1
save q qb
let limit = 0.25
let steps = 11

* BISECTION
* The difference is INP - INN = VCMB - V3, and the offset is the difference at which Q turns high.
* Q is read 15 ns after the clock edge, and a Q that is not at a rail leaves the trial unread.
* The bounds are carried in set variables, because every tran opens a new plot.
set low = "-$&limit"
set high = "$&limit"
set ends = 0
set settled = 1
let trial = -2
while trial < steps
  if trial = -2
    let difference = -limit
  end
  if trial = -1
    let difference = limit
  end
  if trial >= 0
    let difference = ($low + $high)/2
  end
  let level = 0.9 - difference
  alter vv3 dc=$&level
  tran 10p 20n
  let qend = v(q)[length(v(q)) - 1]
  let qbend = v(qb)[length(v(qb)) - 1]
  let decided = 0
  if qend > 0.8*rail and qbend < 0.2*rail
    let decided = 1
  end
  if qend < 0.2*rail and qbend > 0.8*rail
    let decided = -1
  end
  if decided = 0
    set settled = 0
  end
  if trial = -2 and decided = -1
    set ends = 1
  end
  if trial = -1 and decided = 1 and $ends = 1
    set ends = 2
  end
  if trial >= 0 and decided = 1
    set high = "$&difference"
  end
  if trial >= 0 and decided = -1
    set low = "$&difference"
  end
  destroy all
  let trial = trial + 1
end

* RESULT
* Nothing is printed unless both ends of the range resolved their own way and every trial settled.
let both = $ends
if both = 2 and $settled = 1
  let vos_mv = 1e3*($low + $high)/2
  let step_mv = 1e3*($high - $low)
  echo "vos_mv = $&vos_mv"
  echo "vos_step_mv = $&step_mv"
end
.endc

.end

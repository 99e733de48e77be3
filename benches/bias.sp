bias output currents against their ratios over the pin range

* SUPPLY AND MASTER CURRENT
vdd vdd 0 {vdd}
imaster vdd master 10u
vmaster master ibias 0
cmaster ibias 0 1p

* OUTPUT PINS
* Only the swept pin moves and the others rest at 0.7 V. An output drain does not load the shared gate, so the branches are independent.
vib1 ib1 0 0.7
vib2 ib2 0 0.7
vib3 ib3 0 0.7
vid2 id2 0 0.7
vid3 id3 0 0.7

* DUT
xdut vdd 0 ibias ib1 ib2 ib3 id2 id3 bias

.control
set pins = ( ib1 ib2 ib3 id2 id3 )
set units = ( 70 35 35 5 12 )
set measured = 0

* SWEEP EACH PIN
* The extremes are carried in set variables, because every dc run opens a new plot. Each plot is
* destroyed after use, so that a sweep that fails cannot leave the last pin's vectors to be read again.
foreach k 1 2 3 4 5
  set pin = $pins[$k]
  dc v{$pin} 0.4 1.0 0.01
  let err = 100*(i(v{$pin})/($units[$k]/70*i(vmaster)) - 1)
  let low = vecmin(err)
  let high = vecmax(err)
  echo "err_{$pin}_low_pct = $&low"
  echo "err_{$pin}_high_pct = $&high"
  if length(low) = 1 and length(high) = 1
    if $measured = 0
      set worst_low = "$&low"
      set worst_high = "$&high"
    end
    if low < $worst_low
      set worst_low = "$&low"
    end
    if high > $worst_high
      set worst_high = "$&high"
    end
    let count = $measured + 1
    set measured = "$&count"
  end
  destroy all
end

* WORST OVER EVERY OUTPUT
* Nothing is printed unless every output gave both extremes.
if $measured = 5
  echo "err_low_pct = $worst_low"
  echo "err_high_pct = $worst_high"
end
.endc

.end

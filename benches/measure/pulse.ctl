* Charge and switch-gate widths of one trim pulse of the main pump and the replica
* Reads the cycle from pulse_from to pulse_from + pulse_period, and the cycle before it.

let vmid = v(vdd)[0]/2
let cycle_end = pulse_from + pulse_period
let cycle_before = pulse_from - pulse_period

* each pair's width: the mean of the true gate's high time and the complement's low time
foreach pair up dn rup rdn
  set comp = "{$pair}b"
  let rise_$pair = -1
  let fall_$pair = -1
  let compfall_$pair = -1
  let comprise_$pair = -1
  meas tran rise_$pair when v($pair)=$&vmid rise=1 from=$&pulse_from to=$&cycle_end > /dev/null
  meas tran fall_$pair when v($pair)=$&vmid fall=1 from=$&pulse_from to=$&cycle_end > /dev/null
  meas tran compfall_$pair when v($comp)=$&vmid fall=1 from=$&pulse_from to=$&cycle_end > /dev/null
  meas tran comprise_$pair when v($comp)=$&vmid rise=1 from=$&pulse_from to=$&cycle_end > /dev/null
  if rise_$pair < pulse_from | fall_$pair < pulse_from | compfall_$pair < pulse_from | comprise_$pair < pulse_from
    echo "pulse: no whole pulse on $pair in the cycle read"
    quit 1
  end
  let width_$pair = (fall_$pair + comprise_$pair - rise_$pair - compfall_$pair)/2
  if width_$pair <= 0
    echo "pulse: $pair falls before it rises in the cycle read"
    quit 1
  end
end
let main_up_width = width_up
let main_dn_width = width_dn
let rep_up_width = width_rup
let rep_dn_width = width_rdn

* charge into each held output over the cycle, and over the cycle before it
meas tran main_charge integ i(vout) from=$&pulse_from to=$&cycle_end > /dev/null
meas tran rep_charge integ i(vrepi) from=$&pulse_from to=$&cycle_end > /dev/null
meas tran rep_charge_before integ i(vrepi) from=$&cycle_before to=$&pulse_from > /dev/null
let rep_charge_drift = rep_charge - rep_charge_before

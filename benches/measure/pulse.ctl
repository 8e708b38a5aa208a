* Switch-gate widths and charge of one trim pulse of one pump
* Reads the pump's up and down lines, named by the variables up_line and dn_line (each with its
* complement, named with a trailing b), and the ammeter at its output, named by ammeter, over
* the cycle from pulse_from to pulse_from + pulse_period, and the cycle before it.

* check the run
let samples = 0
let samples = length(i($ammeter))
if samples < 2
  echo "pulse: no current at $ammeter to read"
  quit 1
end

let vmid = v(vdd)[0]/2
let cycle_end = pulse_from + pulse_period
let cycle_before = pulse_from - pulse_period

* each pair's width: the mean of the true gate's high time and the complement's low time
foreach pair $up_line $dn_line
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
let up_width = width_$up_line
let dn_width = width_$dn_line

* Charge into the output over the cycle, and over the cycle before it. The running integral
* is read at the cycle's ends: meas integ came out 0.9 fC off it on a held output, whose current
* rings from one trapezoidal step to the next.
let pumped = integ(i($ammeter))
meas tran pumped_before find pumped at=$&cycle_before > /dev/null
meas tran pumped_from find pumped at=$&pulse_from > /dev/null
meas tran pumped_end find pumped at=$&cycle_end > /dev/null
let charge = pumped_end - pumped_from
let charge_drift = charge - (pumped_from - pumped_before)

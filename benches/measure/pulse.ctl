* Switch-gate widths and charge of the trim pulses of one pump
* Reads the pump's up and down lines, named by the variables up_line and dn_line (each with its
* complement, named with a trailing b), and the ammeter at its output, named by ammeter, over
* pulse_cycles cycles of pulse_period from pulse_from, and over as many cycles before them.
* Widths and charge are means a cycle.

* check the run
let samples = 0
let samples = length(i($ammeter))
if samples < 2
  echo "pulse: no current at $ammeter to read"
  quit 1
end
if pulse_cycles < 1
  echo "pulse: no cycle to read"
  quit 1
end

let vmid = v(vdd)[0]/2
let cycle_end = pulse_from + pulse_cycles*pulse_period
let cycle_before = pulse_from - pulse_cycles*pulse_period

* each pair's width: the mean of the true gate's high time and the complement's low time
foreach pair $up_line $dn_line
  set comp = "{$pair}b"
  let width_$pair = 0
  let cycle = 1
  while cycle <= pulse_cycles
    let rise = -1
    let fall = -1
    let compfall = -1
    let comprise = -1
    meas tran rise when v($pair)=$&vmid rise=$&cycle from=$&pulse_from to=$&cycle_end > /dev/null
    meas tran fall when v($pair)=$&vmid fall=$&cycle from=$&pulse_from to=$&cycle_end > /dev/null
    meas tran compfall when v($comp)=$&vmid fall=$&cycle from=$&pulse_from to=$&cycle_end > /dev/null
    meas tran comprise when v($comp)=$&vmid rise=$&cycle from=$&pulse_from to=$&cycle_end > /dev/null
    if rise < pulse_from | fall < pulse_from | compfall < pulse_from | comprise < pulse_from
      echo "pulse: no whole pulse on $pair in cycle $&cycle of the read"
      quit 1
    end
    let width = (fall + comprise - rise - compfall)/2
    if width <= 0
      echo "pulse: $pair falls before it rises in cycle $&cycle of the read"
      quit 1
    end
    let width_$pair = width_$pair + width/pulse_cycles
    let cycle = cycle + 1
  end
end
let up_width = width_$up_line
let dn_width = width_$dn_line

* Charge into the output over the cycles read, and over as many before them. The running
* integral is read at the ends: meas integ came out 0.9 fC off it on a held output, whose current
* rings from one trapezoidal step to the next.
let pumped = integ(i($ammeter))
meas tran pumped_before find pumped at=$&cycle_before > /dev/null
meas tran pumped_from find pumped at=$&pulse_from > /dev/null
meas tran pumped_end find pumped at=$&cycle_end > /dev/null
let charge = (pumped_end - pumped_from)/pulse_cycles
let charge_drift = charge - (pumped_from - pumped_before)/pulse_cycles

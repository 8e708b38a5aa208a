* Trim time, supply currents, residual and code error of the whole macro
* Runs in the transient, paused just after residual_first. The later residual reads resume it,
* and the code sweep resumes it one forced code at a time through the sources vfrc and vcin0 to
* vcin5. Times and levels come from the deck's .csparam vectors.

let nominal = 20u
let vmid = supply/2
let run_end = time[length(time) - 1]
if run_end < residual_first
  echo "macro: the transient ends at" $&run_end "s, before the residual is read"
  quit 1
end

* trim time, in reference cycles from trim_en
let done_at = -1
meas tran done_at when v(done)=$&vmid rise=1
if done_at < 0
  echo "macro: done never rose"
  quit 1
end
let trim_cycles = (done_at - trim_start)/period

* Check the windows against done: the supply window must lie inside the search, and the
* normal-mode window at least 40 cycles past done, once the main pump has settled.
if done_at < trim_window_end
  echo "macro: done rose before the trim supply window ends"
  quit 1
end
if done_at + 41*period > normal_start
  echo "macro: the normal-mode window starts less than 40 cycles after done"
  quit 1
end

* supply current, with the logic's estimated share
meas tran idd_trim_a avg i(vdd) from=$&trim_window_start to=$&trim_window_end
meas tran idd_normal_a avg i(vdd) from=$&normal_start to=$&normal_end
let idd_trim_ua = -idd_trim_a*1e6 + logic_trim_ua
let idd_normal_ua = -idd_normal_a*1e6 + logic_normal_ua

* trimmed code from the pins, just before test mode
let code_at = test_start - 5n
let trim_code = 0
let weight = 1
foreach pin code0 code1 code2 code3 code4 code5
  meas tran level_$pin find v($pin) at=$&code_at
  if level_$pin > vmid
    let trim_code = trim_code + weight
  end
  let weight = 2*weight
end

* Residual in test mode, read every residual_step until two successive steps move it by
* settle_current or less; the drift is that of the last two steps.
let read_end = residual_first
let reads = 0
let settled = 0
let older = 0
let old = 0
while settled = 0
  if reads > 0
    let read_end = read_end + residual_step
    if read_end > residual_limit
      echo "macro: the residual has not settled by" $&residual_limit "s"
      quit 1
    end
    delete all
    stop when time > $&read_end
    resume
  end
  let run_end = time[length(time) - 1]
  if run_end < read_end
    echo "macro: the transient ends at" $&run_end "s, before the residual is read"
    quit 1
  end
  let read_start = read_end - residual_window
  meas tran residual_read avg i(vpin) from=$&read_start to=$&read_end
  let reads = reads + 1
  if reads >= 3
    if abs(residual_read - old) <= settle_current & abs(old - older) <= settle_current
      let settled = 1
      let residual_drift_pct = 100*abs(residual_read - older)/nominal
    end
  end
  let older = old
  let old = residual_read
end
let residual_current = residual_read
let residual_pct = 100*abs(residual_current)/nominal
let residual_settled_ns = (read_end - test_start)*1e9
print trim_cycles idd_trim_ua idd_normal_ua residual_pct residual_drift_pct residual_settled_ns

* Settled code sweep of the same pump. From the trimmed code, force one code at a time
* towards the zero crossing of the pin current, and stop once it changes sign or grows.
* If the first step makes it grow, the sweep turns and starts again on the other side.
let direction = 1
if residual_current > 0
  let direction = -1
end
let best_code = trim_code
let best_current = residual_current
let code = trim_code
let previous = residual_current
let turned = 0
let steps = 0
let finished = 0

* Preset code_in to the trimmed code for 2 ns before code_frc rises, so that the pins hold
* that code whichever of code_frc and code_in reaches the logic first.
let rest = trim_code
foreach bit 0 1 2 3 4 5
  let level = supply*(rest - 2*floor(rest/2))
  alter vcin$bit dc = $&level
  let rest = floor(rest/2)
end
let read_end = read_end + 2n
delete all
stop when time > $&read_end
resume
alter vfrc dc = $&supply

while steps < sweep_steps
  let next = code + direction
  if next < 0 | next > 63
    let finished = 1
    break
  end

  * apply the next code and run to its read
  let rest = next
  foreach bit 0 1 2 3 4 5
    let level = supply*(rest - 2*floor(rest/2))
    alter vcin$bit dc = $&level
    let rest = floor(rest/2)
  end
  let read_start = read_end + sweep_step - residual_window
  let read_end = read_end + sweep_step
  delete all
  stop when time > $&read_end
  resume
  let run_end = time[length(time) - 1]
  if run_end < read_end
    echo "macro: the transient ends at" $&run_end "s, before code" $&next "is read"
    quit 1
  end
  let steps = steps + 1

  * the pins must hold the forced code
  let pin_code = 0
  let weight = 1
  foreach pin code0 code1 code2 code3 code4 code5
    meas tran sweep_$pin find v($pin) at=$&read_start
    if sweep_$pin > vmid
      let pin_code = pin_code + weight
    end
    let weight = 2*weight
  end
  if pin_code <> next
    echo "macro: the pins hold code" $&pin_code "instead of the forced" $&next
    quit 1
  end

  meas tran sweep_current avg i(vpin) from=$&read_start to=$&read_end
  let sweep_pct = 100*sweep_current/nominal
  echo "macro: forced code" $&next "reads" $&sweep_pct "%"
  if abs(sweep_current) < abs(best_current)
    let best_code = next
    let best_current = sweep_current
  end

  * stop at the sign change, or where the current grows again
  if sweep_current*residual_current <= 0
    let finished = 1
    break
  end
  if abs(sweep_current) > abs(previous)
    if steps = 1 & turned = 0
      let direction = -direction
      let code = trim_code
      let previous = residual_current
      let turned = 1
    else
      let finished = 1
      break
    end
  else
    let code = next
    let previous = sweep_current
  end
end
if finished = 0
  echo "macro: the code sweep found no minimum in" $&steps "steps"
  quit 1
end

let code_error = abs(trim_code - best_code)
let best_residual_pct = 100*abs(best_current)/nominal
print trim_code best_code code_error best_residual_pct

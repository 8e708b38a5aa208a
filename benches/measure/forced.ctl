* Test-mode reads at a forced code against the DC value of the same pump
* The first point of the transient is its operating point, taken at that code in test mode.
* Times and the code come from the deck's .csparam vectors.

let nominal = 20u
let vmid = supply/2
let run_end = time[length(time) - 1]
if run_end < step_end
  echo "forced: the transient ends at" $&run_end "s, before the last read"
  quit 1
end
if time[0] <> 0
  echo "forced: the run does not start from its operating point"
  quit 1
end
let residual_dc = i(vpin)[0]

* the pins must hold the forced code at the operating point and in test mode
let code_at = test_start - 5n
foreach at 0 $&code_at $&step_start
  let pin_code = 0
  let weight = 1
  foreach pin code0 code1 code2 code3 code4 code5
    meas tran level_$pin find v($pin) at=$at
    if level_$pin > vmid
      let pin_code = pin_code + weight
    end
    let weight = 2*weight
  end
  if pin_code <> code
    echo "forced: at" $at "s the pins hold code" $&pin_code "instead of" $&code
    quit 1
  end
end

* the residual at two times, and one sweep step after the code steps down and back
meas tran residual_early avg i(vpin) from=$&early_start to=$&early_end
meas tran residual_late avg i(vpin) from=$&late_start to=$&late_end
meas tran residual_step avg i(vpin) from=$&step_start to=$&step_end

let residual_pct = 100*abs(residual_late)/nominal
let dc_pct = 100*residual_dc/nominal
let drift_pct = 100*abs(residual_late - residual_early)/nominal
let settle_residual_pct = 100*abs(residual_late - residual_dc)/nominal
let settle_step_pct = 100*abs(residual_step - residual_dc)/nominal
let settle_pct = settle_residual_pct
if settle_step_pct > settle_pct
  let settle_pct = settle_step_pct
end
print residual_pct dc_pct drift_pct settle_residual_pct settle_step_pct settle_pct

* Test-mode reads at a forced code against the settled value of the same pump
* The reference is the test-mode current over the reference window, which must lie within
* settle_current of the read 100 ns before it. Times and the code come from the deck's
* .csparam vectors.

let nominal = 20u
let vmid = supply/2
let run_end = time[length(time) - 1]
if run_end < step_end
  echo "forced: the transient ends at" $&run_end "s, before the last read"
  quit 1
end

* reference, settled before normal mode
meas tran reference avg i(vpin) from=$&reference_start to=$&reference_end
meas tran reference_check avg i(vpin) from=$&reference_check_start to=$&reference_check_end
let residual_dc = reference
let reference_drift = abs(reference - reference_check)
if reference_drift > settle_current
  echo "forced: the reference moves by" $&reference_drift "A over 100 ns, more than" $&settle_current
  quit 1
end

* the pins must hold the forced code at the reference and in test mode
let code_at = test_start - 5n
foreach at $&reference_start $&code_at $&step_start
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

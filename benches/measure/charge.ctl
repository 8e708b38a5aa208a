* Worst charge error a pulse, from errors (C) at each code and output level

* check the runs
let count = 0
let count = length(errors)
if count <> 9
  echo "charge: expected 9 runs, got" $&count
  quit 1
end

let charge_error_fc = 1e15*vecmax(abs(errors))
let width_min_ns = 1e9*vecmin(widths)
let width_max_ns = 1e9*vecmax(widths)
print charge_error_fc width_min_ns width_max_ns

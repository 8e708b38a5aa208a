* Worst charge error a pulse, from errors (C) in trim mode at each code and output level and
* normal_errors (C) in normal mode at each level, with the pulse widths of all twelve points

* check the runs
let count = 0
let count = length(errors)
let normal_count = 0
let normal_count = length(normal_errors)
let width_count = 0
let width_count = length(widths)
if count <> 9 | normal_count <> 3 | width_count <> 12
  echo "charge: expected 9 trim, 3 normal and 12 widths, got" $&count $&normal_count $&width_count
  quit 1
end

let charge_error_fc = 1e15*vecmax(abs(errors))
let normal_charge_fc = 1e15*vecmax(abs(normal_errors))
let width_min_ns = 1e9*vecmin(widths[0,8])
let width_max_ns = 1e9*vecmax(widths[0,8])
let normal_width_ns = 1e9*mean(widths[9,11])
print charge_error_fc normal_charge_fc width_min_ns width_max_ns normal_width_ns

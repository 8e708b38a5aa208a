* Code sweep figures with the reach down the smaller
* expect step_min_pct -0.25
* expect step_max_pct 0.5
* expect cover_pct 15.25
* expect untrimmed_pct 1.5
* expect best_code 29

* Steps of 0.5 % but -0.25 % at 9 to 10, so the array is not monotonic and the reach down is the smaller.

rload load 0 1k
vload load 0 0

.control
let pin = vector(64)
let code = 0
while code < 64
  let pin[code] = (code - 29)*0.1u
  if code < 10
    let pin[code] = pin[code] + 0.15u
  end
  let code = code + 1
end
.include ../../benches/measure/codesweep.ctl
quit 0
.endc
.end

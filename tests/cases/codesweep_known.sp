* Code sweep figures from a made-up trim array
* expect step_min_pct 0.3
* expect step_max_pct 0.65
* expect cover_pct 15.3
* expect untrimmed_pct 0.35
* expect best_code 31

* Steps of 0.5 % but 0.65 % at 10 to 11 and 0.3 % at 39 to 40; the reach up is the smaller.
rload load 0 1k
vload load 0 0

.control
let pin = vector(64)
let code = 0
while code < 64
  let pin[code] = (code - 31.6)*0.1u
  if code >= 11
    let pin[code] = pin[code] + 0.03u
  end
  if code >= 40
    let pin[code] = pin[code] - 0.04u
  end
  let code = code + 1
end
.include ../../benches/measure/codesweep.ctl
quit 0
.endc
.end

* Compliance figures with the worst cases in the other codes
* expect mismatch_pct 2.2
* expect current_dev_pct 3.0
* expect mismatch_wide_pct 3.0
* expect current_dev_wide_pct 10.0

rload load 0 1k
vload load 0 0

.control
let low = 0
let high = 2
let both = vector(99)*0 - 0.1u
let up = vector(99)*0 + 20u
let down = vector(99)*0 + 20u
let both[66 + 10] = -0.44u
let both[4] = 0.3u
let down[26] = 20.6u
let up[66 + 4] = 20.2u
let both[33 + 32] = 0.6u
let down[33] = 18u
.include ../../benches/measure/compliance.ctl
quit 0
.endc
.end

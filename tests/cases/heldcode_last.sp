* Held-code figures with the worst at the last end and positive
* expect held_pct 3.0
* expect held_cold_low_pct 0.5
* expect held_hot_high_pct 3.0

rload load 0 1k
vload load 0 0

.control
let held_code = 40
let trim_current = 10n
let reads = vector(4)
let reads[0] = 100n
let reads[1] = -300n
let reads[2] = 200n
let reads[3] = 600n
let earlier = reads - 1.5n
.include ../../benches/measure/heldcode.ctl
quit 0
.endc
.end

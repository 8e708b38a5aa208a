* Held-code figures from made-up reads, the worst at the first end and negative
* expect held_code 31
* expect held_trim_pct -0.25
* expect held_pct 2.0
* expect held_cold_low_pct -2.0
* expect held_cold_high_pct 0.5
* expect held_hot_low_pct 1.5
* expect held_hot_high_pct 0.1

rload load 0 1k
vload load 0 0

.control
let held_code = 31
let trim_current = -50n
let reads = vector(4)
let reads[0] = -400n
let reads[1] = 100n
let reads[2] = 300n
let reads[3] = 20n
let earlier = reads + 1n
.include ../../benches/measure/heldcode.ctl
quit 0
.endc
.end

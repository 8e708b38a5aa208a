* Wide compliance figures from made-up ramps
* expect mismatch_pct 1.5
* expect current_dev_pct 2.0
* expect mismatch_wide_pct 2.5
* expect current_dev_wide_pct 4.0
* expect mismatch_full_pct 6.0
* expect current_dev_full_pct 10.0
* expect compliance_low_v 0.45
* expect compliance_high_v 1.2

* The worst of each range comes from a different point and current: up falls at the low end,
* down at the high end, and the mismatch is worst at the top.
rload load 0 1k
vload load 0 0

.control
let both = vector(41)*0 + 0.1u
let up = vector(41)*0 + 20u
let down = vector(41)*0 + 20u
let both[8] = -0.3u
let both[5] = 0.5u
let both[40] = 1.2u
let up[10] = 19.6u
let down[29] = 20.2u
let up[4] = 20.8u
let up[3] = 18u
let down[37] = 18.8u
let down[0] = 22u
.include ../../sweeps/measure/wide.ctl
quit 0
.endc
.end

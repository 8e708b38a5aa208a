* Wide compliance figures with the up and down roles of wide_known swapped
* expect mismatch_pct 1.5
* expect current_dev_pct 2.0
* expect mismatch_wide_pct 2.5
* expect current_dev_wide_pct 4.0
* expect mismatch_full_pct 6.0
* expect current_dev_full_pct 10.0
* expect compliance_low_v 0.45
* expect compliance_high_v 1.2

rload load 0 1k
vload load 0 0

.control
let both = vector(41)*0 - 0.1u
let up = vector(41)*0 + 20u
let down = vector(41)*0 + 20u
let both[8] = 0.3u
let both[5] = -0.5u
let both[40] = -1.2u
let down[10] = 19.6u
let up[29] = 20.2u
let down[4] = 20.8u
let down[3] = 18u
let up[37] = 18.8u
let up[0] = 22u
.include ../../sweeps/measure/wide.ctl
quit 0
.endc
.end

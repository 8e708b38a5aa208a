* Compliance figures from made-up sweeps of three codes
* expect mismatch_pct 1.5
* expect current_dev_pct 2.0
* expect mismatch_wide_pct 2.5
* expect current_dev_wide_pct 5.0

* The worst in range and the worst wide come from different codes and different currents.
rload load 0 1k
vload load 0 0

.control
let low = 30
let high = 32
let both = vector(99)*0 + 0.1u
let up = vector(99)*0 + 20u
let down = vector(99)*0 + 20u
let both[4] = 0.3u
let both[2] = 0.5u
let down[5] = 19.7u
let up[66 + 26] = 20.4u
let up[66 + 30] = 19u
.include ../../benches/measure/compliance.ctl
quit 0
.endc
.end

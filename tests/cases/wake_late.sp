* Bias settling figures with the worst shift positive and late, and the main pump falling back
* expect replica_settle_pct 0.5
* expect replica_drift_pct 0.5
* expect main_return_pct 0.05

rload load 0 1k
vload load 0 0

.control
let windows = vector(6)*0 - 0.2f
let windows[1] = -0.2f - 0.1f
let windows[4] = -0.2f + 0.2f
let overlap = 2n
let main_before = -0.1u
let main_after = -0.11u
.include ../../benches/measure/wake.ctl
quit 0
.endc
.end

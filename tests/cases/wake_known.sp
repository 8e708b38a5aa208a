* Bias settling figures from made-up windows, the worst shift negative and early
* expect replica_settle_pct 0.4
* expect replica_drift_pct 0.1
* expect main_return_pct 0.25

* 20 uA over a 2 ns overlap is 40 fC, so 0.16 fC is 0.4 %.
rload load 0 1k
vload load 0 0

.control
let windows = vector(6)*0 + 0.1f
let windows[0] = 0.1f - 0.16f
let windows[2] = 0.1f + 0.08f
let windows[4] = 0.1f + 0.04f
let overlap = 2n
let main_before = 0.2u
let main_after = 0.25u
.include ../../benches/measure/wake.ctl
quit 0
.endc
.end

* A replica width of zero must fail
* expect failure

* A 2 ns pulse at 20 uA is 40 fC, so 0.4 fC of charge is 1 % of nominal.
rload load 0 1k
vload load 0 0

.control
let best_code = 28
let main_best = -0.04u
let main_32 = 0.36u
let rep_best = -0.44u
let rep_32 = -0.04u
let rep_full = -0.06u
let rep_up_width = 2.002n
let rep_dn_width = 0
let rep_charge = -0.44u*2n + 0.6f
let rep_charge_drift = 0.01f
let release = 2m
let node_cap = 0.2p
let offset = -4m
let hysteresis = 0.3m
.include ../../benches/measure/mismatch.ctl
quit 0
.endc
.end

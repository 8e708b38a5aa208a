* Breakdown of a made-up draw, each contributor with its own sign
* expect main_dc_best_pct -0.2
* expect rep_dc_best_pct -2.2
* expect rep_cells_pct 1.9
* expect rep_charge_fc 0.6
* expect rep_charge_lsb 3.0
* expect rep_skew_ps 4
* expect release_mv 2
* expect offset_mv -4
* expect hysteresis_mv 0.3
* expect rep_node_ff 200
* expect dc_share_pct 0.1
* expect cells_share_pct 1.65
* expect charge_share_pct -1.3
* expect skew_share_pct -0.2
* expect release_share_pct -0.0625
* expect offset_share_pct -0.125
* expect decision_pct -0.0375
* expect landing_lsb 0.125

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
let rep_dn_width = 1.998n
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

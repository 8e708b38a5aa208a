* What moves the replica's decision in one mismatch draw, and each part's share of the residual
* Currents in A, widths in s, charges in C, voltages in V, node_cap in F. A share is the
* shift that a contributor gives the main pump's mismatch at the code where the replica's
* decision flips, less the half code that the half cell adds, in % of 20 uA; 0.5 % is a code.

* check the inputs
foreach name best_code main_best main_32 rep_best rep_32 rep_full rep_up_width rep_dn_width rep_charge rep_charge_drift release node_cap offset hysteresis
  let seen = 0
  let seen = length($name)
  if seen <> 1
    echo "mismatch: $name is missing"
    quit 1
  end
end
foreach name rep_up_width rep_dn_width
  if $name <= 0 | $name >= 10n
    echo "mismatch: $name is not a trim pulse width"
    quit 1
  end
end
if node_cap <= 0
  echo "mismatch: the replica node has no capacitance"
  quit 1
end

let nominal = 20u
let lsb_charge = 0.2f
let code_pct = 0.5
let half_pct = 0.25

* DC mismatch, the replica as it decides (half and compensation cells off)
let main_dc_best_pct = 100*main_best/nominal
let main_dc_32_pct = 100*main_32/nominal
let rep_dc_best_pct = 100*rep_best/nominal
let rep_dc_32_pct = 100*rep_32/nominal
let rep_cells_pct = 100*(rep_full - rep_best)/nominal
print best_code main_dc_best_pct main_dc_32_pct rep_dc_best_pct rep_dc_32_pct rep_cells_pct

* the replica's charge a pulse beyond its own DC mismatch times its mean width
let rep_width = (rep_up_width + rep_dn_width)/2
let rep_extra = rep_charge - rep_best*rep_width
let rep_charge_fc = 1e15*rep_extra
let rep_charge_lsb = rep_extra/lsb_charge
let rep_drift_fc = 1e15*rep_charge_drift
print rep_charge_fc rep_charge_lsb rep_drift_fc

* up against down width at the switch gates
let rep_skew_ps = 1e12*(rep_up_width - rep_dn_width)
let rep_width_ns = 1e9*rep_width
print rep_skew_ps rep_width_ns

* precharge, node and comparator
let release_mv = 1e3*release
let offset_mv = 1e3*offset
let hysteresis_mv = 1e3*hysteresis
let rep_node_ff = 1e15*node_cap
print release_mv offset_mv hysteresis_mv rep_node_ff

* shares, each as a current over the replica's pulse width
let skew_charge = nominal*(rep_up_width - rep_dn_width)
let per_pct = 100/(rep_width*nominal)
let dc_share_pct = 100*(main_best - rep_full)/nominal
let cells_share_pct = rep_cells_pct - half_pct
let charge_share_pct = -(rep_extra - skew_charge)*per_pct
let skew_share_pct = -skew_charge*per_pct
let release_share_pct = -release*node_cap/16*per_pct
let offset_share_pct = offset*node_cap/16*per_pct
let decision_pct = cells_share_pct + charge_share_pct + skew_share_pct + release_share_pct + offset_share_pct
let landing_pct = dc_share_pct + decision_pct
foreach name dc cells charge skew release offset
  let {$name}_share_lsb = {$name}_share_pct/code_pct
end
let decision_lsb = decision_pct/code_pct
let landing_lsb = landing_pct/code_pct
print dc_share_pct cells_share_pct charge_share_pct skew_share_pct release_share_pct offset_share_pct
print dc_share_lsb cells_share_lsb charge_share_lsb skew_share_lsb release_share_lsb offset_share_lsb
print decision_pct decision_lsb landing_pct landing_lsb

* Linearity from charge per cycle against phase error, a least-squares line through all points

* check the sweep
let count = 0
let count = length(charge)
let phases = 0
let phases = length(phase)
if count < 3 | count <> phases
  echo "linearity: expected one charge for each of at least 3 phases, got" $&count "and" $&phases
  quit 1
end

* least-squares line
let phase_mean = mean(phase)
let charge_mean = mean(charge)
let slope = mean((phase - phase_mean)*(charge - charge_mean))/mean((phase - phase_mean)*(phase - phase_mean))
let offset = charge_mean - slope*phase_mean

* worst deviation as a share of full scale, the slope times 1 ns
let full_scale = abs(slope*1n)
let inl_pct = 100*vecmax(abs(charge - offset - slope*phase))/full_scale
let gain_ua = slope*1e6
print inl_pct gain_ua

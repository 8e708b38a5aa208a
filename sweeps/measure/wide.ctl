* Compliance figures from three ramps of the output, 0.3 to 1.3 V by 25 mV: both, Iup - Idn
* with both currents at the pin; up and down, each current alone. Every figure is in % of
* the 20 uA nominal or of the current at 0.9 V.

* check the ramps
let points = 41
let lengths = vector(3)*0
let lengths[0] = length(both)
let lengths[1] = length(up)
let lengths[2] = length(down)
if lengths[0] <> points | lengths[1] <> points | lengths[2] <> points
  echo "wide: expected" $&points "points in each ramp"
  quit 1
end
let middle = 24
if up[middle] <= 0 | down[middle] <= 0
  echo "wide: a current at 0.9 V is not positive"
  quit 1
end

* mismatch and worse deviation of the two currents at each point
let nominal = 20u
let mismatch = 100*abs(both)/nominal
let deviation = 100*abs(up/up[middle] - 1)
let index = 0
while index < points
  if 100*abs(down[index]/down[middle] - 1) > deviation[index]
    let deviation[index] = 100*abs(down[index]/down[middle] - 1)
  end
  let index = index + 1
end

* worst in the normal range (0.50 to 1.05 V), the stretch range (0.40 to 1.20 V) and all of it
let mismatch_pct = vecmax(mismatch[8, 30])
let current_dev_pct = vecmax(deviation[8, 30])
let mismatch_wide_pct = vecmax(mismatch[4, 36])
let current_dev_wide_pct = vecmax(deviation[4, 36])
let mismatch_full_pct = vecmax(mismatch)
let current_dev_full_pct = vecmax(deviation)

* Range about 0.9 V over which the mismatch stays within 2 % and each current within 5 %.
* The ends are the last points that hold, walking out from 0.9 V.
let low = middle
while low > 0
  if mismatch[low - 1] > 2 | deviation[low - 1] > 5
    break
  end
  let low = low - 1
end
let high = middle
while high < points - 1
  if mismatch[high + 1] > 2 | deviation[high + 1] > 5
    break
  end
  let high = high + 1
end
let compliance_low_v = 0.3 + 0.025*low
let compliance_high_v = 0.3 + 0.025*high

print mismatch_pct current_dev_pct mismatch_wide_pct current_dev_wide_pct
print mismatch_full_pct current_dev_full_pct compliance_low_v compliance_high_v

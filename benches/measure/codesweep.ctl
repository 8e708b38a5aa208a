* Trim array figures from pin, the pin current at codes 0 to 63

* check the sweep
let count = 0
let count = length(pin)
if count <> 64
  echo "codesweep: expected 64 codes, got" $&count
  quit 1
end

* steps and reach, in % of the 20 uA nominal
let nominal = 20u
let steps = 100*(pin[1,63] - pin[0,62])/nominal
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let reach_up = 100*(pin[63] - pin[32])/nominal
let reach_down = 100*(pin[32] - pin[0])/nominal
let cover_pct = reach_up
if reach_down < reach_up
  let cover_pct = reach_down
end
let untrimmed_pct = 100*abs(pin[32])/nominal

* best code: the smallest |Iup - Idn|
let best_code = 0
let index = 1
while index < 64
  if abs(pin[index]) < abs(pin[best_code])
    let best_code = index
  end
  let index = index + 1
end

print step_min_pct step_max_pct cover_pct untrimmed_pct best_code

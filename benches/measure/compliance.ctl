* Compliance figures from three sweeps of the output, 0.4 to 1.2 V by 25 mV,
* each repeated for the codes low to high: both, Iup - Idn with both currents at the pin;
* up and down, each current alone.

* check the sweeps
let points = 33
let codes = 0
let codes = high - low + 1
let lengths = vector(3)*0
let lengths[0] = length(both)
let lengths[1] = length(up)
let lengths[2] = length(down)
if codes < 1 | lengths[0] <> points*codes | lengths[1] <> points*codes | lengths[2] <> points*codes
  echo "compliance: expected" $&points "points for each of" $&codes "codes"
  quit 1
end

* worst over the codes, in the normal range (0.50 to 1.05 V) and the wide one
let nominal = 20u
let mismatch_pct = 0
let current_dev_pct = 0
let mismatch_wide_pct = 0
let current_dev_wide_pct = 0
let code = 0
while code < codes
  let first = code*points
  let mid = first + 20
  let index = first
  while index < first + points
    let mismatch = 100*abs(both[index])/nominal
    let deviation = 100*abs(up[index]/up[mid] - 1)
    if 100*abs(down[index]/down[mid] - 1) > deviation
      let deviation = 100*abs(down[index]/down[mid] - 1)
    end
    if mismatch > mismatch_wide_pct
      let mismatch_wide_pct = mismatch
    end
    if deviation > current_dev_wide_pct
      let current_dev_wide_pct = deviation
    end
    if index >= first + 4 & index <= first + 26
      if mismatch > mismatch_pct
        let mismatch_pct = mismatch
      end
      if deviation > current_dev_pct
        let current_dev_pct = deviation
      end
    end
    let index = index + 1
  end
  let code = code + 1
end

print mismatch_pct current_dev_pct mismatch_wide_pct current_dev_wide_pct

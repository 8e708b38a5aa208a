* Replica chain figures from the signals of the DC best code and its neighbours
* signal_low, signal_best, signal_high: rep - vbuf after 0 to 16 pulses (V); decision_*:
* the comparator's reading (1 when rep rose); current_*: the main pump's DC Iup - Idn (A).

* check the inputs
foreach side low best high
  let count = 0
  let count = length(signal_$side)
  if count <> 17
    echo "chain: expected 17 readings of code $side, got" $&count
    quit 1
  end
  let seen = 0
  let seen = length(decision_$side) + length(current_$side)
  if seen <> 2
    echo "chain: code $side has no decision or no DC current"
    quit 1
  end
end

* signal after 16 and 8 pulses, and its slope per code
let v16_low_mv = 1e3*signal_low[16]
let v16_best_mv = 1e3*signal_best[16]
let v16_high_mv = 1e3*signal_high[16]
let mv_per_lsb = 1e3*(signal_high[16] - signal_low[16])/2
let mv_per_lsb_8 = 1e3*(signal_high[8] - signal_low[8])/2
print v16_low_mv v16_best_mv v16_high_mv mv_per_lsb mv_per_lsb_8

* Each decision must have the sign of the main pump's DC mismatch less half a code (0.05 uA),
* which is what the replica reads with its half cell off.
let half_code = 0.05u
let sign_ok = 1
foreach side low best high
  let expect_$side = current_$side gt half_code
  let right_$side = decision_$side eq expect_$side
  if right_$side = 0
    let sign_ok = 0
  end
end
print decision_low decision_best decision_high expect_low expect_best expect_high sign_ok

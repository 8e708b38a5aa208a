* Bias settling figures: the replica's charge a cycle over the six bit windows, windows (C, MSB
* first), against the last, and the main pump's current after the trim against before, both in %
* of 20 uA (a window's charge over the overlap, in C and s)

* check the inputs
let count = 0
let count = length(windows)
if count <> 6
  echo "wake: expected 6 bit windows, got" $&count
  quit 1
end
if overlap < 1n | overlap > 3n
  echo "wake: the trim overlap of" $&overlap "s is no trim pulse"
  quit 1
end

* each window's charge against the last window's, as a current over the overlap
let nominal = 20u
let shifts = 100*(windows - windows[5])/(overlap*nominal)
let replica_settle_pct = vecmax(abs(shifts[0,4]))
let replica_drift_pct = abs(shifts[4])
let main_return_pct = 100*abs(main_after - main_before)/nominal
print replica_settle_pct replica_drift_pct main_return_pct

* Held-code figures: Iup - Idn with the code of the trim condition held at the ends of supply
* and temperature. The deck leaves held_code, trim_current (Iup - Idn at that code in the trim
* condition), and for each end its read (reads) and a read 200 ns earlier (earlier), in amps,
* in the order -20 C 1.62 V, -20 C 1.98 V, 110 C 1.62 V, 110 C 1.98 V.

* check the reads
let ends = 0
let ends = length(reads)
if ends <> 4 | length(earlier) <> ends
  echo "heldcode: expected a read and an earlier read at each of 4 ends"
  quit 1
end
let code_read = -1
let code_read = held_code
let trim_read = 1
let trim_read = trim_current
if code_read < 0 | code_read > 63 | code_read <> floor(code_read) | trim_read = 1
  echo "heldcode: no held code or no current at the trim condition"
  quit 1
end

* A read that still moves is not a DC figure: 2 nA, 0.01 % of nominal, between the two reads.
let nominal = 20u
let index = 0
while index < ends
  if abs(reads[index] - earlier[index]) > 2n
    echo "heldcode: the read at end" $&index "has not settled"
    quit 1
  end
  let index = index + 1
end

* worst end, signed figures of each in the order of the deck
let held_pct = 0
let index = 0
while index < ends
  if 100*abs(reads[index])/nominal > held_pct
    let held_pct = 100*abs(reads[index])/nominal
  end
  let index = index + 1
end
let held_trim_pct = 100*trim_current/nominal
let held_cold_low_pct = 100*reads[0]/nominal
let held_cold_high_pct = 100*reads[1]/nominal
let held_hot_low_pct = 100*reads[2]/nominal
let held_hot_high_pct = 100*reads[3]/nominal
print held_code held_trim_pct held_pct
print held_cold_low_pct held_cold_high_pct held_hot_low_pct held_hot_high_pct

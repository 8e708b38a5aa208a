* Single-current figures: each current alone at 0.9 V (index 0) and at 0.40 to 1.20 V by 50 mV
* (indices 1 to 17, 0.50 to 1.05 V at 3 to 14), in amps, both positive: down, up, each with a read 200 ns earlier
* (down_early, up_early) and the dump's voltage at each read (down_dump, up_dump).

* check the reads
let points = 18
let sizes = vector(6)*0
let sizes[0] = length(down)
let sizes[1] = length(up)
let sizes[2] = length(down_early)
let sizes[3] = length(up_early)
let sizes[4] = length(down_dump)
let sizes[5] = length(up_dump)
if sizes[0] <> points | sizes[1] <> points | sizes[2] <> points | sizes[3] <> points | sizes[4] <> points | sizes[5] <> points
  echo "single: expected" $&points "reads of each current and its dump"
  quit 1
end
if down[0] <= 0 | up[0] <= 0
  echo "single: a current at 0.9 V is not positive"
  quit 1
end

* A read that still moves by more than 20 nA, 0.1 % of nominal, is not a DC figure.
let index = 0
while index < points
  if abs(down[index] - down_early[index]) > 20n | abs(up[index] - up_early[index]) > 20n
    echo "single: the read at level" $&index "has not settled"
    quit 1
  end
  let index = index + 1
end

* worst deviation from the 0.9 V value of each current, and the dump's worst distance from out,
* from 0.50 to 1.05 V and over the whole sweep (wide)
let levels = vector(points)
let levels[0] = 0.9
let index = 1
while index < points
  let levels[index] = 0.35 + 0.05*index
  let index = index + 1
end
let down_dev_pct = 0
let up_dev_pct = 0
let dump_offset_mv = 0
let current_dev_wide_pct = 0
let dump_offset_wide_mv = 0
let index = 1
while index < points
  let down_dev = 100*abs(down[index]/down[0] - 1)
  let up_dev = 100*abs(up[index]/up[0] - 1)
  let offset = 1000*max(abs(down_dump[index] - levels[index]), abs(up_dump[index] - levels[index]))
  let current_dev_wide_pct = max(current_dev_wide_pct, max(down_dev, up_dev))
  let dump_offset_wide_mv = max(dump_offset_wide_mv, offset)
  if index >= 3 & index <= 14
    let down_dev_pct = max(down_dev_pct, down_dev)
    let up_dev_pct = max(up_dev_pct, up_dev)
    let dump_offset_mv = max(dump_offset_mv, offset)
  end
  let index = index + 1
end
let current_dev_pct = max(down_dev_pct, up_dev_pct)
print current_dev_pct down_dev_pct up_dev_pct dump_offset_mv
print current_dev_wide_pct dump_offset_wide_mv

* Single-current figures from made-up reads: worst of the range in down at 0.50 V, wide in up at 1.20 V
* expect current_dev_pct 3.0
* expect down_dev_pct 3.0
* expect up_dev_pct 1.0
* expect dump_offset_mv 12
* expect current_dev_wide_pct 8.0
* expect dump_offset_wide_mv 300

rload load 0 1k
vload load 0 0

.control
let down = vector(18)*0 + 20u
let up = vector(18)*0 + 20.5u
let down_dump = vector(18)
let up_dump = vector(18)
let down_dump[0] = 0.9
let up_dump[0] = 0.9
let index = 1
while index < 18
  let down_dump[index] = 0.35 + 0.05*index
  let up_dump[index] = 0.35 + 0.05*index
  let index = index + 1
end
let down[3] = 19.4u
let up[14] = 20.705u
let up[17] = 18.86u
let down_dump[8] = 0.762
let up_dump[1] = 0.1

let down_early = down
let up_early = up

.include ../../benches/measure/single.ctl
quit 0
.endc
.end

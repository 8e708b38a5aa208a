* Single-current figures with the worst in up at 1.05 V and the dump low in the up run at 0.55 V
* expect current_dev_pct 4.0
* expect down_dev_pct 0.5
* expect up_dev_pct 4.0
* expect dump_offset_mv 40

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
let up[14] = 19.68u
let down[10] = 20.1u
let up_dump[4] = 0.51

let down_early = down
let up_early = up

.include ../../benches/measure/single.ctl
quit 0
.endc
.end

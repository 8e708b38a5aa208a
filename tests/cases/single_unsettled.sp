* Single-current figures from a read that still moves by 30 nA must fail
* expect failure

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

let down_early = down
let up_early = up
let down_early[5] = 20.03u
.include ../../benches/measure/single.ctl
quit 0
.endc
.end

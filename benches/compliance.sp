* Output compliance of the main pump around its best code

.include fixture/pump_dc.inc

* tight tolerance, so a 0.1 uA trim step is resolved to 0.2 %
.option reltol=1e-5

.control
set num_threads=1

* best code at 0.9 V, and its neighbours
dc vcode 0 63 1
let pin = i(vout)
let best = 0
let index = 1
while index < 64
  if abs(pin[index]) < abs(pin[best])
    let best = index
  end
  let index = index + 1
end
let low = best - 1
let high = best + 1
if low < 0
  let low = 0
end
if high > 63
  let high = 63
end
print best
set low = "$&low"
set high = "$&high"

* both currents at the pin, then each alone
dc vout 0.4 1.2 0.025 vcode $low $high 1
let sweep_both = i(vout)
alter vdnm 0
alter vdnbm {vdd}
dc vout 0.4 1.2 0.025 vcode $low $high 1
let sweep_up = i(vout)
alter vupm 0
alter vupbm {vdd}
alter vdnm {vdd}
alter vdnbm 0
dc vout 0.4 1.2 0.025 vcode $low $high 1
let both = dc2.sweep_both
let up = dc3.sweep_up
let down = -i(vout)
let low = $low
let high = $high
.include measure/compliance.ctl
.endc

.end

* Output compliance of the main pump around its best code

.include fixture/pump_test.inc
.include fixture/pump_lines.inc

* output: held at 0.9 V while the bias settles, then ramped 0.4 to 1.2 V once for each code
vout out 0 pwl(0 0.9 0.15u 0.9 0.16u 0.4 0.21u 0.4 1.21u 1.2 1.22u 0.4 1.27u 0.4 2.27u 1.2
+ 2.28u 0.4 2.33u 0.4 3.33u 1.2)

* codes: a sweep first, then the best code and its neighbours, held by the series sources
.param t_sweep=100n t_code=200n
vcode0 code0_in 0 pulse(0 {vdd} {t_sweep + t_code} 100p 100p {t_code - 100p} {2*t_code})
vcode1 code1_in 0 pulse(0 {vdd} {t_sweep + 2*t_code} 100p 100p {2*t_code - 100p} {4*t_code})
vcode2 code2_in 0 pulse(0 {vdd} {t_sweep + 4*t_code} 100p 100p {4*t_code - 100p} {8*t_code})
vcode3 code3_in 0 pulse(0 {vdd} {t_sweep + 8*t_code} 100p 100p {8*t_code - 100p} {16*t_code})
vcode4 code4_in 0 pulse(0 {vdd} {t_sweep + 16*t_code} 100p 100p {16*t_code - 100p} {32*t_code})
vcode5 code5_in 0 pulse(0 {vdd} {t_sweep + 32*t_code} 100p 100p {32*t_code - 100p} {64*t_code})
vhold0 code0_hold code0_in pwl(0 0)
vhold1 code1_hold code1_in pwl(0 0)
vhold2 code2_hold code2_in pwl(0 0)
vhold3 code3_hold code3_in pwl(0 0)
vhold4 code4_hold code4_in pwl(0 0)
vhold5 code5_hold code5_in pwl(0 0)
rcode0 code0_hold code0 1k
rcode1 code1_hold code1 1k
rcode2 code2_hold code2 1k
rcode3 code3_hold code3 1k
rcode4 code4_hold code4 1k
rcode5 code5_hold code5 1k

* Gear integration: trapezoidal steps ring on the held output in this static state
.option method=gear reltol=1e-5
.csparam supply = {vdd}

.control
set num_threads=1
set keep = "$curplot"

* best code at 0.9 V from a sweep, the output held until the sweep ends
alter @vout[pwl] = [ 0 0.9 13u 0.9 ]
tran 0.1n 12.9u 0 1n
linearize i(vout)
let pin = vector(64)
let index = 0
while index < 64
  let last = floor((100n + (index + 1)*200n)/0.1n + 0.5) - 1
  let pin[index] = mean(i(vout)[last - 50, last])
  let index = index + 1
end
let best = 0
let index = 1
while index < 64
  if abs(pin[index]) < abs(pin[best])
    let best = index
  end
  let index = index + 1
end
set sweep = "$curplot"
setplot $keep
let best = {$sweep}.best
let low = best - 1
let high = best + 1
if low < 0
  let low = 0
end
if high > 63
  let high = 63
end
print best

* the three codes in turn, 1.06 us each from 0.15 us, as steady levels on the code inputs
foreach bit 0 1 2 3 4 5
  let levels = vector(3)
  let step = 0
  while step < 3
    let code = low + step
    if code > high
      let code = high
    end
    let levels[step] = supply*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    let step = step + 1
  end
  let v0 = levels[0]
  let v1 = levels[1]
  let v2 = levels[2]
  alter @vcode{$bit}[pulse] = [ 0 0 0 100p 100p 1n 2n ]
  alter @vhold{$bit}[pwl] = [ 0 $&v0 1.215u $&v0 1.2151u $&v1 2.275u $&v1 2.2751u $&v2 ]
end
alter @vout[pwl] = [ 0 0.9 0.15u 0.9 0.16u 0.4 0.21u 0.4 1.21u 1.2 1.22u 0.4 1.27u 0.4 2.27u 1.2 2.28u 0.4 2.33u 0.4 3.33u 1.2 ]

* both currents at the pin, then each alone with the other steered to the dump at 20 ns (tm_up or
* tm_dn alone), where the dump follower takes it
foreach mode 0 1 2
  if $mode = 1
    alter @vdn[pwl] = [ 0 $&supply 20.05n $&supply 20.15n 0 ]
    alter @vdnb[pwl] = [ 0 0 20n 0 20.1n $&supply ]
  end
  if $mode = 2
    alter @vdn[pwl] = [ 0 $&supply ]
    alter @vdnb[pwl] = [ 0 0 ]
    alter @vup[pwl] = [ 0 $&supply 20.05n $&supply 20.15n 0 ]
    alter @vupb[pwl] = [ 0 0 20n 0 20.1n $&supply ]
  end
  tran 0.1n 3.33u 0 1n
  linearize i(vout)
  let ramp = vector(99)
  let code = 0
  while code < 3
    let index = 0
    while index < 33
      let sample = floor((0.21u + code*1.06u + index*31.25n)/0.1n + 0.5)
      let ramp[code*33 + index] = i(vout)[sample]
      let index = index + 1
    end
    let code = code + 1
  end
  set run = "$curplot"
  setplot $keep
  let sweep$mode = {$run}.ramp
end

let both = sweep0
let up = sweep1
let down = -sweep2
let high = low + 2
.include measure/compliance.ctl
quit
.endc

.end

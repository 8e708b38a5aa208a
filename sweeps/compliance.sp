* Output compliance of the main pump at its best code, 0.3 to 1.3 V

.include ../benches/fixture/pump_test.inc
.include ../benches/fixture/pump_lines.inc

* output held at 0.9 V through the code sweep; the ramps are set in the control block
vout out 0 pwl(0 0.9 13u 0.9)

* codes: a sweep first, then the best code held by the series sources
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

.option method=gear reltol=1e-5
.csparam supply = {vdd}

.control
set num_threads=1
set keep = "$curplot"

* find the best code at 0.9 V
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
let best_code = {$sweep}.best
print best_code

* hold the best code on the code inputs
foreach bit 0 1 2 3 4 5
  let level = supply*(floor(best_code/2^$bit) - 2*floor(best_code/2^($bit + 1)))
  alter @vcode{$bit}[pulse] = [ 0 0 0 100p 100p 1n 2n ]
  alter @vhold{$bit}[pwl] = [ 0 $&level ]
end

* Ramp the output from 0.3 to 1.3 V at 0.8 V/us, as the compliance bench does, after 150 ns at
* 0.9 V for the bias and 50 ns at 0.3 V. It is read every 25 mV.
alter @vout[pwl] = [ 0 0.9 0.15u 0.9 0.16u 0.3 0.21u 0.3 1.46u 1.3 ]

* both currents at the pin, then each alone with the other steered to the dump at 20 ns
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
  tran 0.1n 1.46u 0 1n
  linearize i(vout)
  let ramp = vector(41)
  let index = 0
  while index < 41
    let sample = floor((0.21u + index*31.25n)/0.1n + 0.5)
    let ramp[index] = i(vout)[sample]
    let index = index + 1
  end
  set run = "$curplot"
  setplot $keep
  let sweep$mode = {$run}.ramp
end

let both = sweep0
let up = sweep1
let down = -sweep2
.include measure/wide.ctl

* list the curves for the plot, in uA
let index = 0
while index < 41
  let output_v = 0.3 + index*0.025
  let both_ua = both[index]*1e6
  let up_ua = up[index]*1e6
  let down_ua = down[index]*1e6
  echo "curve_output" $&output_v $&both_ua $&up_ua $&down_ua
  let index = index + 1
end
quit
.endc

.end

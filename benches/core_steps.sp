* Code steps of the drawn core's main pump at 0.9 V output

* the core's own configuration lists cp_core alone, so the bias block comes in here
.include ../ip/cp_bias.sp
.include fixture/pump_test.inc
.include fixture/pump_lines.inc
vout out 0 0.9

* Codes 0 to 63, 200 ns each from 100 ns. A code step of the drawn core settles to 3 nA within
* 50 ns, against 20 ns on the schematic, because its bit nodes carry 30 to 180 fF of wiring.
.param t_sweep=100n t_code=200n
vcode0 code0_in 0 pulse(0 {vdd} {t_sweep + t_code} 100p 100p {t_code - 100p} {2*t_code})
vcode1 code1_in 0 pulse(0 {vdd} {t_sweep + 2*t_code} 100p 100p {2*t_code - 100p} {4*t_code})
vcode2 code2_in 0 pulse(0 {vdd} {t_sweep + 4*t_code} 100p 100p {4*t_code - 100p} {8*t_code})
vcode3 code3_in 0 pulse(0 {vdd} {t_sweep + 8*t_code} 100p 100p {8*t_code - 100p} {16*t_code})
vcode4 code4_in 0 pulse(0 {vdd} {t_sweep + 16*t_code} 100p 100p {16*t_code - 100p} {32*t_code})
vcode5 code5_in 0 pulse(0 {vdd} {t_sweep + 32*t_code} 100p 100p {32*t_code - 100p} {64*t_code})
rcode0 code0_in code0 1k
rcode1 code1_in code1 1k
rcode2 code2_in code2 1k
rcode3 code3_in code3 1k
rcode4 code4_in code4 1k
rcode5 code5_in code5 1k

.option method=gear reltol=1e-5

.control
set num_threads=1
tran 0.1n 12.9u 0 1n

* pin current over the last 5 ns of each code
linearize i(vout)
let pin = vector(64)
let index = 0
while index < 64
  let last = floor((100n + (index + 1)*200n)/0.1n + 0.5) - 1
  let pin[index] = mean(i(vout)[last - 50, last])
  let index = index + 1
end
.include measure/codesweep.ctl
quit
.endc

.end

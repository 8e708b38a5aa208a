* Charge per cycle of the PFD and main pump against code, for the model

.csparam supply = {vdd}

* supply, bias, PFD and pump core; the replica parked, the main output held at 0.9 V
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
xbias vdd 0 ibias vbp vbpc vbn vbnc ibn_m ibn_r ibn_buf ibn_cmp ibn_dly cp_bias
xpfd vdd 0 ref fb trim_mode 0 tm_up tm_dn ibn_dly clk up upb dn dnb rup rupb rdn rdnb pfd
xcore vdd 0 vbp vbpc vbn vbnc code0 code1 code2 code3 code4 code5
+ ibn_m vdd vdd upb up dn dnb vdd out
+ ibn_r 0 0 rupb rup rdn rdnb 0 outr cp_core
vout out 0 0.9
voutr outr 0 0
xclock clk 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_1

* buffer and comparator ends of the bias block, powered
xnbuf ibn_buf ibn_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncmp ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* In-phase clocks through 1 kohm with 100 ps edges, three pulses a segment once its code has
* settled. A code step of the drawn core settles over hundreds of ns, which costs few time steps
* with the clocks stopped.
vref ref_source 0 pwl(0 0
+ {first + 0*seg + hold + 3n} 0 {first + 0*seg + hold + 3n + 100p} {vdd} {first + 0*seg + hold + 3n + 5n} {vdd} {first + 0*seg + hold + 3n + 5.1n} 0
+ {first + 0*seg + hold + 13n} 0 {first + 0*seg + hold + 13n + 100p} {vdd} {first + 0*seg + hold + 13n + 5n} {vdd} {first + 0*seg + hold + 13n + 5.1n} 0
+ {first + 1*seg + hold + 3n} 0 {first + 1*seg + hold + 3n + 100p} {vdd} {first + 1*seg + hold + 3n + 5n} {vdd} {first + 1*seg + hold + 3n + 5.1n} 0
+ {first + 1*seg + hold + 13n} 0 {first + 1*seg + hold + 13n + 100p} {vdd} {first + 1*seg + hold + 13n + 5n} {vdd} {first + 1*seg + hold + 13n + 5.1n} 0
+ {first + 2*seg + hold + 3n} 0 {first + 2*seg + hold + 3n + 100p} {vdd} {first + 2*seg + hold + 3n + 5n} {vdd} {first + 2*seg + hold + 3n + 5.1n} 0
+ {first + 2*seg + hold + 13n} 0 {first + 2*seg + hold + 13n + 100p} {vdd} {first + 2*seg + hold + 13n + 5n} {vdd} {first + 2*seg + hold + 13n + 5.1n} 0
+ {first + 3*seg + hold + 3n} 0 {first + 3*seg + hold + 3n + 100p} {vdd} {first + 3*seg + hold + 3n + 5n} {vdd} {first + 3*seg + hold + 3n + 5.1n} 0
+ {first + 3*seg + hold + 13n} 0 {first + 3*seg + hold + 13n + 100p} {vdd} {first + 3*seg + hold + 13n + 5n} {vdd} {first + 3*seg + hold + 13n + 5.1n} 0
+ {first + 4*seg + hold + 3n} 0 {first + 4*seg + hold + 3n + 100p} {vdd} {first + 4*seg + hold + 3n + 5n} {vdd} {first + 4*seg + hold + 3n + 5.1n} 0
+ {first + 4*seg + hold + 13n} 0 {first + 4*seg + hold + 13n + 100p} {vdd} {first + 4*seg + hold + 13n + 5n} {vdd} {first + 4*seg + hold + 13n + 5.1n} 0
+ {first + 5*seg + hold + 3n} 0 {first + 5*seg + hold + 3n + 100p} {vdd} {first + 5*seg + hold + 3n + 5n} {vdd} {first + 5*seg + hold + 3n + 5.1n} 0
+ {first + 5*seg + hold + 13n} 0 {first + 5*seg + hold + 13n + 100p} {vdd} {first + 5*seg + hold + 13n + 5n} {vdd} {first + 5*seg + hold + 13n + 5.1n} 0
+ {first + 6*seg + hold + 3n} 0 {first + 6*seg + hold + 3n + 100p} {vdd} {first + 6*seg + hold + 3n + 5n} {vdd} {first + 6*seg + hold + 3n + 5.1n} 0
+ {first + 6*seg + hold + 13n} 0 {first + 6*seg + hold + 13n + 100p} {vdd} {first + 6*seg + hold + 13n + 5n} {vdd} {first + 6*seg + hold + 13n + 5.1n} 0
+ {first + 7*seg + hold + 3n} 0 {first + 7*seg + hold + 3n + 100p} {vdd} {first + 7*seg + hold + 3n + 5n} {vdd} {first + 7*seg + hold + 3n + 5.1n} 0
+ {first + 7*seg + hold + 13n} 0 {first + 7*seg + hold + 13n + 100p} {vdd} {first + 7*seg + hold + 13n + 5n} {vdd} {first + 7*seg + hold + 13n + 5.1n} 0
+ {first + 8*seg + hold + 3n} 0 {first + 8*seg + hold + 3n + 100p} {vdd} {first + 8*seg + hold + 3n + 5n} {vdd} {first + 8*seg + hold + 3n + 5.1n} 0
+ {first + 8*seg + hold + 13n} 0 {first + 8*seg + hold + 13n + 100p} {vdd} {first + 8*seg + hold + 13n + 5n} {vdd} {first + 8*seg + hold + 13n + 5.1n} 0
+ {first + 9*seg + hold + 3n} 0 {first + 9*seg + hold + 3n + 100p} {vdd} {first + 9*seg + hold + 3n + 5n} {vdd} {first + 9*seg + hold + 3n + 5.1n} 0
+ {first + 9*seg + hold + 13n} 0 {first + 9*seg + hold + 13n + 100p} {vdd} {first + 9*seg + hold + 13n + 5n} {vdd} {first + 9*seg + hold + 13n + 5.1n} 0
+ {first + 10*seg + hold + 3n} 0 {first + 10*seg + hold + 3n + 100p} {vdd} {first + 10*seg + hold + 3n + 5n} {vdd} {first + 10*seg + hold + 3n + 5.1n} 0
+ {first + 10*seg + hold + 13n} 0 {first + 10*seg + hold + 13n + 100p} {vdd} {first + 10*seg + hold + 13n + 5n} {vdd} {first + 10*seg + hold + 13n + 5.1n} 0)
vfb fb_source 0 pwl(0 0
+ {first + 0*seg + hold + 3n} 0 {first + 0*seg + hold + 3n + 100p} {vdd} {first + 0*seg + hold + 3n + 5n} {vdd} {first + 0*seg + hold + 3n + 5.1n} 0
+ {first + 0*seg + hold + 13n} 0 {first + 0*seg + hold + 13n + 100p} {vdd} {first + 0*seg + hold + 13n + 5n} {vdd} {first + 0*seg + hold + 13n + 5.1n} 0
+ {first + 1*seg + hold + 3n} 0 {first + 1*seg + hold + 3n + 100p} {vdd} {first + 1*seg + hold + 3n + 5n} {vdd} {first + 1*seg + hold + 3n + 5.1n} 0
+ {first + 1*seg + hold + 13n} 0 {first + 1*seg + hold + 13n + 100p} {vdd} {first + 1*seg + hold + 13n + 5n} {vdd} {first + 1*seg + hold + 13n + 5.1n} 0
+ {first + 2*seg + hold + 3n} 0 {first + 2*seg + hold + 3n + 100p} {vdd} {first + 2*seg + hold + 3n + 5n} {vdd} {first + 2*seg + hold + 3n + 5.1n} 0
+ {first + 2*seg + hold + 13n} 0 {first + 2*seg + hold + 13n + 100p} {vdd} {first + 2*seg + hold + 13n + 5n} {vdd} {first + 2*seg + hold + 13n + 5.1n} 0
+ {first + 3*seg + hold + 3n} 0 {first + 3*seg + hold + 3n + 100p} {vdd} {first + 3*seg + hold + 3n + 5n} {vdd} {first + 3*seg + hold + 3n + 5.1n} 0
+ {first + 3*seg + hold + 13n} 0 {first + 3*seg + hold + 13n + 100p} {vdd} {first + 3*seg + hold + 13n + 5n} {vdd} {first + 3*seg + hold + 13n + 5.1n} 0
+ {first + 4*seg + hold + 3n} 0 {first + 4*seg + hold + 3n + 100p} {vdd} {first + 4*seg + hold + 3n + 5n} {vdd} {first + 4*seg + hold + 3n + 5.1n} 0
+ {first + 4*seg + hold + 13n} 0 {first + 4*seg + hold + 13n + 100p} {vdd} {first + 4*seg + hold + 13n + 5n} {vdd} {first + 4*seg + hold + 13n + 5.1n} 0
+ {first + 5*seg + hold + 3n} 0 {first + 5*seg + hold + 3n + 100p} {vdd} {first + 5*seg + hold + 3n + 5n} {vdd} {first + 5*seg + hold + 3n + 5.1n} 0
+ {first + 5*seg + hold + 13n} 0 {first + 5*seg + hold + 13n + 100p} {vdd} {first + 5*seg + hold + 13n + 5n} {vdd} {first + 5*seg + hold + 13n + 5.1n} 0
+ {first + 6*seg + hold + 3n} 0 {first + 6*seg + hold + 3n + 100p} {vdd} {first + 6*seg + hold + 3n + 5n} {vdd} {first + 6*seg + hold + 3n + 5.1n} 0
+ {first + 6*seg + hold + 13n} 0 {first + 6*seg + hold + 13n + 100p} {vdd} {first + 6*seg + hold + 13n + 5n} {vdd} {first + 6*seg + hold + 13n + 5.1n} 0
+ {first + 7*seg + hold + 3n} 0 {first + 7*seg + hold + 3n + 100p} {vdd} {first + 7*seg + hold + 3n + 5n} {vdd} {first + 7*seg + hold + 3n + 5.1n} 0
+ {first + 7*seg + hold + 13n} 0 {first + 7*seg + hold + 13n + 100p} {vdd} {first + 7*seg + hold + 13n + 5n} {vdd} {first + 7*seg + hold + 13n + 5.1n} 0
+ {first + 8*seg + hold + 3n} 0 {first + 8*seg + hold + 3n + 100p} {vdd} {first + 8*seg + hold + 3n + 5n} {vdd} {first + 8*seg + hold + 3n + 5.1n} 0
+ {first + 8*seg + hold + 13n} 0 {first + 8*seg + hold + 13n + 100p} {vdd} {first + 8*seg + hold + 13n + 5n} {vdd} {first + 8*seg + hold + 13n + 5.1n} 0
+ {first + 9*seg + hold + 3n} 0 {first + 9*seg + hold + 3n + 100p} {vdd} {first + 9*seg + hold + 3n + 5n} {vdd} {first + 9*seg + hold + 3n + 5.1n} 0
+ {first + 9*seg + hold + 13n} 0 {first + 9*seg + hold + 13n + 100p} {vdd} {first + 9*seg + hold + 13n + 5n} {vdd} {first + 9*seg + hold + 13n + 5.1n} 0
+ {first + 10*seg + hold + 3n} 0 {first + 10*seg + hold + 3n + 100p} {vdd} {first + 10*seg + hold + 3n + 5n} {vdd} {first + 10*seg + hold + 3n + 5.1n} 0
+ {first + 10*seg + hold + 13n} 0 {first + 10*seg + hold + 13n + 100p} {vdd} {first + 10*seg + hold + 13n + 5n} {vdd} {first + 10*seg + hold + 13n + 5.1n} 0)
rref ref_source ref 1k
rfb fb_source fb 1k
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0

* trim mode throughout, test mode for the first 97 ns while the bias settles
vmode mode_in 0 {vdd}
vtm tm_in 0 pwl(0 {vdd} 97n {vdd} 97.1n 0)
xbmode mode_in 0 0 vdd vdd trim_mode sky130_fd_sc_hd__buf_2
xbtmu tm_in 0 0 vdd vdd tm_up sky130_fd_sc_hd__buf_2
xbtmd tm_in 0 0 vdd vdd tm_dn sky130_fd_sc_hd__buf_2

* Codes 0 and 63 (the overlap and its charge), then the compared codes 4, 11, 18, 25, 32, 39,
* 46, 53 and 60. Each segment of seg from first sets its code, holds it for hold with the clocks
* stopped, then pumps two overlap pulses, of which the second is read.
.param first=108n hold=300n seg=320n
.csparam first={first}
.csparam seg={seg}
vcode0 code0_in 0 pwl(0 0 {first + 1*seg} 0 {first + 1*seg + 100p} {vdd}
+ {first + 2*seg} {vdd} {first + 2*seg + 100p} 0 {first + 3*seg} 0 {first + 3*seg + 100p} {vdd}
+ {first + 4*seg} {vdd} {first + 4*seg + 100p} 0 {first + 5*seg} 0 {first + 5*seg + 100p} {vdd}
+ {first + 6*seg} {vdd} {first + 6*seg + 100p} 0 {first + 7*seg} 0 {first + 7*seg + 100p} {vdd}
+ {first + 8*seg} {vdd} {first + 8*seg + 100p} 0 {first + 9*seg} 0 {first + 9*seg + 100p} {vdd}
+ {first + 10*seg} {vdd} {first + 10*seg + 100p} 0)
vcode1 code1_in 0 pwl(0 0 {first + 1*seg} 0 {first + 1*seg + 100p} {vdd}
+ {first + 2*seg} {vdd} {first + 2*seg + 100p} 0 {first + 3*seg} 0 {first + 3*seg + 100p} {vdd}
+ {first + 5*seg} {vdd} {first + 5*seg + 100p} 0 {first + 7*seg} 0 {first + 7*seg + 100p} {vdd}
+ {first + 9*seg} {vdd} {first + 9*seg + 100p} 0)
vcode2 code2_in 0 pwl(0 0 {first + 1*seg} 0 {first + 1*seg + 100p} {vdd}
+ {first + 3*seg} {vdd} {first + 3*seg + 100p} 0 {first + 7*seg} 0 {first + 7*seg + 100p} {vdd})
vcode3 code3_in 0 pwl(0 0 {first + 1*seg} 0 {first + 1*seg + 100p} {vdd}
+ {first + 2*seg} {vdd} {first + 2*seg + 100p} 0 {first + 3*seg} 0 {first + 3*seg + 100p} {vdd}
+ {first + 4*seg} {vdd} {first + 4*seg + 100p} 0 {first + 5*seg} 0 {first + 5*seg + 100p} {vdd}
+ {first + 6*seg} {vdd} {first + 6*seg + 100p} 0 {first + 8*seg} 0 {first + 8*seg + 100p} {vdd}
+ {first + 9*seg} {vdd} {first + 9*seg + 100p} 0
+ {first + 10*seg} 0 {first + 10*seg + 100p} {vdd})
vcode4 code4_in 0 pwl(0 0 {first + 1*seg} 0 {first + 1*seg + 100p} {vdd}
+ {first + 2*seg} {vdd} {first + 2*seg + 100p} 0 {first + 4*seg} 0 {first + 4*seg + 100p} {vdd}
+ {first + 6*seg} {vdd} {first + 6*seg + 100p} 0 {first + 9*seg} 0 {first + 9*seg + 100p} {vdd})
vcode5 code5_in 0 pwl(0 0 {first + 1*seg} 0 {first + 1*seg + 100p} {vdd}
+ {first + 2*seg} {vdd} {first + 2*seg + 100p} 0 {first + 6*seg} 0 {first + 6*seg + 100p} {vdd})
rcode0 code0_in code0 1k
rcode1 code1_in code1 1k
rcode2 code2_in code2 1k
rcode3 code3_in code3 1k
rcode4 code4_in code4 1k
rcode5 code5_in code5 1k

* A cycle's charge is a small difference of two large integrals. At trtol 3 the error scatters
* by about 0.1 % of 20 uA x 2 ns from code to code, against 0.05 % at trtol 1, which costs half
* as much time again. The step is left to the truncation error up to 1 ns: a 50 ps limit moved
* no charge by more than 0.005 fC.
.option reltol=1e-4 trtol=3
.save i(vout)

.control
set num_threads=1
option klu
compose codes values 0 63 4 11 18 25 32 39 46 53 60
let segments = length(codes)
let stop_at = first + segments*seg
tran 10p $&stop_at 0 1n

* each code's charge a cycle over the last cycle of its segment
let pumped = integ(i(vout))
let index = 0
while index < segments
  let charge_to = first + (index + 1)*seg
  let charge_from = charge_to - 10n
  meas tran charge_a find pumped at=$&charge_from > /dev/null
  meas tran charge_b find pumped at=$&charge_to > /dev/null
  let charge = charge_b - charge_a
  let code = codes[index]
  echo "pumped" $&code $&charge
  let index = index + 1
end
quit
.endc

.end

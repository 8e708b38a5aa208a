* Charge per pulse of the main pump against its steady test-mode current

* supply, bias, PFD and pump core; the replica parked, the main output held by a source
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
xbias vdd 0 ibias vbp vbpc vbn vbnc ibn_m ibn_r ibn_buf ibn_cmp ibn_dly cp_bias
xpfd vdd 0 ref fb trim_mode 0 tm_up tm_dn ibn_dly clk up upb dn dnb rup rupb rdn rdnb pfd
xcore vdd 0 vbp vbpc vbn vbnc code0 code1 code2 code3 code4 code5
+ ibn_m vdd vdd upb up dn dnb vdd out
+ ibn_r 0 0 rupb rup rdn rdnb 0 outr cp_core
voutr outr 0 0
xclock clk 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_1

* buffer and comparator ends of the bias block, powered
xnbuf ibn_buf ibn_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncmp ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* in-phase clocks through 1 kohm with 100 ps edges, from 2.5 us
vref ref_source 0 pulse(0 {vdd} 2501n 100p 100p 4.9n 10n)
rref ref_source ref 1k
vfb fb_source 0 pulse(0 {vdd} 2501n 100p 100p 4.9n 10n)
rfb fb_source fb 1k
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0

* Twelve points of 400 ns from 2.505 us, after the bias has settled from start-up: codes 0, 32
* and 63 at 0.5, 0.9 and 1.05 V in trim mode, then code 32 at the three levels in normal mode.
* Each point holds test mode (both currents to out) for 100 ns, then pumps for 30 cycles.
vcode0 code0_in 0 pwl(0 {0*vdd} 4905n {0*vdd} 4905.1n {1*vdd} 6105n {1*vdd} 6105.1n {0*vdd})
vcode1 code1_in 0 pwl(0 {0*vdd} 4905n {0*vdd} 4905.1n {1*vdd} 6105n {1*vdd} 6105.1n {0*vdd})
vcode2 code2_in 0 pwl(0 {0*vdd} 4905n {0*vdd} 4905.1n {1*vdd} 6105n {1*vdd} 6105.1n {0*vdd})
vcode3 code3_in 0 pwl(0 {0*vdd} 4905n {0*vdd} 4905.1n {1*vdd} 6105n {1*vdd} 6105.1n {0*vdd})
vcode4 code4_in 0 pwl(0 {0*vdd} 4905n {0*vdd} 4905.1n {1*vdd} 6105n {1*vdd} 6105.1n {0*vdd})
vcode5 code5_in 0 pwl(0 {0*vdd} 3705n {0*vdd} 3705.1n {1*vdd})
vout out 0 pwl(0 0.5 2905n 0.5 2906n 0.9 3305n 0.9 3306n 1.05 3705n 1.05 3706n 0.5 4105n 0.5 4106n 0.9 4505n 0.9 4506n 1.05 4905n 1.05 4906n 0.5 5305n 0.5 5306n 0.9 5705n 0.9 5706n 1.05 6105n 1.05 6106n 0.5 6505n 0.5 6506n 0.9 6905n 0.9 6906n 1.05)
vtm tm_in 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0 20n 0 20.1n {vdd} 2605n {vdd} 2605.1n 0 2905n 0 2905.1n {vdd} 3005n {vdd} 3005.1n 0 3305n 0 3305.1n {vdd} 3405n {vdd} 3405.1n 0 3705n 0 3705.1n {vdd} 3805n {vdd} 3805.1n 0 4105n 0 4105.1n {vdd} 4205n {vdd} 4205.1n 0 4505n 0 4505.1n {vdd} 4605n {vdd} 4605.1n 0 4905n 0 4905.1n {vdd} 5005n {vdd} 5005.1n 0 5305n 0 5305.1n {vdd} 5405n {vdd} 5405.1n 0 5705n 0 5705.1n {vdd} 5805n {vdd} 5805.1n 0 6105n 0 6105.1n {vdd} 6205n {vdd} 6205.1n 0 6505n 0 6505.1n {vdd} 6605n {vdd} 6605.1n 0 6905n 0 6905.1n {vdd} 7005n {vdd} 7005.1n 0)
vmode mode_in 0 pwl(0 {vdd} 6102n {vdd} 6102.1n 0)
xbtm tm_in 0 0 vdd vdd tm_up sky130_fd_sc_hd__buf_2
xbtd tm_in 0 0 vdd vdd tm_dn sky130_fd_sc_hd__buf_2
xbmode mode_in 0 0 vdd vdd trim_mode sky130_fd_sc_hd__buf_2
rcode0 code0_in code0 1k
rcode1 code1_in code1 1k
rcode2 code2_in code2 1k
rcode3 code3_in code3 1k
rcode4 code4_in code4 1k
rcode5 code5_in code5 1k

.option reltol=1e-5
.save i(vout) v(up) v(vdd)

.control
set num_threads=1
tran 10p 7.305u 0 50p

* each point's test-mode current, its charge a cycle over the last ten cycles, and its width
let supply = v(vdd)[0]
let half = supply/2
let pumped = integ(i(vout))
let errors = vector(9)
let normal_errors = vector(3)
let widths = vector(12)
let point = 0
while point < 12
  let start = 2.505u + point*400n
  let read_from = start + 90n
  let read_to = start + 100n
  let charge_from = start + 300n
  let charge_to = start + 400n
  meas tran steady avg i(vout) from=$&read_from to=$&read_to
  meas tran charge_a find pumped at=$&charge_from
  meas tran charge_b find pumped at=$&charge_to
  meas tran rise when v(up)=$&half rise=1 td=$&charge_from
  meas tran fall when v(up)=$&half fall=1 td=$&charge_from
  let width = fall - rise
  let error = (charge_b - charge_a)/10 - steady*width
  let widths[point] = width
  if point < 9
    let errors[point] = error
  else
    let normal_errors[point - 9] = error
  end
  let point = point + 1
end

.include measure/charge.ctl
quit
.endc

.end

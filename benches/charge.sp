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

* in-phase clocks through 1 kohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref ref_source ref 1k
vfb fb_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rfb fb_source fb 1k
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0

* start in test mode with the steering gates where their bootstraps hold them, so the operating
* point is the running pump's and the bias needs no microseconds to settle
.ic v(xcore.xmain.gup_out)={0.5 + 0.85*vdd} v(xcore.xmain.gdn_out)={0.5 + 0.85*vdd}
+ v(xcore.xmain.gup_dump)=0.5 v(xcore.xmain.gdn_dump)=0.5

* Twelve points of 130 ns from 105 ns: codes 0, 32 and 63 at 0.5, 0.9 and 1.05 V in trim mode,
* then code 32 at the three levels in normal mode. Each point holds test mode (both currents to
* out) for 30 ns, then pumps for 10 cycles.
vcode0 code0_in 0 pwl(0 {0*vdd} 885n {0*vdd} 885.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd})
vcode1 code1_in 0 pwl(0 {0*vdd} 885n {0*vdd} 885.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd})
vcode2 code2_in 0 pwl(0 {0*vdd} 885n {0*vdd} 885.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd})
vcode3 code3_in 0 pwl(0 {0*vdd} 885n {0*vdd} 885.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd})
vcode4 code4_in 0 pwl(0 {0*vdd} 885n {0*vdd} 885.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd})
vcode5 code5_in 0 pwl(0 {0*vdd} 495n {0*vdd} 495.1n {1*vdd})
vout out 0 pwl(0 0.5 235n 0.5 236n 0.9 365n 0.9 366n 1.05 495n 1.05 496n 0.5 625n 0.5 626n 0.9 755n 0.9 756n 1.05 885n 1.05 886n 0.5 1015n 0.5 1016n 0.9 1145n 0.9 1146n 1.05 1275n 1.05 1276n 0.5 1405n 0.5 1406n 0.9 1535n 0.9 1536n 1.05)
vtm tm_in 0 pwl(0 {vdd} 135n {vdd} 135.1n 0 235n 0 235.1n {vdd} 265n {vdd} 265.1n 0 365n 0 365.1n {vdd} 395n {vdd} 395.1n 0 495n 0 495.1n {vdd} 525n {vdd} 525.1n 0 625n 0 625.1n {vdd} 655n {vdd} 655.1n 0 755n 0 755.1n {vdd} 785n {vdd} 785.1n 0 885n 0 885.1n {vdd} 915n {vdd} 915.1n 0 1015n 0 1015.1n {vdd} 1045n {vdd} 1045.1n 0 1145n 0 1145.1n {vdd} 1175n {vdd} 1175.1n 0 1275n 0 1275.1n {vdd} 1305n {vdd} 1305.1n 0 1405n 0 1405.1n {vdd} 1435n {vdd} 1435.1n 0 1535n 0 1535.1n {vdd} 1565n {vdd} 1565.1n 0)
vmode mode_in 0 pwl(0 {vdd} 1272n {vdd} 1272.1n 0)
xbtm tm_in 0 0 vdd vdd tm_up sky130_fd_sc_hd__buf_2
xbtd tm_in 0 0 vdd vdd tm_dn sky130_fd_sc_hd__buf_2
xbmode mode_in 0 0 vdd vdd trim_mode sky130_fd_sc_hd__buf_2
rcode0 code0_in code0 1k
rcode1 code1_in code1 1k
rcode2 code2_in code2 1k
rcode3 code3_in code3 1k
rcode4 code4_in code4 1k
rcode5 code5_in code5 1k

.option reltol=1e-4

* A pulse's charge is a small difference of two large integrals. At the default trtol it came
* out 0.1 fC off a run at tolerances ten times tighter; trtol 1 agrees within 0.005 fC.
.option trtol=1
.save i(vout) v(up) v(vdd)

.control
set num_threads=1
option klu

* A 200 ps largest step gives every point within 0.003 fC of a run at 50 ps, at tt.
tran 10p 1.665u 0 200p

* each point's test-mode current, its charge a cycle over the last four cycles, and its width
let supply = v(vdd)[0]
let half = supply/2
let pumped = integ(i(vout))
let errors = vector(9)
let normal_errors = vector(3)
let widths = vector(12)
let point = 0
while point < 12
  let start = 105n + point*130n
  let read_from = start + 20n
  let read_to = start + 30n
  let charge_from = start + 90n
  let charge_to = start + 130n
  meas tran steady avg i(vout) from=$&read_from to=$&read_to > /dev/null
  meas tran charge_a find pumped at=$&charge_from > /dev/null
  meas tran charge_b find pumped at=$&charge_to > /dev/null
  meas tran rise when v(up)=$&half rise=1 td=$&charge_from > /dev/null
  meas tran fall when v(up)=$&half fall=1 td=$&charge_from > /dev/null
  let width = fall - rise
  let error = (charge_b - charge_a)/4 - steady*width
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

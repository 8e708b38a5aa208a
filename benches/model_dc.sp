* Test-mode currents of the main pump for the model

.csparam supply = {vdd}

* supply, bias and pump core; the replica parked, the main output held at 0.9 V
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
xbias vdd 0 ibias vbp vbpc vbn vbnc ibn_m ibn_r ibn_buf ibn_cmp ibn_dly cp_bias
xcore vdd 0 vbp vbpc vbn vbnc code0 code1 code2 code3 code4 code5
+ ibn_m vdd vdd upb up dn dnb half out
+ ibn_r 0 0 0 0 0 0 0 outr cp_core
vout out 0 0.9
voutr outr 0 0

* block bias ends as their blocks load them
xnbuf ibn_buf ibn_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncmp ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndly ibn_dly ibn_dly 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Segments of seg from first: code 0 without the half cell, then codes 0, 1, 3, 7, 15, 31 and
* 63, each turning one more bit on. One bit moves at each step, since a code step of the drawn
* core settles over hundreds of ns, and longer where many bits move. The last segment, of
* sink_hold, steers the up current to the dump at code 63 and reads the sink alone. The dump
* follower then carries 23 uA against its output sink's 25 uA, so its output stage runs nearly
* off: at ss_cold the pin current still moved by 64 nA over the last 200 ns of a 2.6 us hold,
* and 5 us settles it within the model's 20 nA at every corner. The switch lines and the half
* cell come through kit buffers, as the PFD and logic drive them.
.param first=100n seg=600n sink_hold=5u
.csparam sink_hold={sink_hold}
.csparam first={first}
.csparam seg={seg}
vup up_in 0 pwl(0 {vdd} {first + 8*seg} {vdd} {first + 8*seg + 100p} 0)
vupb upb_in 0 pwl(0 0 {first + 8*seg} 0 {first + 8*seg + 100p} {vdd})
vdn dn_in 0 {vdd}
vdnb dnb_in 0 0
vhalf half_in 0 pwl(0 0 {first + 1*seg} 0 {first + 1*seg + 100p} {vdd})
xbup up_in 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xbupb upb_in 0 0 vdd vdd upb sky130_fd_sc_hd__buf_2
xbdn dn_in 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xbdnb dnb_in 0 0 vdd vdd dnb sky130_fd_sc_hd__buf_2
xbhalf half_in 0 0 vdd vdd half sky130_fd_sc_hd__buf_2

vcode0 code0_in 0 pwl(0 0 {first + 2*seg} 0 {first + 2*seg + 100p} {vdd})
vcode1 code1_in 0 pwl(0 0 {first + 3*seg} 0 {first + 3*seg + 100p} {vdd})
vcode2 code2_in 0 pwl(0 0 {first + 4*seg} 0 {first + 4*seg + 100p} {vdd})
vcode3 code3_in 0 pwl(0 0 {first + 5*seg} 0 {first + 5*seg + 100p} {vdd})
vcode4 code4_in 0 pwl(0 0 {first + 6*seg} 0 {first + 6*seg + 100p} {vdd})
vcode5 code5_in 0 pwl(0 0 {first + 7*seg} 0 {first + 7*seg + 100p} {vdd})
rcode0 code0_in code0 1k
rcode1 code1_in code1 1k
rcode2 code2_in code2 1k
rcode3 code3_in code3 1k
rcode4 code4_in code4 1k
rcode5 code5_in code5 1k

* Gear integration, as in the code sweep: trapezoidal steps ring on the held output
.option method=gear reltol=1e-5
.save i(vout)

.control
set num_threads=1
compose codes values 0 0 1 3 7 15 31 63 63
compose halves values 0 1 1 1 1 1 1 1 1
compose ups values 1 1 1 1 1 1 1 1 0
let segments = length(codes)
let stop_at = first + (segments - 1)*seg + sink_hold
tran 0.1n $&stop_at 0 1n

* pin current over the last 5 ns of each segment, and 200 ns before, to show that it settled
let index = 0
while index < segments
  let read_to = first + (index + 1)*seg
  if index = segments - 1
    let read_to = stop_at
  end
  let read_from = read_to - 5n
  meas tran steady avg i(vout) from=$&read_from to=$&read_to > /dev/null
  let read_to = read_to - 200n
  let read_from = read_to - 5n
  meas tran earlier avg i(vout) from=$&read_from to=$&read_to > /dev/null
  let code = codes[index]
  let halfcell = halves[index]
  let up = ups[index]
  echo "steady" $&code $&up $&halfcell $&steady $&earlier
  let index = index + 1
end
quit
.endc

.end

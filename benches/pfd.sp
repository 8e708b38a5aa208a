pfd: overlap, width skew, multiplexer and supply current

Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}

* feed the clocks through 1 kohm
* fb moves 0.3 ns late at 127.5 ns, while both clocks are low.
Vref ref_src 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
Vfb_on fb_on 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
Vfb_late fb_late 0 PULSE(0 {vdd} 2.3n 100p 100p 4.9n 10n)
Bfb fb_src 0 V = time < 127.5n ? v(fb_on) : v(fb_late)
Rref ref_src ref 1k
Rfb fb_src fb 1k

* drive the mode and test inputs through kit buffers
Vtrim trim_in 0 PWL(0 0 77.5n 0 77.6n {vdd} 147.5n {vdd} 147.6n 0)
Vrep rep_in 0 PWL(0 0 67.5n 0 67.6n {vdd} 177.5n {vdd} 177.6n 0)
Vtm tm_in 0 PWL(0 0 157.5n 0 157.6n {vdd} 177.5n {vdd} 177.6n 0)
Xbtrim trim_in vss vss vdd vdd trim_mode sky130_fd_sc_hd__buf_2
Xbrep rep_in vss vss vdd vdd en_rep sky130_fd_sc_hd__buf_2
Xbtmu tm_in vss vss vdd vdd tm_up sky130_fd_sc_hd__buf_2
Xbtmd tm_in vss vss vdd vdd tm_dn sky130_fd_sc_hd__buf_2
Vss vss 0 0

* source 5 uA from a pmos mirror, as the bias block does
Ibias bias_gate 0 10u
XMbias bias_gate bias_gate aux aux sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdly ibn_dly bias_gate aux aux sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xpfd vdd vss ref fb trim_mode en_rep tm_up tm_dn ibn_dly clk up upb dn dnb rup rupb rdn rdnb pfd

* load the clock with the search logic
Xclk clk vss vss aux aux clk_load sky130_fd_sc_hd__clkbuf_1
Cclk clk vss 5f

* load the outputs with the main pump switches
Isrc_m aux src_m 20u
XMum out upb src_m aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMud dump up src_m aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdm out dn sink_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdd dump dnb sink_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Isink_m sink_m vss 20u

* load the replica outputs alike
Isrc_r aux src_r 20u
XMrum rout rupb src_r aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrud dump rup src_r aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrdm rout rdn sink_r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdd dump rdnb sink_r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Isink_r sink_r vss 20u
Vout out 0 0.9
Vrout rout 0 0.9
Vdump dump 0 0.85

* add output wiring
Cup up vss 10f
Cupb upb vss 10f
Cdn dn vss 10f
Cdnb dnb vss 10f
Crup rup vss 10f
Crupb rupb vss 10f
Crdn rdn vss 10f
Crdnb rdnb vss 10f

.csparam vsupply = {vdd}
.save v(ref) v(fb) v(clk) v(up) v(upb) v(dn) v(dnb) v(rup) v(rupb) v(rdn) v(rdnb)
+ v(xpfd.clk_up) v(xpfd.clk_dn) i(vdd)

.control
set num_threads=1
option klu
echo "pfd: running 200 ns"
tran 10p 200n
echo "pfd: measuring"
let vm = vsupply/2

* measure each pair's edges at mid-swing
* A pair's width is the mean of its true (high) and complement (low) pulse widths, and its
* crossing level is read where the two gates meet. The replica is off in the first window.
set windows = ( nrm rep trm late nlate )
set starts = ( 31n 71n 91n 131n 151n )
let index = 0
foreach window $windows
  let index = index + 1
  set td = $starts[$&index]
  set outs = ( up dn rup rdn )
  if index = 1
    set outs = ( up dn )
  end
  foreach out $outs
    set comp = "{$out}b"
    set name = "{$out}_$window"
    meas tran tr_$name when v($out)=$&vm rise=1 td=$td > /dev/null
    meas tran tf_$name when v($out)=$&vm fall=1 td=$td > /dev/null
    meas tran cf_$name when v($comp)=$&vm fall=1 td=$td > /dev/null
    meas tran cr_$name when v($comp)=$&vm rise=1 td=$td > /dev/null
    let start_$name = (tr_$name + cf_$name)/2
    let end_$name = (tf_$name + cr_$name)/2
    let width_$name = end_$name - start_$name
    meas tran xs_$name when v($out)=v($comp) cross=1 td=$td > /dev/null
    meas tran xe_$name when v($out)=v($comp) cross=2 td=$td > /dev/null
    meas tran vs_$name find v($out) at=xs_$name > /dev/null
    meas tran ve_$name find v($out) at=xe_$name > /dev/null
  end
end

* take the worst width skew and crossing in phase
let skew = abs(width_up_nrm - width_dn_nrm)
let cross_up = max(vs_up_nrm, ve_up_nrm)
let cross_dn = min(vs_dn_nrm, ve_dn_nrm)
foreach window rep trm
  let skew = max(skew, abs(width_up_$window - width_dn_$window))
  let skew = max(skew, abs(width_rup_$window - width_rdn_$window))
  foreach out up rup
    let cross_up = max(cross_up, max(vs_{$out}_$window, ve_{$out}_$window))
  end
  foreach out dn rdn
    let cross_dn = min(cross_dn, min(vs_{$out}_$window, ve_{$out}_$window))
  end
end
let trim_skew = max(abs(width_up_late - width_dn_late), abs(width_rup_late - width_rdn_late))

* take the overlap in phase
let overlap = min(end_up_nrm, end_dn_nrm) - max(start_up_nrm, start_dn_nrm)
let overlap_trim = min(end_up_trm, end_dn_trm) - max(start_up_trm, start_dn_trm)

* check the up lead with fb 0.3 ns late in normal mode
let late = width_up_nlate - width_dn_nlate

* measure the flop clock skew in normal mode
meas tran clk_up_rise when v(xpfd.clk_up)=$&vm rise=1 td=31n > /dev/null
meas tran clk_dn_rise when v(xpfd.clk_dn)=$&vm rise=1 td=31n > /dev/null
let clock_skew = clk_dn_rise - clk_up_rise

* average the supply current over four cycles
meas tran idd_n avg i(vdd) from=20n to=60n > /dev/null
meas tran idd_t avg i(vdd) from=80n to=120n > /dev/null

* check the test modes and the replica hold
meas tran up_min min v(up) from=160n to=177n > /dev/null
meas tran dn_min min v(dn) from=160n to=177n > /dev/null
meas tran rup_max_tm max v(rup) from=160n to=177n > /dev/null
meas tran rdn_max_tm max v(rdn) from=160n to=177n > /dev/null
meas tran rup_max max v(rup) from=181n to=200n > /dev/null
meas tran rdn_max max v(rdn) from=181n to=200n > /dev/null
meas tran rupb_min min v(rupb) from=181n to=200n > /dev/null
meas tran rdnb_min min v(rdnb) from=181n to=200n > /dev/null

* print the figures
let overlap_ns = overlap*1e9
let overlap_trim_ns = overlap_trim*1e9
let width_skew_ps = skew*1e12
let trim_skew_ps = trim_skew*1e12
let late_lead_ps = late*1e12
let clock_skew_ps = clock_skew*1e12
let idd_normal_ua = -idd_n*1e6
let idd_trim_ua = -idd_t*1e6
let up_cross_pct = 100*cross_up/vsupply
let dn_cross_pct = 100*cross_dn/vsupply
let test_hold_v = min(up_min, dn_min)
let test_replica_v = min(rup_max_tm, rdn_max_tm)
let replica_off_v = max(max(rup_max, rdn_max), vsupply - min(rupb_min, rdnb_min))

echo "overlap_ns = $&overlap_ns"
echo "overlap_trim_ns = $&overlap_trim_ns"
echo "width_skew_ps = $&width_skew_ps"
echo "trim_skew_ps = $&trim_skew_ps"
echo "late_lead_ps = $&late_lead_ps"
echo "clock_skew_ps = $&clock_skew_ps"
echo "up_cross_pct = $&up_cross_pct"
echo "dn_cross_pct = $&dn_cross_pct"
echo "idd_normal_ua = $&idd_normal_ua"
echo "idd_trim_ua = $&idd_trim_ua"
echo "test_hold_v = $&test_hold_v"
echo "test_replica_v = $&test_replica_v"
echo "replica_off_v = $&replica_off_v"
.endc

.end

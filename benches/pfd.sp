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
Vrep rep_in 0 PWL(0 0 67.5n 0 67.6n {vdd} 147.5n {vdd} 147.6n 0)
Vtm tm_in 0 PWL(0 0 157.5n 0 157.6n {vdd} 177.5n {vdd} 177.6n 0)
Xbtrim trim_in vss vss vdd vdd trim_mode sky130_fd_sc_hd__buf_2
Xbrep rep_in vss vss vdd vdd en_rep sky130_fd_sc_hd__buf_2
Xbtmu tm_in vss vss vdd vdd tm_up sky130_fd_sc_hd__buf_2
Xbtmd tm_in vss vss vdd vdd tm_dn sky130_fd_sc_hd__buf_2
Vss vss 0 0

* bias block on the auxiliary supply; its ibn_dly feeds the trim stretch
Ibias aux ibias 10u
Xbias aux vss ibias vbp vbpc vbn vbnc ibn_m ibn_r ibn_buf ibn_cmp ibn_dly cp_bias
XMbuf ibn_buf ibn_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcmp ibn_cmp ibn_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xpfd vdd vss ref fb trim_mode en_rep tm_up tm_dn ibn_dly clk up upb dn dnb rup rupb rdn rdnb pfd

* load the clock with the search logic
Xclk clk vss vss aux aux clk_load sky130_fd_sc_hd__clkbuf_1
Cclk clk vss 5f

* load the outputs with both pumps at code 32, on the auxiliary supply
* The main pump parks while the replica runs, as in the macro.
Xmain_en en_rep vss vss aux aux en_main sky130_fd_sc_hd__inv_1
Vcode_hi code_hi 0 {vdd}
Xcore aux vss vbp vbpc vbn vbnc vss vss vss vss vss code_hi
+ ibn_m aux en_main upb up dn dnb aux out
+ ibn_r en_rep en_rep rupb rup rdn rdnb vss rout cp_core
Vout out 0 0.9
Vrout rout 0 0.9

* add output wiring to the core
Cup up vss 5f
Cupb upb vss 5f
Cdn dn vss 5f
Cdnb dnb vss 5f
Crup rup vss 5f
Crupb rupb vss 5f
Crdn rdn vss 5f
Crdnb rdnb vss 5f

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
* crossing level is read where the two lines meet. The main pump runs in the normal windows
* and the replica, with the main pump parked, in the others.
set windows = ( nrm rep trm late nlate )
set starts = ( 31n 71n 91n 131n 151n )
let index = 0
foreach window $windows
  let index = index + 1
  set td = $starts[$&index]
  set outs = ( rup rdn )
  if index = 1 | index = 5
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

* take the worst width skew and the lowest crossing, which must stay above mid-swing
let skew = abs(width_up_nrm - width_dn_nrm)
let skew = max(skew, abs(width_rup_rep - width_rdn_rep))
let skew = max(skew, abs(width_rup_trm - width_rdn_trm))
let cross = min(min(vs_up_nrm, ve_up_nrm), min(vs_dn_nrm, ve_dn_nrm))
foreach window rep trm
  foreach out rup rdn
    let cross = min(cross, min(vs_{$out}_$window, ve_{$out}_$window))
  end
end
let trim_skew = abs(width_rup_late - width_rdn_late)

* take the overlap in phase
let overlap = min(end_up_nrm, end_dn_nrm) - max(start_up_nrm, start_dn_nrm)
let overlap_trim = min(end_rup_trm, end_rdn_trm) - max(start_rup_trm, start_rdn_trm)

* check the up lead with fb 0.3 ns late in normal mode
let late = width_up_nlate - width_dn_nlate

* measure the flop clock skew in normal mode
meas tran clk_up_rise when v(xpfd.clk_up)=$&vm rise=1 td=31n > /dev/null
meas tran clk_dn_rise when v(xpfd.clk_dn)=$&vm rise=1 td=31n > /dev/null
let clock_skew = clk_dn_rise - clk_up_rise

* average the supply current over four cycles
meas tran idd_n avg i(vdd) from=20n to=60n > /dev/null
meas tran idd_t avg i(vdd) from=80n to=120n > /dev/null

* check the test modes, the parked main pump and the parked replica
meas tran up_min min v(up) from=160n to=177n > /dev/null
meas tran dn_min min v(dn) from=160n to=177n > /dev/null
let parked_main = 0
let parked_replica = 0
foreach out up upb dn dnb
  meas tran high_$out max v($out) from=91n to=120n > /dev/null
  let parked_main = max(parked_main, high_$out)
end
foreach out rup rupb rdn rdnb
  meas tran high_{$out}_nrm max v($out) from=20n to=60n > /dev/null
  meas tran high_{$out}_tm max v($out) from=160n to=177n > /dev/null
  meas tran high_{$out}_end max v($out) from=181n to=200n > /dev/null
  let parked_replica = max(parked_replica, max(high_{$out}_nrm, max(high_{$out}_tm, high_{$out}_end)))
end

* print the figures
let overlap_ns = overlap*1e9
let overlap_trim_ns = overlap_trim*1e9
let width_skew_ps = skew*1e12
let trim_skew_ps = trim_skew*1e12
let late_lead_ps = late*1e12
let clock_skew_ps = clock_skew*1e12
let idd_normal_ua = -idd_n*1e6
let idd_trim_ua = -idd_t*1e6
let cross_pct = 100*cross/vsupply
let test_hold_v = min(up_min, dn_min)
let main_off_v = parked_main
let replica_off_v = parked_replica

echo "overlap_ns = $&overlap_ns"
echo "overlap_trim_ns = $&overlap_trim_ns"
echo "width_skew_ps = $&width_skew_ps"
echo "trim_skew_ps = $&trim_skew_ps"
echo "late_lead_ps = $&late_lead_ps"
echo "clock_skew_ps = $&clock_skew_ps"
echo "cross_pct = $&cross_pct"
echo "idd_normal_ua = $&idd_normal_ua"
echo "idd_trim_ua = $&idd_trim_ua"
echo "test_hold_v = $&test_hold_v"
echo "main_off_v = $&main_off_v"
echo "replica_off_v = $&replica_off_v"
.endc

.end

* Each of the main pump's currents alone over the output range at DC, the gates set by line edges

.include fixture/pump_test.inc

* Each current is read alone, as the PFD leaves it in tm_dn or tm_up alone: the other pair is
* steered to the dump, where the dump follower takes its whole 20 uA. The steering gates start
* where an operating point leaves them and are set by the lines' own edges, as the PFD drives
* them: idle (both pairs to the dump), 40 normal pulses of 0.4 ns overlap, then test mode. At
* ss, -20 C, 1.62 V the bootstraps take about 20 pulses to set the gates from the operating point.
* The output is held at 0.9 V for hold (the 0.9 V reads settle within 1 nA by 3 us at ss, -20 C,
* 1.62 V), then at 0.40 V for first and at 0.45 to 1.20 V by 50 mV, each level for dwell. The
* step from 0.9 to 0.40 V overloads the follower with tm_dn alone: its output PMOS turns off
* while the dump slews down on 5 uA, the dump undershoots to about 0.11 V and is back within
* 1 mV of out about 1.6 us after the step at ss, -20 C on the drawn core, hence first.
* Code 32, mid-range; the row bears on the current's shape, not on its trim.
.param up_alone=0
.param hold=3.5u first=2.5u dwell=1u
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* lines: pulses of both, then test mode on one, through kit buffers as the PFD's output stage
vpulse pulse 0 pulse(0 {vdd} 30n 100p 100p 0.3n 10n 40)
vtest test 0 pwl(0 0 440n 0 440.1n {vdd})
bup up_in 0 v = max(v(pulse), {up_alone}*v(test))
bupb upb_in 0 v = {vdd} - v(up_in)
bdn dn_in 0 v = max(v(pulse), (1 - {up_alone})*v(test))
bdnb dnb_in 0 v = {vdd} - v(dn_in)
xbup up_in 0 0 vdd vdd up_m sky130_fd_sc_hd__buf_2
xbupb upb_in 0 0 vdd vdd upb_m sky130_fd_sc_hd__buf_2
xbdn dn_in 0 0 vdd vdd dn_m sky130_fd_sc_hd__buf_2
xbdnb dnb_in 0 0 vdd vdd dnb_m sky130_fd_sc_hd__buf_2

* output levels, 0.40 to 1.20 V by 50 mV upward, as a loop that starts low would take them
.param t1={hold} t2={hold + first} t3={t2 + dwell} t4={t2 + 2*dwell} t5={t2 + 3*dwell}
.param t6={t2 + 4*dwell} t7={t2 + 5*dwell} t8={t2 + 6*dwell} t9={t2 + 7*dwell}
.param t10={t2 + 8*dwell} t11={t2 + 9*dwell} t12={t2 + 10*dwell} t13={t2 + 11*dwell}
.param t14={t2 + 12*dwell} t15={t2 + 13*dwell} t16={t2 + 14*dwell} t17={t2 + 15*dwell}
vout out 0 pwl(0 0.9 {t1} 0.9 {t1 + 10n} 0.40 {t2} 0.40 {t2 + 10n} 0.45 {t3} 0.45 {t3 + 10n} 0.50
+ {t4} 0.50 {t4 + 10n} 0.55 {t5} 0.55 {t5 + 10n} 0.60 {t6} 0.60 {t6 + 10n} 0.65 {t7} 0.65 {t7 + 10n} 0.70
+ {t8} 0.70 {t8 + 10n} 0.75 {t9} 0.75 {t9 + 10n} 0.80 {t10} 0.80 {t10 + 10n} 0.85 {t11} 0.85
+ {t11 + 10n} 0.90 {t12} 0.90 {t12 + 10n} 0.95 {t13} 0.95 {t13 + 10n} 1.00 {t14} 1.00 {t14 + 10n} 1.05
+ {t15} 1.05 {t15 + 10n} 1.10 {t16} 1.10 {t16 + 10n} 1.15 {t17} 1.15 {t17 + 10n} 1.20)
.csparam hold={hold}
.csparam dwell={dwell}
.csparam first={first}

.option method=gear reltol=1e-5
.save i(vout) v(out) v(xcore.dump_m)

.control
set num_threads=1
set keep = "$curplot"

* each level's read is its mean over the last 50 ns, with one 200 ns earlier to show it settled
let levels = 17
let run_stop = hold + first + (levels - 1)*dwell
foreach mode 0 1
  alterparam up_alone=$mode
  reset
  tran 0.1n $&run_stop 0 1n
  let reads = vector(levels + 1)
  let earlier = vector(levels + 1)
  let dumps = vector(levels + 1)
  let index = 0
  while index <= levels
    let read_to = hold
    if index > 0
      let read_to = hold + first + (index - 1)*dwell
    end
    let read_from = read_to - 50n
    let early_to = read_to - 200n
    let early_from = early_to - 50n
    meas tran read avg i(vout) from=$&read_from to=$&read_to > /dev/null
    meas tran early avg i(vout) from=$&early_from to=$&early_to > /dev/null
    meas tran dump avg v(xcore.dump_m) from=$&read_from to=$&read_to > /dev/null
    let reads[index] = read
    let earlier[index] = early
    let dumps[index] = dump
    let index = index + 1
  end
  set run = "$curplot"
  setplot $keep
  let reads$mode = {$run}.reads
  let earlier$mode = {$run}.earlier
  let dumps$mode = {$run}.dumps
end

* mode 0 is the down current alone, which leaves the pin; mode 1 the up current alone
let down = -reads0
let down_early = -earlier0
let up = reads1
let up_early = earlier1
let down_dump = dumps0
let up_dump = dumps1
.include measure/single.ctl
quit
.endc

.end

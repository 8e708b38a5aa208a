* Comparator: offset, decision time, preamp gain, kickback, rails and current

vdd vdd 0 {vdd}
vdut vddut 0 {vdd}
.model dclamp d

* The first pass finds the offset with a slow ramp strobed every 10 ns. The second
* strobes every 40 ns with the input 1 mV either side of that offset, so that the
* decision time holds under mismatch too.
.param ramp=6m step=0 offset=0 period=10n width=4.9n

* enable and strobe through kit buffers, 100 ps edges
ven enp 0 pwl(0 0 2n 0 2.1n {vdd})
xben enp 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vst stp 0 pulse(0 {vdd} 40n 0.1n 0.1n {width} {period})
xbst stp 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* bias currents, clamped at vdd while a block is off
ib1 vdd ib1 5u
d1 ib1 vdd dclamp
ib2 vdd ib2 5u
d2 ib2 vdd dclamp
ib3 vdd ib3 5u
d3 ib3 vdd dclamp
ib4 vdd ib4 5u
d4 ib4 vdd dclamp

* inputs through 1 kohm: ramp of 10 mV/us, or 1 mV steps about the offset
vref refs 0 0.9
vramp rampa refs pwl(0 {-ramp} 40n {-ramp} 1240n {ramp} 2440n {-ramp})
vstep rampb rampa pwl(0 {-step} 60n {-step} 60.1n {step} 100n {step} 100.1n {-step} 140n {-step} 140.1n {step})
voff sigp rampb {offset}
rn1 refs inn 1k
rp1 sigp inp1 1k
xdut vddut 0 inp1 inn strobe ib1 en cmp1 comparator
cl1 cmp1 0 5f

* kickback on a held 0.125 pF node
vhold hold 0 pwl(0 1 70n 1 70.1n 0)
shold refs inpk hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e15
xck inpk 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xkick vdd 0 inpk inn strobe ib2 en cmpk comparator
clk cmpk 0 5f

* one input at either rail
xlow vdd 0 0 inn strobe ib3 en cmplo comparator
xhigh vdd 0 vdd inn strobe ib4 en cmphi comparator
cllo cmplo 0 5f
clhi cmphi 0 5f

.control
set num_threads=1
option klu

* pass 1: offset from the ramp, both directions
tran 0.1n 2450n
meas tran vsupply find v(vdd) at=1n
let half = vsupply/2
let dramp = v(inp1)-v(inn)
meas tran tup when v(cmp1)=$&half rise=1 from=40n
meas tran tdown when v(cmp1)=$&half fall=1 from=1240n
meas tran vup find dramp at=tup
meas tran vdown find dramp at=tdown
let offset_mv = 500*(vup+vdown)
let hysteresis_mv = 1000*(vup-vdown)
print offset_mv hysteresis_mv
let offset_v = (vup+vdown)/2

* pass 2: 1 mV about the offset, strobed every 40 ns
alterparam ramp=0
alterparam step=1m
alterparam offset=$&offset_v
alterparam period=40n
alterparam width=9.9n
reset
tran 0.1n 200n
meas tran vsupply2 find v(vdd) at=1n
let half2 = vsupply2/2

* decision time at +1 mV (rising) and -1 mV (falling)
meas tran tsr when v(strobe)=$&half2 rise=2
meas tran tcr when v(cmp1)=$&half2 rise=1 from=80n
meas tran tsf when v(strobe)=$&half2 rise=3
meas tran tcf when v(cmp1)=$&half2 fall=1 from=120n
let decide_rise = (tcr-tsr)*1e9
let decide_fall = (tcf-tsf)*1e9
let decide_ns = max(decide_rise, decide_fall)
print decide_rise decide_fall decide_ns

* preamp gain just before the strobes
let dpre = v(xdut.bp)-v(xdut.bm)
let din = v(inp1)-v(inn)
meas tran dpos find dpre at=99n
meas tran dneg find dpre at=139n
meas tran vinpos find din at=99n
meas tran vinneg find din at=139n
let preamp_gain = (dpos-dneg)/(vinpos-vinneg)
print preamp_gain

* kickback on the held node over a strobe cycle
meas tran vk0 find v(inpk) at=79.5n
meas tran vkmax max v(inpk) from=79.5n to=110n
meas tran vkmin min v(inpk) from=79.5n to=110n
meas tran vkend find v(inpk) at=115n
let kickback_mv = 1000*max(vkmax-vk0, vk0-vkmin)
let kickback_end_mv = 1000*(vkend-vk0)
print kickback_mv kickback_end_mv

* sign with one input at a rail
meas tran vlo find v(cmplo) at=115n
meas tran vhi find v(cmphi) at=115n
let rail_ok = (vlo lt half2) * (vhi gt half2)
print rail_ok

* average current of one comparator over its strobe period, and while en is low
meas tran idut avg i(vdut) from=80n to=160n
let idd_ua = -1e6*idut
meas tran ioff find i(vdut) at=1n
let idd_off_na = -1e9*ioff
print idd_ua idd_off_na
.endc

.end

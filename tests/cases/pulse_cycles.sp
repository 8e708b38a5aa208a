* Means over two cycles of made-up trim pulses, each cycle with its own width and charge
* expect up_ns 2.05
* expect dn_ns 2.0
* expect charge_fc -0.7
* expect drift_fc 0.3

vdd vdd 0 1.8

* up pair 2.0 ns in the first cycle read and 2.1 ns in the second, down pair 2.0 ns in both
vrup rup 0 pwl(0 0 101n 0 101.01n 1.8 103n 1.8 103.01n 0 111n 0 111.01n 1.8 113.1n 1.8 113.11n 0)
vrupb rupb 0 pwl(0 1.8 101n 1.8 101.01n 0 103n 0 103.01n 1.8 111n 1.8 111.01n 0 113.1n 0 113.11n 1.8)
vrdn rdn 0 pwl(0 0 101n 0 101.01n 1.8 103n 1.8 103.01n 0 111n 0 111.01n 1.8 113n 1.8 113.01n 0)
vrdnb rdnb 0 pwl(0 1.8 101n 1.8 101.01n 0 103n 0 103.01n 1.8 111n 1.8 111.01n 0 113n 0 113.01n 1.8)

* -0.5 uA for 2 ns in each of the two cycles before (-1 fC), then -0.2 and -0.5 uA (-0.4 and -1 fC)
irep 0 repo pwl(0 0 81n 0 81.01n -0.5u 83n -0.5u 83.01n 0 91n 0 91.01n -0.5u 93n -0.5u 93.01n 0
+ 101n 0 101.01n -0.2u 103n -0.2u 103.01n 0 111n 0 111.01n -0.5u 113n -0.5u 113.01n 0)
vrepi repo 0 0

.control
tran 5p 130n 0 5p
let pulse_period = 10n
let pulse_cycles = 2
let pulse_from = 100n
set up_line = rup
set dn_line = rdn
set ammeter = vrepi
.include ../../benches/measure/pulse.ctl
let up_ns = 1e9*up_width
let dn_ns = 1e9*dn_width
let charge_fc = 1e15*charge
let drift_fc = 1e15*charge_drift
print up_ns dn_ns charge_fc drift_fc
quit 0
.endc
.end

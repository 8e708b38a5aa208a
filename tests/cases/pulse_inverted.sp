* A complement gate of the wrong polarity must fail
* expect failure

vdd vdd 0 1.8

* main: up high for 2.0 ns and upb low for 2.2 ns; dn and dnb both 2.0 ns
vup up 0 pwl(0 0 121n 0 121.01n 1.8 123n 1.8 123.01n 0)
vupb upb 0 pwl(0 0 120.9n 0 120.91n 1.8 123.1n 1.8 123.11n 0)
vdn dn 0 pwl(0 0 121.1n 0 121.11n 1.8 123.1n 1.8 123.11n 0)
vdnb dnb 0 pwl(0 1.8 121.1n 1.8 121.11n 0 123.1n 0 123.11n 1.8)

* replica: up pair 2.0 ns, down pair 2.05 ns
vrup rup 0 pwl(0 0 121n 0 121.01n 1.8 123n 1.8 123.01n 0)
vrupb rupb 0 pwl(0 1.8 121n 1.8 121.01n 0 123n 0 123.01n 1.8)
vrdn rdn 0 pwl(0 0 121n 0 121.01n 1.8 123.05n 1.8 123.06n 0)
vrdnb rdnb 0 pwl(0 1.8 121n 1.8 121.01n 0 123.05n 0 123.06n 1.8)

* 1 uA for 2 ns into the main's ammeter; -0.4 uA and then -0.5 uA for 2 ns into the replica's
iout 0 out pwl(0 0 121n 0 121.01n 1u 123n 1u 123.01n 0)
vout out 0 0
irep 0 repo pwl(0 0 111n 0 111.01n -0.4u 113n -0.4u 113.01n 0 121n 0 121.01n -0.5u 123n -0.5u 123.01n 0)
vrepi repo 0 0

.control
tran 5p 130n 0 5p
let pulse_period = 10n
let pulse_cycles = 1
let pulse_from = 120n
set up_line = up
set dn_line = dn
set ammeter = vout
.include ../../benches/measure/pulse.ctl
let main_up_ns = 1e9*up_width
let main_dn_ns = 1e9*dn_width
let main_fc = 1e15*charge
let pulse_from = 120n
set up_line = rup
set dn_line = rdn
set ammeter = vrepi
.include ../../benches/measure/pulse.ctl
let rep_up_ns = 1e9*up_width
let rep_dn_ns = 1e9*dn_width
let rep_fc = 1e15*charge
let drift_fc = 1e15*charge_drift
print main_up_ns main_dn_ns rep_up_ns rep_dn_ns main_fc rep_fc drift_fc
quit 0
.endc
.end

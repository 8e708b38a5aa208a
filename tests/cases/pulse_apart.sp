* Widths and charges when the main pump and the replica pulse in different cycles, as after the swap
* expect main_up_ns 2.1
* expect main_dn_ns 2.0
* expect rep_up_ns 2.0
* expect rep_dn_ns 2.05
* expect main_fc 2.0
* expect rep_fc -1.0
* expect drift_fc -0.2

vdd vdd 0 1.8

* main in the cycle from 120 ns: up high for 2.0 ns and upb low for 2.2 ns; dn and dnb both 2.0 ns
vup up 0 pwl(0 0 121n 0 121.01n 1.8 123n 1.8 123.01n 0)
vupb upb 0 pwl(0 1.8 120.9n 1.8 120.91n 0 123.1n 0 123.11n 1.8)
vdn dn 0 pwl(0 0 121.1n 0 121.11n 1.8 123.1n 1.8 123.11n 0)
vdnb dnb 0 pwl(0 1.8 121.1n 1.8 121.11n 0 123.1n 0 123.11n 1.8)

* replica in the cycle from 150 ns: up pair 2.0 ns, down pair 2.05 ns
vrup rup 0 pwl(0 0 151n 0 151.01n 1.8 153n 1.8 153.01n 0)
vrupb rupb 0 pwl(0 1.8 151n 1.8 151.01n 0 153n 0 153.01n 1.8)
vrdn rdn 0 pwl(0 0 151n 0 151.01n 1.8 153.05n 1.8 153.06n 0)
vrdnb rdnb 0 pwl(0 1.8 151n 1.8 151.01n 0 153.05n 0 153.06n 1.8)

* 1 uA for 2 ns into the main's ammeter, and 3 uA in the replica's cycle; -0.4 uA and then
* -0.5 uA for 2 ns into the replica's, and -2 uA in the main's cycle
iout 0 out pwl(0 0 121n 0 121.01n 1u 123n 1u 123.01n 0 151n 0 151.01n 3u 153n 3u 153.01n 0)
vout out 0 0
irep 0 repo pwl(0 0 121n 0 121.01n -2u 123n -2u 123.01n 0 141n 0 141.01n -0.4u 143n -0.4u 143.01n 0
+ 151n 0 151.01n -0.5u 153n -0.5u 153.01n 0)
vrepi repo 0 0

.control
tran 5p 160n 0 5p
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
let pulse_from = 150n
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

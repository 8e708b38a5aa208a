* A read of no cycles must fail
* expect failure

vdd vdd 0 1.8
vrup rup 0 pwl(0 0 101n 0 101.01n 1.8 103n 1.8 103.01n 0)
vrupb rupb 0 pwl(0 1.8 101n 1.8 101.01n 0 103n 0 103.01n 1.8)
vrdn rdn 0 pwl(0 0 101n 0 101.01n 1.8 103n 1.8 103.01n 0)
vrdnb rdnb 0 pwl(0 1.8 101n 1.8 101.01n 0 103n 0 103.01n 1.8)
irep 0 repo pwl(0 0 101n 0 101.01n -0.2u 103n -0.2u 103.01n 0)
vrepi repo 0 0

.control
tran 5p 130n 0 5p
let pulse_period = 10n
let pulse_cycles = 0
let pulse_from = 100n
set up_line = rup
set dn_line = rdn
set ammeter = vrepi
.include ../../benches/measure/pulse.ctl
print up_width dn_width charge
quit 0
.endc
.end

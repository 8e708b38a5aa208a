* Code sweep of the main pump at 0.9 V output

.include fixture/pump_dc.inc

* tight tolerance, so a 0.1 uA trim step is resolved to 0.2 %
.option reltol=1e-5

.control
set num_threads=1
dc vcode 0 63 1
let pin = i(vout)
.include measure/codesweep.ctl
.endc

.end

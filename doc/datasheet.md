# saa_cptrim_macro datasheet

The macro is a 20 uA charge pump for the clock PLL of a SKY130 processor, with a production trim
that sets its up/down mismatch to 1 % or less. The main pump is a cascoded current-steering pump
whose up current has a 6-bit binary trim centred at mid-code. A replica pump with the same layout
and code, a unity-gain buffer, a comparator and a successive-approximation search find the code.
In trim mode the PFD stretches its reset overlap to 2 ns, the replica integrates 16 overlap
pulses on a 0.125 pF node precharged to the main pump's output, and the comparator reads the
sign of its drift against the buffer's output. The main pump parks while the replica runs, and
the replica, buffer and comparator draw no current in normal mode.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 10 uA reference current into the macro |
| ref, fb | input | reference and feedback clocks, 100 MHz |
| rst_n | input | asynchronous reset of the search logic, active low |
| trim_en | input | a rising edge starts a trim |
| code_frc | input | forces code_in onto the trim code |
| code_in[5:0] | input | forced trim code |
| tm_up, tm_dn | input | test mode: both high steer both currents to cpout for a DC read of Iup - Idn |
| cpout | output | charge pump output, to the loop filter |
| code[5:0] | output | trim code in use |
| done | output | high when the search has finished |

## Operation

In normal mode the PFD drives the main pump with a reset overlap of 0.25 to 0.6 ns. You start a
trim by asserting trim_en with the loop running and cpout near the voltage where the loop will
lock. The search wakes the replica, buffer and comparator, precharges the replica node to cpout,
and decides one bit in each 20 reference cycles. done rises within 160 reference cycles of
trim_en, and the code is held until the next trim or reset. The production trim
(`make trim-proc`, `doc/trim_proc.md`) then forces the code and reads the residual in test mode
with cpout held at 0.9 V.

## Characteristics

RESULTS_TABLE

## Curves

Both curves are from the drawn core's merged extraction (`make sweeps`, doc/sweeps.md), on the
tree before the down switches were reordered. The code sweep of the present tree gives the same
smallest step, largest step and reach at tt to the digits given (README).

![Iup - Idn against code at tt, ss_cold and ff_hot](sweeps_code.png)

![Each current against output voltage](sweeps_compliance.png)

The trim search at tt on the drawn core (`signoff sim signoff/cptrim.toml macro --corner tt`,
plotted by `scripts/trim_plot.tcl` from the run's log): each bit's window ends with a
decision, and the search ends 2 codes above the best code of the settled sweep (listed in
`signoff/pending`).

![Trim search at tt](trim_sequence.png)

The drawn core, 184 by 210 um:

![cp_core layout](cp_core_layout.png)

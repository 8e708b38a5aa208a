# saa_cptrim_macro datasheet

The macro is a 20 uA charge pump for the clock PLL of a SKY130 processor, with a production trim
that sets its up/down mismatch to 1 % or less at the supply and temperature of the trim. The code
that is best at 27 C, 1.8 V, held over 1.62 to 1.98 V and -20 to 110 C, keeps the mismatch within
0.24 % (held-code row below). The main pump is a cascoded current-steering pump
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

| mode | set by | what runs |
|---|---|---|
| normal | trim_en low after a trim, tm_up and tm_dn low | PFD with a 0.25 to 0.6 ns reset overlap, main pump; replica, buffer and comparator off |
| trim | a rising edge of trim_en | the search below; the main pump is parked and cpout floats on the loop filter |
| test | tm_up and tm_dn high | both main currents steered to cpout, so the pin current is Iup - Idn; tm_up or tm_dn alone steers one current to cpout and the other to its dump |

In normal mode the PFD drives the main pump. You start a trim by asserting trim_en with the
loop running and cpout near the voltage where the loop will lock. The search then runs on the
reference clock:

| step | reference cycles | what happens |
|---|---|---|
| wake | 35 | the replica's follower, the buffer and the comparator start and the replica node is precharged to cpout through the buffer; after 6 cycles the replica pump starts and the main pump parks |
| each bit, MSB first | 20 | the trial code is applied, 3 cycles of precharge, 16 overlap pulses of 2 ns on the replica node, then the comparator's strobe and the decision |
| done | | the main pump returns with the trimmed code, the replica parks, and done rises |

done rises within 160 reference cycles of trim_en (158.3 at every corner in the macro bench).
The code is held until the next trim or reset. A rising edge of trim_en during a search is
ignored, and code_frc overrides the code at once, during a search or after it. The production
trim (`make trim-proc`, doc/trim_proc.md) forces the trimmed code and reads the residual in test
mode with cpout held at 0.9 V.

## Integration

- Bias: feed ibias with 10 uA from a reference that is up before the macro's supply current is
  needed. The bias lines are decoupled on chip; 2 us after power-up the test-mode current still
  moves by up to 0.04 % of 20 uA over 100 ns, so the forced-code bench waits 5 us before its
  reference read.
- Loop filter: cpout drives the filter directly; the macro bench uses 8 kohm and 20 pF in
  series with 2 pF across, and holds cpout at 0.9 V through a switch for test mode.
- Supply: 1.62 to 1.98 V on vdd, with vss at the substrate.
- Reset: rst_n clears the search logic asynchronously and is released through a synchroniser.
  The PFD needs one pair of ref and fb edges after power-up to clear its flops.

## Characteristics

Every figure comes from the drawn core's merged extraction with the other blocks as
schematics (signoff labels such rows "schematic"), from the clean-clone CI run of commit 488b62f
that the README names; the supply currents at ss_cold and ff_hot are that run's macro figures
at those corners, where the specification sets no limit. The three columns
are the locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot
(ff, 1.98 V, 110 C, low R and C). A figure marked with a star misses its limit and is listed in
`signoff/pending`.

| parameter | condition | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|---|
| nominal current | each of Iup and Idn | 20 uA | | | | |
| residual \|Iup - Idn\| after trim | cpout 0.9 V, test mode; trimmed and read at the same corner | 0.805 % | 0.371 % | 0.393 % | <= 1.0 % | macro |
| residual under mismatch | mean + 3 sigma over 16 mismatch seeds at tt (mean 0.42 %, sigma 0.33 %) | 1.42 % | | | <= 1.5 % | macro |
| \|Iup - Idn\| with the trimmed code held | code best at 27 C, 1.8 V held; worst of 1.62/1.98 V and -20/110 C; cpout 0.9 V, test mode | 0.202 % | 0.209 % | 0.237 % | <= 1.0 % | heldcode |
| trimmed code against the best code | settled sweep of the same pump | 2 * | 1 | 1 | <= 1 | macro |
| trim_en to done | | 158.3 | 158.3 | 158.3 cycles | <= 160 | macro |
| trim step | 63 steps | 0.461 to 0.525 % | 0.459 to 0.514 % | 0.472 to 0.530 % | 0.4 to 0.6 % | codesweep |
| trim reach from code 32 | smaller of up and down | 15.4 % | 15.3 % | 15.4 % | >= 12 % | codesweep |
| untrimmed \|Iup - Idn\| | code 32 | 0.29 % | 0.37 % | 0.39 % | reported | codesweep |
| mismatch, 0.50 to 1.05 V | 1.62 V, worse of -20 and 110 C | 2.81 % * | 2.92 % * | 2.70 % * | <= 2 % | compliance |
| each current alone against 0.9 V, 0.50 to 1.05 V, at DC | 1.62 V, worse of -20 and 110 C; tm_up or tm_dn alone, set by line edges | 0.097 % | 0.118 % | 0.092 % | within 5 % | single |
| each current against 0.9 V, 0.50 to 1.05 V, on a ramp | 1.62 V, worse of -20 and 110 C; 0.8 V/us, the steering gates started by .ic | 1.53 % | 1.62 % | 1.47 % | within 5 % | compliance |
| dump against cpout with one current alone | 1.62 V, worse of -20 and 110 C; 0.50 to 1.05 V after a step to 0.40 V | 1.48 mV | 1.41 mV | 1.60 mV | <= 25 mV | single |
| charge against phase error, deviation from a line | +-1 ns, % of full scale | 0.47 % | 0.71 % | 1.00 % | <= 3 % | linearity |
| reset overlap, normal mode | | 0.39 ns | 0.60 ns | 0.30 ns | 0.25 to 0.6 ns | pfd |
| reset overlap, trim mode | | 1.70 ns | 1.77 ns | 1.77 ns | 1.7 to 2.3 ns | pfd |
| supply current, normal mode | vdd pin, with 25.8 uA estimated for the logic; the 10 uA into ibias is not included | 215.2 uA * | 199.5 uA | 245.3 uA | <= 200 uA at tt | macro |
| supply current, trim | vdd pin, with 106.7 uA estimated for the logic; the 10 uA into ibias is not included | 445.0 uA | 414.6 uA | 481.9 uA | <= 450 uA at tt | macro |
| buffer phase margin | worse of its two loads | 85.9 deg | 98.3 deg | 73.7 deg | >= 60 deg | buffer |
| model against transistors | charge a pulse, 9 codes | 0.177 % | 0.114 % | 0.175 % | <= 0.3 % | model |

With one current alone the dump follower holds the dump within 1.6 mV of cpout from 0.50 to
1.05 V at 1.62 V, cold and hot, and each current alone stays within 0.12 % of its 0.9 V value in
the same runs. The follower's loop gain is 67 to 79 dB at 1 kHz, with 64 to 89 deg of margin when
it sources or carries no current and 29 to 59 deg when it sinks a lone 20 uA (an AC run of its
lines alone on the schematic, ip/cp_pump.sp). The held-code row, the single-current rows and the dump row are the
project's rows in `signoff/blocks.toml`; the other limits are the specification's.

The supply currents at ss_cold and ff_hot are given for reference; the specification sets them
at typical. The logic's share is the flow's estimate at typical at every corner.

## Curves

Both curves are from the drawn core's merged extraction (`make sweeps`, doc/sweeps.md), on the
tree before the down switches were reordered, the bias reference fix and the dump follower
fix, and have not been redrawn since. The fix moved the curves: Iup - Idn at code 32 is now 0.29, 0.37 and 0.39 %
at tt, ss_cold and ff_hot (2.61 % at ss_cold before), and the best code is 31 at every corner
(README).

![Iup - Idn against code at tt, ss_cold and ff_hot](sweeps_code.png)

![Each current against output voltage](sweeps_compliance.png)

The trim search at tt on the drawn core (`signoff sim signoff/cptrim.toml macro --corner tt`,
plotted by `scripts/trim_plot.tcl` from the run's log, on the tree before the bias reference
fix): each bit's window ends with a decision, and the search ends 2 codes above the best code
of the settled sweep (34 against 32 there, 33 against 31 now; listed in `signoff/pending`).

![Trim search at tt](trim_sequence.png)

The drawn core, 184 by 225 um:

![cp_core layout](cp_core_layout.png)

# Design failures

Each entry is a failure met while the first transistor cut was built, with its cause and the fix
that was applied. Figures are from scratch ngspice runs of the blocks named, at the corner given.

## Trim MSB step short by half

The code sweep at ss, 1.62 V, -20 C gave a step of -0.71 % at 31 to 32 and 0.16 % at 15 to 16.
Each trim bit reached the source node through one 0.42/0.15 switch, so bit 5 (3.2 uA) dropped
about 13 mV more than the fixed units and lost current.
Fix: one switch a unit (m = 2^k), and an always-on copy of the unit switches for the fixed
units, so every unit sees the same drop.

## Up sources out of saturation at ss, 1.62 V, -20 C

With cascodes of 10/1 and 20/0.5 the up source had 0.17 to 0.19 V across it against a Vdsat of
0.22 V, and the steps fell to 0.35 %. A long cascode needs about 1.28 V of Vsg at that corner.
The first cascode bias (one long diode) also did not track the cascode's threshold.
Fix: a cascode bias stack whose lower device copies the cascode at its density and whose upper
device runs in triode and sets the margin. Steps are now 0.42 to 0.50 % at all three corners.

## A net named gnd inside a subcircuit

A cascode gate node named `gnd` inside cp_pump was ngspice's global ground, so the transmission
gate on it shorted vbnc to ground and the operating point put ibias at 35 V.
Fix: no net in a subcircuit is called gnd.

## No model below 0.42 um

A 0.40 um NMOS stopped ngspice with "Error on line 770". The kit bins nfet_01v8 from 0.42 um.
Fix: 0.42 um is the smallest width used.

## Switching charge of the split-cascode pump

The trim reads (Iup - Idn) x 2 ns a pulse, 0.2 fC an LSB, so the charge that the steering edges
add must stay near 0.05 fC. In periodic steady state with in-phase 2 ns pulses the first cut
added 2.8 fC a pulse at typical. The off-side cascode keeps conducting in weak inversion after its
switch opens, so its source node falls by 0.15 to 0.3 V during the off time. The charge that
recharges it at the next turn-on comes out of the source node, which settles slowly through a
1 pF-class node, and the up and down sides do this differently. The first whole-macro run at
typical ended on code 28 against a DC best code of 32.

What was tried, with the charge per pulse at tt, ss_cold and ff_hot (ideal 100 ps drive unless
noted):

| change | tt | ss_cold | ff_hot | kept |
|---|---|---|---|---|
| cascodes 20/0.5 x 4 (first cut) | +2.8 fC | | | no |
| cascodes 10/0.5, weak cascode bias | -0.08 | -0.13 | -0.32 | no: steps 0.35 % at ss_cold |
| cascodes 10/0.15 | -2.6 | -3.3 | -1.1 | no |
| MIM decoupling on the four bias lines | worse at W = 80 | | | yes, for the line kicks |
| 3.9 pF on the up source node, NMOS cascodes 14/1 | -0.07 | -0.16 | +0.04 | yes |
| the same with the real PFD | +0.65 | +0.64 | +0.77 | |
| half-size feedthrough dummies on the cascode source nodes (real PFD) | +0.73 | +0.95 | +0.83 | yes |
| cascode gates steered between the bias and an off level | +2 to +33 | | | no: the gate charge moved the bias lines, and the NMOS gates settled slowly through their transmission gates |

With the dummies the charge no longer moves much with the corner, so a compensation cell of 3.5
units was added beside the half cell: always on in the main pump and steered off in the replica
while it decides. With the real PFD the replica then crosses zero 0.15 LSB from the ideal point
at typical and at ff_hot and 1.25 LSB off at ss_cold. This is a first-cut correction that rests
on a simulated constant. Steering at the cascode gates, which removes the mechanism, is still
open and listed in signoff/pending.

## Loose tolerances spoil the linearity fit

The linearity bench at a 100 ps maximum step and reltol 1e-3 gave an INL of 12 % against 2.4 %
at a 20 ps step and reltol 1e-4, because the charge of each 10 ns cycle is a small difference of
two large integrals.
Fix: the bench runs at reltol 1e-4 with the time step held to 20 ps.

## Search logic

- An instance named `cell` is a SystemVerilog keyword. read_slang failed in the synthesis branch,
  which Icarus never reads. Fix: the kit gate instance is named gate_cell.
- A `run` in a .control section under `ngspice -b` ran the transient twice, and the second pass met
  a finished Icarus. Fix: no `run`, and the macro bench ends its control section with `quit`.
- The edge detector of trim_en on the gated clock kept a stale 1, so a second trim never started.
  Fix: the edge flop runs on the free-running clock with the synchronisers.

## Comparator, buffer and precharge switch

- The StrongARM outputs drove the NAND set-reset latch directly, whose load depended on the
  stored state. This gave about 1.15 mV of hysteresis, and 1 mV inputs were missed at tt and
  ff_hot. Fix: identical inverters on both latch outputs.
- Devices written `m=N` drew the mismatch of one finger, because the kit's mismatch formula reads
  `mult`; comparator offset sigma came out near 2.8 mV. Fix: `m=N mult=N` on every multiple device,
  in every block.
- The precharge switch's gate was discharged while the top-plate PMOS of its bootstrap was still
  on, which pulled vbuf about 20 mV down and left 2.6 mV on release. Fix: a kick capacitor turns
  that PMOS off first.
- An inverter-driven half-size dummy cancelled only about half of the switch's charge, because its
  gate swings vdd instead of vbuf + vdd. Fix: a bootstrapped dummy, on a fourth, delayed phase so
  that its gate rises before its bottom plate is released.
- The buffer took about 90 ns to wake at ss_cold with its Miller capacitor parked across the
  supply. Fix: park the output at vdd too, and use L 0.5 mirrors; wake now takes 40 to 54 ns.
- Kickback was 1.5 mV at ff_hot through the preamplifier. Fix: cascodes on both preamplifier
  stages (0.02 to 0.03 mV).
- The comparator leaked 0.74 uA with en low at ff_hot through L 0.15 logic PMOS. Fix: L 0.25
  (1.7 nA), at the cost of decision time at ss_cold (0.84 to 1.1 ns).
- The comparator bench failed under mismatch when the offset exceeded 1 mV, because its 1 mV
  steps never toggled. Fix: the deck finds the offset first and centres the steps on it.

## PFD

- The trim stretch switched its current sink at the drain, and the long mirror dumped its channel
  charge onto the ramp: 1.1 ns instead of 2. Fix: the sink is steered between vdd and the ramp.
- An inverter detecting the end of the ramp switched in weak inversion at ss, 1.62 V, -20 C and
  stretched the overlap to 2.6 ns; a PMOS-threshold detector over-compensated (3.0 to 3.9 ns).
  Fix: an NMOS sense device against a mirrored load, biased only in trim mode, with a small diode
  so that it settles within a cycle.
- The complement path of each output pair (an inverter and a transmission gate) ran 20 ps off the
  true path, so the up pair crossed at 53 % with both PMOS switches off. Fix: both outputs of a
  pair come from the flop's two latch outputs through one NAND and one NOR.
- Minimum-size latches drove the output gates directly, so a 0.3 ns lead read as 336 ps. Fix:
  buffers after the latch.
- Shared select lines of the trim-mode ties put 1.35 ps of clock skew and 2.65 ps of width skew on
  the outputs at ss_cold. Fix: separate select drivers.
- The first cut had 11 ps of replica width mismatch (sigma). Fix: the multiplexer at the flop
  clocks, ties between the two flops in trim mode, and larger replica output gates (1.9 ps).

## Whole macro

- The first macro run read the copy's code sweep 25 ns a code, and its best code came out one to
  two codes high, because a code step of the pump settles with a 25 ns time constant. The copy
  then swept 50 ns a code and read each code 48 ns after its step, which still read every code
  low. At tt it named 29, while the DC sweep of the same pump gives -0.19 % at 28 and +0.31 % at
  29. The copy was also a second core, an independent mismatch draw, so under mismatch it did
  not answer for the pump that was trimmed. Fix: the copy is gone. After the residual, with the
  clocks stopped, the bench forces one code at a time on the macro's own main pump through
  code_frc and code_in, reads each code 100 ns after its step, and walks from the trimmed code to
  the sign change of the pin current.
- The residual was read 190 ns after the change to test mode, before the pump had settled. With
  code 28 forced from reset the pin read -0.27 % 200 ns into test mode and -0.19 % 400 ns in,
  against -0.189 % at DC. Fix: the clocks stop when test mode starts, and the residual is read
  no earlier than 450 ns in (see below for the later reads after a trim). The blocks bench
  `forced` holds the 450 ns read, and a read 100 ns after a one-code step, within 0.05 % of
  20 uA of the operating point at that code (0.013 %, 0.037 % and 0.010 % at tt, ss_cold and
  ff_hot).
- The code sweep's first step raised code_frc together with code_in. In one mismatch sample at
  tt the logic saw code_frc first and forced code 0 for an instant ("code forced to 0" in the
  log) before the new code arrived. Fix: code_in is preset to the trimmed code 2 ns before
  code_frc rises, so the pins hold that code whichever input arrives first.
- After a trim the first cut's residual does not settle at 450 ns into test mode. At tt, code 28
  read -0.192 % at 250 ns, -0.126 % at 550 ns, and came back to -0.181 % only at 1450 ns, against
  -0.189 % at DC. Without raised drive after done the bias lines recover over microseconds
  (changes review C3). Under one mismatch draw (seed 3, tt) the code sweep's first reads still
  carried 0.09 % of this drift: 28 read -0.197 % and 29 +0.295 %, where the DC sweep of the same
  run gives -0.288 % and +0.205 %, so the sweep named 28 instead of 29. Fix: the residual is read
  every 100 ns from 250 ns into test mode until two successive steps move it by 1 nA (0.005 % of
  20 uA) or less, at most 2.5 us in, and the code sweep starts from there. The first cut then
  settles 1350 ns, 950 ns and 1450 ns into test mode at tt, ss_cold and ff_hot. In the same two
  runs the residual and every sweep read lie within 0.033 % of the DC sweep, and the sweep names
  the DC best code (28 at tt, 29 for seed 3).
- A DC sweep of the macro's pump after the transient, in the same run, would keep its mismatch
  draw, but the co-simulated logic does not survive a second analysis. Icarus reports that the
  VVP simulation has already run, d_cosim warns of mismatched input counts (11/0) and holds its
  outputs low, and signoff voids a run on that message. The logic is not evaluated at an
  operating point either: code_frc with a code on code_in gave code 0. Fix: the code sweep is a
  static phase of the same transient, paused and resumed with `stop` and `resume`, which keeps
  the co-simulator running. The `forced` bench takes its DC reference from the transient's own
  operating point, where bench switches hold the code pins.
- Off trim bits went to ground, so their drains swung 1.45 V at every code change and kicked vbp.
  Fix: off bits go to a node that a small cascode holds near the source node.
- The replica was parked during precharge and started its 16 pulses from a cold state; the first
  pulses carried about 9 fC more in all, 2.7 LSB at typical. Fix: the replica pumps through
  precharge and decide as well (en_rep covers the whole bit), so only prech and strobe frame the
  16 pulses.

## Benches

- The linearity bench gave 148 % of full scale at ff_hot in `signoff run`, while a plain
  `ngspice -b` of the same deck gave 3.9 %. Under the sign-off's start-up file (ngbehavior=hsa)
  the operating point at ff_hot came out with the up flop set. With fb's first edge 0 to 0.3 ns
  into the run, that edge only reset the set flop, and from then on each ref edge read as 9 ns
  early: the PFD held the other pairing of the two free-running clocks, and four points carried
  about 160 fC a cycle. Fix: the bench clears both flops with `.ic`, the state of a locked loop.
- The macro bench read the residual as the current into the 0.9 V hold source, which also took
  the loop filter's discharge (8 kohm and 20 pF, 160 ns). Normal-mode pumping before test mode
  leaves the filter about 2 mV off 0.9 V, and that current had the opposite sign to the pump's
  mismatch at all three corners: it read 0.52 %, 0.74 % and 0.92 % at tt, ss_cold and ff_hot
  where the pump's own pin current is 0.87 %, 1.02 % and 1.38 %, so the residual row is missed. The 0.23 % drift taken as R5's covering figure was mostly this
  decay. Fix: an ammeter at the macro's cpout pin; the pump's own current then moves 0.03 % at tt
  between the two reads.

## Replica decision under mismatch

The mismatch-breakdown bench (`benches/mismatch.sp`) shows that the first cut's spread of the
replica's decision comes from the replica's own switching charge. Its charge beyond (Iup - Idn)
x 2 ns has a sigma of 0.79 fC over 16 draws at typical, against a budget of 0.03 fC, and its
mean moves from +0.66 fC without mismatch to -0.08 fC, so the compensation cell sized at the
nominal draw no longer cancels it. Width skew (0.11 %), comparator offset (0.03 %) and
precharge (0.004 %) are small beside it. The cause is the one that changes review C1 and C2
describe: two cascodes on one source node, whose node steps by their threshold difference and
by the output-to-dump voltage at every change of path. The fix is the single-cascode pump with a
dump follower in the plan. The figures are in doc/design_review.rst.

The replica chain bench (`benches/chain.sp`) also shows the replica's charge a pulse drifting
through each 16-pulse window after a one-code step. At typical the step of rep a pulse at the
code above the best falls from 0.44 to 0.07 mV over the 16 pulses, and at ff_hot it changes
sign. The dump divider (about 60 kohm on 1 pF) settles with a 60 ns time constant, and the
split-cascode charge follows the dump voltage. The same fix removes the divider.

## Mismatch and chain benches

- The replica's charge a trim pulse came out 0.08 fC more negative (the main's 0.10 fC more
  positive) at reltol 1e-4, a 50 ps maximum step and the default trtol of 7 than in a run at
  reltol 1e-5 and a 10 ps step. A 20 ps maximum step alone was worse, not better. The local
  truncation error, not the step limit, decides how well the switching edges are resolved.
  Fix: both benches run their pulses at trtol 1, which agrees with the tight run within
  0.005 fC at 1.8 times the CPU time. The charge bench still runs at the default trtol.
- A DC sweep of all 64 codes with the PFD, replica node, buffer and comparator in the deck took
  70 s, because every code step moves several bit lines by the supply and each point fell back
  to gmin stepping. Fix: the best code is found by halving the range with eight operating points
  (`benches/measure/bestcode.ctl`), which relies on the monotonic array that the code sweep rows
  check.
- `let decision = level > vmid` in a control block is an output redirection in ngspice. It
  wrote a file named vmid and left a stray value. Fix: the scripts compare with gt and eq.
- The first offset search shrank its step to nothing and stalled on one side of the
  comparator's thresholds at typical. With a floor on the step, 2 of 16 draws then failed a
  check that the dither span no more than 0.5 mV, because the comparator's rising and falling
  thresholds differ by 0.5 to 1.2 mV under mismatch. Fix: the search keeps a floor of 6 % of its
  first step, and the offset is the middle of the levels where cmp last rose and last fell, so
  the hysteresis is read as well. The script fails if cmp does not toggle both ways.
- The release error read 0.29 mV when the buffer had been enabled only 58 ns before the release,
  against 0.02 mV with the buffer settled. Fix: the deck holds en_trim from the start, as the
  macro's wake of 28 cycles does.

## Pump rebuild

The rebuilt pump has one cascode a source, NMOS steering switches at the cascode's drain with
bootstrapped gates, and a dump held at the output by a follower. Figures are from scratch
ngspice runs of the schematic at typical unless a corner is named.

- A bootstrapped gate holds charge and nothing else, so an operating point leaves every steering
  gate near ground and the pump carries no current in a DC analysis. The code sweep, compliance
  and charge benches became settled transients. Started from the operating point, the pump's
  first edge then kicked the bias lines, and the pin current took about 2 us to settle to
  0.005 %. Fix: the benches start in test mode with `.ic` on the four steering gates at the
  levels that their bootstraps hold (the on gates 0.93 vdd above the dump, the off gates at it),
  which makes the operating point the running pump's. The current settles within 100 ns.
- With a held output in that static state, trapezoidal integration rang by several microamps
  from one time point to the next, although its average was right. Fix: Gear integration in the
  static benches.
- The first power-down parked the replica alone. Its sources went from Vds = 0 back to
  saturation at the start of the trim and took 0.66 pC of channel charge from vbp and 0.37 pC
  from vbn. Both lines moved by 18 to 40 mV, every current rose by about 15 %, and the lines took
  about 1 us to recover, against a search whose first bit starts 30 cycles later. Fix: the main
  pump parks at the same moment as the replica starts, so the same devices give back the same
  charge. The first parked state took 100 ns to reach Vds = 0, because the sources' gate-to-drain
  capacitance in triode is about 4 pF, and the imbalance in time still left 2 mV on vbp. Pull-up
  and pull-down devices now take the parked pump's source and sink nodes to the rails within a
  few nanoseconds, and both pumps' charges on vbp agree within 0.02 fC over 100 ns with ideal
  lines.
- A parked pump whose PFD lines were held low still turned on its down switch to out, because
  the switch's source fell with the stopped sink while its gate sat at the dump. Fix: four clamps
  hold every steering gate at ground while the pump is parked.
- A one-stage follower of 100 uS left the dump 32 mV from out at code 0 or 63, where the dump
  carries 3.2 uA, and each switch node then carries about 30 fF x 32 mV onto out a pulse. Fix: a
  two-stage Miller follower; the dump tracks out within 0.25 mV at both codes.
- The two-stage follower, started with the pump, pulled the dump to ground: its Miller capacitor
  had been charged to vdd, its output sink came on at once and its output stage, 80 um of L 4
  PMOS, took 500 ns to turn on. The replica then carried up to 90 fC a cycle wrong for 25 cycles.
  Fix: the follower has its own enable and starts 6 cycles before the pump, with the dump tied to
  out by a transmission gate until the pump starts; the Miller capacitor is emptied onto the dump
  while the follower is off, and the output device is 10/0.5.
- The compliance bench first read each current alone by parking the other pair with both of its
  lines low. The parked down switch to out then turned on, as in the clamp case above, and the up
  current read 0 to 4 uA. Fix: each current is read with the other steered to the dump, as tm_up
  or tm_dn alone leaves it, and the follower's output sink is 25 uA so that it takes a whole
  20 uA.

## Benches of the rebuilt pump

- `alter @vhold$bit[pwl]` in a foreach loop did nothing: ngspice read `$bit[pwl]` as an element
  of a list named bit. The compliance bench held the wrong code for its best-code sweep. Fix:
  `@vhold{$bit}[pwl]`.
- A B-source clock in the linearity deck used the control section's `supply` parameter, which the
  netlist does not know. Fix: `{vdd}`.
- The mismatch and chain decks still used the first cut's core ports, so every mismatch row
  stopped with "Too few parameters for subcircuit type cp_core". Fix: their fixture
  (`benches/fixture/pumps.inc`) gives each pump its own follower enable, pump enable and half
  cell, and the main pump's enable its own line, so a deck can run both pumps for the DC reads
  and park the main pump while the replica pumps.
- A bootstrapped pump has no DC state, so the best code can no longer come from operating
  points. The search steps the code on a stopped transient (`benches/measure/bestcode.ctl`). A
  hold of 30 ns a code read the replica's half cell as 0.30 % against 0.254 % after 80 ns,
  because a code step on the drawn core settles over hundreds of ns. Fix: 50 ns a code, which
  leaves both currents within 3 nA and their difference within 1 nA of a read 400 ns later.
- `option` between a stop and `resume` does not change the tolerances of the resumed transient
  (a test deck gave the same time points with reltol 1e-4 and 1e-8 after the resume). Fix: each
  run of a deck has one set of options, and a part that needs other tolerances goes into a run
  of its own after `reset`.
- Started from its operating point with its node free, the replica's charge a pulse rose from
  0.31 to 0.39 fC over the first eight pulses, so one pulse read late in a short run did not
  stand for a bit of the search. Fix: the mismatch deck's second run is one bit of the search
  (three pulses precharged, release, 16 pulses) and takes the mean of the 16 pulses; its two
  halves then agree within 0.01 fC at typical.
- At reltol 1e-4 the comparator's offset in place read -0.004 mV with 1.48 mV of hysteresis,
  against -0.385 mV and 2.81 mV at tolerances ten times tighter, while every DC current agreed.
  The latch's memory of its last decision sets where the dither turns, and it is not resolved
  at 1e-4. Fix: the first run of the mismatch deck is at reltol 1e-5, which agrees with the
  tight run within 0.001 mV, and the replica's pulses are in the second run at 1e-4.
- On the rebuilt pump the replica adds +0.51 fC a pulse (2.6 LSB) beyond (Iup - Idn) x its
  width, mean of 16 draws at typical on the extracted core, and 0.105 fC sigma. In the replica
  chain at typical the replica then reads Iup > Idn at the DC best code and at the code below
  it, so the search would end low. Open: the pump's charge a trim pulse (switching_charge row)
  must come down before the replica rows can pass.
- The replica chain gives 8.8 mV a code after 16 pulses at typical against 15 mV. The replica
  node weighs 0.30 pF (mismatch bench) against the plan's 0.18 pF, which alone brings one LSB to
  about 11 mV. The rest is the code step: the search changes the code at the start of the
  precharge, 30 ns before the release, and a step on the drawn core has not settled by then,
  so rep steps about 0.55 mV a pulse more for each code where 0.69 mV is expected. Open, with
  core_code_settling.
- A main pump pulse sequence and its search for a best code took 33 CPU s of the mismatch deck
  and gave no figure that a row reads. Fix: the deck reads the main pump's DC currents only.

## Drawn core

- The unit array's end dummies shared the vbp gate sheet, and the sink rows' end fingers the vbn
  strap. LVS kept them as extra devices, because signoff drops a dummy only when all its
  terminals share one net. Fix: the unit dummies stand beyond the vbp contacts on their own poly
  tied to vdd, the sink's end fingers have their gates on vss, and the replica's bit 0 takes the
  slot that a half turn gives the main's, so that no dummy is left inside the array.
- Two rows of MIM capacitors stacked at the top of a column let the m4 verticals of the upper
  row's nets run through the lower row's plates, a short that Magic reported only as met4.5a.
  Fix: a vertical may not pass a row of caps, and keeps 0.75 um from the cap stubs of the
  channel where it ends.
- Two rows that share a channel put an m2 stub from below and one from above on the same x,
  and where the lower pin's track lay above the upper pin's the stubs overlapped: code1 to
  code5, the outputs and the bootstrap nets came out as one net. Fix: the track assignment
  places the lower pin's net under the upper pin's wherever their stubs meet.
- The code lines ran beside the bias lines across the channel under the unit array (9 fF from
  code5 onto vbn, 16 fF from code4 onto vbnc). Each code step kicked the 13 pF sink gate line,
  and the code steps at 16, 32 and 48 read 0.14, -0.01 and 0.05 %. Fix: that channel carries the
  bias lines between supply tracks, and the m4 verticals of the bias lines keep the slots beside
  them empty. What is left is under 1.2 fF.
- A code step on the drawn core settles over several hundred ns, against 30 ns on the schematic,
  so 30 ns a code gave steps of 0.15 to 0.85 % at typical. The bit nodes carry 30 to 180 fF of
  wiring, and each one moves by the 0.1 V between sp and boff when its bit is steered. The
  charge goes through the cascodes, whose bias lines then recover slowly. With every wiring
  capacitor removed the extracted devices give 0.499 to 0.501 %. m1 shields between the unit
  columns cut the coupling of the bit tracks onto vbp by a third (12 to 8 fF for bit 5), which
  did not change the settling. The core's bench holds each code 1 us (smallest step 0.489 % at
  typical). Open: the trim search changes the code and then counts 16 pulses, so the search
  timing must be checked on the merged netlist, and whether boff can sit nearer sp.
- With `extracted` set, `signoff extract` writes the project's own netlist to
  `build/extracted/cp_core.spice`, so the merge read its own earlier output. Fix: `make
  extracted` runs the extraction with `-D merged=`, which leaves the key empty.
- Magic exits with status 0 when its script stops on an error. Fix: `make layout` removes the
  old output first and checks that the GDS was written.

## Logic flow

- With the stock clock tree settings, CTS built the tree of clkbuf_16 and put a chain of three
  delay buffers on the free-running branch to match the latency behind the clock gate. Nine
  clkbuf_16 toggling at 100 MHz drew about 100 uA at typical in normal mode, five times the
  logic's allowance. Fix: `flow/config.mk` gives CTS only clkbuf_1 and clkbuf_2, no latency
  balancing and no dummy loads. Normal mode is now 22.6 uA, of which the five synchroniser flops
  and the clock gate take 12.7 uA.
- The first routed run missed setup at the slow corner by 0.37 ns on cmp into the trial
  register. buffer_ports had put clkdlybuf4s15_1, a delay cell, on every port, which cost 0.53 ns
  on cmp, and the comparator was budgeted at 2 ns where its own row allows 1.5 ns (it decides in
  1.11 ns at ss_cold). Fix: the port buffers are buf_2, and the budget of cmp is 3.0 ns from the
  clock at the strobe flop. The slack is now 0.36 ns.

- `set xtrtol=7` in the macro bench moved the trimmed code at tt from 28 to 25: bit 2 at trial
  code 28 came out the other way. xtrtol 3 gave 29 (bit 0 at trial code 29) and 4 gave 27, while
  2 gave 28, the same as the default (trtol held at 1) and as a run at ten times tighter
  tolerances (reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-15, a 25 ps largest step). The
  replica's signal at the last trial codes is a fraction of an LSB, and a looser truncation-error
  control moves it by that much. Fix: the macro bench holds xtrtol at 2 until done and raises it
  to 7 only after done, where no replica charge is integrated. The supply currents then read
  1.0 uA and 0.6 uA above the tight run, and the residual and code sweep within 0.001 % of it.
- A shorter settling time in the linearity and charge benches (1.5 cycles instead of 3.5, and
  70 ns instead of 140 ns) was tried to save time: the INL moved from 3.23 % to 3.43 % and the
  switching charge from 2.53 fC to 2.75 fC at tt, so neither is settled that early and both
  benches keep their settling times.

## Extracted core and supply current

- On the drawn core the trim search ended at code 28 while the settled code sweep of the same
  pump had its best at 32 (typical, `signoff sim signoff/cptrim.toml macro --corner tt`), so
  the code error was 4 and the residual 2.04 %. The main and replica pumps' DC currents agree
  within 0.001 % at every code in a scratch run, so the replica's pulses carried the error. With
  ideal complementary lines and 20 ps of make-before-break overlap, each 2 ns pulse of the
  extracted pump carried 1.48 fC beyond its DC mismatch, against 0.06 fC on the schematic. The
  down steering switch to out had its gate pin beside the down cascode's last drain contact, so
  its gate coupled 2.4 fF onto the switch node against 1.0 fF for the dump switch's gate, and
  the two opposite gate swings no longer cancelled there. Fix: the two down switches sit side by
  side after the cascode, so each gate pin lies beside a switch-node stub (1.3 and 1.8 fF). The
  same pulse now carries -0.02 fC at 20 ps overlap (-0.21 fC at none, +0.26 fC at 40 ps), and the
  macro trims to 34 against a best of 32, residual 0.96 % at typical.
- The macro drew 239 uA in normal mode at typical against 200 uA. A scratch run with an ammeter
  on each block's supply gave 134 uA for the PFD, 54 uA for the core, 27 uA for the bias and
  22.6 uA for the logic (flow estimate). The parked pump's PFD chain kept toggling up to its
  enable gate. Fix: each idle chain is held static at its first gate (the replica's by en_rep,
  the main pump's through its test-mode inputs), and the PFD takes 108 uA. Normal mode is then
  about 216 uA, still over the limit (listed).
- The logic took 144 uA during trim in the flow's estimate, mostly the clock power of its 35
  flops. Fix: the trial code, bit pointer and code register are clocked only in the cycle of a
  decision, by two more kit clock gates; the estimate is 106.7 uA. The first version hung the
  code register's falling-edge gate (an inverter, dlclkp and inverter) after the search gate,
  and its 2.6 ns of clock latency at the slow corner left -0.32 ns of setup slack on the code
  outputs; an OR-type gate on the same clock left -0.24 ns. The code register's gate now takes
  the free-running clock (setup slack 0.627 ns), which costs 3.2 uA in normal mode (25.8 uA).
- The forced-code bench took its reference from the operating point at 0 s, where every
  bootstrapped gate of the rebuilt pump is off, so it compared test-mode reads with a pump that
  carried no current (2.6 % at tt, 7.7 % at ss_cold). Fix: the reference is read at the end of
  the macro bench's static start of 2 us, and must agree within 1 nA with a read 100 ns earlier.
- The PFD bench gave up-to-down width skews of 2.9 ps at tt and 5.3 ps at ss_cold on the
  extracted core (limit 2 ps), with trim-mode skews of 2.9 and 5.5 ps. The complement lines of
  the down pairs were 6 to 9 ps wider than the up pairs', because the down gates carry about
  7 fF more wiring and the complement's end is a rise through the weaker PMOS. Fix: the PMOS of
  the main and replica dnb output inverters is 2.6 and 3.6 um (from 2.4 and 3.3). The skews are
  1.33, 2.5 and 1.01 ps at tt, ss_cold and ff_hot, and the trim-mode skews 0.2, 0.3 and 0.8 ps.
  Widening the main dn inverter's PMOS as well (2.55 um) gave 1.5 ps at tt but 6.9 ps at
  ss_cold, so it is not kept, and ss_cold stays 0.5 ps over (listed).

## Model bench

- The first pumped deck stepped the code while pumping and read the charge 30 ns after each
  step. The model's error came out at 0.50 % at tt, largest at codes 19 and 51, where bit 4
  had just turned on and bit 3 off. A code step of the drawn core settles over hundreds of ns,
  far longer than on the schematic. Fix: each code is held 300 ns with the clocks stopped
  before its three pulses, and the test-mode holds of the current deck last 400 ns.
- With the overlap taken from codes 0 and 32, the error grew steadily above code 32 to 0.23 %
  at code 63. The pumped charge is not exactly linear in the up current (its slope is 2.08 ns
  from code 0 to 32 and 2.05 ns from 32 to 63 at tt), and the order of the compared codes did
  not change it, so it is no drift of the run. Fix: the overlap comes from the two ends, codes 0
  and 63, and the compared codes lie between them. The error at tt is now 0.07 %.
- A 200 ps largest step cost 16,500 time points in the 3.3 us with the clocks stopped. The
  charge moved by no more than 0.005 fC against a 50 ps step, so the step is now left to the
  truncation error. Looser tolerances were tried to save time: reltol 1e-3 gave 0.17 % and the
  default trtol 0.12 % against 0.07 %, both from integration noise, so the deck keeps reltol
  1e-4 and trtol 1.

## Crossed corners and long sweeps

These were found by the runs outside CI (`doc/crossed_corners.md`, `doc/sweeps.md`) and are not
fixed yet; each stands in `signoff/pending`.

- The trim overlap fell to 1.544 ns at ff, 1.62 V, 110 C and to 1.673 ns at ss, 1.62 V, -20 C
  with low capacitors, against 1.7 ns. The stretch's ramp depends on the MIM capacitance and on
  the supply less the sense gate voltage, and the locked corners pair them so that they offset.
  A stretch that tracks neither (a ramp referred to a fixed fraction of a bias voltage, for
  example) is the likely fix.
- The up and down widths differed by 2.1 to 4.6 ps at every crossing against 2 ps, worst when
  cold with fast or slow silicon and a crossed supply or passives. The up and down lines form
  their pulses in different gates, whose delays do not track across the N to P strength ratio.
- The extracted main pump's down current, read alone with the up current in the dump, fell by
  3.5 % at 0.50 V at ss, 1.62 V, -20 C and by half at 0.30 V, while with both currents at the pin
  the mismatch stayed within 0.8 %. The dump follower is defined only from 0.4 V up, so it cannot
  take the 20 uA near the rail.
- The up current drooped above 0.95 V when hot at 1.62 V, so the mismatch reached 1.96 % at
  1.05 V at tt against 2 %, and the stretch range (0.40 to 1.20 V) failed on mismatch at every
  corner at 1.62 V.
- The whole macro at tt on the extracted core trimmed to code 28 against a best code of 32
  (code_error 4, residual 2.04 %), and every one of four mismatch seeds trimmed 3 to 5 codes low,
  all with Iup below Idn. The error is systematic in the replica's reading. The search timing has
  not been checked on the extracted core, and the PFD's width skew (2.9 ps at tt) and the pump's
  switching charge are both above their budgets, so the cause is not yet separated.

## Replica error after the switch-node fix

- After the switch-node fix the macro still trims 2 codes high at tt and ff_hot and 1 at
  ss_cold. The mismatch bench's nominal draw (`signoff sim signoff/blocks.toml mismatch --corner
  tt --samples 0`), which reads the replica's charge through an ammeter into its real node over
  one bit of the search at a fixed code, gives -0.044 fC a pulse beyond its DC current and a
  decision 0.09 % from the main pump's DC mismatch. The chain bench (`signoff sim
  signoff/blocks.toml chain --corner tt`), which steps the code as the search does, reads rep -
  vbuf after 16 pulses of -25.3, -15.8 and -7.9 mV at codes 31, 32 and 33, about 10 mV (0.19 fC a
  pulse, a code) below what the DC currents with the half cell off give, at every code alike. A
  scratch run of the replica on an ideal 0.125 pF node with ideal lines gave -0.16 fC a pulse in
  all against -0.03 fC with its output held, and -0.15 fC with its dump tied to the node by an
  ideal source, so the dump follower's lag is not the cause. Not found yet: the two benches
  disagree by about 0.15 fC a pulse, and neither accounts for the macro's two codes; the code
  steps and the swap of the two pumps, which the mismatch bench leaves out, are the next
  suspects (listed under trim_tt).

## Clean-clone runs

- In the first clean-clone run the mismatch bench failed on draw 8: its offset search read the
  comparator's last rising and falling thresholds between 30 and 130 ns into the dither, and
  in that draw the comparator had not yet toggled both ways there. Every mismatch row then
  gave no value. Fix: the thresholds are read between 130 and 230 ns; draws 1 to 8 all give
  figures (offset 0.52 mV, hysteresis 1.29 mV for draw 8).
- The Makefile ran the configurations one after another and stopped at the first that failed,
  so the blocks' failure kept cptrim from running at all, and the blocks alone took 34.7
  minutes of wall time and 183 CPU minutes. Fix: the three configurations run side by side to
  their own verdicts, each with its log in build/.
- The project's CI for commit 3960807 stopped at its 120-minute limit with cptrim still running
  (blocks took 97.43 minutes there against 84.73 in the clean-clone run of the same commit on
  the 8-core machine of this work). Each configuration ran on every core, so sixteen ngspice
  runs shared eight cores, and a codesweep run then took 89 CPU s against 75 s with eight at
  once and 63 s alone. A first fix gave cptrim a fixed five of the eight cores and the others
  three: in its clean-clone run (stopped after 64 minutes, when 17 of cptrim's 19 macro runs had
  ended) each macro run still took 17.8 to 20.9 minutes of wall time, against 12.85 CPU minutes
  alone, so eight runs at once cost about as much as sixteen for this deck, and cptrim's last
  runs would have had five cores while the blocks' three stood idle. Fix: cptrim may use every
  core and each other configuration half of them, so that twelve runs share the cores at most
  and a configuration near its end leaves its cores to the other. This does not bring the whole
  run near its CPU budget (`ci_cpu`), which needs fewer or cheaper simulations.
  The project's CI passed on commit dfd8a84, with this sharing, in 6984 s (116.4 minutes of its
  120); no clean-clone run of that commit ended here.
- The clean-clone run of 7877fd3, the first after the dump follower fix, ended SIGNOFF FAIL on
  blocks and cptrim only because nothing failed any more under two rows of `signoff/pending`:
  width_skew (0.38 to 1.04 ps) and residual_mismatch (1.42 % against 1.5 %). Both rows were
  taken off, and the run of 488b62f ended SIGNOFF OPEN with every figure the same.

## Held code and the dump follower's bias

- A code trimmed at 27 C, 1.8 V and then held gave Iup - Idn of 2.61 % at ss and 1.00 % at tt
  at -20 C, 1.62 V (held-code bench, `signoff sim signoff/blocks.toml heldcode`). Cause: the up
  reference in cp_bias still carried a copy of a PMOS steering switch between its unit switches
  and its cascode, left from the split-cascode pump. The rebuilt pump has no switch there, so
  the reference units ran 70 to 80 mV less drain voltage than the pump's. Cold at low supply
  the units sit near the edge of saturation, so the reference asked for more gate drive and the
  pump's up current rose. The macro bench trims and reads at the same corner, so each corner's
  trim absorbed the drift. Fix: the reference's units feed its cascode directly, as a pump's do;
  the sink side's copies of the down switch went too. The held code then stays within 0.21 %
  (ss), 0.20 % (tt) and 0.24 % (ff) at every end of the ranges, and the best code at 27 C, 1.8 V
  moved from 32 to 31.
- With tm_dn alone at ss, -20 C, 1.62 V the dump stood near 1.17 V whatever the output, 0.67 V
  above it at 0.50 V (single-current bench). Cause: the dump follower's 5 uA bias reached its
  diode through an NMOS switch with its gate at vdd and its source at the diode's gate, about
  0.8 V cold. It passed 2.4 uA, and the follower's output sink, five times its bias, could not
  take the 20 uA up current that tm_dn alone steers into the dump. How much of the down current
  then leaked through the off switches depended on their bootstrapped gates: 1 % at 0.50 V in
  this bench, 11 % with other line edges. Fix: the switch is a transmission gate, whose PMOS
  takes its drive from the bias node's own level.
- The single-current bench itself first read no down current at all. Its line source held the
  down line high from the start, because ngspice read `{1 - up_alone}*v(test)` inside a
  behavioural source as 1; the bench writes `(1 - {up_alone})*v(test)`. With five normal pulses
  before test mode the up pair's bootstrapped gates had not yet left the operating point's
  levels at ss, -20 C (they take about 20 pulses of 0.4 ns), so the bench gives 40.
- With its bias mended, the dump follower still loses the dump at both ends of the range cold.
  After a step to 0.40 V with tm_dn alone the NMOS input pair has no tail current, the output
  sink wins and the dump falls to 0.11 V; it returns only when out reaches 0.60 to 0.65 V
  (0.43 V from out at 0.50 V at every corner at -20 C). At 1.05 V the dump stands 45 to 62 mV
  above out. Two attempts on the schematic, neither kept: a low-threshold input pair (the top
  end got worse, dump 1.45 V at 1.05 V out), and a PMOS input pair summed into the mirror load
  through NMOS mirrors, which held the dump within 10 mV of out from 0.40 to 1.00 V at ss,
  -20 C but left the top end as it was and cost 10 uA. Both were listed (single_dump,
  dump_follower_range).
  The top end's cause: at ss, -20 C the follower's long PMOS mirror load (L 4) needs 1.27 V
  of source-gate voltage, so its diode node sits at 0.35 V and the NMOS pair leaves saturation
  above about 1.0 V. A mirror of L 2 and four fingers, the same area, held the dump within 1 mV
  of out up to 1.05 V with tm_dn alone on the schematic; with tm_up alone the output stage must
  then source 45 uA (the up current's 20 and its own 25 uA sink), and the dump stayed 28 mV low
  at 1.05 V. Neither change was in the layout then.
- Fix of both ends (commits "Dump follower: rail-to-rail input ..." and "Dump follower: tails
  halved ..."): a low-threshold PMOS pair (4/1, two fingers a side) beside the NMOS pair, its
  currents folded into the mirror load by NMOS mirrors; the mirror load at L 2 with four
  fingers; and an output PMOS of 20 fingers, which sources the 45 uA of tm_up alone within the
  gate drive that the NMOS pair leaves it at 1.05 V. The two follower rows became four in the
  layout. A standard-threshold PMOS pair held the range as well, but at tt, -20 C the dump had
  not settled at the bench's 0.40 V level: the 0.5 V step down to it overloads the follower with
  tm_dn alone (the output PMOS turns off while the dump slews on 5 uA), the dump undershoots to
  about 0.10 V, and on the drawn core at ss_cold it was back within 1 mV of out about 1.4 us
  after the step even with the low-threshold pair (1.6 us with the present tails). The bench holds that level 2.5 us; the other
  levels keep 1 us.
- The first cut of that fix (5 uA NMOS tail, 2.5 uA PMOS tail from its own 2.5 uA branch, 1 pF
  Miller capacitor) drew 7.5 uA more a running follower, and the macro at tt read 460.5 uA in
  trim mode, where both followers run, against 450 uA (444.5 uA before). With the NMOS tail at
  2.5 uA and the PMOS tail at 0.9 uA from a 0.65 uA branch the charge bench at tt went from
  2.73 to 13.4 fC on the drawn core: its 0.5 V points follow a 0.55 V output step within 130 ns,
  and the halved tails halved the slew. Fix: a 0.5 pF Miller capacitor and a nulling resistor
  of twice the length. At tt on the drawn core the macro then reads 445.0 uA in trim mode and
  215.2 uA in normal mode, and the charge bench 2.05 fC; the single bench gives 1.3 to 1.4 mV
  at ss_cold (`signoff sim` of each, commit "Dump follower: tails halved ..."). The follower's
  margin with 20 uA into the dump is 29 to 35 deg at ff_hot (AC run in ip/cp_pump.sp's comment).
  compliance_mismatch at 110 C stayed (2.81 % at tt), so the follower was not its cause.
  The PMOS pair's out-side gate and its wiring load out, which on the replica is its node: the
  mismatch bench weighs it at 0.327 to 0.332 pF against 0.30 pF before, and the chain's signal a
  code is 8.4 to 10.3 mV (chain_signal).
- After this change Magic wrote one junction perimeter of the unit array as `1.03024k`, which
  `scripts/merge_extracted.tcl` refused as not a number. It now reads SPICE scale suffixes, and
  its known-answer case carries two of them.
- The clean-clone run of ea8d7ff ended SIGNOFF FAIL on cptrim: the model bench at ss_cold gave
  no value, because its last segment (code 63, the up current in the dump, the sink alone at
  the pin) still moved by 64 nA over its last 200 ns against the model's 20 nA. With its bias
  mended the follower's output sink (25 uA) takes the 23 uA of code 63 with its output stage
  nearly off, and settles over microseconds; before, the dump rose to a throttled state that
  settled at once. Fix: the segment is held 5 us; the model bench then passes at every corner
  (0.147, 0.088 and 0.069 %). The follower's margin at code 63 is thin and is listed under
  dump_follower_ff_hot.

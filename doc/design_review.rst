Design review
=============

The plan of the macro was reviewed before design work began, and ten findings (R1 to R10)
changed it. A second reading of the plan added four cases (S1 to S4), and building the first
transistor cut added R11 and R12. This table keeps each finding with the fix that the design
carries and the run that covers it. Figures are from the schematic at typical unless the row
says otherwise; the run named in the last column reproduces them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - id
     - severity
     - failing case
     - fix
     - covering run and figure
   * - R1
     - blocker
     - Switch nodes of the main pump shared charge with cpout, 5.7 fC a trim pulse with the dump
       fixed at a divider.
     - The steering pair sits between each source and two cascodes, so cpout sees only the drain
       of its own cascode.
     - ``signoff sim signoff/blocks.toml charge``: the main pump's charge a 2 ns pulse against
       its DC mismatch at codes 0, 32, 63 and 0.5, 0.9, 1.05 V. The rebuilt pump (C1) leaves
       0.18 to 0.93 fC at 0.9 and 1.05 V at tt, and up to 9.2 fC at 0.5 V, against 0.12 fC
       (listed).
   * - R2
     - blocker
     - Charge sharing on the replica node leaked its signal back to vbuf.
     - No switch node touches the replica node, for the same reason as R1.
     - ``signoff sim signoff/blocks.toml chain --corner tt,ss_cold,ff_hot``: three bits of the
       search at the DC best code and either side, rep - vbuf at the strobe after 16 pulses, on
       the extracted core. The signal grows with the count at every corner, so no charge leaks
       back to vbuf, but it gives 8.8, 9.3 and 9.6 mV per code at tt, ss_cold and ff_hot against
       15 mV, because the replica node weighs 0.30 pF and a code step has not settled by the
       release. The replica reads Iup > Idn at all three codes at every corner, because its
       switching charge (0.5 fC a pulse at tt) outweighs a code (doc/failures.md).
   * - R3
     - blocker
     - Waking the replica kicked the shared bias lines.
     - The replica stays biased and conducts into its dump in normal mode; trim bits are
       steered, never opened. Off bits now go to a node that a cascode holds near the source
       node, so a code change moves no drain either.
     - The wake bench (C3 row below) steps en_trim and en_rep as the search does and reads the
       replica's charge over each bit's window and the main pump's return after done.
   * - R4
     - blocker
     - A transmission-gate precharge switch was off at ss, 1.62 V, -20 C.
     - Bootstrapped NMOS switch with a bootstrapped half-size dummy.
     - ``signoff sim signoff/blocks.toml precharge`` at every corner: rep - vbuf after three
       cycles from 0.35 and 1.45 V is 0.001 mV at tt and 0.035 mV at ss_cold.
   * - R5
     - major
     - Reading Iup and Idn one at a time pulled the dump to a rail.
     - The residual is read with tm_up and tm_dn both held and cpout at 0.9 V.
     - ``signoff sim signoff/blocks.toml forced``: with a code forced from reset, the pin current
       450 ns into test mode and 100 ns after a one-code step lies within 0.013 %, 0.037 % and
       0.010 % of 20 uA of the operating point at that code, at tt, ss_cold and ff_hot (row
       ``testmode_settle``, 0.05 %). After a trim the first cut takes longer, so the macro
       bench reads until two successive reads 100 ns apart agree within 1 nA: 1350 ns into
       test mode at tt, where the read lies 0.010 % from the DC value (doc/failures.md).
   * - R6
     - major
     - The mismatch budget left out the mean, and the unit fingers were too narrow.
     - 5 um2 units (0.5/10), 1000 um2 up source, 800 um2 sink, 0.3 LSB systematic target.
     - ``residual_mismatch`` row of ``signoff/cptrim.toml`` with 16 fixed seeds, and ``make
       sweeps SEEDS=64`` for 64. Four seeds at tt on the extracted core gave a residual mean of
       1.89 %, sigma 0.68 % (mean + 3 sigma 3.94 %) and code offsets of -3 to -5
       (doc/sweeps.md). The 64-seed run has not been made (listed).
   * - R7
     - major
     - The headroom stack was checked only cold.
     - Sink and cascode near gm/Id 12 at 27 C; the cascode bias stacks copy the cascode at its
       density, so the margin follows the corner.
     - Compliance bench at 1.62 V, -20 and 110 C at every corner: each current moves at most
       0.23 % from 0.50 to 1.05 V.
   * - R8
     - major
     - The CPU budget priced the macro on the schematic at default tolerances.
     - 5 CPU minutes for one extracted macro run.
     - The extracted macro run at tt takes 10.9 CPU minutes on a shared machine (C4 row below);
       the schematic run took 5.8 on the first cut. The tolerances were checked on the first cut
       against a run at ten times tighter tolerances (README).
   * - R9
     - major
     - Clock gating in idle starved the trim_en and reset synchronisers.
     - Synchronisers and the trim_en edge flop run on the free-running clock; only the search
       registers are gated.
     - ``tclsh tests/rtl/run.tcl tb_wake``: trim_en at 90 phases against clk (41 within 20 ps
       of a rising edge), done within 135 cycles every time.
   * - R10
     - minor
     - ref carried the logic's clock load and fb did not.
     - Identical input buffers, and fb's carries a dummy of the clkbuf_1 input and its wire.
     - ``signoff sim signoff/blocks.toml pfd``: ref to fb arrival skew at the flops is 0.01 ps
       or less at every corner. ``make fb-dummy`` runs the macro at tt on the extracted core
       with and without the dummy: code_error 4 and 5 (trimmed codes 28 and 27 against a best
       code of 32), so the dummy moves the code by one on a macro that misses the row either
       way (doc/sweeps.md).
   * - S1
     - blocker
     - In a PLL the trim would read phase error as mismatch (10 ps is one LSB).
     - In trim mode the PFD clocks both flops from the buffered ref through matched
       multiplexers, switched while both inputs are low.
     - PFD bench with fb 0.3 ns late in trim mode: up and down widths differ by 0.45 ps or less.
       The macro bench trims with fb 30 ps late and slipping 0.2 ps a cycle.
   * - S2
     - major
     - Compliance was judged at the DC best code, not at the code the search reaches.
     - The compliance bench sweeps the best code and both neighbours and reports the worst.
     - Compliance rows of ``signoff/cptrim.toml``.
   * - S3
     - major
     - The specification powers the replica down in normal mode; the plan keeps it conducting.
     - The replica pump parks with its lines low and its sources at the rails, and its
       follower, the buffer and the comparator are switched off. The main pump parks at the same
       moment, so the kick cancels (C3).
     - Scratch run with an ammeter on each block in normal mode at tt: repnode, buffer and
       comparator draw under 1 nA, the core 54 uA (the main pump and its follower).
   * - S4
     - major
     - Supply current figures left out the logic.
     - The macro bench adds the flow's estimate for the logic, 25.8 uA in normal mode and
       106.7 uA in trim, since the trial code and code registers have their own clock gates.
     - ``idd_normal`` and ``idd_trim`` rows.
   * - R11
     - blocker
     - With fixed cascode gates, the off cascode keeps conducting after its switch opens and its
       source node falls; recharging it at the next edge disturbs the source node, and up and
       down do this differently. At typical each 2 ns pulse carried about 0.7 fC more than
       (Iup - Idn) x 2 ns, 3 to 4 LSB, and the first whole-macro run trimmed 4 codes low.
     - First cut: feedthrough dummies on the cascode source nodes, 3.9 pF on the up source node,
       a 3.5-unit cell that is off in the replica while it decides, and the replica pumping
       through precharge and decide so it is in steady state when the 16 pulses start.
       Steering at the cascode gates, which removes the mechanism, is open (listed).
     - Macro bench ``code_error``: 1 code at tt and ss_cold, 2 at ff_hot at typical. The charge bench gives the main
       pump's remaining error (R1 row above).
   * - R12
     - major
     - The kit draws mismatch from ``mult``, not ``m``, so an ``m=168`` source had the mismatch
       of one unit.
     - Every multiple device carries ``mult`` equal to ``m``.
     - ``untrimmed_mismatch`` and ``residual_mismatch`` rows.

Changes review and pump review
------------------------------

The first cut's replica misread the mismatch by 1 to 6 codes over corners and draws, and the
plan was changed and reviewed twice more (C1 to C5, then P1 to P5 on the changed pump). The
rebuilt pump carries every fix below, except the raised bias drive of C3, which a swap of the two
pumps replaces. Figures are from the drawn core's merged extraction in ``signoff sim`` runs, or
from the scratch runs that doc/failures.md names.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - id
     - severity
     - failing case
     - fix
     - covering run and figure
   * - C1
     - blocker
     - Two cascodes on one source node stepped with the output-to-dump voltage at every pulse.
     - One cascode a source, a bootstrapped NMOS steering pair at its drain, and a two-stage
       follower in the pump that holds the dump at the pump's own output, with 1.5 pF on it.
     - ``signoff sim signoff/blocks.toml charge``: the main pump's charge a 2 ns pulse beyond
       its DC mismatch is 2.05 fC at tt, 25.1 fC at ss_cold and 0.44 fC at ff_hot (listed;
       clean-clone CI run); the bench's 0.5 V points follow its 0.55 V output step within 130 ns,
       so the dump follower's settling enters the figure. With ideal lines and 20 ps overlap the pulse carries -0.02 fC at 0.9 V (scratch
       run, doc/failures.md).
   * - C2
     - blocker
     - Threshold mismatch between the two cascodes put a random charge on every pulse.
     - Removed with the second cascode (C1).
     - Mismatch bench, 16 draws at tt (section below): the replica's charge a pulse has a sigma
       of 0.105 fC against 0.79 fC in the first cut, and the decision's sigma is 0.267 % against
       1.84 %. Both still miss their rows (listed).
   * - C3
     - major
     - The bias lines did not settle within the wake or after done.
     - No raised drive. The main pump parks at the moment the replica starts and returns at
       done, so the two pumps' channel charges on vbp and vbn cancel. The replica's follower
       wakes with en_trim, six cycles before its pump.
     - ``signoff sim signoff/blocks.toml wake``: the replica's charge over each bit's window
       lies within 0.087 % of its steady value at tt and 0.72 % at ss_cold, and the main pump is
       0.22 % at tt and 0.49 % at ss_cold from its value before the trim 40 cycles after done,
       against 0.05 % for both (listed; clean-clone CI run for ss_cold).
   * - C4
     - major
     - The macro's CPU time rested on a wrong device count.
     - The second core left the long transient, the deck runs 217 cycles, and the core is
       simulated as its own merged extraction.
     - One extracted macro run at tt takes 10.9 CPU minutes with 8 to 12 runs sharing the 8
       cores (``signoff sim signoff/cptrim.toml macro --corner tt``), against 5 (listed).
   * - C5
     - major
     - A passive copy of the cascode bias could not drive switched cascode gates.
     - Moot: no cascode gate is switched.
     - None needed.
   * - P1
     - blocker
     - Steering switches at the output's voltage do not turn on at ss_cold.
     - NMOS pairs whose gates are bootstrapped by 60 fF MIM capacitors from the PFD lines and
       restored to the dump by cross-coupled pairs, with bootstrapped half-size dummies.
     - Macro at ss_cold (``signoff sim signoff/cptrim.toml macro --corner ss_cold``): trimmed
       code 28 against a best of 27, residual 0.585 %.
   * - P2
     - major
     - During a phase error the dump carries a whole 20 uA.
     - 1.5 pF MIM on each dump and a follower with a 25 uA output sink and a 20-finger PMOS source.
     - Linearity bench at every corner (README).
   * - P3
     - blocker
     - The replica reached its working point only at the first precharge.
     - prech is held from the start of the wake, so rep and the replica's dump sit at vbuf while
       the lines settle; the replica pump starts six cycles into the wake.
     - Wake bench and macro bench (C3 row, README).
   * - P4
     - major
     - The macro deck could not hold its own reads.
     - Without raised drive nothing ends after done. The deck runs 217 cycles, so idd_normal is
       read at least 40 cycles after done, and the residual is read in test mode once two
       successive reads 100 ns apart agree within 1 nA.
     - Macro bench: at tt done comes 158.3 cycles after trim_en and the residual settles 850 ns
       into test mode.
   * - P5
     - blocker
     - The extracted macro alone would exceed the whole CI budget.
     - ``make extracted`` merges the extraction's 1,360 fingers into 202 devices with mult and
       keeps its 1,777 capacitors; every bench of ``signoff/cptrim.toml`` and
       ``signoff/blocks.toml`` simulates it through signoff's ``extracted`` key.
     - CI times printed by ``.ci/run`` (README).
   * - D1
     - blocker
     - On the drawn core one down switch's gate coupled 2.4 fF onto the switch node and the
       other 1.0 fF, so each pulse carried 1.48 fC and the macro trimmed 4 codes low at tt.
     - The down switches sit side by side after the cascode, so both gates lie beside a
       switch-node stub (1.3 and 1.8 fF).
     - Scratch run with ideal lines: -0.02 fC a pulse. Macro at tt: trimmed code 34 against a
       best of 32, residual 0.96 % (code error listed).
   * - D2
     - major
     - An operating point can leave a PFD flop set, and a line that starts high never kicks its
       bootstrap. At ff_hot the up flop started set, the up switch stayed off through the macro
       bench's static start, cpout fell to ground and the search ended at code 0.
     - The benches that start in static test mode clear both flops with ``.ic``, as the first
       clock edges would.
     - Macro at ff_hot (README).
   * - H1
     - major
     - A code held from 27 C, 1.8 V drifted to 2.61 % at ss, -20 C, 1.62 V.
     - The up reference lost its leftover steering-switch copy.
     - ``heldcode``: within 0.24 % at every end.
   * - H2
     - major
     - Cold at 1.62 V the follower lost the dump: its bias switch starved it, its input pair
       ran out of range.
     - Transmission-gate bias switch; rail-to-rail input; 20-finger output PMOS.
     - ``single``: dump within 1.6 mV of out at every corner.

Replica decision under mismatch
-------------------------------

The mismatch-breakdown bench prints, for one mismatch draw, every error that moves the
replica's decision and the shift that each gives the main pump's mismatch at the code where
the decision flips. A share is given in % of 20 uA, and 0.5 % is one code. The DC currents of
both pumps are read in test mode with their outputs held at 0.9 V. The switching charge is the
mean over the 16 pulses of one bit of the search (three pulses precharged, then release), and
the width skew is read at the replica's switch gates over the last eight of them. The precharge
error is read 20 ns after release, and the comparator's offset in place by a search that
dithers rep about its two thresholds. The table comes from
``signoff sim -j 2 signoff/blocks.toml mismatch --corner tt --samples 16`` (seeds 1 to 16,
typical corner), with cp_core as its merged extraction and the other blocks as schematics. The
draws were run before the down switches were reordered (D1) and the PFD's down complement lines
strengthened, so the replica's mean charge a pulse has changed since: the macro now trims 2 codes
high at tt where these draws predict about 2.5 codes low.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 14

   * - figure
     - mean
     - sigma
     - worst
     - draw
   * - DC best code of the main pump
     - 32.06
     - 0.85
     - 34
     - 1
   * - main pump DC mismatch at code 32 (%)
     - -0.09
     - 0.38
     - -0.77
     - 1
   * - main pump DC mismatch at its best code (%)
     - -0.06
     - 0.16
     - -0.24
     - 7
   * - replica DC mismatch at that code, half cell off (%)
     - -0.26
     - 0.31
     - -0.79
     - 16
   * - replica's charge a pulse beyond its DC mismatch (fC)
     - 0.514
     - 0.105
     - 0.724
     - 8
   * - the same, pulses 9 to 16 against 1 to 8 (fC)
     - 0.012
     - 0.022
     - 0.054
     - 5
   * - replica's up against down width (ps)
     - -1.74
     - 3.49
     - -7.41
     - 12
   * - rep - vbuf after release (mV)
     - -0.18
     - 0.15
     - -0.40
     - 4
   * - comparator offset (mV)
     - -0.41
     - 1.01
     - -1.81
     - 16
   * - comparator hysteresis (mV)
     - 2.08
     - 0.44
     - 2.81
     - 13
   * - replica node (fF)
     - 299.7
     - 2.7
     - 305.2
     - 3
   * - share: main against replica DC mismatch, like for like (%)
     - -0.05
     - 0.27
     - -0.49
     - 4
   * - share: replica's half cell, less the half code (%)
     - 0.006
     - 0.012
     - 0.023
     - 10
   * - share: replica's switching charge, less width skew (%)
     - -1.31
     - 0.26
     - -1.89
     - 8
   * - share: width skew (%)
     - 0.08
     - 0.17
     - 0.35
     - 12
   * - share: precharge release (%)
     - 0.008
     - 0.007
     - 0.018
     - 10
   * - share: comparator offset (%)
     - -0.02
     - 0.05
     - -0.08
     - 2
   * - replica's decision, the sum of the last five shares (%)
     - -1.23
     - 0.27
     - -1.77
     - 8

The rebuilt pump cuts the spread of the decision from 1.84 % to 0.27 % sigma, but that is still
nearly twice the 0.15 % budget, and the switching charge now mostly shifts it. The replica adds
0.51 fC a pulse (2.6 LSB) beyond (Iup - Idn) x its width, with a sigma of 0.105 fC against
0.03 fC, so a trim would land about 2.5 codes below the DC best code. Its share of the spread
(0.26 %) and the width skew's (0.17 %, from 3.5 ps sigma at the replica's switch gates) are the
largest. The comparator (0.05 %) and the precharge release (0.007 %) are small, and the
main-to-replica DC mismatch (0.27 % sigma) was within its 0.3 % row; after the dump follower
fix, which added devices to each pump and so moved every mismatch draw, it is 0.31 % (listed). The replica node is 0.30 pF
against the plan's 0.18 pF, so each code gives less signal (replica chain, R2).

On the first cut (split-cascode pump, schematic, the same 16 seeds) the decision had a sigma of
1.84 %, the replica's switching charge 0.79 fC sigma and a mean of -0.08 fC with its
compensation cell, and the trimmed codes spread from 25 to 38. The covering rows are in
``signoff/blocks.toml`` (``decision_spread``, ``main_replica_mismatch``,
``replica_charge_spread``, ``replica_charge``, ``replica_width_mismatch``, ``release_mismatch``
and ``comparator_offset``), and the missed ones are in ``signoff/pending``.

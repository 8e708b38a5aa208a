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
       its DC mismatch at codes 0, 32, 63 and 0.5, 0.9, 1.05 V. The worst of the nine points is
       2.5 fC at typical and 2.8 fC at ff_hot against a 0.12 fC budget, so the row is listed.
       The dump no longer reaches cpout, but the cascodes' own switching charge remains (R11).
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
     - Not run as its own bench yet (listed). A code step of the main pump settles with a
       25 ns time constant in a scratch run, so the macro bench's code sweep reads each code
       100 ns after its step.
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
     - ``residual_mismatch`` row of ``signoff/cptrim.toml`` with 16 fixed seeds. The 64-seed
       make target is not built (listed).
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
     - The schematic macro run at tt takes 5.8 CPU minutes (``signoff sim signoff/cptrim.toml
       macro --corner tt --samples 0``), down from 14.5. The trimmed code is that of a run at
       ten times tighter tolerances, the residual and the code sweep lie within 0.001 % of it,
       and the supply currents within 1.1 uA. Nothing is extracted yet; both are listed.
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
       or less at every corner. code_error with and without the dummy is not run (listed).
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
     - Not built: powering it down brings back R3's kick. Listed in ``signoff/pending``.
     - The macro bench's normal-mode current includes the parked replica.
   * - S4
     - major
     - Supply current figures left out the logic.
     - The macro bench adds the plan's 20 uA allowance for the logic to both figures. The
       flow estimates 22.6 uA in normal mode and 144 uA in trim, which the macro bench does not
       take yet (listed).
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
typical corner), with cp_core as its merged extraction and the other blocks as schematics.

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
main-to-replica DC mismatch (0.27 % sigma) is within its 0.3 % row. The replica node is 0.30 pF
against the plan's 0.18 pF, so each code gives less signal (replica chain, R2).

On the first cut (split-cascode pump, schematic, the same 16 seeds) the decision had a sigma of
1.84 %, the replica's switching charge 0.79 fC sigma and a mean of -0.08 fC with its
compensation cell, and the trimmed codes spread from 25 to 38. The covering rows are in
``signoff/blocks.toml`` (``decision_spread``, ``main_replica_mismatch``,
``replica_charge_spread``, ``replica_charge``, ``replica_width_mismatch``, ``release_mismatch``
and ``comparator_offset``), and the missed ones are in ``signoff/pending``.

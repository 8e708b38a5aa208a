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
     - ``signoff sim signoff/blocks.toml chain``: three bits of the search at the DC best code
       and either side, rep - vbuf at the strobe after 16 pulses. The signal grows with the
       count and gives 15.2, 10.6 and 18.0 mV per code at tt, ss_cold and ff_hot against
       15 mV, so no charge leaks back to vbuf, but ss_cold misses the row. The decision at the
       code above the best has the wrong sign at every corner, because the compensation cell
       does not match the replica's switching charge there and that charge still drifts
       through each bit after a code step (doc/failures.md).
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
the decision flips. A share is given in % of 20 uA, and 0.5 % is one code. The switching charge
is read in periodic steady state with the outputs held at 0.9 V, the width skew at the replica's
switch gates, the precharge error 20 ns after release, and the comparator's offset in place by
a search that dithers rep about its two thresholds. The table comes from
``signoff sim -j 2 signoff/blocks.toml mismatch --samples 16`` on the first cut's schematic
(seeds 1 to 16, typical corner).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 14

   * - figure
     - mean
     - sigma
     - worst
     - draw
   * - DC best code of the main pump
     - 28.3
     - 0.79
     - 30
     - 1
   * - main pump DC mismatch at code 32 (%)
     - 1.84
     - 0.30
     - 2.30
     - 6
   * - replica's charge a pulse beyond its DC mismatch (fC)
     - -0.08
     - 0.79
     - -1.58
     - 14
   * - main pump's charge a pulse beyond its DC mismatch (fC)
     - 0.51
     - 1.28
     - 3.24
     - 15
   * - replica's up against down width (ps)
     - 0.68
     - 2.33
     - 4.80
     - 5
   * - rep - vbuf after release (mV)
     - 0.01
     - 0.13
     - -0.21
     - 15
   * - comparator offset (mV)
     - 0.17
     - 0.87
     - 2.03
     - 5
   * - comparator hysteresis (mV)
     - 0.79
     - 0.19
     - 1.24
     - 7
   * - share: main against replica DC mismatch, like for like (%)
     - 0.06
     - 0.26
     - 0.53
     - 3
   * - share: replica's compensation cell, less the half code (%)
     - 1.72
     - 0.02
     - 1.76
     - 15
   * - share: replica's switching charge, less width skew (%)
     - 0.22
     - 1.87
     - 3.77
     - 14
   * - share: width skew (%)
     - -0.03
     - 0.11
     - -0.23
     - 5
   * - share: precharge release (%)
     - 0.00
     - 0.004
     - 0.007
     - 15
   * - share: comparator offset (%)
     - 0.01
     - 0.03
     - 0.07
     - 5
   * - replica's decision, the sum of the last five shares (%)
     - 1.91
     - 1.84
     - 5.40
     - 14

The replica's own switching charge sets the spread. Its share has a sigma of 1.87 % (3.7
codes), against 0.26 % for the main-to-replica DC mismatch, 0.11 % for width skew and 0.03 %
for the comparator, and the decision's sigma of 1.84 % is twelve times the 0.15 % budget.
Without mismatch the same pulse carries +0.66 fC, which the 3.5-unit compensation cell was sized
to cancel, but over the draws its mean is -0.08 fC, so the cell leaves the decision 1.9 % high
on average. The main pump's charge spreads the same way. This is changes review C2's mechanism,
and the single-cascode pump with a dump follower removes it. The covering rows are in
``signoff/blocks.toml`` (``decision_spread``, ``main_replica_mismatch``,
``replica_charge_spread``, ``replica_charge``, ``replica_width_mismatch``, ``release_mismatch``
and ``comparator_offset``), and the missed ones are in ``signoff/pending``.

# Crossed corners

Every figure on this page comes from one run of `signoff run sweeps/crossed.toml -j 3 --out
build/crossed` (what `make crossed` runs, there with `-j 2`) on the circuits of the commit "Dump
follower: tails halved ...", 18 minutes of wall time and 46 CPU minutes on an 8-core machine
that other simulations shared. An earlier run, on the tree of "PFD: cross-coupled nand pair on
every output pair", is summed up at the end.

The locked corners pair slow silicon with the low supply, the cold end and high resistors and
capacitors (ss_cold), and fast silicon with the high supply, the hot end and low passives
(ff_hot). Several blocks lean on that pairing: the PFD's trim stretch, for example, lets the low
supply of ss_cold offset its high capacitance and slow gates. The specification allows every
combination inside 1.62 to 1.98 V and -20 to 110 C, so each block's shortest bench is also run
where the terms pull the other way. These runs are not part of CI. `make crossed` runs them with
`signoff run sweeps/crossed.toml -j 2` into `build/crossed`, where `spec/table.md` and
`spec/values.csv` hold the verdicts and figures.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_low_hot | ss | 1.62 V | 110 C | typical |
| ff_low_hot | ff | 1.62 V | 110 C | typical |
| ff_high_cold | ff | 1.98 V | -20 C | typical |
| ss_cold_rclow | ss | 1.62 V | -20 C | low |
| ff_hot_rchigh | ff | 1.98 V | 110 C | high |

The rows in `sweeps/crossed.toml` are copies of those in `signoff/blocks.toml` and
`signoff/cptrim.toml`, with the same limits. The benches are the project's own (`benches/`),
unchanged.

## Results

The pump core in the codesweep and charge benches is the drawn core's merged extraction (`make
extracted`). Every other block (PFD, bias, buffer, comparator, replica node and the kit's
standard cells) is its schematic, which is why signoff labels every row "schematic". A figure
in bold misses its row.

| bench | row | limit | ss_low_hot | ff_low_hot | ff_high_cold | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| pfd | overlap (ns) | 0.25 to 0.6 | 0.594 | 0.392 | 0.285 | 0.598 | 0.303 |
| pfd | overlap_trim (ns) | 1.7 to 2.3 | **1.687** | **1.554** | 1.860 | **1.588** | 2.102 |
| pfd | width_skew (ps) | <= 2 | 0.81 | 1.00 | 0.79 | 0.28 | 0.92 |
| pfd | trim_skew (ps) | <= 2 | 0.40 | 0.70 | 0.20 | 0.00 | 0.70 |
| pfd | steer_cross (%) | >= 50 | 63.1 | 60.4 | 52.8 | 55.8 | 56.9 |
| pfd | main_parked (mV) | <= 100 | 0.03 | 0.07 | 0.04 | 0.02 | 0.12 |
| pfd | replica_parked (mV) | <= 100 | 0.006 | 0.048 | 0.007 | 0.005 | 0.076 |
| precharge | precharge_error (mV) | <= 1 | 0.0038 | 0.0019 | 0.0002 | 0.0003 | 0.0019 |
| precharge | precharge_release (mV) | <= 1 | 0.061 | 0.203 | 0.080 | 0.010 | 0.301 |
| comparator | decision_time (ns) | <= 1.5 | 1.109 | 0.830 | 0.462 | 1.009 | 0.547 |
| comparator | preamp_gain (V/V) | >= 10 | 65.0 | 76.0 | 114.4 | 69.0 | 99.6 |
| comparator | kickback (mV) | <= 1 | 0.016 | 0.018 | 0.021 | 0.033 | 0.015 |
| comparator | rail_sense (flag) | 1 | 1 | 1 | 1 | 1 | 1 |
| buffer | buffer_pm (deg), worse load | >= 60 | 81.1 | 82.6 | 91.0 | 80.5 | 90.4 |
| codesweep | step_min (%) | >= 0.4 | 0.464 | 0.472 | 0.462 | 0.459 | 0.471 |
| codesweep | step_max (%) | <= 0.6 | 0.522 | 0.526 | 0.527 | 0.513 | 0.530 |
| codesweep | trim_cover (%) | >= 12 | 15.36 | 15.39 | 15.41 | 15.26 | 15.42 |
| codesweep | untrimmed (%) | reported | 0.30 | 0.34 | 0.30 | 0.37 | 0.39 |
| charge | switching_charge (fC) | <= 0.12 | **24.8** | **4.03** | **1.79** | **41.2** | **2.85** |
| charge | normal_charge (fC) | <= 0.2, stretch | **6.04** | **0.78** | **0.81** | **12.2** | **1.73** |

The comparator, buffer, precharge, trim array and parked lines hold at every crossing with
margin. The normal-mode overlap passes only just at ss_cold_rclow (0.598 ns against 0.6 ns),
and the lowest steering crossing is 52.8 % at ff_high_cold against 50 %. The PFD's skews, which
missed at every crossing in the earlier run, now hold at all five (the down-line fix).

## The locked corners in the clean-clone run

To tell a crossing's failure from one that the locked corners share, the same rows at the
locked corners come from the clean-clone run of `.ci/run` on commit 7877fd3 (`signoff run
signoff/blocks.toml`, which ended SIGNOFF FAIL only for two rows of `signoff/pending` that nothing
failed under any more), on the same circuits and netlists.

| bench | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pfd | overlap (ns) | 0.25 to 0.6 | 0.394 | 0.596 | 0.304 |
| pfd | overlap_trim (ns) | 1.7 to 2.3 | 1.705 | 1.768 | 1.771 |
| pfd | width_skew (ps) | <= 2 | 0.81 | 0.38 | 1.04 |
| pfd | trim_skew (ps) | <= 2 | 0.35 | 0.10 | 0.70 |
| pfd | steer_cross (%) | >= 50 | 58.2 | 54.2 | 58.3 |
| charge | switching_charge (fC) | <= 0.12 | **2.05** | **25.1** | **0.44** |
| charge | normal_charge (fC) | <= 0.2, stretch | **1.10** | **5.66** | **0.98** |

The trim overlap holds at every locked corner, but by 5 ps at tt, so the crossings that shorten
it miss. The switching charge misses at the locked corners as well, and ss_cold_rclow (41.2 fC)
is the one crossing worse than every locked corner.

## What failed and why

**Trim overlap.** The stretch is a 9.7 fF MIM ramp discharged by 10 uA down to the gate voltage
of a sense device, so its length goes with the capacitance and with the supply less that
voltage, and the gates after it add their own delay. At the locked corners these terms offset.
At ff_low_hot the fast gates and the low supply both shorten it (1.554 ns), at ss_cold_rclow
the low capacitance does what the high one offsets at ss_cold (1.588 ns), and at ss_low_hot the
hot end shortens it (1.687 ns). The plan counts every replica error at the shortest overlap of
1.7 ns, where one LSB gives 15 mV after 16 cycles; at 1.554 ns the signal is about 9 % smaller.
The stretch's own bias comes from the bench's ideal 10 uA, so its tolerance is not in these
figures. Listed as crossed_trim_overlap.

**Switching charge.** The main pump puts 1.79 to 41.2 fC a 2 ns trim pulse beyond its steady
test-mode current, against 0.12 fC, and 0.78 to 12.2 fC a cycle in normal mode. The row misses
at the locked corners too (`blocks:spec:switching_charge`). The bench's 0.5 V points follow a
0.55 V output step within 130 ns, so the dump follower's settling enters them, and slow silicon
gives the most: 24.8 and 41.2 fC at the two ss crossings against 1.79 to 4.03 fC at the three ff
ones. In the earlier run, with the first dump follower, the crossings gave 9.0 to 25.0 fC.
Listed as crossed_switching_charge.

## What was not run

The macro, linearity, compliance, forced, wake, chain, single, heldcode and mismatch benches
were not run at the crossings (crossed_benches). No bench failed to run.

## The earlier run

A run of the same configuration on the tree of the commit "PFD: cross-coupled nand pair on
every output pair" (36 minutes on two cores) missed the trim overlap at ff_low_hot (1.544 ns)
and ss_cold_rclow (1.673 ns), the width skew and trim skew at every crossing (2.10 to 4.64 ps,
as the locked tt and ss_cold did then), and the switching charge at every crossing (9.0 to
25.0 fC). Two traps of that run stay worth knowing:

**Precharge error, a tool trap.** The first run failed the precharge_error row although every
figure is below 0.004 mV against 1 mV: signoff's unit guard takes a value so far below its limit
for one printed without its prefix. The bench prints millivolts as its names say, so the row's
copy in `sweeps/crossed.toml` lists both figures in the bench's `as_printed`. A second run of
that bench alone (`signoff sim sweeps/crossed.toml precharge -j 2`) met both rows at all five
crossings with the same figures. The precharge bench in `signoff/blocks.toml` has no
`as_printed` either, so its rows fail in CI at any corner where the error falls this low.

**Untrimmed mismatch at ss_cold_rclow.** The extracted main pump's untrimmed mismatch is 2.61 %
there (best code 27), against 0.34 % or less at the other crossings. The row is reported and has
no limit, and the reach of 15.7 % covers it. The locked ss_cold gives the same 2.61 % and code
27 (`doc/sweeps.md`), so it comes from slow silicon at the cold end and the low supply, not from
the passives. ss_low_hot, the same silicon and supply when hot, gives 0.12 %. The cause was
found later. The up reference in cp_bias carried a steering-switch copy that the pump no longer
has, and its drop left the reference units 70 to 80 mV less drain voltage than the pump's
(doc/failures.md, "Held code and the dump follower's bias"). The copy has been removed, and
the run above gives 0.37 % there.

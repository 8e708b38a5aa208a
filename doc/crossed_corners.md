# Crossed corners

All runs on this page were made on the tree of the commit "PFD: cross-coupled nand pair on every
output pair", before the down switches of the drawn core were reordered and the PFD's down
complement lines strengthened (doc/failures.md, "Extracted core and supply current"). On the
present tree the macro at tt trims to 33 against a best of 31 (README), and the PFD's skews are
1.02 to 2.215 ps over the three corners. The bias reference fix, which came after these runs,
moved the untrimmed mismatch at ss_cold from 2.61 % to 0.37 % and the best code to 31 at every
locked corner.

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

Every figure below comes from one run of `make crossed` (`signoff run sweeps/crossed.toml -j 2`,
36 minutes on two cores of a shared machine) on the circuits and benches of the commit "PFD:
cross-coupled nand pair on every output pair". The pump core in the codesweep, charge and pfd
benches is the drawn core's merged extraction (`make extracted`). Every other block (PFD, bias,
buffer, comparator, replica node and the kit's standard cells) is its schematic, which is why
signoff labels every row "schematic". A figure in bold misses its row.

| bench | row | limit | ss_low_hot | ff_low_hot | ff_high_cold | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| pfd | overlap (ns) | 0.25 to 0.6 | 0.579 | 0.380 | 0.275 | 0.585 | 0.293 |
| pfd | overlap_trim (ns) | 1.7 to 2.3 | 1.707 | **1.544** | 1.849 | **1.673** | 2.085 |
| pfd | width_skew (ps) | <= 2 | **2.72** | **2.31** | **4.08** | **4.64** | **2.10** |
| pfd | trim_skew (ps) | <= 2 | **2.95** | **2.40** | **2.80** | **4.40** | **2.10** |
| pfd | steer_cross (%) | >= 50 | 61.3 | 58.5 | 50.2 | 53.4 | 56.0 |
| pfd | main_parked (mV) | <= 100 | 0.7 | 1.0 | 1.1 | 0.7 | 1.3 |
| pfd | replica_parked (mV) | <= 100 | 0.8 | 1.2 | 1.1 | 0.8 | 1.6 |
| precharge | precharge_error (mV) | <= 1 | 0.0038 | 0.0019 | 0.0002 | 0.0003 | 0.0019 |
| precharge | precharge_release (mV) | <= 1 | 0.061 | 0.203 | 0.080 | 0.010 | 0.301 |
| comparator | decision_time (ns) | <= 1.5 | 1.109 | 0.830 | 0.462 | 1.009 | 0.547 |
| comparator | preamp_gain (V/V) | >= 10 | 65.0 | 76.0 | 114.4 | 69.0 | 99.6 |
| comparator | kickback (mV) | <= 1 | 0.016 | 0.018 | 0.021 | 0.033 | 0.015 |
| comparator | rail_sense (flag) | 1 | 1 | 1 | 1 | 1 | 1 |
| buffer | buffer_pm (deg), worse load | >= 60 | 81.1 | 82.6 | 91.0 | 80.5 | 90.4 |
| codesweep | step_min (%) | >= 0.4 | 0.454 | 0.463 | 0.452 | 0.460 | 0.463 |
| codesweep | step_max (%) | <= 0.6 | 0.528 | 0.529 | 0.530 | 0.534 | 0.533 |
| codesweep | trim_cover (%) | >= 12 | 15.43 | 15.42 | 15.42 | 15.66 | 15.43 |
| codesweep | untrimmed (%), best code | reported | 0.12, 32 | 0.34, 33 | 0.11, 32 | 2.61, 27 | 0.13, 32 |
| charge | switching_charge (fC) | <= 0.12 | **19.9** | **9.0** | **9.7** | **25.0** | **13.1** |
| charge | normal_charge (fC) | <= 0.2, stretch | **9.9** | **7.8** | **8.1** | **19.5** | **11.3** |

The comparator, buffer, trim array and parked lines hold at every crossing with margin. Two rows
pass only just: the normal-mode overlap reaches 0.585 ns at ss_cold_rclow against 0.6 ns, and
the lowest steering crossing is 50.2 % at ff_high_cold against 50 %.

## The locked corners on the same tree

To tell a crossing's failure from one the locked corners share, the PFD and charge benches were
also run at the locked corners (`signoff sim signoff/blocks.toml pfd charge --corner
tt,ss_cold,ff_hot -j 2`), on the same tree and netlists.

| bench | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pfd | overlap (ns) | 0.25 to 0.6 | 0.383 | 0.581 | 0.294 |
| pfd | overlap_trim (ns) | 1.7 to 2.3 | **1.697** | 1.864 | 1.759 |
| pfd | width_skew (ps) | <= 2 | **2.88** | **4.90** | 1.99 |
| pfd | trim_skew (ps) | <= 2 | **2.70** | **5.30** | 1.90 |
| pfd | steer_cross (%) | >= 50 | 56.2 | 51.9 | 57.5 |
| charge | switching_charge (fC) | <= 0.12 | **10.3** | **27.9** | **7.6** |
| charge | normal_charge (fC) | <= 0.2, stretch | **8.6** | **23.3** | **6.2** |

The present PFD already misses width_skew and trim_skew at tt and ss_cold, and overlap_trim at
tt by 3 ps, none of which `signoff/pending` lists. The switching charge is 7.6 to 27.9 fC at the
locked corners, so the crossings (9.0 to 25.0 fC) fall inside their range for that row too.

## What failed and why

**Trim overlap.** The stretch is a 9.7 fF MIM ramp discharged by 10 uA down to the gate voltage
of a sense device, so its length goes with the capacitance and with the supply less that
voltage, and the gates after it add their own delay. At the locked corners these terms offset.
At ff_low_hot the fast gates and the low supply both shorten it (1.544 ns), and at ss_cold_rclow
the low capacitance does what the high one offsets at ss_cold (1.673 ns). The plan counts every
replica error at the shortest overlap of 1.7 ns, where one LSB gives 15 mV after 16 cycles. At
1.544 ns the signal is about 9 % smaller, so the chain margin shrinks by the same share. The
locked tt corner misses the row too on this tree (1.697 ns), so the window has no margin even
where nothing is crossed. The stretch's own bias comes from the bench's ideal 10 uA, so its
tolerance is not in these figures.

**Width skew.** The up and down widths at the pump switch gates differ by 2.10 to 4.64 ps
against 2 ps at every crossing, in normal mode and in trim mode with fb late (trim_skew, 2.10 to
4.40 ps). The locked corners show the same on this tree (2.88 ps at tt, 4.90 ps at ss_cold), so
the crossings do not cause the failure and do not make it worse than ss_cold. Each line forms
its pulse in a different gate (a nand for up, a nor for upb) before the cross-coupled pair, so
the two sides' delays follow the NMOS to PMOS strength ratio, and the skew is largest with slow
or cold silicon. In the replica's crosswise trim the plan counts 2 ps as 0.24 LSB, so 4.9 ps is
about 0.6 LSB, more than the half-LSB budget of all systematic errors together. Note that the
bench steps at 10 ps at most with 100 ps edges, so its last picosecond is near its resolution.

**Switching charge.** The main pump puts 9.0 to 25.0 fC a 2 ns trim pulse beyond its steady
test-mode current, against 0.12 fC, and 7.8 to 19.5 fC a cycle in normal mode. That is a quarter
to more than half of the 40 fC that 20 uA carries in 2 ns. The row is already listed as open
(`blocks:spec:switching_charge`, with a figure of 2.5 fC from an earlier pump), and on this tree
the locked corners give 10.3 fC at tt, 27.9 fC at ss_cold and 7.6 fC at ff_hot, so the crossings
add no new failure. The charge is largest on slow silicon (19.9 to 27.9 fC at the three ss
points) and 7.6 to 13.1 fC elsewhere, which points at the steering edges and their bootstrapped
gates, whose settling the plan budgets at 0.1 ns of each edge.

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
these crossings have not been rerun.

## What was not run

The macro, linearity, compliance, forced, wake, chain and mismatch benches were not run at the
crossings. The charge bench was run at all five, at 5 to 9 CPU minutes a run on the shared
machine (13 at tt). No bench failed to run.

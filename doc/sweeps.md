# Long sweeps

These runs are too long for CI and are kept as make targets whose results are recorded here,
failures included. `make sweeps` runs the main pump's current against code and against output
voltage, redraws the two plots below, and runs the whole macro over `SEEDS` mismatch seeds
(4 unless given, so `make sweeps SEEDS=64` is the full run). `make fb-dummy` runs the macro with
and without the clock-load dummy on fb. The configuration is `sweeps/sweeps.toml`, whose corners
are the three locked ones, and the outputs land in `build/sweeps` and `build/fb_dummy`.

All runs on this page were made on the tree of the commit "PFD: cross-coupled nand pair on every
output pair", before the down switches of the drawn core were reordered and the PFD's down
complement lines strengthened (doc/failures.md, "Extracted core and supply current"). On the
present tree the macro at tt trims to 33 against a best of 31 (README), and the PFD's skews are
1.02 to 2.215 ps over the three corners. The bias reference fix, which came after these runs,
moved the untrimmed mismatch at ss_cold from 2.61 % to 0.37 % and the best code to 31 at every
locked corner.

In every run below the pump core is the drawn core's merged extraction (`make extracted`). The
bias block, the PFD, the buffer, the comparator, the replica node and the kit's standard cells
are schematics, so signoff labels the rows "schematic". Run times were taken on a shared
8-core machine with two runs at a time.

## Current against code

`sweeps/codes.sp` is the code sweep bench (`benches/codesweep.sp`) with each code's pin current
listed for the plot: every code is held 200 ns with the output at 0.9 V, and the pin current is
averaged over its last 5 ns. The figures come from
`signoff sim sweeps/sweeps.toml codes compliance -j 2 --out build/sweeps/curves`.

| corner | smallest step | largest step | reach from code 32 | untrimmed at code 32 | best code |
|---|---|---|---|---|---|
| tt | 0.450 % | 0.528 % | 15.42 % | 0.05 % | 32 |
| ss_cold | 0.460 % | 0.534 % | 15.66 % | 2.61 % | 27 |
| ff_hot | 0.463 % | 0.533 % | 15.43 % | 0.13 % | 32 |

Every step lies within 0.4 to 0.6 % and the array is monotonic at all three corners. The reach
is the smaller of the up and down reach.

![Iup - Idn against code](sweeps_code.png)

## Compliance

`sweeps/compliance.sp` first finds the best code at 0.9 V from a 64-code sweep, then ramps the
output from 0.3 to 1.3 V at 0.8 V/us (the rate of the compliance bench) and reads it every
25 mV, three times: both currents at the pin, then each current alone with the other steered to
its dump. `sweeps/measure/wide.ctl` takes the worst mismatch (% of 20 uA) and the worse
current's deviation from its 0.9 V value over three ranges, and the range about 0.9 V over which
the mismatch stays within 2 % and each current within 5 %. Only the best code is swept, where
the compliance bench also takes its two neighbours. The run is the one named above.

| corner | supply | temperature | best code | 0.50 to 1.05 V: mismatch, current | 0.40 to 1.20 V: mismatch, current | 0.30 to 1.30 V: mismatch, current | range held |
|---|---|---|---|---|---|---|---|
| tt | 1.62 V | -20 C | 30 | 0.72 %, 0.31 % | **3.01 %**, 4.87 % | 10.3 %, 21.1 % | 0.400 to 1.150 V |
| tt | 1.62 V | 110 C | 32 | 1.96 %, 1.42 % | **5.34 %**, 4.88 % | 13.0 %, 13.0 % | 0.325 to 1.050 V |
| tt | 1.98 V | -20 C | 32 | 0.68 %, 0.60 % | 0.68 %, 0.60 % | 0.75 %, 1.20 % | 0.300 to 1.300 V |
| tt | 1.98 V | 110 C | 32 | 0.98 %, 0.58 % | 1.49 %, 0.72 % | 1.93 %, 4.72 % | 0.300 to 1.300 V |
| ss_cold | 1.62 V | -20 C | 27 | 0.64 %, 3.46 % | **3.65 %**, **26.9 %** | 28.0 %, 54.8 % | 0.500 to 1.150 V |
| ss_cold | 1.62 V | 110 C | 32 | 1.82 %, 1.51 % | **5.91 %**, **5.67 %** | 17.6 %, 18.2 % | 0.325 to 1.050 V |
| ss_cold | 1.98 V | -20 C | 32 | 0.58 %, 0.36 % | 0.61 %, 0.36 % | 0.77 %, 0.99 % | 0.300 to 1.300 V |
| ss_cold | 1.98 V | 110 C | 32 | 1.03 %, 1.04 % | 1.64 %, 1.13 % | 2.39 %, 4.41 % | 0.300 to 1.250 V |
| ff_hot | 1.62 V | -20 C | 32 | 0.54 %, 0.74 % | **2.36 %**, 2.24 % | 6.74 %, 7.00 % | 0.300 to 1.175 V |
| ff_hot | 1.62 V | 110 C | 33 | 1.62 %, 1.37 % | **4.63 %**, 4.44 % | 10.4 %, 10.3 % | 0.325 to 1.050 V |
| ff_hot | 1.98 V | -20 C | 32 | 0.81 %, 0.62 % | 0.82 %, 0.62 % | 0.82 %, 1.66 % | 0.300 to 1.300 V |
| ff_hot | 1.98 V | 110 C | 32 | 0.96 %, 0.68 % | 1.36 %, 0.88 % | 1.56 %, 4.70 % | 0.300 to 1.300 V |

The specification's range (0.50 to 1.05 V, mismatch 2 %, each current 5 %) holds at every point,
but with little margin when hot at 1.62 V: 1.96 % at tt and 1.82 % at ss_cold, set at the 1.05 V
end, and the range held ends exactly at 1.05 V at all three corners. The stretch range (0.40 to
1.20 V, figures in bold where missed) fails at 1.62 V in all six cases on mismatch and in two on
current. At 1.98 V the pump holds nearly the whole 0.3 to 1.3 V.

Two mechanisms set the ends, as the plot shows. At the top, the up current droops as the output
rises: hot at 1.62 V it starts near 0.95 V and is about 2.5 % low at 1.1 V, and cold it starts
near 1.1 V. With both currents at the pin this is the whole of the mismatch, so the stretch
failures on mismatch are all set at the top end by the up stack's headroom. At the bottom, the
down current read alone falls away below about 0.45 V when cold (3.5 % low at 0.50 V at
ss_cold, 54 % at 0.30 V), yet with both currents at the pin the mismatch stays within 0.16 uA
down to 0.325 V at every corner. The loss is therefore in the single-current condition, where
the up current is steered into the dump and the dump follower must take 20 uA with its node
near 0.4 V. That condition is the one a lone down pulse makes in a locked loop, so the likely
cause is the dump follower's range at the low end rather than the sink itself.

Note that in the locked compliance rows ss_cold is also run at 110 C (the row's `at` sets the
temperature), so its hot figure is ss silicon at the hot end, a crossing of its own.

![Each current against output voltage](sweeps_compliance.png)

## Whole macro over mismatch seeds (review R6)

`make sweeps` runs `signoff sim sweeps/sweeps.toml macro --corner tt --samples $(SEEDS) -j 2`
into `build/sweeps/seeds`, and `sweeps/seeds.tcl` reads each sample's log: the trimmed and best
code, `residual_pct`, and the signed residual from the last of the settling reads. It prints
the signed mean, the sample sigma and the worst of the residual and of the code offset (trimmed
less best code), and fails on a sample that is missing or did not print a figure.

The 64-seed run has not been made. The figures below are from `make sweeps` with its default of
4 seeds (samples 1 to 4 of signoff's fixed seeds), at about 14 CPU minutes a run. Four seeds give a rough sigma only.

| sample | trimmed code | best code | code offset | residual (signed) |
|---|---|---|---|---|
| 1 | 31 | 34 | -3 | -1.30 % |
| 2 | 27 | 31 | -4 | -2.13 % |
| 3 | 27 | 32 | -5 | -2.74 % |
| 4 | 28 | 31 | -3 | -1.37 % |

| figure, 4 seeds at tt | mean | sigma | worst | mean + 3 sigma | limit |
|---|---|---|---|---|---|
| macro.residual_pct | 1.89 % | 0.68 % | 2.74 % | 3.94 % | 1.5 % (mean + 3 sigma) |
| residual, signed | -1.89 % | 0.68 % | -2.74 % | | |
| code offset (trimmed less best) | -3.75 | 0.96 | -5 | | |
| macro.code_error | 3.75 | 0.96 | 5 | | 1 (every seed) |

Every seed trims 3 to 5 codes below the best code of its own main pump's settled sweep, and
every residual is negative (Idn above Iup). The spread from seed to seed is about one code, so
the error is systematic: the search settles where the replica reads balance while the main
pump's Iup is about 2 % of nominal short, on top of what mismatch adds. Both rows fail on all
four seeds. The search timing has not been checked on the extracted core, whose code steps
settle over several hundred ns (`core_code_settling` in `signoff/pending`), and the PFD's width
skew and the pump's switching charge both exceed their budgets (`doc/crossed_corners.md`). Each
of these could bias the replica's reading, and the runs here do not separate them.

## Clock-load dummy on fb (review R10)

The PFD's fb input buffer drives a copy of the clock driver and of the clkbuf_1 input that the
logic puts on ref (`ip/pfd.sp`), so both inputs carry the same load. `make fb-dummy` copies the
tree into `build/fb_dummy/copy`, applies `sweeps/fb_dummy_removed.patch` there (which deletes
the dummy), and runs `signoff sim signoff/cptrim.toml macro --corner tt --samples 0` in both
trees at once, 14 CPU minutes a run.

| tt, extracted core | trimmed code | best code | code_error | residual | trim cycles | supply, trim and normal |
|---|---|---|---|---|---|---|
| with the dummy | 28 | 32 | 4 | 2.04 % | 158.3 | 501, 239 uA |
| without the dummy | 27 | 32 | 5 | 2.54 % | 158.3 | 499, 237 uA |

Note that the dummy carries 5 fF of clock wire (`Cdummy`) where `ip/ctrl.sp` puts 10 fF on clk
(`cw_clk`). Both loads reach the input buffers only through the gate of the first clock
inverter, so the difference is small.

Taking the dummy off moves the trimmed code down by one. In trim mode both PFD flops are clocked
from the buffered ref (review S1), so fb reaches them only through the off legs of the
multiplexers, and a one-code move is about what a marginal decision can make. The comparison is
made on a macro that already misses its rows at tt: with the extracted core it trims 4 codes
below the best code of its own settled sweep, and both supply currents exceed their limits
(200 and 450 uA). The figure with the dummy was that tree's own macro figure at tt.

## Plots

`sweeps/curves.tcl` draws both plots from the sweep logs through `sweeps/plot.tcl`. Neither
gnuplot nor a Python with matplotlib is on the build machine, and ImageMagick's SVG renderer
draws none of the lines of ngspice's own SVG hardcopy, so the script writes ImageMagick's vector
language (MVG) and rasterises it with `convert`. Each PNG is about 25 kB.

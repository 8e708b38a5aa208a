# Search logic flow

The search logic `rtl/cptrim_ctrl.sv` is taken from RTL to a routed layout by the stock
OpenROAD-flow-scripts on sky130hd, with no step of its own. `flow/flow.tcl` runs the flow from
`flow/config.mk` and `flow/cptrim_ctrl.sdc`, reads the routed block again at each Liberty corner
and prints five figures. You run it with `make flow`, which works in `build/flow`, or with
`signoff sim signoff/cptrim.toml flow`, which works in the bench's own folder. The clock gates
are the kit cell sky130_fd_sc_hd__dlclkp_1, which the RTL instantiates under `SYNTHESIS`. The
search gate opens for a trim. Inside it, the trial code, bit pointer and finished flag are
clocked only in the cycle of a decision, and the code register only on the falling edge after
one; the code register's gate takes the free-running clock through an inverter, so that its
clock latency is one gate shorter.

| figure | value | limit | source |
|---|---|---|---|
| `violations` | 0 | 0 | routing DRC and antenna nets from the detailed route's log, plus slew, capacitance and fanout violations at the worse corner |
| `setup_slack_ns` | 0.627 | >= 0 | worst of slow and fast, at slow (code_held[5] to code[5]) |
| `hold_slack_ns` | 0.147 | >= 0 | worst of slow and fast, at fast (trim_pipe[2] to count[5]) |
| `idd_normal_ua` | 25.8 | | estimate at typical, 1.8 V |
| `idd_trim_ua` | 106.7 | | estimate at typical, 1.8 V |

The block is 78 um square, with 181 cells and 72 tap cells. A run takes about 3 CPU minutes
and 2.3 minutes of wall time with `NUM_CORES=2`. If `NUM_CORES` is not set, the script takes it
from `nproc`.

## Corners

The flow repairs and is timed at two corners with a 5 % derate (`set_timing_derate -early 0.95`
and `-late 1.05` on every cell and net, clock and data). At 1.6 V the kit's cells are slower cold
than hot, so the slow Liberty is the cold one.

| corner | Liberty | macro corner |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss_cold |
| fast | sky130_fd_sc_hd__ff_100C_1v95 | ff_hot |
| typical, power only | sky130_fd_sc_hd__tt_025C_1v80 | tt |

Each corner is read in its own OpenROAD session from `6_final.odb`, the OpenRCX parasitics of
the flow (`6_final.spef`) and the project's SDC, with propagated clocks.

## Constraints

The reference clock is 100 MHz on clk. The ports are constrained as below.

| port | constraint | reason |
|---|---|---|
| clk | driven by clkbuf_1 | the macro's clock buffer |
| rst_n, trim_en | false path | asynchronous, each enters a synchroniser |
| code_frc, code_in | 2.0 ns input delay | quasi-static, they reach code through the output mux |
| cmp | 3.0 ns after the falling edge, counted from the clock at the strobe flop | 1.5 ns for the strobe's clock-to-output and buffers, 1.5 ns for the comparator's decision |
| outputs | 1.0 ns output delay, 5 fF load | a kit buf_2 and its route, which must deliver each control before the next pump pulse |

Every port has a buf_2 inside the block.

## Supply current

The figures come from OpenROAD's `report_power` at typical, divided by 1.8 V. The activities are
set with `set_power_activity`:

- In normal mode every input is static (rst_n high, the others low) and the clock gate's enable
  is held low, so only the synchronisers, the clock gate and the free-running clock tree see
  the clock.
- During trim the enable is held high, trim_en and rst_n are high, bit k of the wake and
  integrate counter toggles 2^-k times a cycle, and cmp and every other search register toggle
  0.05 times a cycle (once in a bit's 20 cycles). The two decision gates are open one cycle in
  20 (duty 0.05).

Most of the trim current is the clock power of the flip-flops, so it depends little on these
data activities. Gating the 16 decision registers took it from 144.1 to 106.7 uA. In normal mode
the five synchroniser flops, the search gate and the code register's gate with its inverter see
the free-running clock (25.8 uA). Both figures exceed the plan's 20 uA allowance for the logic,
and the macro bench adds them to the analog supply current.

## Timing notes

- The tightest path at the slow corner is the code register to the code outputs (0.63 ns): the
  register leaves on a falling edge 1.6 ns behind the clock pin, through its own gate and tree,
  and must reach the port 1 ns before the next rising edge. The comparator loop (strobe on a
  falling edge, cmp into the trial registers on the next rising edge) has more slack, since the
  trial registers on the decision clock need no enable logic in front.
- The retimed controls (strobe, prech, en_rep, done and the others) leave the block 0.8 ns (fast)
  to 2.5 ns (slow) after the falling edge at the clk pin, because the gated clock tree and the
  flop's clock-to-output lie in between. The macro bench's d_cosim model gives them 0.35 ns.

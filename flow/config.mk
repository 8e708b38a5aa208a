# Search logic on sky130hd

PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cptrim_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT)/rtl/cptrim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT)/flow/cptrim_ctrl.sdc

# Timing corners
# At these supplies the kit's cells are slower cold than hot, so slow is the cold Liberty and
# fast the hot one, as in the macro's ss_cold and ff_hot corners.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Port buffers
# Left to itself, buffer_ports chose clkdlybuf4s15_1, a delay cell that put 0.5 ns on cmp.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree
# The free-running branch clocks only the synchronisers and the clock gate, so the tree is
# built of the smallest clock buffers, with no delay buffers or dummy loads to match the gated
# branch. CTS's defaults (clkbuf_16 and a balancing chain) drew about 100 uA in normal mode.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2} \
  -root_buf sky130_fd_sc_hd__clkbuf_2 -no_insertion_delay -dont_use_dummy_load

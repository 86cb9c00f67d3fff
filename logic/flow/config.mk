export DESIGN_NAME     = quesar_ctrl
export DESIGN_NICKNAME = quesar_ctrl
export PLATFORM        = ihp-sg13g2

QUESAR_ROOT := $(abspath $(dir $(DESIGN_CONFIG))../..)

export VERILOG_FILES      = $(QUESAR_ROOT)/rtl/quesar_ctrl.sv
export SDC_FILE           = $(QUESAR_ROOT)/logic/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D QUESAR_SG13G2_CELLS

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA      = 0 0 160 160
export CORE_AREA     = 20 20 140 140
# The cells fill 52 % of the core. At a target density of 0.75 detailed routing's first late
# (guides tiles) iteration ran 99 s on one thread and left four violations, which a stubborn-tiles
# iteration of another 168 s cleared; at 0.60 that first late iteration ran 51 s and left none.
# The flow took 7.4 minutes against 11.4, with setup slack 1.354 ns and hold slack 0.116 ns against
# 1.330 ns and 0.103 ns (logic/flow/run.sh, three flows side by side on an otherwise idle machine,
# 2026-12-25). The longer wires cost 1.23 uW of logic power: 56.39 uW against 55.16 uW, total
# 86.05 uW against 84.81 uW and the row's 100 uW (power bench, clean-clone CI runs of 09:22 and
# 08:28 UTC).
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too. The clock runs all the time while most
# flops sit behind clock gates. The tree is built without dummy loads and without delay buffers
# that match the gated branches, because both cost power at every edge and a 31.25 ns cycle
# needs no such balance. A leaf drives at most 8 flops over a short span, so sg13g2_buf_2 is
# strong enough and costs less than the default buffer at every edge.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -dont_use_dummy_load -no_insertion_delay \
                  -buf_list sg13g2_buf_2

# REPAIR AND FILL
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED           = 17

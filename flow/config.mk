# Temtrim logic through the kit's stock OpenROAD flow (run by flow/run.py)
export DESIGN_NAME = temtrim_logic
export DESIGN_NICKNAME = temtrim_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TEMTRIM_ROOT)/rtl/temtrim_cal.sv $(TEMTRIM_ROOT)/rtl/temtrim_serial.sv \
                       $(TEMTRIM_ROOT)/rtl/temtrim_code_latch.sv $(TEMTRIM_ROOT)/rtl/temtrim_logic.sv
export SDC_FILE = $(TEMTRIM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both Liberty corners, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# the osc clock at 60 ns is the fastest
export ABC_CLOCK_PERIOD_IN_PS = 60000

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree: leaves of 8 at most, buffers 100 um apart
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the cells' grid: 0.48 in x and 0.42 in y on Metal1 to Metal5, and a lighter layer adjustment
export MAKE_TRACKS = $(TEMTRIM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TEMTRIM_ROOT)/flow/fastroute.tcl

# no decap cells in the fill: the kit's decaps placed before detailed routing were clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

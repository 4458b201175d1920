# The PYRAC encoder through the stock OpenROAD flow on sg13g2_stdcell. flow/run.sh passes PYRAC_ROOT
# (the project root) and WORK_HOME.
export DESIGN_NAME     = pyrac_encoder
export DESIGN_NICKNAME = pyrac_encoder
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PYRAC_ROOT)/rtl/pyrac_encoder.sv
export SDC_FILE           = $(PYRAC_ROOT)/flow/constraint.sdc
export PYRAC_SDC          = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# Both corners at once, so that repair sees both: the kit's slow (1.08 V, 125 C) and fast
# (1.32 V, -40 C) libraries, wider than PYRAC's 1.08 to 1.32 V and 0 to 70 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A strip over the core (PYRAC architecture, Macro): 696 um wide, as the array and the clock buffer's
# column below it; PYRAC_ROWS rows of cells, the core inset one row (3.78 um) from the die at top
# and bottom and 3.84 um (eight sites, keeping the cells on the 0.48 um tracks) at the sides. The
# platform's grid and its ring do not fit a strip: the design's own grid (flow/pdn.tcl) has Metal1
# followpins and Metal4 straps on vddd and vss, and every pin is placed by flow/pins.tcl.
# The row count is the lowest that routed clean with the slacks met (doc/design-notes.md, flow).
export PYRAC_ROWS   ?= 1
PYRAC_DIE_HEIGHT    := $(shell awk 'BEGIN { printf "%.2f", ($(PYRAC_ROWS) + 2) * 3.78 }')
PYRAC_CORE_TOP      := $(shell awk 'BEGIN { printf "%.2f", ($(PYRAC_ROWS) + 1) * 3.78 }')
export DIE_AREA      = 0 0 696 $(PYRAC_DIE_HEIGHT)
export CORE_AREA     = 3.84 3.78 692.16 $(PYRAC_CORE_TOP)
export PLACE_DENSITY ?= 0.70
export IO_CONSTRAINTS = $(PYRAC_ROOT)/flow/pins.tcl
export PDN_TCL        = $(PYRAC_ROOT)/flow/pdn.tcl
export PWR_NETS_VOLTAGES = vddd 1.2
export GND_NETS_VOLTAGES = vss 0.0

# Liberty's fanout limit of 8 binds the clock tree too. The tree drives four registers: with the
# platform's buffers it put three sg13g2_buf_16 on ckb (18.4 fF of input on the core's ckb, and their
# switching on VDDD); sg13g2_buf_2 is enough for four clock pins.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_2

# tracks on the cells' grid, and 30 % of each routing layer held back in global routing
export MAKE_TRACKS   = $(PYRAC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PYRAC_ROOT)/flow/fastroute.tcl

# ckb's waveform, lost at global route
export POST_GLOBAL_ROUTE_TCL = $(PYRAC_ROOT)/flow/post_global_route.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1

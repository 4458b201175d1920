# The PYRAC macro beside four MCU registers, through the stock OpenROAD flow on ihp-sg13g2 (PYRAC
# architecture, Views and integration: the integration run). flow/integration/run.sh passes
# PYRAC_ROOT (the project root) and WORK_HOME.
export DESIGN_NAME     = pyrac_mcu
export DESIGN_NICKNAME = pyrac_mcu
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PYRAC_ROOT)/flow/integration/pyrac_mcu.sv
export SDC_FILE           = $(PYRAC_ROOT)/flow/integration/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The macro's views from `make macro` (LEF, GDS) and `make lib` (Liberty, in PYRAC_LIB_DIR). The
# platform builds its typical library list, which synthesis reads, from ADDITIONAL_TYP_LIBS, and
# each corner's from ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS.
PYRAC_LIB_DIR ?= $(PYRAC_ROOT)/build/lib
export ADDITIONAL_LEFS      = $(PYRAC_ROOT)/build/lef/pyrac.lef
export ADDITIONAL_GDS       = $(PYRAC_ROOT)/build/gds/pyrac.gds
export ADDITIONAL_TYP_LIBS  = $(PYRAC_LIB_DIR)/pyrac_typ.lib
export ADDITIONAL_SLOW_LIBS = $(PYRAC_LIB_DIR)/pyrac_slow.lib
export ADDITIONAL_FAST_LIBS = $(PYRAC_LIB_DIR)/pyrac_fast.lib

# Both of the kit's corners at once, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), so that repair
# and the final report time both, the macro's Liberty with the kit's at each.
export CORNERS = slow fast

# The die: the core 30.24 um inside it, room for the power grid's ring of VDD, VSS and VDDA (4.5 um
# from the core, three 5 um rings 2 um apart: 23.5 um); the core's edges on the rows' 0.48 x 3.78 um
# sites. The macro's origin at (50.40, 50.40), 15 steps of its 3.36 um placement grid from the die's
# origin, where the tracks start (PYRAC datasheet, Integration), leaves 20.16 um of rows between the
# core's edge and the macro and 60 um of them above it, where the registers sit by its D pins.
export DIE_AREA  = 0 0 796.80 257.04
export CORE_AREA = 30.24 30.24 766.56 226.80
export PYRAC_MACRO_ORIGIN = 50.40 50.40
# The flow's macro placer runs after the placement script and checks that the fixed macro with its
# halo fits the core: 10 um on each side fits the 20.16 um left between the macro and the core's
# edge (the platform's 40 um does not).
export MACRO_PLACE_HALO = 10 10
export MACRO_PLACEMENT_TCL = $(PYRAC_ROOT)/flow/integration/macro.tcl

# VIN, REFP, REFN and CLK at the die's edge level with the macro's pins, and the digital pins above
# the macro's top edge, every one on the tracks (flow/integration/pins.tcl)
export IO_CONSTRAINTS = $(PYRAC_ROOT)/flow/integration/pins.tcl

# No buffer on the analog nets: dont_touch on VIN, REFP and REFN at the start of the floorplan,
# before its buffer removal and the placer's port buffering (flow/integration/dont_touch.tcl)
export PRE_FLOORPLAN_TCL = $(PYRAC_ROOT)/flow/integration/dont_touch.tcl

# The design's own grid: the platform's joins only ^VDD$ and ^VSS$ and draws only their stripes.
# VDDD joins the top's VDD, VDDA is a second power net with its own pins and stripes, VSS the top's.
# The final report's power-grid analysis runs on each net listed here.
export PDN_TCL           = $(PYRAC_ROOT)/flow/integration/pdn.tcl
export PWR_NETS_VOLTAGES = VDD 1.2 VDDA 1.2
export GND_NETS_VOLTAGES = VSS 0.0

# one thread: the design is four registers and a few buffers
export NUM_CORES = 1

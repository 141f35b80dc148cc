export PLATFORM    = asap7
export DESIGN_NAME = gialt_logic

export GIALT_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export GIALT_RTL  := $(abspath $(GIALT_FLOW)/../rtl)

# rtl/files.f lists the package first, as read_slang needs it
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(GIALT_RTL)/,$(shell grep -v '^//' $(GIALT_RTL)/files.f))
export SDC_FILE           = $(GIALT_FLOW)/gialt_logic.sdc
export GIALT_SDC          = $(SDC_FILE)

# the kit's full-adder cells leave chop_search's sum as a 16-stage ripple, 440 ps over the period at the
# slow corner after synthesis, so abc maps the adders itself
export ADDER_MAP_FILE =

# synthesis at the slow corner, repair and reports at slow and fast
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# rvt cells alone leave chop_search's sums 175 ps over the period at the slow corner after synthesis,
# so synthesis and repair may use lvt and slvt cells
export ASAP7_USE_VT = RVT LVT SLVT

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

# repair
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 10
export TNS_END_PERCENT    = 100

# the port budgets count from the built tree, so timing is repaired once in the hook after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GIALT_FLOW)/post_cts.tcl

export DETAILED_ROUTE_END_ITERATION = 64

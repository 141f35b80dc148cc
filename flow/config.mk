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
export SLOW_LIB_FILES  = $(call gialt_liberty,$(WC_NLDM_LIB_FILES))
export FAST_LIB_FILES  = $(call gialt_liberty,$(BC_NLDM_LIB_FILES))

# the bench writes these files without their internal power tables, which no step reads, into GIALT_LIBERTY
GIALT_KIT_LIBERTY = $(WC_NLDM_LIB_FILES) $(BC_NLDM_LIB_FILES)
gialt_liberty     = $(if $(GIALT_LIBERTY),$(addprefix $(GIALT_LIBERTY)/,$(notdir $(1:.gz=))),$(1))

# steps that time nothing read only the Liberty of the SDC's driving cell, which read_sdc needs, in place of
# the six sets that take about 18 s to load; their results are the same bit for bit
UNTIMED_STEPS = 1_synth 2_2_floorplan_macro 2_3_floorplan_tapcell 2_4_floorplan_pdn 3_1_place_gp_skip_io \
                3_2_place_iop 3_5_place_dp 5_2_route 5_3_fillcell 6_1_fill 6_report
DRIVING_CELL_LIB = $(filter %/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz,$(WC_NLDM_LIB_FILES))
$(addprefix do-,$(UNTIMED_STEPS)): export CORNERS =
$(addprefix do-,$(UNTIMED_STEPS)): export LIB_FILES = $(DRIVING_CELL_LIB)

# the final report then only extracts and writes 6_final.spef, which final_timing.tcl times; the flow's own
# IR drop analysis needs the power of the Liberty and no figure reads it
$(addprefix do-,$(UNTIMED_STEPS)): export PWR_NETS_VOLTAGES =
$(addprefix do-,$(UNTIMED_STEPS)): export GND_NETS_VOLTAGES =

# rvt cells alone leave chop_search's sums 175 ps over the period at the slow corner after synthesis,
# so synthesis and repair may use lvt and slvt cells
export ASAP7_USE_VT = RVT LVT SLVT

# floorplan
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# a free site beside every cell leaves room for the pin access on M1 and M2 that detailed routing otherwise
# fixed last, in a stubborn-tile iteration of 2 to 4.5 minutes
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 10
export TNS_END_PERCENT    = 100

# the port budgets count from the built tree, so timing is repaired once in the hook after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GIALT_FLOW)/post_cts.tcl

# detailed routing takes the access points that global routing's pin_access left in the database, in place
# of a second search of 20 to 50 s that found the same ones; it stops after its set-up, and route_steps.tcl
# runs its iterations
export DETAILED_ROUTE_END_ITERATION = 64
export DETAILED_ROUTE_ARGS          = -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) -verbose 1 \
                                      -drc_report_iter_step 5 -no_pin_access -single_step_dr
export POST_DETAIL_ROUTE_TCL        = $(GIALT_FLOW)/route_steps.tcl

# no figure reads the flow's metrics reports, which took 10 to 20 s a step
export SKIP_REPORT_METRICS = 1

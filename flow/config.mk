FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = asap7
export DESIGN_NAME = ctrl

# SOURCES
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/ctrl.sdc

# SYNTHESIS
# The kit's half adder comes in a half-size drive only, and a ripple of them in the ck4 count
# missed 435 ps at the slow corner, so the adders are left to ABC and built from full-size gates.
export CORNER         = WC
export ADDER_MAP_FILE =
export ABC_AREA       = 1

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
# One free site beside every cell keeps the pins of neighbours apart, which shortens pin access
# in detailed routing.
export CORE_UTILIZATION                   = 35
export CORE_ASPECT_RATIO                  = 1
export CORE_MARGIN                        = 1
export PLACE_DENSITY                      = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ROUTING
# Detailed routing that has not closed by pass 10 is taken as failed, which bounds the run time of
# a layout that cannot close.
export DETAILED_ROUTE_END_ITERATION = 10

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

# RUN TIME
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_REPORT_METRICS    = 1

# FINAL REPORT
# No row reads the IR drop analysis or the layout images of the final report, and both are left
# out. OpenROAD draws the images whenever its GUI is built in and no variable turns them off, so
# the step's last hook ends the session after the layout, netlist and parasitics are written.
export PWR_NETS_VOLTAGES     =
export GND_NETS_VOLTAGES     =
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report_end.tcl

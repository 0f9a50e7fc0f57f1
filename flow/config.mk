# zss_byte on ASAP7 through the stock flow

export PLATFORM        = asap7
export DESIGN_NAME     = zss_byte
export DESIGN_NICKNAME = zss_byte

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)zss_byte.sdc

# Synthesise at the slow corner, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# The setup margin covers the wires that detailed routing and extraction add after the last repair
export HOLD_SLACK_MARGIN  = 5
export SETUP_SLACK_MARGIN = 20

# Floorplan. Outputs are not buffered, so that the nibble leaves its flop straight for the serialiser,
# whose window closes 260 ps after the ph180 edge.
export BUFFER_PORTS_ARGS = -inputs
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# Routing: the spread placement and a 40 % track reserve leave the detailed router fewer violations
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Fewer masters, fewer pin-access patterns for the routers. The kit's list is repeated because it is
# set after this file. The banned gates have another drive strength that timing can use.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
  AND3x2_* AND5x2_* AO21x2_* NAND2x2_* NOR2x2_* OR3x2_* XOR2x1_* XNOR2x1_* BUFx3_*

# Run time: placement is neither timing- nor routability-driven, and the stock per-stage reports are
# skipped, because the flow script times the routed byte itself
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export REMOVE_ABC_BUFFERS     = 1
export SKIP_LAST_GASP         = 1
export SKIP_REPORT_METRICS    = 1

# Repair on global routes ahead of the router's pin access, which the detailed router then reuses
# (its arguments are the stock ones with -no_pin_access)
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_GLOBAL_ROUTE_TCL    = $(FLOW_DIR)grt_repair.tcl
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5

# The supply drop is not judged here
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

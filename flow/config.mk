NUTAP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export PLATFORM = asap7
export DESIGN_NAME = nutap_logic
export DESIGN_NICKNAME = nutap_logic

# the co-simulation wrapper is not part of the logic
export VERILOG_FILES = $(filter-out %/nutap_cosim.sv,$(sort $(wildcard $(NUTAP_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NUTAP_ROOT)/flow/constraint.sdc
export NUTAP_SDC = $(SDC_FILE)

# slow library for synthesis, both corners timed and repaired from placement on
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Yosys's own ABC pass ahead of mapping ran for more than 12 minutes on the arithmetic, so only the
# mapping pass runs, with the area script.
export SYNTH_ARGS = -noabc
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 4000

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65

# Run time: placement by wire length only, timing repaired once after the tree, and no metric reports
# between the stages (figures.tcl reports the routed logic).
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export REMOVE_ABC_BUFFERS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_REPORT_METRICS = 1

# the tree is timed with the port budgets at its mean arrival, then repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NUTAP_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 10

# figures of the routed logic at each corner
export POST_FINAL_REPORT_TCL = $(NUTAP_ROOT)/flow/figures.tcl

# no drop analysis in the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# one core for every tool
export NUM_CORES = 1

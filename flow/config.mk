# ORFS design configuration of the phase sequencer on sky130hd

SEQUENCER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQUENCER_ROOT := $(patsubst %/,%,$(dir $(SEQUENCER_FLOW)))
SEQUENCER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = phase_sequencer
export DESIGN_NICKNAME = phase_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/phase_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export ABC_AREA = 1

# ORFS would read the SDC's period in ns as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.7

# Input and output delays count from the mean clock arrival, which exists only once the tree
# is built. Timing repair therefore moves from the CTS step into our own hook, after the
# constraints are read again. SDC_FILE is unset by then, so the hook takes its own variable.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/final_report.tcl

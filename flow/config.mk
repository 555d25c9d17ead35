# The control logic through the kit's stock OpenROAD-flow-scripts ASAP7 platform (flow/run.sh).
# Paths count from this file's folder, so that the flow runs from any build folder.
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = asap7
export DESIGN_NAME = control
export VERILOG_FILES = $(FLOW_DIR)../rtl/control.sv
export SDC_FILE      = $(FLOW_DIR)constraint.sdc
# the logic is SystemVerilog: read by slang, built into this Yosys
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner; timing repaired and reported at slow and fast
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# setup and hold repaired with margin, so that both corners keep positive slack after routing;
# at the slow corner the div4 domain's capture of the snapshot banks would otherwise keep
# about 50 ps of its 336 ps
export SETUP_SLACK_MARGIN = 100
export HOLD_SLACK_MARGIN = 10

# a small block: a square core at moderate density
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# no adder cells: ABC maps the window counter's increment for speed, where the platform's
# half-adder map made a ripple through all ten bits (setup slack at the slow corner -0.207 ns
# with it, -0.133 ns without, note logic layout: the div4 counter at the slow corner)
export ADDER_MAP_FILE =

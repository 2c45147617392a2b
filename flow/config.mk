export DESIGN_NAME = drisa_ctrl
export PLATFORM = asap7

DRISA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(DRISA_ROOT)/rtl/drisa_ctrl.sv
export SDC_FILE = $(DRISA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export ASAP7_USE_VT = LVT
# synthesis maps at the slow corner; the platform's default is the fast one
export CORNER = WC
# every repair sees both corners that the flow bench times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# ps, beyond the 5% derate
export HOLD_SLACK_MARGIN = 40

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# every core; the bench runs at nice 10 beside the loop benches, and its fault's copy
# runs after them, where the cores are free. signoff sets OMP_NUM_THREADS to 1, which
# plain nproc follows, so the router ran on one thread
export NUM_CORES ?= $(shell nproc --all)

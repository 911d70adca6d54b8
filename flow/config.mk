# ringclock_seq in the sky130hd flow

export DESIGN_NAME = ringclock_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(RINGCLOCK_ROOT)/rtl/ringclock_seq.sv
export SDC_FILE = $(RINGCLOCK_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# Repair at both Liberty corners
# flow/run.sh names their files, since it times the routed design with the same two.
ifeq ($(and $(SLOW_LIB_FILES),$(FAST_LIB_FILES)),)
  $(error SLOW_LIB_FILES and FAST_LIB_FILES are unset; run the flow through flow/run.sh)
endif
export CORNERS = slow fast
export SLOW_LIB_FILES FAST_LIB_FILES
export HOLD_SLACK_MARGIN = 0.2

# Build the clock tree from small buffers
# Eight registers at 2 MHz need no strong drivers, and every buffer adds to the
# running current of the macro.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 6 6 54 54
export PLACE_DENSITY = 0.35

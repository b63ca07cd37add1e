ifeq ($(origin BOLT_ROOT),undefined)
  BOLT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif
include $(BOLT_ROOT)/block/bolt.mk

export DESIGN_NAME = holdfix
export PLATFORM = ihp-sg13g2

# ORFS writes under its own folder unless WORK_HOME is set.
export WORK_HOME ?= $(BOLT_ROOT)/build/block/work

export VERILOG_FILES = $(BOLT_ROOT)/block/holdfix.v
export SDC_FILE = $(BOLT_ROOT)/block/holdfix.sdc
export CORNERS = slow fast

# HOOKS
# bolt.mk sets PRE_FLOORPLAN_TCL, which marks the bolt cells dont_touch.
export POST_CTS_TCL = $(BOLT_ROOT)/block/hold_choice.tcl

# FLOORPLAN
# Core and die edges are multiples of 0.48 um in x and of the row height in y. Metal1 to Metal5
# take the pin grid of the bolt cells (0.48 um by 0.42 um) in place of the platform's tracks.
export DIE_AREA = 0 0 107.52 105.84
export CORE_AREA = 19.20 18.90 88.32 86.94
export MAKE_TRACKS = $(BOLT_ROOT)/block/make_tracks.tcl

# FILL WITHOUT DECAP
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

BOLT_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BOLT_CELLS = DLYS2_1 DLYS4_1 PDLY2_1
export BOLT_CELLS

export DESIGN_NAME = holdfix
export PLATFORM = ihp-sg13g2

# ORFS writes under its own folder unless WORK_HOME is set.
export WORK_HOME ?= $(BOLT_ROOT)/build/block/work

export VERILOG_FILES = $(BOLT_ROOT)/block/holdfix.v
export SDC_FILE = $(BOLT_ROOT)/block/holdfix.sdc

# BOLT VIEWS
# The platform never reads ADDITIONAL_LIBS, so each corner's Liberty goes in its own list.
export ADDITIONAL_LEFS = $(foreach cell,$(BOLT_CELLS),$(BOLT_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(BOLT_CELLS),$(BOLT_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(BOLT_ROOT)/lib/bolt_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(BOLT_ROOT)/lib/bolt_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(BOLT_ROOT)/lib/bolt_fast_1p32V_m40C.lib
export CORNERS = slow fast

# The bolt cells are buffers to the resizer and to CTS. They are kept out of their choices, and
# the instances of holdfix.v are marked dont_touch before floorplan repair, because remove_buffers
# and the unbuffer move of repair_timing would otherwise delete them.
export DONT_USE_CELLS += $(BOLT_CELLS)
export PRE_FLOORPLAN_TCL = $(BOLT_ROOT)/block/dont_touch.tcl

# FLOORPLAN
# Core and die edges are multiples of 0.48 um in x and of the row height in y. Metal1 to Metal5
# take the pin grid of the bolt cells (0.48 um by 0.42 um) in place of the platform's tracks.
export DIE_AREA = 0 0 107.52 105.84
export CORE_AREA = 19.20 18.90 88.32 86.94
export MAKE_TRACKS = $(BOLT_ROOT)/block/make_tracks.tcl

# FILL WITHOUT DECAP
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

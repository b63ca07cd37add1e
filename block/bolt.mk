ifeq ($(strip $(BOLT_ROOT)),)
  $(error BOLT_ROOT must name the bolt-stack checkout before block/bolt.mk is included)
endif

# CHECKOUT
# ORFS runs make in its own flow folder, so a relative BOLT_ROOT would be taken from there and
# not from the folder of the block's config.mk, the makefile listed just before this one.
ifeq ($(filter /%,$(BOLT_ROOT)),)
  bolt_config := $(word $(words $(MAKEFILE_LIST)),- $(MAKEFILE_LIST))
  $(error BOLT_ROOT $(BOLT_ROOT) is a relative path, which make resolves from $(CURDIR). Set BOLT_ROOT to an absolute path, $(abspath $(dir $(bolt_config))$(BOLT_ROOT)) if that is the checkout meant)
endif

# CELLS
BOLT_HOLD_CELLS = DLYS2_1 DLYS4_1
BOLT_PDLY_CELLS = PDLY2_1
export BOLT_CELLS = $(BOLT_HOLD_CELLS) $(BOLT_PDLY_CELLS)

# BUILT VIEWS
# The views are never built from here, because two flows could then write one build folder at
# once, with ORFS's PYTHON_EXE in place of the checkout's .venv.
bolt_typ_lib := $(BOLT_ROOT)/lib/bolt_typ_1p20V_25C.lib
bolt_slow_lib := $(BOLT_ROOT)/lib/bolt_slow_1p08V_125C.lib
bolt_fast_lib := $(BOLT_ROOT)/lib/bolt_fast_1p32V_m40C.lib
bolt_libs := $(bolt_typ_lib) $(bolt_slow_lib) $(bolt_fast_lib)
bolt_views := $(foreach cell,$(BOLT_CELLS),$(BOLT_ROOT)/build/lef/$(cell).lef $(BOLT_ROOT)/build/gds/$(cell).gds)
bolt_missing_libs := $(filter-out $(wildcard $(bolt_libs)),$(bolt_libs))
bolt_missing_views := $(filter-out $(wildcard $(bolt_views)),$(bolt_views))
ifneq ($(bolt_missing_libs),)
  $(error BOLT_ROOT $(BOLT_ROOT) lacks its committed Liberty $(bolt_missing_libs:$(BOLT_ROOT)/%=%), so it is no complete bolt-stack checkout)
endif
ifneq ($(bolt_missing_views),)
  $(error BOLT_ROOT $(BOLT_ROOT) has no $(bolt_missing_views:$(BOLT_ROOT)/%=%). Run make cells in $(BOLT_ROOT) first)
endif

# VIEWS
# LEF and GDS come from make cells in the checkout. Yosys reads LIB_FILES, which the platform
# makes of the typical Liberty, and with CORNERS set every OpenROAD step reads the list of each
# corner instead. The platform never reads ADDITIONAL_LIBS.
export ADDITIONAL_LEFS += $(foreach cell,$(BOLT_CELLS),$(BOLT_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS += $(foreach cell,$(BOLT_CELLS),$(BOLT_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS += $(bolt_typ_lib)
export ADDITIONAL_SLOW_LIBS += $(bolt_slow_lib)
export ADDITIONAL_FAST_LIBS += $(bolt_fast_lib)

# DONT USE
# Only the PDLY cells are listed. ORFS applies DONT_USE_CELLS again with set_dont_use at global
# placement, resizing, CTS and global route, and the resizer leaves out dont_use buffers before
# its hold repair looks at footprints, so a hold cell in this list would never be inserted.
export DONT_USE_CELLS += $(BOLT_PDLY_CELLS)

# Yosys maps logic onto Liberty cells in abc alone, and abc leaves out a cell that its
# -dont_use names or that the Liberty marks dont_use. ORFS builds the -dont_use list from
# DONT_USE_CELLS, so the hold cells join it for ORFS's Yosys step (do-yosys) and no other.
# Instances that the RTL names stay in the netlist.
do-yosys: export DONT_USE_CELLS += $(BOLT_HOLD_CELLS)

# FLOORPLAN HOOK
# remove_buffers and the unbuffer move of repair_timing would delete the X = A cells, so the hook
# marks our instances dont_touch before floorplan repair. It first sources the PRE_FLOORPLAN_TCL
# that the block set before this include, or on the command line, which the override takes in.
# The hook's own path is never kept, so it cannot source itself.
bolt_hook := $(BOLT_ROOT)/block/bolt_dont_touch.tcl
ifneq ($(strip $(PRE_FLOORPLAN_TCL)),$(bolt_hook))
  export BOLT_BLOCK_PRE_FLOORPLAN_TCL := $(strip $(PRE_FLOORPLAN_TCL))
endif
override export PRE_FLOORPLAN_TCL := $(bolt_hook)

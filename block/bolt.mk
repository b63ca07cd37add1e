ifeq ($(strip $(BOLT_ROOT)),)
  $(error BOLT_ROOT must name the bolt-stack checkout before block/bolt.mk is included)
endif

# CELLS
BOLT_HOLD_CELLS = DLYS2_1 DLYS4_1
BOLT_PDLY_CELLS = PDLY2_1
BOLT_CELLS = $(BOLT_HOLD_CELLS) $(BOLT_PDLY_CELLS)

# VIEWS
# LEF and GDS come from make cells in the checkout. Yosys reads LIB_FILES, which the platform
# makes of the typical Liberty, and with CORNERS set every OpenROAD step reads the list of each
# corner instead. The platform never reads ADDITIONAL_LIBS.
export ADDITIONAL_LEFS += $(foreach cell,$(BOLT_CELLS),$(BOLT_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS += $(foreach cell,$(BOLT_CELLS),$(BOLT_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS += $(BOLT_ROOT)/lib/bolt_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(BOLT_ROOT)/lib/bolt_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(BOLT_ROOT)/lib/bolt_fast_1p32V_m40C.lib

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

export DESIGN_NAME = isofeed_block
export DESIGN_NICKNAME = isofeed_block
export PLATFORM = ihp-sg13g2

export ISOFEED = $(abspath $(dir $(DESIGN_CONFIG))/../..)
export VERILOG_FILES = $(ISOFEED)/flow/block/block.v
export SDC_FILE = $(ISOFEED)/flow/block/constraint.sdc

export ADDITIONAL_LEFS = $(wildcard $(ISOFEED)/lef/*.lef)
export ADDITIONAL_TYP_LIBS = $(ISOFEED)/lib/isofeed_tt_vref0.lib
export ADDITIONAL_SLOW_LIBS = $(ISOFEED)/lib/isofeed_ss_vref0.lib
export ADDITIONAL_GDS = $(wildcard $(ISOFEED)/build/cells/*/*.gds)

# The kit's power ring starts 4.5 um outside the core and is 16.5 um wide, so the die leaves 20 um
# around the core. The core holds two of the grid's TopMetal stripes, which are 75.6 um apart.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.55
export OR_SEED = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export SKIP_INCREMENTAL_REPAIR = 1

# The same generated design on the kit's cells of the same functions, on the flow's own ihp-sg13g2
# platform with the project's floorplan, power grid and constraints (make block,
# WORK_HOME=build/block/kit).
export DESIGN_NAME = kw_demo_kit
export DESIGN_NICKNAME = kw_demo_kit
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(KW_BLOCK)/kw_demo_kit.v
KW_PDN = $(KW_ROOT)/block/platform/grid.tcl
include $(KW_ROOT)/block/common.mk
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

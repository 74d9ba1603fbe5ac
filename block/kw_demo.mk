# The demonstrator on the project's cells (make block, WORK_HOME=build/block/kw).
export DESIGN_NAME = kw_demo
export DESIGN_NICKNAME = kw_demo
export PLATFORM = kw-sg13g2
export PLATFORM_DIR = $(KW_BLOCK)/platform
export VERILOG_FILES = $(KW_BLOCK)/kw_demo.v
KW_PDN = $(PLATFORM_DIR)/pdn.tcl
include $(KW_ROOT)/block/common.mk

# no buffer in the library yet, so the resizer's repair and the clock tree are left out
export PRE_RESIZE_TCL = $(KW_ROOT)/block/no_buffer.tcl
export PRE_CTS_TCL = $(KW_ROOT)/block/no_clock_tree.tcl

# Floorplan and flow settings that both demonstrator runs share, so that the project's cells and
# the kit's are placed and routed alike.
export SDC_FILE = $(KW_ROOT)/block/constraint.sdc
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 6.72
export PLACE_DENSITY = 0.6
export PDN_TCL = $(KW_PDN)
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(KW_ROOT)/block/dont_touch.tcl
export OR_SEED = 1

# every cell is dont_touch, and the ports stay unbuffered in both runs
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_ANTENNA_REPAIR = 1
export REMOVE_ABC_BUFFERS = 1

# Platform of the kauri-wells demonstrator: the kit's technology LEF with the project's site, LEF,
# Liberty and GDS. `python3 -m kw.block platform` copies this folder to build/block/platform.
export PROCESS = ihp-sg13g2

# TECH AND LIBRARIES
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/kw_site.lef
export ADDITIONAL_LEFS += $(sort $(filter-out %/sg13g2_tech.lef %/kw_site.lef,$(wildcard $(PLATFORM_DIR)/lef/*.lef)))
export TYP_LIB_FILES = $(sort $(wildcard $(PLATFORM_DIR)/lib/typ/*.lib))
export SLOW_LIB_FILES = $(sort $(wildcard $(PLATFORM_DIR)/lib/slow/*.lib))
export LIB_FILES ?= $(TYP_LIB_FILES)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# SYNTHESIS
# The design instantiates the cells by name, so nothing is left for ABC, hilomap or insbuf to map.
# kw_tie is the library's tie cell, not built yet: a constant in the design stops the flow at link.
export TIEHI_CELL_AND_PORT = kw_tie HI
export TIELO_CELL_AND_PORT = kw_tie LO
export SYNTH_INSBUF = 0
export ABC_DRIVER_CELL = kw_inv_1
export ABC_LOAD_IN_FF = 23.4

# FLOORPLAN AND TAPS
export PLACE_SITE = kw_site
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_USE_CELLS = kw_tap_iso
export FILL_CELLS = kw_fill_1

# BODY NET
export POST_PDN_TCL = $(PLATFORM_DIR)/vpw_straps.tcl
export POST_CTS_TCL = $(PLATFORM_DIR)/vpw_vias.tcl

# ROUTING
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5

# SIGN-OFF FILES OF THE FLOW
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export GDS_LAYER_MAP = $(PLATFORM_DIR)/sg13g2.map
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
export PWR_NETS_VOLTAGES ?= VDD 3.3
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1

# VPW joins the global connections of the grid. The routers skip it as a supply, so
# vpw_straps.tcl and vpw_vias.tcl wire it.
add_global_connection -net VPW -pin_pattern {^VPW$} -ground
source [file join [file dirname [info script]] grid.tcl]

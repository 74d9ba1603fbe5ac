# VPW is a supply that the routers skip, so it is wired here: one horizontal Metal3 strap a row on
# the body track, all joined by a vertical Metal4 trunk in the left margin that reaches the die's
# bottom edge as the block pin VPW. vpw_vias.tcl adds a Via2 onto every VPW pin once the cells
# have their final places. Metal2 carries no body wire, because it is the vertical routing layer.

# BODY TRACK
# from the tap's VPW pin: its y in an upright row, mirrored in a flipped one
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$tech getDbUnitsPerMicron]
set tap [[ord::get_db] findMaster kw_tap_iso]
set track_y ""
foreach mterm [$tap getMTerms] {
  if { [$mterm getName] == "VPW" } {
    set box [$mterm getBBox]
    set track_y [expr { ([$box yMin] + [$box yMax]) / 2 }]
  }
}
if { $track_y == "" } {
  utl::error FLW 901 "kw_tap_iso has no VPW pin, so the body track is unknown"
}

# NET
set net [$block findNet VPW]
if { $net == "NULL" } {
  utl::error FLW 902 "no net VPW after global_connect: no cell has a VPW pin"
}
$net setSpecial
$net setSigType GROUND
$net setWildConnected

set m3 [$tech findLayer Metal3]
set m4 [$tech findLayer Metal4]
set via3 [$tech findVia Via3_XX]
set strap_half [expr { [$m3 getWidth] / 2 }]
set trunk_half [expr { 3 * [$m4 getWidth] / 2 }]
set core [$block getCoreArea]
# the trunk 2 um (ten Metal4 widths) left of the core, inside the margin
set trunk_x [expr { [$core xMin] - 10 * [$m4 getWidth] }]
set swire [odb::dbSWire_create $net ROUTED]

# STRAPS
set top_y 0
foreach row [$block getRows] {
  set rb [$row getBBox]
  if { [$row getOrient] == "R0" } {
    set y [expr { [$rb yMin] + $track_y }]
  } else {
    set y [expr { [$rb yMax] - $track_y }]
  }
  odb::dbSBox_create $swire $m3 [expr { $trunk_x - $trunk_half }] [expr { $y - $strap_half }] \
    [$rb xMax] [expr { $y + $strap_half }] STRIPE
  odb::dbSBox_create $swire $via3 $trunk_x $y STRIPE
  set top_y [expr { max($top_y, $y + $strap_half) }]
}

# TRUNK AND PIN
odb::dbSBox_create $swire $m4 [expr { $trunk_x - $trunk_half }] 0 [expr { $trunk_x + $trunk_half }] \
  [expr { $top_y + $trunk_half }] STRIPE
set bterm [$block findBTerm VPW]
if { $bterm == "NULL" } {
  set bterm [odb::dbBTerm_create $net VPW]
}
$bterm setSigType GROUND
$bterm setIoType INOUT
set bpin [odb::dbBPin_create $bterm]
odb::dbBox_create $bpin $m4 [expr { $trunk_x - $trunk_half }] 0 [expr { $trunk_x + $trunk_half }] \
  [expr { 2 * $trunk_half }]
$bpin setPlacementStatus FIRM
puts "VPW: [llength [$block getRows]] straps on the body track, trunk at x = [expr { $trunk_x / double($dbu) }] um"

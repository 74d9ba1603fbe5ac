# A Via2 from the VPW strap onto every VPW pin (taps included), at the pin's centre. The cells
# have their final places here: after CTS nothing moves them.
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set net [$block findNet VPW]
set via2 [$tech findVia Via2_XX]
set swire [lindex [$net getSWires] 0]
if { $swire == "" } {
  utl::error FLW 903 "VPW has no strap: vpw_straps.tcl did not run"
}
set count 0
foreach iterm [$net getITerms] {
  if { [[$iterm getMTerm] getName] != "VPW" } {
    continue
  }
  set box [$iterm getBBox]
  set x [expr { ([$box xMin] + [$box xMax]) / 2 }]
  set y [expr { ([$box yMin] + [$box yMax]) / 2 }]
  odb::dbSBox_create $swire $via2 $x $y STRIPE
  incr count
}
puts "VPW: $count Via2 onto the cells' VPW pins"

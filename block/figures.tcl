# Figures of a routed demonstrator for `python3 -m kw.report block`, one "figure: NAME = VALUE" line
# each. Environment: KW_ODB, KW_SPEF, KW_SDC, KW_LIBS (Liberty files of one corner), KW_CORNER.
foreach lib $::env(KW_LIBS) {
  read_liberty $lib
}
read_db $::env(KW_ODB)
read_sdc $::env(KW_SDC)
read_spef $::env(KW_SPEF)

set block [ord::get_db_block]
set dbu [expr { double([$block getDbUnitsPerMicron]) }]
proc um2 { rect } {
  global dbu
  return [expr { [$rect dx] / $dbu * [$rect dy] / $dbu }]
}

# AREAS
puts "figure: die_area_um2 = [format %.4f [um2 [$block getDieArea]]]"
puts "figure: core_area_um2 = [format %.4f [um2 [$block getCoreArea]]]"
set rows [llength [$block getRows]]
puts "figure: rows = $rows"
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if { ![info exists count($name)] } {
    set count($name) 0
    set area($name) [expr { [$master getWidth] / $dbu * [$master getHeight] / $dbu }]
    set kind($name) [$master getType]
  }
  incr count($name)
}
foreach name [lsort [array names count]] {
  puts "figure: cell $name $kind($name) = $count($name) [format %.4f $area($name)]"
}

# WIRES
# routed length from the detailed router's own count, and the half-perimeter of each net's pins
set table [file join [file dirname $::env(KW_SPEF)] kw_wire_length.csv]
report_wire_length -net * -detailed_route -file $table
set length 0
set nets 0
set f [open $table]
gets $f
while { [gets $f line] >= 0 } {
  lassign $line tool name total pins
  if { $tool != "drt:" || ![string is double -strict $total] } {
    utl::error FLW 920 "unread line in the wire-length table: $line"
  }
  set length [expr { $length + $total }]
  incr nets
}
close $f
set hpwl 0
foreach net [$block getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set xs {}
  set ys {}
  foreach iterm [$net getITerms] {
    lassign [$iterm getAvgXY] ok x y
    lappend xs $x
    lappend ys $y
  }
  foreach bterm [$net getBTerms] {
    set box [$bterm getBBox]
    lappend xs [expr { ([$box xMin] + [$box xMax]) / 2 }]
    lappend ys [expr { ([$box yMin] + [$box yMax]) / 2 }]
  }
  if { [llength $xs] > 1 } {
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    set hpwl [expr { $hpwl + [lindex $xs end] - [lindex $xs 0] + [lindex $ys end] - [lindex $ys 0] }]
  }
}
puts "figure: signal_nets = $nets"
puts "figure: wire_length_um = [format %.3f $length]"
puts "figure: hpwl_um = [format %.3f [expr { $hpwl / $dbu }]]"

# BODY NET
# every VPW pin must sit under a Via2 on a Metal3 strap that reaches the trunk left of the core
set pins 0
set unstrapped 0
set net [$block findNet VPW]
if { $net != "NULL" } {
  set core_x [[$block getCoreArea] xMin]
  set straps {}
  set vias {}
  foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
      if { [$box isVia] } {
        if { [$box getTechVia] != "NULL" && [[$box getTechVia] getName] == "Via2_XX" } {
          lappend vias [list [expr { ([$box xMin] + [$box xMax]) / 2 }] [expr { ([$box yMin] + [$box yMax]) / 2 }]]
        }
      } elseif { [[$box getTechLayer] getName] == "Metal3" && [$box xMin] < $core_x } {
        lappend straps [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
    }
  }
  foreach iterm [$net getITerms] {
    if { [[$iterm getMTerm] getName] != "VPW" } {
      continue
    }
    incr pins
    set box [$iterm getBBox]
    set x [expr { ([$box xMin] + [$box xMax]) / 2 }]
    set y [expr { ([$box yMin] + [$box yMax]) / 2 }]
    set on_strap 0
    foreach strap $straps {
      lassign $strap x0 y0 x1 y1
      if { $x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1 } {
        set on_strap 1
      }
    }
    if { !$on_strap || [lsearch -exact $vias [list $x $y]] < 0 } {
      incr unstrapped
    }
  }
}
puts "figure: vpw_pins = $pins"
puts "figure: vpw_unstrapped = $unstrapped"

# TIMING
set paths [find_timing_paths -path_delay max -group_path_count 1]
if { [llength $paths] == 0 } {
  puts "error: no timed path at corner $::env(KW_CORNER)"
  exit 1
}
set path [lindex $paths 0]
puts "figure: worst_slack_ns = [format %.4f [get_property $path slack]]"
set points [get_property $path points]
puts "figure: worst_arrival_ns = [format %.4f [get_property [lindex $points end] arrival]]"
puts "figure: worst_stages = [expr { [llength $points] - 1 }]"
puts "figure: worst_from = [get_full_name [get_property $path startpoint]]"
puts "figure: worst_to = [get_full_name [get_property $path endpoint]]"

# The design's only clock is virtual (it times ports against ports) and the library has no buffer
# yet, so there is no tree to build, and clock_tree_synthesis would stop the flow with RSZ-0110.
foreach clock [all_clocks] {
  if { [llength [get_property $clock sources]] > 0 } {
    utl::error FLW 910 "clock [get_name $clock] has a source pin, but the library has no clock buffer"
  }
}
rename clock_tree_synthesis kw_clock_tree_synthesis
proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis skipped: every clock is virtual"
}

# The library has no buffer yet (kw_buf_2 is not built) and every cell of the design is dont_touch,
# so the resizer has nothing to do, and repair_design would stop the flow with RSZ-0022.
proc repair_design_helper { } {
  puts "repair_design skipped: the library has no buffer cell"
}

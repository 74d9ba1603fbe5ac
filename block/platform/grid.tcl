# GLOBAL CONNECTIONS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# GRID
# Metal1 rails under every row, joined by vertical Metal4 stripes that reach the die's top and
# bottom edges as the block's VDD and VSS pins. The kit's run of the demonstrator uses it alone.
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.2 -spacing 1.2 -pitch 19.2 -offset 2.4 -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 Metal4}

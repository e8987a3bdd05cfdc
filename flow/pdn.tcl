# Logic supply of its own: Metal1 rails tied to Metal4 straps, whose ends on the die's top and bottom
# edges are the pins DVDD and DVSS
add_global_connection -net DVDD -pin_pattern {^VDD$} -power
add_global_connection -net DVSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power DVDD -ground DVSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.8 -pitch 14.4 -offset 3.6 -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 Metal4}

# Power grid for hvx rows: Metal1 followpins at the cells' rail width (0.24 um,
# from build/row.json geometry: rails centred on the row edges), TopMetal1 vertical
# and TopMetal2 horizontal straps, no ring (small blocks).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal2}

# Rail width: read off the library LEF (hvx_fill_1's VDD port), not typed in.
set rail_w ""
foreach lib [[ord::get_db] getLibs] {
  set m [$lib findMaster hvx_fill_1]
  if {$m eq "NULL" || $m eq ""} { continue }
  foreach box [[lindex [[$m findMTerm VDD] getMPins] 0] getGeometry] {
    set rail_w [ord::dbu_to_microns [expr {[$box yMax] - [$box yMin]}]]
  }
}
if {$rail_w eq ""} { utl::error FLW 811 "hvx_fill_1 VDD rail not found" }
add_pdn_stripe -grid {grid} -layer {Metal1} -width $rail_w -followpins

# Straps 2.2 wide as in the kit's grid (at the LEF minimum widths no TopVia2 fits:
# PDN-0110); pitch 24 so that a core of 50 um still gets two pairs.
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width 2.2 -pitch 24.0 -offset 6.0
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width 2.2 -pitch 24.0 -offset 6.0
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# Taps and endcaps: hvx_tapnp at the latch-up pitch solved by ortap (build/row.json,
# tap_cell and tap_pitch_sites), so no number here can drift from the solver.
# After insertion every row is checked: no two taps (endcaps count) farther apart
# origin to origin than the solved pitch.
source $::env(HVX_ROOT)/flow/platform/hvx/row.tcl
set row [hvx_read_row $::env(HVX_ROW_JSON)]
set tap [dict get $row tap_cell]
set pitch_sites [dict get $row tap_pitch_sites]
set site_um [dict get $row site_um]
set block [ord::get_db_block]
set site_dbu [ord::microns_to_dbu $site_um]

cut_rows
# OpenROAD staggers taps: a row gets one every 2 * distance, the next row is shifted
# by distance. Ask for half the pitch so each row on its own keeps the pitch.
set dist_um [expr {floor($pitch_sites / 2.0) * $site_um}]
tapcell -distance $dist_um -tapcell_master $tap -endcap_master $tap

# Check the pitch row by row; fail the stage if any gap is larger.
set pitch_dbu [expr {$pitch_sites * $site_dbu}]
set worst 0
foreach r [$block getRows] {
  set rb [$r getBBox]
  set xs {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne $tap} { continue }
    set ib [$inst getBBox]
    if {[$ib yMin] != [$rb yMin] || [$ib xMin] < [$rb xMin] || [$ib xMax] > [$rb xMax]} { continue }
    lappend xs [$ib xMin]
  }
  set xs [lsort -integer $xs]
  if {[llength $xs] < 2} { utl::error FLW 801 "row [$r getName]: fewer than two $tap" }
  for {set i 1} {$i < [llength $xs]} {incr i} {
    set d [expr {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]]}]
    if {$d > $worst} { set worst $d }
  }
}
puts "hvx tapcell: $tap, max origin-to-origin [expr {$worst / $site_dbu}] sites, limit $pitch_sites sites"
if {$worst > $pitch_dbu} {
  utl::error FLW 802 "tap pitch [expr {$worst / $site_dbu}] sites exceeds row.json tap_pitch_sites $pitch_sites"
}

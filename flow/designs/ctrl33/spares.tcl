# Floorplan hook (after tapcell): spare cells spread over the core, a wide well tie
# (hvx_tapw) beside each, and one hvx_antnp on the widest-fanout input (en) as a
# protection diode. Spares and ties are FIRM; the diode is left to the placer. The receiver
# of ana_ok (u_ana_rx) sits FIRM in the middle of the bottom row, with the logic.
set block [ord::get_db_block]
set db [ord::get_db]
set rows [$block getRows]
set site_w [[[lindex $rows 0] getSite] getWidth]

proc hvx_free {block x0 x1 y} {
  foreach inst [$block getInsts] {
    if {![$inst isPlaced]} { continue }
    set b [$inst getBBox]
    if {[$b yMin] == $y && [$b xMin] < $x1 && [$b xMax] > $x0} { return 0 }
  }
  return 1
}

# Place master at the first free site at or right of fraction fx of row index ri.
proc hvx_place {block master name row fx site_w} {
  set rb [$row getBBox]
  set w [$master getWidth]
  set x [expr {[$rb xMin] + int($fx * ([$rb xMax] - [$rb xMin]) / $site_w) * $site_w}]
  while {$x + $w <= [$rb xMax]} {
    if {[hvx_free $block $x [expr {$x + $w}] [$rb yMin]]} {
      set inst [odb::dbInst_create $block $master $name]
      $inst setOrient [$row getOrient]
      $inst setLocation $x [$rb yMin]
      $inst setPlacementStatus FIRM
      return $inst
    }
    incr x $site_w
  }
  utl::error FLW 831 "no room for $name in row [$row getName]"
}

set spare [$db findMaster hvx_spare_a]
set tapw [$db findMaster hvx_tapw]
set nrow [llength $rows]
set k 0
foreach fy {0.25 0.75} {
  foreach fx {0.25 0.75} {
    set row [lindex $rows [expr {int($fy * $nrow)}]]
    set s [hvx_place $block $spare "SPARE_$k" $row $fx $site_w]
    set sx [[$s getBBox] xMax]
    set fxt [expr {double($sx - [[$row getBBox] xMin]) / ([[$row getBBox] xMax] - [[$row getBBox] xMin])}]
    hvx_place $block $tapw "SPARE_TAP_$k" $row $fxt $site_w
    incr k
  }
}

set rx [$block findInst u_ana_rx]
if {$rx eq "NULL"} { utl::error FLW 832 "no instance u_ana_rx (ctrl33.v)" }
set row0 [lindex $rows 0]
set rb [$row0 getBBox]
set x [expr {[$rb xMin] + (([$rb xMax] - [$rb xMin]) / 2 / $site_w) * $site_w}]
while {![hvx_free $block $x [expr {$x + [[$rx getMaster] getWidth]}] [$rb yMin]]} { incr x $site_w }
$rx setOrient [$row0 getOrient]
$rx setLocation $x [$rb yMin]
$rx setPlacementStatus FIRM

set diode [odb::dbInst_create $block [$db findMaster hvx_antnp] "DIODE_en"]
[$diode findITerm DIODE] connect [$block findNet en]
global_connect
puts "hvx spares: $k hvx_spare_a, $k hvx_tapw, 1 hvx_antnp on net en"


# Instances per hvx cell in the final block (run in build/flow/<design>/ by flow.mk):
# writes cell_counts.txt, one "cell count" line per library MACRO, zeros included.
set odb [glob results/*/*/base/6_final.odb]
read_db $odb
set counts [dict create]
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    if {[string match hvx_* [$m getName]]} { dict set counts [$m getName] 0 }
  }
}
foreach inst [[ord::get_db_block] getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
set f [open cell_counts.txt w]
puts $f "# instances per cell in $odb (flow/scripts/cell_counts.tcl)"
foreach name [lsort [dict keys $counts]] {
  puts $f [format "%-14s %d" $name [dict get $counts $name]]
}
close $f

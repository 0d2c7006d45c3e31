# Read the scalar keys of build/row.json (written by ortap) into a dict.
# OpenROAD's Tcl has no json package; the file is flat enough for a regexp.
proc hvx_read_row {path} {
  set f [open $path r]
  set text [read $f]
  close $f
  set d [dict create]
  foreach {- k v} [regexp -all -inline {"(\w+)":\s*("[^"]*"|[-0-9.]+)} $text] {
    if {![dict exists $d $k]} { dict set d $k [string trim $v \"] }
  }
  foreach k {site_um height_um tap_cell tap_pitch_sites} {
    if {![dict exists $d $k]} { error "$path: no $k" }
  }
  return $d
}

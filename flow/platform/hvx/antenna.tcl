# Antenna hook point (after global routing). The antenna tool (a separate task)
# inserts hvx_antn here: set HVX_ANTENNA_TCL to its script. Until then nothing is
# inserted by this hook (ORFS repair_antennas still runs unless SKIP_ANTENNA_REPAIR).
if {[info exists ::env(HVX_ANTENNA_TCL)] && $::env(HVX_ANTENNA_TCL) ne ""} {
  source $::env(HVX_ANTENNA_TCL)
} else {
  puts "hvx antenna hook: HVX_ANTENNA_TCL not set, no hvx_antn inserted"
}

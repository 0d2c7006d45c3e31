# Hvx.IOPlacement: the design's pin constraints (as ORFS's IO_CONSTRAINTS), then place_pins.
source $::env(SCRIPTS_DIR)/openroad/common/io.tcl
read_current_odb
if {[info exists ::env(HVX_IO_CONSTRAINTS)]} {
  source $::env(HVX_IO_CONSTRAINTS)
}
place_pins -hor_layers $::env(IO_PIN_H_LAYER) -ver_layers $::env(IO_PIN_V_LAYER)
write_views

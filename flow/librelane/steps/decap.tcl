# Hvx.DecapInsertion: the hvx ORFS platform's decap.tcl after detailed placement.
source $::env(SCRIPTS_DIR)/openroad/common/io.tcl
read_current_odb
source $::env(HVX_ROOT)/flow/platform/hvx/decap.tcl
write_views

# CDL of a LibreLane-hardened block for the kit's LVS (flow/librelane/librelane.mk), as
# flow/scripts/write_cdl.tcl does for ORFS: fills and decaps included (-include_fillers),
# subcircuits from cells/*.cdl. The fills' supplies are connected first (the ORFS platform's
# fill_connect.tcl does it as a hook; LibreLane's fill step does not).
read_db $::env(HVX_ODB)
global_connect
write_cdl -include_fillers -masters $::env(HVX_CDL) $::env(HVX_CDL_OUT)

# Wire RC of the kit's metal stack: ours is the same stack, so use the kit's set-up by path.
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl

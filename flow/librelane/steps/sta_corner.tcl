# LibreLane's sta/corner.tcl, after one shim: OpenSTA 3.1.0 as installed defines the Tcl proc
# sta::set_scene as a call to set_scene_cmd, a command the binary does not have (it has
# sta::set_cmd_scene, which takes the scene name); LibreLane's corner.tcl calls sta::set_scene
# and stopped with 'invalid command name "set_scene_cmd"'. Nothing is defined when it exists.
if {[llength [info commands ::sta::set_scene_cmd]] == 0 && [llength [info commands ::sta::set_cmd_scene]] == 1} {
  proc ::sta::set_scene_cmd {name} { ::sta::set_cmd_scene $name }
}
source $::env(SCRIPTS_DIR)/openroad/sta/corner.tcl

# Fills come from filler_placement without supply connections: connect VDD/VSS so
# that write_cdl -include_fillers and LVS see them on the rails.
global_connect

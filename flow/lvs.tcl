set layout [readnet spice $::env(FLOW_SPICE)]
set source [readnet spice $::env(FLOW_CELLS)]
readnet verilog $::env(FLOW_NETLIST) $source
lvs "$layout $::env(FLOW_TOP)" "$source $::env(FLOW_TOP)" $::env(FLOW_SETUP) $::env(FLOW_REPORT) -json

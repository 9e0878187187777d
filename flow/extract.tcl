gds readonly true
gds read $::env(FLOW_GDS)
load $::env(FLOW_TOP)
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o $::env(FLOW_SPICE)
quit -noprompt

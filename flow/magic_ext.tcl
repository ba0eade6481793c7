# Magic extraction for LVS: flat SPICE of the layout, ports from the pin labels.
# Env: GDS, TOP. Writes $TOP.ext.spice in the current folder.
set gds $env(GDS)
set top $env(TOP)
gds readonly true
gds read $gds
load $top
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o $top.ext.spice
quit -noprompt

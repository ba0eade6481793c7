# Magic extraction for LVS: flat SPICE of the layout, ports from the pin labels.
# Env: GDS, TOP. Writes $TOP.ext.spice in the current folder.
set gds $env(GDS)
set top $env(TOP)
gds readonly true
gds read $gds
# a cell the GDS lacks would load as a new empty cell and check clean: refuse it
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts stderr "no cell '$top' in $gds"
    exit 1
}
load $top
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o $top.ext.spice
quit -noprompt

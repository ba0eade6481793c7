# Magic parasitic extraction (C, coupling C and R) for re-simulation: flat SPICE.
# Env: GDS, TOP, STYLE (the extraction style, e.g. ngspice(hrhc)). Writes $TOP.pex.spice. Run in its own Magic call (extresist can crash
# on layouts with shorted ports, and must not take the LVS extraction down with it).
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
# the RC corner: Magic prints 'The current style is "..."', which the flow reads back
extract style $env(STYLE)
extract style
flatten ${top}_flat
load ${top}_flat
select top cell
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $top.pex.spice
quit -noprompt

# Magic full DRC of a GDS. Run in the job's folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_drc.tcl
# Env: GDS (path), TOP (cell). Writes drc_magic.rpt; last line "DRC_COUNT n".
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
drc style drc(full)
drc euclidean on
drc check
drc catchup
set out [open drc_magic.rpt w]
set n 0
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts $out "$why :: $b"
        incr n
    }
}
puts $out "DRC_COUNT $n"
close $out
puts "DRC_COUNT $n"
quit -noprompt

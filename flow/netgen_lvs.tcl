# netgen LVS: layout (extracted) against schematic. Env: LAYOUT, SCHEM, TOP, SETUP (the kit's
# setup, which netgen_setup.tcl beside this file reads and tightens), OUT.
lvs "$env(LAYOUT) $env(TOP)" "$env(SCHEM) $env(TOP)" [file join [file dirname [file normalize [info script]]] netgen_setup.tcl] $env(OUT) -json
quit

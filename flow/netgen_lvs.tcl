# netgen LVS: layout (extracted) against schematic. Env: LAYOUT, SCHEM, TOP, SETUP, OUT.
lvs "$env(LAYOUT) $env(TOP)" "$env(SCHEM) $env(TOP)" $env(SETUP) $env(OUT) -json
quit

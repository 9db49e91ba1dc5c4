# Magic exits 0 after a script error

A layout script with a Tcl error, run as `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc script.tcl </dev/null`, printed `Error parsing "script.tcl": ...` and exited with status 0. Nothing after the error ran, so the GDS was not written, and a GDS left from an earlier run would have been checked in its place. `writeall force` in batch mode also tries to write a cell named (UNNAMED) and complains, without harm.

Fix: `make layout` removes build/layout/*.gds before it runs Magic and fails, printing the tail of the log, when a GDS is missing afterwards. The script writes only the GDS and no .mag files.

# Reads $ANTENNA_GDS into Magic and opens its cell $ANTENNA_CELL, expanded, for antenna.tcl and antenna_nets.tcl.
# Errors are raised to the caller, which ends the run with status 1.
crashbackups stop
drc off
units internal
snap internal
gds read $env(ANTENNA_GDS)
set cell $env(ANTENNA_CELL)
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    error "$env(ANTENNA_GDS) holds no cell $cell"
}
load $cell
select top cell
expand

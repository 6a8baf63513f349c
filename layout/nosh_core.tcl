# ---------------------------------------------------------------------------------------------------------
# nosh_core.tcl: draws the core's three leaves, one GDS each
# ---------------------------------------------------------------------------------------------------------
# Run by `make layout` (Magic in batch with the kit's rc). Each leaf is drawn by the proc of its name in
# layout/<leaf>.tcl into a cell of that name; CELLS (environment) picks leaves, LAYOUT_OUT the output folder.
# Each leaf is drawn in a folder of its own, so that leaves can be drawn side by side.
set here [file dirname [file normalize [info script]]]
set out [file normalize $::env(LAYOUT_OUT)]
set cells {nosh_thermo nosh_mirror nosh_divider}
if {[info exists ::env(CELLS)] && $::env(CELLS) ne ""} { set cells $::env(CELLS) }
source $here/nosh_lib.tcl
drc off
foreach cell $cells {
    file delete -force $out/$cell $out/$cell.gds
    file mkdir $out/$cell
    cd $out/$cell
    if {[catch {
        source $here/$cell.tcl
        load $cell -silent
        set ::nosh::nport 0
        $cell
        save $cell
        gds write $out/$cell.gds
    } err]} {
        puts stderr "nosh_core.tcl: $cell: $err $::errorInfo"
        exit 1
    }
}
quit -noprompt

# ---------------------------------------------------------------------------------------------------------
# nosh_leaves.tcl: draws the drawn leaves, one GDS each
# ---------------------------------------------------------------------------------------------------------
# Run by `make layout` (Magic in batch with the kit's rc). Each leaf is drawn by the proc of its name in
# layout/<leaf>.tcl into a cell of that name; CELLS (environment, from the Makefile's LEAVES) names the leaves,
# LAYOUT_OUT the output folder.
# Each leaf is drawn in a folder of its own, so that leaves can be drawn side by side.
set here [file dirname [file normalize [info script]]]
set out [file normalize $::env(LAYOUT_OUT)]
if {![info exists ::env(CELLS)] || $::env(CELLS) eq ""} { puts stderr "nosh_leaves.tcl: CELLS names no leaf"; exit 1 }
set cells $::env(CELLS)
# WRITE (environment) names the cells whose GDS is written, all drawn ones if unset: Magic loses an rppd's pSD when
# it writes the same device cell a second time in one run, so the joined cell is drawn in a run of its own.
set write $cells
if {[info exists ::env(WRITE)] && $::env(WRITE) ne ""} { set write $::env(WRITE) }
source $here/nosh_lib.tcl
drc off
foreach cell $cells {
    file delete -force $out/$cell
    if {$cell in $write} { file delete -force $out/$cell.gds }
    file mkdir $out/$cell
    cd $out/$cell
    if {[catch {
        source $here/$cell.tcl
        load $cell -silent
        set ::nosh::nport 0
        set ::nosh::cell $cell
        set ::nosh::pins($cell) {}
        $cell
        select top cell
        set ::nosh::bbox($cell) [box values]  ;# um, kept for the joined cell
        select clear
        save $cell
        if {$cell in $write} { gds write $out/$cell.gds }
    } err]} {
        puts stderr "nosh_leaves.tcl: $cell: $err $::errorInfo"
        exit 1
    }
}
quit -noprompt

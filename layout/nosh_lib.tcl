# ---------------------------------------------------------------------------------------------------------
# nosh_lib.tcl: placing, painting and labelling helpers for the core's leaves
# ---------------------------------------------------------------------------------------------------------
# Coordinates are in um; devices come from the kit's own generators (ihp-sg13g2-fet.tcl, -cap.tcl).
namespace eval nosh {}

# One kit device with its lower-left corner at (x, y); returns its bounding box {x1 y1 x2 y2}.
proc nosh::dev {inst type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $inst {*}$args
    select cell $inst
    set bb [box values]
    select clear
    return $bb
}

# A rectangle of one layer (a wire, or a contact or via layer, whose cuts Magic lays out).
proc nosh::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A port: metal painted, labelled with the schematic's pin name, and made a port (numbered in call order from 1;
# Magic's `port make` needs the number) in the cell's top. Its layer and rectangle are kept in
# ::nosh::pins(<cell>) (a dict by name; the driver sets ::nosh::cell), where the joined cell finds them.
set ::nosh::nport 0
set ::nosh::cell ""
proc nosh::port {name layer x1 y1 x2 y2} {
    dict set ::nosh::pins($::nosh::cell) $name [list $layer $x1 $y1 $x2 $y2]
    nosh::rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    select clear
    select area label
    ::magic::port make [incr ::nosh::nport]
    select clear
}

# A Manhattan wire of width w through the points {x y x y ...}, each segment's ends grown by w/2.
proc nosh::path {layer w pts} {
    set h [expr {$w / 2.0}]
    for {set i 0} {$i + 3 < [llength $pts]} {incr i 2} {
        lassign [lrange $pts $i [expr {$i + 3}]] xa ya xb yb
        nosh::rect $layer [expr {min($xa,$xb) - $h}] [expr {min($ya,$yb) - $h}] \
                          [expr {max($xa,$xb) + $h}] [expr {max($ya,$yb) + $h}]
    }
}

# Vias from metal<lo> up to metal<hi> at (x, y): via areas of half-size `cut` (Magic lays the cuts out) and square
# metal pads of half-size `pad` (0.2: the area rules of the upper metals).
proc nosh::via {lo hi x y {pad 0.2} {cut 0.1}} {
    for {set n $lo} {$n < $hi} {incr n} {
        foreach m [list metal$n metal[expr {$n + 1}]] {
            nosh::rect $m [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        nosh::rect via$n [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# ---- The joined cell: leaves drawn earlier in the same Magic run, placed whole and wired by explicit paths.

# Places leaf `cell` (drawn in this run) as instance `inst` with its outline's lower-left corner at (x, y).
proc nosh::place {cell inst x y} {
    if {![info exists ::nosh::bbox($cell)]} { error "leaf $cell is not drawn in this run" }
    lassign $::nosh::bbox($cell) x1 y1 x2 y2
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child ll parent ll
    identify $inst
    select clear
    set ::nosh::at($inst) [list $cell [expr {$x - $x1}] [expr {$y - $y1}]]
    return [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
}

# The pin `name` of placed instance `inst` in the joined cell's coordinates: {layer x1 y1 x2 y2}.
proc nosh::pin {inst name} {
    lassign $::nosh::at($inst) cell dx dy
    if {![dict exists $::nosh::pins($cell) $name]} { error "$cell has no pin $name" }
    lassign [dict get $::nosh::pins($cell) $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

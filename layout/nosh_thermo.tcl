# ---------------------------------------------------------------------------------------------------------
# nosh_thermo.tcl: matched hv NMOS thermosensor pair, common centroid
# ---------------------------------------------------------------------------------------------------------
# One row of eight hv NMOS units, D A B C C B A D: A = M1 (diode side, d1), C = M2 (g2, id2s), D = dummies tied
# to vss, all w=3 um, L=4 um; B = M1c (copy, id1s), w=1.5 um, L=8 um: the same 12 um^2 a unit at a quarter of the
# W/L, so M1c carries I_T / 4 at M1's current density (supply current, architecture 8.3). Each device is two
# units mirrored about the row's centre, so the three share one centroid and each has one unit with current
# flowing either way. Every unit is its own active island, so all see the same diffusion length. Gates contact
# on top and meet metal2 buses above the row (g2 nearest, g1 above it); drains leave downwards to nested metal2
# buses (id2s, id1s, d1, shortest first), so no wire crosses a drain bus; sources run up on metal1 to the vss
# rail. A p+ ring on vss closes the cell: every N+ active lies within 4 um of a tie (LU.b: 20).

proc nosh_thermo {} {
    set pat  DABCCBAD                       ;# mirrored about the centre: the common centroid
    set gap 0.62                            ;# between units' active (Act.b 0.21, TGO merges)
    set wl {A {3 4} B {1.5 8} C {3 4} D {3 4}}   ;# w and L of each letter's unit (um)
    set gate  {A g1 B g1 C g2}
    set drain {A d1 B id1s C id2s}
    # bus centre lines (um); gate buses above the row, drain buses below, nearest = shortest
    set ybus  {g2 4.2 g1 5.0 id2s -0.4 id1s -1.4 d1 -2.4}   ;# drain buses 0.6 um apart: less d1-id1s coupling
    set ytop 5.6; set ybot -3.0             ;# inner edges of the vss ring (rail over metal1)
    set n [string length $pat]
    foreach net {g1 g2 d1 id1s id2s} { set span($net) {} }

    set x 0.0
    for {set i 0} {$i < $n} {incr i} {
        set u  [string index $pat $i]
        lassign [dict get $wl $u] w l
        # w per finger; gate contact on top only, narrowed to half L so the source strap passes beside it
        nosh::dev u$i sg13_hv_nmos $x 0 w $w l $l nf 1 guard 0 topc 1 botc 0 polycov 50 \
            viasrc 0 viadrn 0 viagate 0
        set cx [expr {$x+($l+0.68)/2.0}]    ;# unit centre; S/D straps at cx -/+ (L/2 + 0.19), 0.26 wide
        set xl [expr {$cx-$l/2.0-0.19}]; set xr [expr {$cx+$l/2.0+0.19}]
        set x [expr {$x+$l+0.68+$gap}]      ;# the next unit's left edge
        set xend [expr {$x-$gap}]
        set yc [expr {$w+0.32}]             ;# the gate contact's lower edge
        if {$u eq "D"} {                    ;# dummy: both straps and the gate to the rail
            foreach xs [list $xl $xr] { nosh::rect metal1 [expr {$xs-0.13}] $w [expr {$xs+0.13}] [expr {$ytop+0.25}] }
            nosh::rect metal1 [expr {$cx-0.2}] $yc [expr {$cx+0.2}] [expr {$ytop+0.25}]
            continue
        }
        # drain faces the centre of the row (left half: right strap), the source the outside
        if {$i < $n/2} { set xd $xr; set xs $xl } else { set xd $xl; set xs $xr }
        nosh::rect metal1 [expr {$xs-0.13}] $w [expr {$xs+0.13}] [expr {$ytop+0.25}]
        set g [dict get $gate $u]; set yg [dict get $ybus $g]
        nosh::rect metal1 [expr {$cx-0.2}] $yc [expr {$cx+0.2}] $yg   ;# gate stub up to its bus
        nosh::via 1 2 $cx $yg 0.2 0.15
        lappend span($g) $cx
        set d [dict get $drain $u]; set yd [dict get $ybus $d]
        nosh::rect metal1 [expr {$xd-0.13}] $yd [expr {$xd+0.13}] 0.4   ;# drain strap down to its bus
        nosh::via 1 2 $xd $yd 0.2 0.15
        lappend span($d) $xd
    }

    # the vss ring: p+ tap in the substrate, contact strip, metal1 over it
    set x1 -1.3; set x2 [expr {$xend+1.3}]   ;# 0.8 um clear of the N+
    set y1 [expr {$ybot-0.5}]; set y2 [expr {$ytop+0.5}]
    foreach r [list [list $x1 $y1 $x2 $ybot] [list $x1 $ytop $x2 $y2] \
                   [list $x1 $y1 [expr {$x1+0.5}] $y2] [list [expr {$x2-0.5}] $y1 $x2 $y2]] {
        lassign $r a b c d
        nosh::rect hvpsd $a $b $c $d
        nosh::rect metal1 $a $b $c $d
        nosh::rect hvpsc [expr {$a+0.12}] [expr {$b+0.12}] [expr {$c-0.12}] [expr {$d-0.12}]
    }

    # ports in the schematic's order; the buses are the ports
    nosh::port vss metal1 $x1 $ytop $x2 $y2
    foreach net {g1 d1 g2 id1s id2s} {
        set xs [lsort -real $span($net)]; set yb [dict get $ybus $net]
        nosh::port $net metal2 [expr {[lindex $xs 0]-0.2}] [expr {$yb-0.2}] [expr {[lindex $xs end]+0.2}] [expr {$yb+0.2}]
    }
}

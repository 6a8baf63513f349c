# ---------------------------------------------------------------------------------------------------------
# nosh_divider.tcl: alternating translinear divider, common-centroid array
# ---------------------------------------------------------------------------------------------------------
# The loop's 22 hv nMOS units (6/4: M4, ten M5, ten M6; M3 3/8, M1c's W/L and L) form two rows inside a ring of
# dummy units (4 x 13). M3 and M4 share the centre column, one a row; the centre column is 4 um wider for M3's
# 8 um gate (the array stays mirrored about it). M5 and M6 alternate along each row and swap between the rows,
# so each group's centroid is the array's centre and a linear gradient cancels in the V_GS ratio.
# Rows 0-1 have their gate contact on top, rows 2-3 below: row 1's gates reach the id1/id2 tracks (metal2) above
# it, row 2's those below it, joined at the left end on metal3. Drains and sources meet the d5, s, vss and iout
# tracks between the rows; row 2's stubs jog inwards so they never meet row 1's. M7 closes the array's right end
# inside the p+ tie ring (vss), Cc stands beyond the ring. Ports: id1, id2 at the bottom, iout at the left,
# d5 and vg7 at the top right, vss on the ring.
namespace eval nosh_divider {}

# A substrate tie ring of width w on the rectangle's inside: p+ active, contacts 0.15 um in, metal1 over all.
proc nosh_divider::ring {x1 y1 x2 y2 w} {
    foreach {layer d} {metal1 0 hvpsd 0 hvpsc 0.15} {
        set a [expr {$x1 + $d}]; set b [expr {$y1 + $d}]; set c [expr {$x2 - $d}]; set e [expr {$y2 - $d}]
        set v [expr {$w - $d}]
        nosh::rect $layer $a $b $c [expr {$y1 + $v}]
        nosh::rect $layer $a [expr {$y2 - $v}] $c $e
        nosh::rect $layer $a $b [expr {$x1 + $v}] $e
        nosh::rect $layer [expr {$x2 - $v}] $b $c $e
    }
}

proc nosh_divider {} {
    # Unit rows from the top; D is a dummy (every terminal at vss), 3..6 the schematic's M3..M6.
    set pattern {
        {D D D D D D D D D D D D D}
        {D 5 6 5 6 5 3 6 5 6 5 6 D}
        {D 6 5 6 5 6 4 5 6 5 6 5 D}
        {D D D D D D D D D D D D D}
    }
    # Each unit's nets: gate, drain, source (bulk is the substrate, vss).
    array set role {3 {id1 id1 vss} 4 {id2 id2 vss} 5 {id1 d5 s} 6 {id2 iout s}}
    set P    5.28                  ;# unit pitch: 4.68 um device, 0.6 um between diffusions
    set x0   1.0                   ;# column 0: 0.6 um tie ring, 0.4 um to the dummies' diffusion
    set yrow {26.6 18.6 9.0 1.0}   ;# rows 0..3; the channels between them hold the tracks below
    set ty   {top:id2 25.55 top:id1 26.15 bot:id2 8.0 bot:id1 8.6 \
              mid:iout 16.35 mid:vss 16.95 mid:s 17.55 mid:d5 18.15}   ;# 0.3 um metal2 tracks, 0.3 um apart
    set W    0.26                  ;# metal1 stubs as wide as the device's source/drain metal
    set XC   4.0                   ;# the centre column's extra width (M3, L = 8 um)
    set XR   [expr {73.1 + $XC}]     ;# ring's right outer edge (past M7)
    set YT   34.2                  ;# ring's top outer edge
    foreach k [dict keys $ty] { set xs($k) {} }

    # The array. Gate strip: top of the unit (rows 0-1, y+6.32..6.48) or bottom (rows 2-3, y+0.07..0.23);
    # source/drain metal at x+0.02..0.28 (drain) and x+4.40..4.66 (source).
    array set cnt {3 0 4 0 5 0 6 0 D 0}
    for {set r 0} {$r < 4} {incr r} {
        set y [lindex $yrow $r]
        set top [expr {$r < 2}]
        for {set c 0} {$c < 13} {incr c} {
            set u [lindex $pattern $r $c]
            # column 6 is XC wider: M3 (3/8) fills it, the 6/4 units stand in its middle
            set x [expr {$x0 + $c * $P + ($c > 6 ? $XC : 0) + ($c == 6 && $u ne "3" ? $XC / 2.0 : 0)}]
            set name [expr {$u in {3 4} ? "M$u" : "M${u}_$cnt($u)"}]
            incr cnt($u)
            if {$u eq "3"} { set w 3; set l 8 } else { set w 6; set l 4 }
            set dl [expr {$l - 4}]          ;# a longer gate moves the source side right by dl
            set dw [expr {$w - 6}]          ;# a narrower unit moves the top gate strip down by dw
            nosh::dev $name sg13_hv_nmos $x $y w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}] \
                viasrc 0 viadrn 0 viagate 0
            if {$u eq "D"} {
                # Dummy: drain, gate and source shorted at the gate's side, then tied outwards: rows 0 and 3
                # to the ring, the end units of rows 1 and 2 to the dummy beyond their gate track channel.
                set yf [expr {$top ? $y + 6.05 : $y + 0.07}]
                set yg [expr {$top ? $y + 6.48 : $y + 0.5}]
                nosh::rect metal1 [expr {$x + 0.02}] $yf [expr {$x + 4.66}] $yg
                switch $r {
                    0 { nosh::rect metal1 [expr {$x + 0.02}] $yg [expr {$x + 4.66}] [expr {$YT - 0.3}] }
                    3 { nosh::rect metal1 [expr {$x + 0.02}] 0.3 [expr {$x + 4.66}] $yf }
                    1 { nosh::rect metal1 [expr {$x + 0.02}] $yg [expr {$x + 0.28}] [expr {[lindex $yrow 0] + 0.5}] }
                    2 { nosh::rect metal1 [expr {$x + 0.02}] [expr {[lindex $yrow 3] + 6.0}] [expr {$x + 0.28}] $yf }
                }
                continue
            }
            lassign $role($u) g d s                     ;# the unit's gate, drain and source nets
            set ch [expr {$top ? "top" : "bot"}]
            # gate: a stub from the strip's middle to the row's own gate track
            set xm [expr {$x + 2.34 + $dl / 2.0}]
            set yt [dict get $ty $ch:$g]
            nosh::path metal1 $W [list $xm [expr {$top ? $y + 6.4 + $dw : $y + 0.15}] $xm $yt]
            nosh::via 1 2 $xm $yt
            lappend xs($ch:$g) $xm
            # M3 and M4 are diodes: drain to gate strip at the drain's corner
            if {$d eq $g} {
                set yd [expr {$top ? $y + 6.05 + $dw : $y + 0.07}]
                nosh::rect metal1 [expr {$x + 0.02}] $yd [expr {$x + 0.5}] [expr {$yd + 0.43}]
            }
            # drain (unless a diode) and source down (row 1) or up (row 2, jogged 0.68 um inwards) to their tracks
            foreach net [list $d $s] xc [list 0.15 [expr {4.53 + $dl}]] xj [list 0.83 [expr {3.85 + $dl}]] {
                if {$net eq $g} continue
                set xc [expr {$x + $xc}]
                set xj [expr {$x + $xj}]
                set yt [dict get $ty mid:$net]
                if {$top} {
                    nosh::path metal1 $W [list $xc [expr {$y + 0.4}] $xc $yt]
                    set xv $xc
                } else {
                    set yj [expr {$y + 6.73}]
                    nosh::path metal1 $W [list $xc [expr {$y + 6.2}] $xc $yj $xj $yj $xj $yt]
                    set xv $xj
                }
                nosh::via 1 2 $xv $yt
                lappend xs(mid:$net) $xv
            }
        }
    }

    # M7 at the array's right end, gate on top: drain to s, source to the ring, gate up to vg7.
    set x7 [expr {$x0 + 13 * $P + $XC + 0.4}]
    set y7 19.6
    nosh::dev M7 sg13_hv_nmos $x7 $y7 w 4 l 1 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    set yt [dict get $ty mid:s]
    nosh::path metal1 $W [list [expr {$x7 + 0.15}] [expr {$y7 + 0.4}] [expr {$x7 + 0.15}] $yt]
    nosh::via 1 2 [expr {$x7 + 0.15}] $yt
    lappend xs(mid:s) [expr {$x7 + 0.15}]
    nosh::rect metal1 [expr {$x7 + 1.40}] [expr {$y7 + 0.4}] [expr {$XR - 0.3}] [expr {$y7 + 3.6}]
    set xg [expr {$x7 + 0.84}]
    nosh::path metal1 $W [list $xg [expr {$y7 + 4.4}] $xg [expr {$y7 + 5.0}]]
    nosh::via 1 2 $xg [expr {$y7 + 5.0}]
    nosh::rect metal2 [expr {$xg - 0.15}] [expr {$y7 + 5.0}] [expr {$xg + 0.15}] $YT

    # Tie ring around array and M7; every N+ active lies within 17 um of it (LU.b: 20 um).
    nosh_divider::ring 0 0 $XR $YT 0.6

    # id1 and id2: the gate tracks above and below the array joined by metal3 over dummy column 0,
    # which runs on to the bottom edge for the ports.
    foreach net {id1 id2} xj [list [expr {$x0 + 1.6}] [expr {$x0 + 3.0}]] {
        foreach ch {top bot} {
            nosh::via 2 3 $xj [dict get $ty $ch:$net]
            lappend xs($ch:$net) $xj
        }
        nosh::rect metal3 [expr {$xj - 0.15}] 0 [expr {$xj + 0.15}] [dict get $ty top:$net]
        set xport($net) $xj
    }
    # vss track onto the ring at both ends; iout to the left edge
    foreach xv [list 0.3 [expr {$XR - 0.3}]] {
        nosh::via 1 2 $xv [dict get $ty mid:vss]
        lappend xs(mid:vss) $xv
    }
    lappend xs(mid:iout) 0.2

    # Cc beyond the ring: top plate (TopMetal1 over Vmim) from the d5 track by a via stack, bottom plate
    # (Metal5) to the ring by a metal5 tab and a stack on the ring.
    set xc [expr {$XR + 2.8}]
    set yc 12.0
    nosh::dev Cc cap_cmim $xc $yc w 10 l 10
    set yd [dict get $ty mid:d5]
    set xd [expr {$XR + 0.9}]
    nosh::via 2 5 $xd $yd
    lappend xs(mid:d5) $xd
    nosh::rect metal5 [expr {$xd - 0.2}] [expr {$yd - 0.31}] [expr {$xd + 1.22}] [expr {$yd + 0.31}]
    # TopVia1 (0.62 um with its Metal5 border) 1.5 um from Vmim; TopMetal1 1.64 um wide onto the top plate
    nosh::rect via5 [expr {$xd + 0.6}] [expr {$yd - 0.31}] [expr {$xd + 1.22}] [expr {$yd + 0.31}]
    nosh::rect metal6 [expr {$xd + 0.09}] [expr {$yd - 0.82}] [expr {$xc + 5.0}] [expr {$yd + 0.82}]
    nosh::rect metal3 [expr {$xd - 0.15}] $yd [expr {$xd + 0.15}] $YT
    set xv [expr {$XR - 0.3}]
    nosh::via 1 5 $xv [expr {$yc + 0.4}]
    nosh::rect metal5 [expr {$xv - 0.2}] $yc [expr {$xc + 0.6}] [expr {$yc + 0.8}]

    # the tracks, each from its first to its last connection
    dict for {k yt} $ty {
        set l [lsort -real $xs($k)]
        nosh::rect metal2 [expr {[lindex $l 0] - 0.2}] [expr {$yt - 0.15}] \
                          [expr {[lindex $l end] + 0.2}] [expr {$yt + 0.15}]
    }

    # ports, in the schematic's order
    nosh::port vss  metal1 0 0 2.0 0.6
    nosh::port id1  metal3 [expr {$xport(id1) - 0.15}] 0 [expr {$xport(id1) + 0.15}] 0.5
    nosh::port id2  metal3 [expr {$xport(id2) - 0.15}] 0 [expr {$xport(id2) + 0.15}] 0.5
    nosh::port d5   metal3 [expr {$xd - 0.15}] [expr {$YT - 0.5}] [expr {$xd + 0.15}] $YT
    nosh::port vg7  metal2 [expr {$xg - 0.15}] [expr {$YT - 0.5}] [expr {$xg + 0.15}] $YT
    set yi [dict get $ty mid:iout]
    nosh::port iout metal2 0 [expr {$yi - 0.15}] 0.5 [expr {$yi + 0.15}]
}

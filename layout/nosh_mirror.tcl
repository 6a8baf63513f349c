# ---------------------------------------------------------------------------------------------------------
# nosh_mirror.tcl: the PMOS current mirrors, interdigitated in two columns
# ---------------------------------------------------------------------------------------------------------
# Every transistor is split into units of half its width (lv PMOS, L = 10 um), stacked in a column so that the
# units of one mirror share their gate contacts. Left column: Mref (A), Mit (B), Mir (C) as A B C C B A, common
# centroid, drains left. Right column (mirrored, drains right): Md1 (D) with Md1c (E) as D E E D, then Md2 (F)
# with Md2c (G) as F G G F at the top, so that the sub-nA tracks id2s and id2 are the shortest. Dummies (X, x),
# every terminal on vdda, end each group. The two columns share one vdda bar between them, over an n-well tie;
# a substrate tie (vss) runs along the bottom. Drains and gates reach vertical Metal2 tracks, which are the ports.

proc nosh_mirror {} {
    # A unit's geometry, as the kit's generator draws it (centre-relative, um): half width and half height of its
    # box, gate-contact row offset, outer edge of its source/drain Metal1.
    set geo {1.25 {5.65 0.995 0.845 5.32} 0.25 {5.68 0.495 0.345 5.35}}
    # Letter: width, drain net, gate group; X and x are dummies.
    set unit {A {1.25 iref g1} B {1.25 it g1} C {1.25 ir g1} D {1.25 id1s g2} E {1.25 id1 g2}
              F {0.25 id2s g3} G {0.25 id2 g3} X {1.25 vdda -} x {0.25 vdda -}}
    set gatenet {g1 iref g2 id1s g3 id2s}
    set X1 7.2
    set X2 [expr {$X1 + 11.5}]  ;# source edges 0.26 um clear of the n-well tie strip between the columns
    set ybot 0.63               ;# n-well bottom; the substrate tie below keeps NW.f (0.24)
    # Column: centre x, side of the drains (-1 left, +1 right), tracks from the devices outwards, units bottom-up.
    set cols [list [list $X1 -1 {iref it ir} XABCCBAX] [list $X2 1 {id2s id2 id1s id1} XDEEDXxFGGFx]]
    set ytop $ybot
    set n 0
    foreach col $cols {
        lassign $col X s tracks pattern
        foreach net $tracks k {0 1 2 3} { dict set tx $net [expr {$X + $s*(5.85 + 0.6*$k)}] }
        set y $ybot
        set prev ""
        foreach u [split $pattern ""] {
            lassign [dict get $unit $u] w drain grp
            lassign [dict get $geo $w] hw hh gc de
            # Units of one group share their gate-contact row; other neighbours keep 0.21 um of poly space.
            if {$prev eq ""} {
                set cy [expr {$y + $hh}]
            } elseif {$grp ne "-" && $grp eq [lindex $prev 0]} {
                set cy [expr {$cy + 2*$gc}]
            } else {
                set cy [expr {$cy + [lindex $prev 1] + 0.21 + $hh}]
            }
            set prev [list $grp $hh]
            nosh::dev u[incr n]$u sg13_lv_pmos [expr {$X - $hw}] [expr {$cy - $hh}] \
                w $w l 10 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0
            set ytop [expr {max($ytop, $cy + $hh)}]
            if {$grp eq "-"} {
                # dummy: one Metal1 plate over gate, source and drain, joined to the vdda bar
                nosh::rect metal1 [expr {$X - $de}] [expr {$cy - $hh + 0.07}] [expr {$X + $de}] [expr {$cy + $hh - 0.07}]
                continue
            }
            # drain: a jog as narrow as the drain Metal1 (clear of the gate row), to the net's track
            set t [dict get $tx $drain]
            nosh::rect metal1 [expr {min($t, $X + $s*5.2)}] [expr {$cy - 0.08}] [expr {max($t, $X + $s*5.2)}] [expr {$cy + 0.08}]
            nosh::via 1 2 $t $cy 0.15
            dict lappend ys $drain $cy
            dict lappend rows $grp [expr {$cy - $gc}]
        }
    }
    # gates: one via on each group's middle contact row, near the drain end, and a Metal2 stub to the gate track
    dict for {grp ylist} $rows {
        set net [dict get $gatenet $grp]
        set yg [lindex [lsort -real $ylist] [expr {[llength $ylist] / 2}]]
        set X [expr {$grp eq "g1" ? $X1 : $X2}]
        set s [expr {$grp eq "g1" ? -1 : 1}]
        set t [dict get $tx $net]
        nosh::via 1 2 [expr {$X + $s*4.6}] $yg 0.15
        nosh::rect metal2 [expr {min($t, $X + $s*4.6)}] [expr {$yg - 0.15}] [expr {max($t, $X + $s*4.6)}] [expr {$yg + 0.15}]
        dict lappend ys $net $yg
    }
    set xl [expr {$X1 - 5.7}]
    set xr [expr {$X2 + 5.7}]
    set right [expr {$X2 + 7.8}]
    nosh::rect nwell $xl $ybot $xr $ytop
    # n-well tie; its diffusion runs 0.07 um past the contact strip, or Magic's end cuts break Cnt.c
    nosh::rect nsd [expr {$X1 + 5.6}] [expr {$ybot + 0.3}] [expr {$X1 + 5.9}] [expr {$ytop - 0.3}]
    nosh::rect nsc [expr {$X1 + 5.6}] [expr {$ybot + 0.37}] [expr {$X1 + 5.9}] [expr {$ytop - 0.37}]
    nosh::rect psc 0.3 0.03 [expr {$right - 0.3}] 0.33  ;# substrate tie; its pSD reaches y = 0, the cell's edge
    # ports, in the schematic's order; each track runs from its lowest via to the top edge
    nosh::port vdda metal1 [expr {$X1 + 5.17}] $ybot [expr {$X2 - 5.17}] $ytop  ;# 0.19 um clear of the gate rows
    nosh::port vss metal1 0 0.03 $right 0.33
    foreach net {iref it ir id1s id1 id2s id2} {
        set t [dict get $tx $net]
        set y0 [expr {[tcl::mathfunc::min {*}[dict get $ys $net]] - 0.15}]
        nosh::port $net metal2 [expr {$t - 0.15}] $y0 [expr {$t + 0.15}] $ytop
    }
}

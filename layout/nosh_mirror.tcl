# ---------------------------------------------------------------------------------------------------------
# nosh_mirror.tcl: the PMOS current mirrors, interdigitated in two columns, and the drain-equalising amplifier
# ---------------------------------------------------------------------------------------------------------
# Every mirror transistor is split into units of half its width (lv PMOS, L = 10 um), stacked in a column so that the
# units of one mirror share their gate contacts. Left column: Mref (A), Mit (B), Mir (C) as A B C C B A, common
# centroid, drains left, their gate vgm taken up to metal3 at the middle contact row. Above them the amplifier's
# loads Mla, Mlb (lv PMOS 0.5/5, one shared gate row, sources on the vdda bar) in the same n-well. Right column
# (mirrored, drains right): Md1 (D) with Md1c (E) as D E E D, then Md2 (F) with Md2c (G) as F G G F at the top, so
# that the sub-nA tracks id2s and id2 are the shortest. Dummies (X, x), every terminal on vdda, end each group. The
# two columns share one vdda bar between them, over an n-well tie; a substrate tie (vss) runs along the bottom.
# Drains and gates reach vertical Metal2 tracks, which are the ports.
# The amplifier's hv NMOS stand in a strip left of the tracks (S um wide): tail Mt and start-up diode Mcl (0.5/10)
# over the vss rail, Mia | Mib (4/2, Mib mirrored, sources joined between them) above; every gate contact on top.
# Its nets reach the strip as metal3 lines: vgm, it and iref at the left column's height, va and Mlb's drain (vgm)
# at the loads' rows; short metal2 spines in the strip join them. Cc (cmim 10 x 10) lies over the strip: bottom plate
# (Metal5) iref by a stack on the iref line, top plate (TopMetal1 over Vmim) vgm by a via5 tab on the vgm spine.

namespace eval nosh_mirror {}

# The amplifier strip, x 0..S (um): hv NMOS with their gate contacts on top, so that sources and drains may leave
# below; via1 pads (0.3 um) on the 0.26 um source/drain metal. Nets from the left column arrive as metal3 lines:
# vgm at ygm (the mirror's gate row) and ylb (Mlb's drain), va at yla, it and iref from their tracks at xit, xiref.
proc nosh_mirror::strip {S ygm yla ylb xva xvb xgm xit xiref} {
    set xm 2.2                    ;# left edge of Mt, Mcl and Mia
    set yt 0.9; set yc 2.55; set yi 4.15   ;# lower edges of Mt, Mcl, Mia | Mib (hv gate oxide 0.48 um off the tie)
    set yit 9.2; set yir 10.0     ;# the it and iref metal3 lines
    set xg 0.5                    ;# the vgm spine (metal2) at the strip's left edge
    foreach {inst y} [list Mt $yt Mcl $yc] {
        nosh::dev $inst sg13_hv_nmos $xm $y w 0.5 l 10 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    }
    set xa $xm
    set xb [expr {$xm + 3.28}]    ;# 0.6 um between the diffusions
    foreach {inst x} [list Mia $xa Mib $xb] {
        nosh::dev $inst sg13_hv_nmos $x $yi w 4 l 2 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    }
    select cell Mib
    sideways                      ;# Mib mirrored: its source faces Mia's
    select clear
    set xdl [expr {$xm + 0.15}]   ;# left source/drain metal of Mt, Mcl, Mia (centre)
    set xsr [expr {$xm + 10.53}]  ;# right source/drain metal of Mt, Mcl

    # Mt: source down to the vss rail, drain (vt) and gate (it) up to metal2
    nosh::rect metal1 [expr {$xm + 10.40}] 0.2 [expr {$xm + 10.66}] [expr {$yt + 0.61}]
    nosh::via 1 2 $xdl [expr {$yt + 0.43}] 0.15
    set xtg [expr {$xm + 9.8}]
    nosh::via 1 2 $xtg [expr {$yt + 0.90}] 0.15
    nosh::path metal2 0.3 [list $xtg [expr {$yt + 0.90}] $xtg $yit]
    nosh::via 2 3 $xtg $yit

    # Mcl: drain to its gate row at the drain's corner (diode, vgm), source (iref) up a spine to the iref line
    nosh::rect metal1 [expr {$xm + 0.02}] [expr {$yc + 0.5}] [expr {$xm + 0.6}] [expr {$yc + 0.98}]
    nosh::via 1 2 $xdl [expr {$yc + 0.43}] 0.15
    nosh::via 1 2 $xsr [expr {$yc + 0.43}] 0.15
    set xsp [expr {$xm + 11.3}]
    nosh::path metal2 0.3 [list $xsr [expr {$yc + 0.43}] $xsp [expr {$yc + 0.43}] $xsp $yir]
    nosh::via 2 3 $xsp $yir

    # Mia | Mib: sources (vt) joined below them, down to Mt's drain on metal2
    set ysb [expr {$yi - 0.4}]
    nosh::rect metal1 [expr {$xa + 2.40}] $ysb [expr {$xb + 0.28}] [expr {$yi + 0.4}]
    set xvt [expr {($xa + 2.53 + $xb + 0.15) / 2.0}]
    nosh::via 1 2 $xvt [expr {$ysb + 0.13}] 0.15
    nosh::path metal2 0.3 [list $xvt [expr {$ysb + 0.13}] $xvt [expr {$yt + 0.43}] $xdl [expr {$yt + 0.43}]]
    # Mia's drain (va) up the va spine to the va line; Mib's drain (vgm) onto the vgm line
    nosh::via 1 2 $xdl [expr {$yi + 3.65}] 0.15
    nosh::path metal2 0.3 [list $xdl [expr {$yi + 3.65}] $xdl $yla]
    nosh::via 2 3 $xdl $yla
    nosh::path metal3 0.3 [list $xdl $yla $xva $yla]
    set xbd [expr {$xb + 2.53}]
    nosh::via 1 2 $xbd [expr {$ygm - 0.55}] 0.15
    nosh::path metal2 0.3 [list $xbd [expr {$ygm - 0.55}] $xbd $ygm]
    nosh::via 2 3 $xbd $ygm
    # gates: Mia's (iref) up to the iref line, Mib's (it) up to the it line
    set yg [expr {$yi + 4.40}]
    foreach x [list [expr {$xa + 1.8}] [expr {$xb + 1.32}]] y [list $yir $yit] {
        nosh::via 1 2 $x $yg 0.15
        nosh::path metal2 0.3 [list $x $yg $x $y]
        nosh::via 2 3 $x $y
    }
    nosh::path metal3 0.3 [list [expr {$xb + 1.32}] $yit $xit $yit]
    nosh::via 2 3 $xit $yit
    nosh::path metal3 0.3 [list [expr {$xa + 1.8}] $yir $xiref $yir]
    nosh::via 2 3 $xiref $yir

    # vgm: Mcl's drain to the spine at the left edge, which meets the vgm lines from the gate row and from Mlb
    nosh::path metal2 0.3 [list $xdl [expr {$yc + 0.43}] $xg [expr {$yc + 0.43}] $xg $ylb]
    nosh::via 2 3 $xg $ygm
    nosh::path metal3 0.3 [list $xg $ygm $xgm $ygm]
    nosh::via 2 3 $xg $ylb
    nosh::path metal3 0.3 [list $xg $ylb $xvb $ylb]

    # Cc over the strip. Top plate (vgm): a stack on the spine, a Metal5 tab, TopVia1 1.5 um from Vmim, TopMetal1
    # 1.64 um wide onto the plate. Bottom plate (iref): a stack on the iref line right of it, a Metal5 strap.
    set xc [expr {$xg + 1.9}]
    set yc0 5.5
    nosh::dev Cc cap_cmim $xc $yc0 w 10 l 10
    set yd 12.0
    nosh::via 2 5 $xg $yd
    nosh::rect metal5 [expr {$xg - 0.2}] [expr {$yd - 0.31}] [expr {$xg + 1.22}] [expr {$yd + 0.31}]
    nosh::rect via5 [expr {$xg + 0.6}] [expr {$yd - 0.31}] [expr {$xg + 1.22}] [expr {$yd + 0.31}]
    nosh::rect metal6 [expr {$xg + 0.09}] [expr {$yd - 0.82}] [expr {$xc + 5.0}] [expr {$yd + 0.82}]
    set xv [expr {$xc + 12.2}]
    nosh::via 3 5 $xv $yir
    nosh::rect metal5 [expr {$xc + 10.6}] [expr {$yir - 0.4}] [expr {$xv + 0.2}] [expr {$yir + 0.4}]
}

proc nosh_mirror {} {
    # A unit's geometry, as the kit's generator draws it (centre-relative, um): half width and half height of its
    # box, gate-contact row offset, outer edge of its source/drain Metal1.
    set geo {1.25 {5.65 0.995 0.845 5.32} 0.25 {5.68 0.495 0.345 5.35}}
    # Letter: width, drain net, gate group; X and x are dummies.
    set unit {A {1.25 iref g1} B {1.25 it g1} C {1.25 ir g1} D {1.25 id1s g2} E {1.25 id1 g2}
              F {0.25 id2s g3} G {0.25 id2 g3} X {1.25 vdda -} x {0.25 vdda -}}
    set gatenet {g1 vgm g2 id1s g3 id2s}
    set S 16.0                  ;# the amplifier's strip, left of the left column's tracks
    set X1 [expr {$S + 7.2}]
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
            if {$X == $X1} { set ytopl [expr {$cy + $hh}] }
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
        nosh::via 1 2 [expr {$X + $s*4.6}] $yg 0.15
        if {$net eq "vgm"} {
            nosh::via 2 3 [expr {$X + $s*4.6}] $yg   ;# vgm leaves on metal3, over the tracks, to the strip
            set ygm $yg
            continue
        }
        set t [dict get $tx $net]
        nosh::rect metal2 [expr {min($t, $X + $s*4.6)}] [expr {$yg - 0.15}] [expr {max($t, $X + $s*4.6)}] [expr {$yg + 0.15}]
        dict lappend ys $net $yg
    }
    # the loads Mla (va diode) and Mlb (drain vgm) above the left column: L = 5 um, sources on the vdda bar, one gate row
    set yla [expr {$ytopl + 0.21 + 0.62}]
    set ylb [expr {$yla + 0.94}]
    set xlc [expr {$X1 + 2.5}]
    foreach inst {Mla Mlb} yc [list $yla $ylb] xv [list [expr {$X1 - 2.0}] [expr {$X1 - 3.0}]] {
        nosh::dev $inst sg13_lv_pmos [expr {$xlc - 3.15}] [expr {$yc - 0.62}] w 0.5 l 5 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0
        # drain: a metal1 jog left, up to metal3, which runs left to the strip
        nosh::rect metal1 $xv [expr {$yc - 0.08}] [expr {$X1 - 0.06}] [expr {$yc + 0.08}]
        nosh::via 1 2 $xv $yc 0.15
        nosh::via 2 3 $xv $yc
        set ytop [expr {max($ytop, $yc + 0.62)}]
    }
    # Mla a diode: its drain to its lower gate row, at the drain's corner
    nosh::rect metal1 [expr {$X1 - 0.32}] [expr {$yla - 0.55}] [expr {$X1 + 0.3}] $yla

    nosh_mirror::strip $S $ygm $yla $ylb [expr {$X1 - 2.0}] [expr {$X1 - 3.0}] [expr {$X1 - 4.6}] \
        [dict get $tx it] [dict get $tx iref]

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

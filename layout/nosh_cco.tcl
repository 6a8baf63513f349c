# ---------------------------------------------------------------------------------------------------------
# nosh_cco.tcl: the current-starved ring, its matched source and sink rows, caps, Schmitt restorer and buffer
# ---------------------------------------------------------------------------------------------------------
# Bands from the bottom: the vss rail (bottom edge); the five caps Cl1..Cl5 in one row, stage 1 at the left, each
# bottom plate (Metal5) tied down to that rail, each top plate up through TopVia1 and a Metal3 riser to its node
# n<k>; a second vss rail (p+ tie), joined to the bottom one by straps on both side edges, with three upright p+ ties
# off it into the NMOS band; the NMOS band; a channel of Metal2 tracks, one net a track; the PMOS band in one n-well
# under the vdda rail (n+ tie, top edge).
# The matched units are hv 1/20 (20 um^2 each, review RR4) turned upright (L along y), so each row is short: the
# sink row D 1a 2a 3a 4a 5a B 5b 4b 3b 2b 1b D L (B = Mnb, ka and kb = the two units of sink k, each its own
# instance) is mirrored about the bias diode, so every sink's two units share Mnb's centroid and a linear gradient
# cancels in each 1:2 copy; the source row D 1 2 3 I B 4 5 D L (I = Mpi, B = Mpb, k = Mps<k>) sits above it, the
# input diode in its middle. D are dummies, every terminal on the row's rail; L, beyond each row's dummy, is the
# Schmitt restorer's current limit (Mln, Mlp: hv 1/10, about 2 I_OUT, unmatched). Gates meet a Metal2 line across
# each row (nb, iin); drains rise (NMOS) or fall (PMOS) to their tracks: NMOS drains take the lower tracks, PMOS
# drains the upper ones, so no two stubs meet.
# The five switches Msw1..Msw5 stand alike beside the sinks; the Schmitt and the buffer at the output end (their
# PMOS above the switches, their NMOS beyond them), do_osc on the right edge, iin on the left edge.
namespace eval nosh_cco {
    variable Y0 37.8      ;# the lowest track's centre; tracks 0.3 um wide at a 0.6 um pitch
    # track of each net; nets whose spans never meet share a track (nb / sx, x1 / vdda)
    variable row {x1 0 x2 1 x3 2 x4 3 x5 4 nb 5 n1 6 n2 7 n3 8 n4 9 n5 10
                  so 11 b1 12 do_osc 13 sy 14 vss 15 vsn 16 vsp 17 sx 5 vdda 0}
    variable UW 1.0       ;# matched unit: hv W/L 1/20
    variable UL 20.0
    variable LL 10.0      ;# the restorer's limits: hv 1/10
    variable P 2.1        ;# unit pitch in a row: a 1 um device is 1.55 um wide with its implant
}

proc nosh_cco::ytrack {net} {
    variable Y0; variable row
    return [expr {$Y0 + 0.6 * [dict get $row $net]}]
}

# A kit MOS with the generator's origin (the gate's centre; 0.095 um above the active's centre on the gate
# contact's side) at (ox, oy). rot 0: as drawn, drain left, gate contact above (side 1) or below (side -1);
# rot 90: turned clockwise, drain above, gate contact on the right; rot 270: drain below, gate contact on the left.
proc nosh_cco::mos {inst type w l rot ox oy {side 1}} {
    set p [string match *pmos $type]
    # the unrotated box about the origin: diffusion ends (PMOS: n-well, 0.62 um around the active)
    set rx [expr {$l / 2.0 + 0.34 + ($p ? 0.62 : 0)}]
    set lo [expr {-0.095 - $w / 2.0 - ($p ? 0.62 : 0.18)}]
    set hi [expr {-0.095 + $w / 2.0 + ($p ? 0.62 : 0.37)}]
    if {$side < 0} { lassign [list [expr {-$hi}] [expr {-$lo}]] lo hi }
    switch $rot {
        0   { set llx [expr {$ox - $rx}]; set lly [expr {$oy + $lo}] }
        90  { set llx [expr {$ox + $lo}]; set lly [expr {$oy - $rx}] }
        270 { set llx [expr {$ox - $hi}]; set lly [expr {$oy - $rx}] }
    }
    box ${llx}um ${lly}um ${llx}um ${lly}um
    magic::gencell sg13g2::$type $inst w $w l $l nf 1 guard 0 topc [expr {$side > 0}] botc [expr {$side < 0}] \
        viasrc 0 viadrn 0 viagate 0
    select cell $inst
    if {$rot != 0} { rotate $rot }
    lassign [box values] x1 y1
    select clear
    if {abs($x1 - $llx) > 0.003 || abs($y1 - $lly) > 0.003} {
        error "$inst: the generator's box starts at ($x1, $y1), not at ($llx, $lly)"
    }
}

# A Metal1 stub of width w at x from y to the net's track, with its via; the track runs to every x so met.
proc nosh_cco::stub {net x y {w 0.26}} {
    variable xs
    set yt [ytrack $net]
    nosh::rect metal1 [expr {$x - $w / 2.0}] [expr {min($y, $yt)}] [expr {$x + $w / 2.0}] [expr {max($y, $yt)}]
    nosh::via 1 2 $x $yt 0.15
    dict lappend xs $net $x
}

# A small device as drawn (rot 0) with its drain, gate and source taken to tracks or rails: each of d, g, s is a
# net or {rail Y}. S/D stubs leave on the contacts' outer part, 0.19 um clear of the gate contact.
proc nosh_cco::small {inst type w l ox oy side d g s} {
    mos $inst $type $w $l 0 $ox $oy $side
    set yp [expr {$oy - $side * 0.095}]
    foreach net [list $d $s] x [list [expr {$ox - $l / 2.0 - 0.26}] [expr {$ox + $l / 2.0 + 0.26}]] {
        if {[lindex $net 0] eq "rail"} {
            nosh::path metal1 0.18 [list $x $yp $x [lindex $net 1]]
        } else {
            stub $net $x $yp 0.18
        }
    }
    stub $g $ox [expr {$oy + $side * ($w / 2.0 + 0.125)}]
}

proc nosh_cco {} {
    variable ::nosh_cco::xs
    variable ::nosh_cco::UW; variable ::nosh_cco::UL; variable ::nosh_cco::LL; variable ::nosh_cco::P
    set xs {}
    set W 71.0          ;# cell width: five caps at a 14 um pitch and the side straps
    set ycap 1.2        ;# caps' lower edge
    set yr1 15.2; set yr2 15.8      ;# the inner vss rail (p+ tie)
    set cyn 26.84       ;# sink units' centre: active 16.5..37.18
    set oyn 36.0        ;# small NMOS (switches, Schmitt, buffer), gate contact above
    set cyp 59.04       ;# source units' centre: active 48.7..69.38, 0.7 um above the last track
    set oyp 49.7        ;# small PMOS, gate contact below
    set yt1 70.1; set ytop 71.35    ;# n-well tie and vdda rail up to the top edge (NW.e1: 0.62 um of well around the tie)
    set vss_rail [list rail $yr1]
    set vdda_rail [list rail [expr {$yt1 + 0.3}]]

    # --- the sink row: hv NMOS 1/20 upright (drain above, gate contact right), then the limit Mln (hv 1/10)
    # Offsets of an upright device of width w about its origin (x) and of length l (y): S/D contacts on the centre
    # line ox -/+ 0.095, gate contact strip at ox +/- (w/2 + 0.18), contacts' ends at l/2 + 0.06..0.32.
    set g [expr {$UW / 2.0 + 0.18}]
    set xn0 1.65        ;# first unit's origin: the tie at the left edge keeps its pSD 0.4 um from the gate (pSD.j1)
    set i 0
    foreach u {D 1a 2a 3a 4a 5a B 5b 4b 3b 2b 1b D L} {
        set ox [expr {$xn0 + $P * $i}]
        set l $UL
        switch -glob $u { B { set name Mnb } D { set name MnD$i } L { set name Mln; set l $LL } default { set name Mns$u } }
        nosh_cco::mos $name sg13_hv_nmos $UW $l 90 $ox $cyn
        set xd [expr {$ox - 0.095}]                       ;# drain and source contacts' centre line
        set yd [expr {$cyn + $l / 2.0 + 0.2}]             ;# drain contact's centre
        if {$u eq "D"} {
            # dummy: one Metal1 plate over drain, gate and source, down to the rail
            nosh::rect metal1 [expr {$ox - 0.095 - $UW / 2.0 + 0.07}] $yr1 [expr {$ox - 0.095 + $UW / 2.0 + 0.3}] [expr {$yd + 0.12}]
        } else {
            nosh::path metal1 0.26 [list $xd [expr {$cyn - $l / 2.0 - 0.2}] $xd $yr1]       ;# source to vss
            nosh::via 1 2 [expr {$ox + $g}] $cyn 0.15                                       ;# gate to the nb line
            switch -glob $u {
                B {
                    # the bias diode: drain joined to the gate contact above the drain, one stub to track nb
                    nosh::rect metal1 [expr {$ox - 0.095 - $UW / 2.0 + 0.07}] [expr {$yd - 0.4}] \
                        [expr {$ox - 0.095 + $UW / 2.0 + 0.3}] [expr {$yd + 0.3}]
                    nosh_cco::stub nb $xd $yd
                }
                L { nosh_cco::stub vsn $xd $yd }
                default { nosh_cco::stub x[string index $u 0] $xd $yd }
            }
        }
        incr i
    }
    nosh::rect metal2 [expr {$xn0 + $P + $g - 0.15}] [expr {$cyn - 0.15}] [expr {$xn0 + $P * 13 + $g + 0.15}] [expr {$cyn + 0.15}]

    # --- the source row: hv PMOS 1/20 upright (drain below, gate contact left), then the limit Mlp (hv 1/10)
    set j 0
    foreach u {D 1 2 3 I B 4 5 D L} {
        set ox [expr {4.7 + $P * $j}]
        set l $UL
        switch $u { I { set name Mpi } B { set name Mpb } D { set name MpD$j } L { set name Mlp; set l $LL } default { set name Mps$u } }
        nosh_cco::mos $name sg13_hv_pmos $UW $l 270 $ox $cyp
        set xd [expr {$ox + 0.095}]
        set yd [expr {$cyp - $l / 2.0 - 0.2}]
        set x1 [expr {$ox + 0.095 - $UW / 2.0 - 0.3}]; set x2 [expr {$ox + 0.095 + $UW / 2.0 - 0.07}]
        if {$u eq "D"} {
            nosh::rect metal1 $x1 [expr {$yd - 0.12}] $x2 $yt1
        } else {
            nosh::path metal1 0.26 [list $xd [expr {$cyp + $l / 2.0 + 0.2}] $xd $yt1]       ;# source to vdda
            nosh::via 1 2 [expr {$ox - $g}] $cyp 0.15                                       ;# gate to the iin line
            switch $u {
                I { nosh::rect metal1 $x1 [expr {$yd - 0.3}] $x2 [expr {$yd + 0.4}] }
                B { nosh_cco::stub nb $xd $yd }
                L { nosh_cco::stub vsp $xd $yd }
                default { nosh_cco::stub n$u $xd $yd }
            }
        }
        incr j
    }
    nosh::rect metal2 0 [expr {$cyp - 0.15}] [expr {4.7 + $P * 9 - $g + 0.15}] [expr {$cyp + 0.15}]

    # --- the switches, alike: hv NMOS 0.5/1, drain n<k>, gate n<k-1>, source x<k>
    for {set k 1} {$k <= 5} {incr k} {
        set ox [expr {32.0 + 2.4 * ($k - 1)}]
        nosh_cco::small Msw$k sg13_hv_nmos 0.5 1 $ox $oyn 1 n$k n[expr {($k + 3) % 5 + 1}] x$k
    }

    # --- Schmitt and buffer PMOS above the switches, gate contact below
    set x 27.0
    foreach {inst w l d g s} [list Sp1 0.3 4 sy n5 vsp  Sp2 0.3 4 so n5 sy  Sp3 0.3 1 vss so sy \
                                   Bp1 0.6 1 b1 so $vdda_rail  Bp2 1 0.5 do_osc b1 $vdda_rail] {
        set ox [expr {$x + $l / 2.0 + 0.34}]
        nosh_cco::small $inst sg13_hv_pmos $w $l $ox $oyp -1 $d $g $s
        if {$inst eq "Sp3"} { set xvss [expr {$ox - $l / 2.0 - 0.26}] }
        set x [expr {$ox + $l / 2.0 + 0.34 + 1.2}]
    }
    # --- Schmitt and buffer NMOS beyond the switches, gate contact above
    set x 44.0
    foreach {inst w l d g s} [list Sn1 0.3 4 sx n5 vsn  Sn2 0.3 4 so n5 sx  Sn3 0.3 1 vdda so sx \
                                   Bn1 0.3 1 b1 so $vss_rail  Bn2 0.5 0.5 do_osc b1 $vss_rail] {
        set ox [expr {$x + $l / 2.0 + 0.34}]
        nosh_cco::small $inst sg13_hv_nmos $w $l $ox $oyn 1 $d $g $s
        set x [expr {$ox + $l / 2.0 + 0.34 + 1.2}]
    }
    # Sn3's drain: track vdda down from the rail beyond the NMOS; Sp3's drain: track vss, a Metal3 riser from the
    # inner rail
    set xvdd [expr {$x + 0.5}]
    nosh_cco::stub vdda $xvdd $yt1
    set yrm [expr {($yr1 + $yr2) / 2.0}]
    nosh::via 1 3 $xvss $yrm 0.2
    nosh::via 2 3 $xvss [nosh_cco::ytrack vss] 0.2
    nosh::rect metal3 [expr {$xvss - 0.15}] $yrm [expr {$xvss + 0.15}] [nosh_cco::ytrack vss]

    # --- the caps, one a stage at a 14 um pitch: top plate (TopMetal1 over Vmim) up to TopVia1 on a Metal5 pad above
    # the cap, a stack to Metal3 and a riser to the stage's track; bottom plate (Metal5) down to the vss rail
    set capnet {n1 n2 n3 n4 n5}
    set capw 11.3        ;# C_L 0.19 pF (schematic Cl1..Cl5)
    for {set k 1} {$k <= 5} {incr k} {
        set xc [expr {1.0 + 14.0 * ($k - 1)}]
        set cx [expr {$xc + 6.6}]
        # 11.3 um square (0.19 pF), centred where the 12 um caps stood: tracks, risers and vias stay
        nosh::dev Cl$k cap_cmim [expr {$cx - $capw / 2.0 - 0.6}] $ycap w $capw l $capw
        set yv [expr {$ycap + 13.2 + 0.6}]                ;# TopVia1 area 0.62 um square, 1.2 um above Vmim
        nosh::rect via5 [expr {$cx - 0.31}] $yv [expr {$cx + 0.31}] [expr {$yv + 0.62}]
        nosh::rect metal5 [expr {$cx - 0.31}] $yv [expr {$cx + 0.31}] [expr {$yv + 1.3}]
        nosh::rect metal6 [expr {$cx - 0.82}] [expr {$ycap + 9.0}] [expr {$cx + 0.82}] [expr {$yv + 1.13}]
        nosh::via 3 5 $cx [expr {$yv + 1.0}]
        set net [lindex $capnet [expr {$k - 1}]]
        nosh::rect metal3 [expr {$cx - 0.15}] [expr {$yv + 1.0}] [expr {$cx + 0.15}] [nosh_cco::ytrack $net]
        nosh::via 2 3 $cx [nosh_cco::ytrack $net] 0.2
        dict lappend xs $net $cx
        nosh::rect metal5 [expr {$cx - 0.3}] 0.1 [expr {$cx + 0.3}] [expr {$ycap + 0.5}]
        nosh::via 1 5 $cx 0.3
    }

    # --- rails, ties, well
    nosh::rect metal1 0 $yr1 $W $yr2
    nosh::rect hvpsd 0.3 $yr1 [expr {$W - 0.3}] $yr2
    nosh::rect hvpsc 0.42 [expr {$yr1 + 0.12}] [expr {$W - 0.42}] [expr {$yr2 - 0.12}]
    foreach xa [list 0 [expr {$W - 0.6}]] { nosh::rect metal1 $xa 0 [expr {$xa + 0.6}] $yr2 }   ;# side straps
    # more substrate ties (LU.b: every part of N+ active within 20 um of a tie; the rail's tie is 21.4 um below the
    # sink units' upper ends and 20.4 um below the small NMOS' upper edges): upright strips off the rail, each under
    # Metal1, at the sink row's left end, in the gap between Mln and Msw1, and under Sn2; with them every part of an
    # N+ active lies within 15 um of a tie. 0.3 um wide: one contact column (0.16) and 0.07 of active beside it (Cnt.c);
    # the contacts start 0.18 um above the rail's (Cnt.b)
    foreach {xa xb yb} {0.3 0.6 37.0  30.2 30.5 35.0  53.0 53.3 35.0} {
        nosh::rect hvpsd $xa $yr1 $xb $yb
        nosh::rect hvpsc [expr {$xa + 0.07}] [expr {$yr2 + 0.06}] [expr {$xb - 0.07}] [expr {$yb - 0.12}]
        nosh::rect metal1 $xa $yr1 $xb $yb
    }
    nosh::rect nwell 0 [expr {$cyp - $UL / 2.0 - 0.34 - 0.62}] $W $ytop
    nosh::rect hvnsd 0.7 $yt1 [expr {$W - 0.7}] [expr {$yt1 + 0.6}]
    nosh::rect hvnsc 0.82 [expr {$yt1 + 0.12}] [expr {$W - 0.82}] [expr {$yt1 + 0.48}]
    # more well ties (LU.a: P+ active within 20 um of a tie; the rail's tie is 21.4 um above the units' lower ends):
    # upright strips at both ends of the source row, 0.72 um clear of its actives, and a strip along the top of the
    # small PMOS, each tied to the vdda rail in Metal1
    set ywb [expr {$cyp - $UL / 2.0 - 0.34}]              ;# the well's lower edge + 0.62
    foreach {xa xb ya yb} [list 2.7 3.3 $ywb $yt1  24.95 25.55 $ywb $yt1  24.95 47.0 50.9 51.5] {
        nosh::rect hvnsd $xa $ya $xb $yb
        nosh::rect hvnsc [expr {$xa + 0.12}] [expr {$ya + 0.12}] [expr {$xb - 0.12}] [expr {$yb - 0.12}]
        nosh::rect metal1 $xa $ya $xb $yb
    }

    # --- the tracks, each from its first to its last connection; do_osc on to the right edge
    dict lappend xs do_osc [expr {$W - 0.15}]
    dict for {net l} $xs {
        set l [lsort -real $l]
        set yt [nosh_cco::ytrack $net]
        nosh::rect metal2 [expr {[lindex $l 0] - 0.15}] [expr {$yt - 0.15}] [expr {[lindex $l end] + 0.15}] [expr {$yt + 0.15}]
    }
    # the ring's nodes labelled, so that benches reach them by name on the extraction
    foreach net {n1 n2 n3 n4 n5 nb} {
        set x0 [lindex [lsort -real [dict get $xs $net]] 0]
        set yt [nosh_cco::ytrack $net]
        box ${x0}um ${yt}um ${x0}um ${yt}um
        label $net FreeSans 0.3 0 0 0 c metal2
    }

    # ports, in the schematic's order
    nosh::port vdda metal1 0 $yt1 $W $ytop
    nosh::port vss metal1 0 0 $W 0.6
    nosh::port iin metal2 0 [expr {$cyp - 0.15}] 0.5 [expr {$cyp + 0.15}]
    set yd [nosh_cco::ytrack do_osc]
    nosh::port do_osc metal2 [expr {$W - 0.5}] [expr {$yd - 0.15}] $W [expr {$yd + 0.15}]
}

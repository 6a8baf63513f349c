# ---------------------------------------------------------------------------------------------------------
# nosh_cco.tcl: the current-starved ring, its matched source and sink rows, caps, Schmitt restorer and buffer
# ---------------------------------------------------------------------------------------------------------
# Bands from the bottom: the vss rail (bottom edge); the five caps Cl1..Cl5 in one row, stage 1 at the left, each
# bottom plate (Metal5) tied down to that rail, each top plate up through TopVia1 and a Metal3 riser to its node
# n<k>; a second vss rail (p+ tie), joined to the bottom one by straps on both side edges; the NMOS band; a channel
# of Metal2 tracks, one net a track; the PMOS band in one n-well under the vdda rail (n+ tie, top edge).
# The matched units are hv 0.5/10 turned upright (L along y), so each row is short: the sink row
# D 1 2 3 4 5 B 5 4 3 2 1 D (B = Mnb, k = one unit of Mns<k>) is mirrored about the bias diode, so every sink's
# two units share Mnb's centroid and a linear gradient cancels in each 1:2 copy; the source row
# D 1 2 3 I B 4 5 D (I = Mpi, B = Mpb, k = Mps<k>) sits above it, the input diode in its middle. D are dummies,
# every terminal on the row's rail. Gates meet a Metal2 line across each row (nb, iin); drains rise (NMOS) or fall
# (PMOS) to their tracks: NMOS drains take the lower tracks, PMOS drains the upper ones, so no two stubs meet.
# The five switches Msw1..Msw5 stand alike beside the sinks; the Schmitt and the buffer at the output end (their
# PMOS above the switches, their NMOS beyond them), do_osc on the right edge, iin on the left edge.
namespace eval nosh_cco {
    variable Y0 27.8      ;# the lowest track's centre; tracks 0.3 um wide at a 0.6 um pitch
    # track of each net; nets whose spans never meet share a track (nb / sx, x1 / vdda)
    variable row {x1 0 x2 1 x3 2 x4 3 x5 4 nb 5 n1 6 n2 7 n3 8 n4 9 n5 10
                  so 11 b1 12 do_osc 13 sy 14 vss 15 sx 5 vdda 0}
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
    set xs {}
    set W 71.0          ;# cell width: five caps at a 14 um pitch and the side straps
    set ycap 1.2        ;# caps' lower edge
    set yr1 15.2; set yr2 15.8      ;# the inner vss rail (p+ tie)
    set cyn 21.84       ;# sink units' centre: active 16.5..27.18
    set oyn 26.0        ;# small NMOS (switches, Schmitt, buffer), gate contact above
    set cyp 42.84       ;# source units' centre: active 37.5..48.18
    set oyp 38.5        ;# small PMOS, gate contact below
    set yt1 48.9; set ytop 50.15    ;# n-well tie and vdda rail up to the top edge (NW.e1: 0.62 um of well around the tie)
    set vss_rail [list rail $yr1]
    set vdda_rail [list rail [expr {$yt1 + 0.3}]]

    # --- the sink row: hv NMOS 0.5/10 upright (drain above, gate contact right), 1.6 um pitch
    set i 0
    foreach u {D 1 2 3 4 5 B 5 4 3 2 1 D} {
        set ox [expr {1.5 + 1.6 * $i}]
        if {$u eq "B"} { set name Mnb } elseif {$u eq "D"} { set name MnD$i } else { set name Mns${u}_$i }
        nosh_cco::mos $name sg13_hv_nmos 0.5 10 90 $ox $cyn
        set xd [expr {$ox - 0.095}]                       ;# drain and source contacts' centre line
        if {$u eq "D"} {
            # dummy: one Metal1 plate over drain, gate and source, down to the rail
            nosh::rect metal1 [expr {$ox - 0.275}] $yr1 [expr {$ox + 0.455}] [expr {$cyn + 5.32}]
        } else {
            nosh::path metal1 0.26 [list $xd [expr {$cyn - 5.2}] $xd $yr1]                 ;# source to vss
            nosh::via 1 2 [expr {$ox + 0.43}] $cyn 0.15                                   ;# gate to the nb line
            if {$u eq "B"} {
                # the bias diode: drain joined to the gate contact above the drain, one stub to track nb
                nosh::rect metal1 [expr {$ox - 0.275}] [expr {$cyn + 4.8}] [expr {$ox + 0.455}] [expr {$cyn + 5.5}]
                nosh_cco::stub nb $xd [expr {$cyn + 5.2}]
            } else {
                nosh_cco::stub x$u $xd [expr {$cyn + 5.2}]
            }
        }
        incr i
    }
    nosh::rect metal2 [expr {1.5 + 1.6 - 0.15 + 0.43}] [expr {$cyn - 0.15}] [expr {1.5 + 1.6 * 11 + 0.58}] [expr {$cyn + 0.15}]

    # --- the source row: hv PMOS 0.5/10 upright (drain below, gate contact left)
    set j 0
    foreach u {D 1 2 3 I B 4 5 D} {
        set ox [expr {4.7 + 1.6 * $j}]
        switch $u { I { set name Mpi } B { set name Mpb } D { set name MpD$j } default { set name Mps$u } }
        nosh_cco::mos $name sg13_hv_pmos 0.5 10 270 $ox $cyp
        set xd [expr {$ox + 0.095}]
        if {$u eq "D"} {
            nosh::rect metal1 [expr {$ox - 0.455}] [expr {$cyp - 5.32}] [expr {$ox + 0.275}] $yt1
        } else {
            nosh::path metal1 0.26 [list $xd [expr {$cyp + 5.2}] $xd $yt1]               ;# source to vdda
            nosh::via 1 2 [expr {$ox - 0.43}] $cyp 0.15                                   ;# gate to the iin line
            switch $u {
                I { nosh::rect metal1 [expr {$ox - 0.455}] [expr {$cyp - 5.5}] [expr {$ox + 0.275}] [expr {$cyp - 4.8}] }
                B { nosh_cco::stub nb $xd [expr {$cyp - 5.2}] }
                default { nosh_cco::stub n$u $xd [expr {$cyp - 5.2}] }
            }
        }
        incr j
    }
    nosh::rect metal2 0 [expr {$cyp - 0.15}] [expr {4.7 + 1.6 * 7 - 0.28}] [expr {$cyp + 0.15}]

    # --- the switches, alike: hv NMOS 0.5/1, drain n<k>, gate n<k-1>, source x<k>
    for {set k 1} {$k <= 5} {incr k} {
        set ox [expr {23.5 + 2.4 * ($k - 1)}]
        nosh_cco::small Msw$k sg13_hv_nmos 0.5 1 $ox $oyn 1 n$k n[expr {($k + 3) % 5 + 1}] x$k
    }

    # --- Schmitt and buffer PMOS above the switches, gate contact below
    set x 23.0
    foreach {inst w l d g s} [list Sp1 0.3 4 sy n5 $vdda_rail  Sp2 0.3 4 so n5 sy  Sp3 0.3 1 vss so sy \
                                   Bp1 0.6 1 b1 so $vdda_rail  Bp2 1 0.5 do_osc b1 $vdda_rail] {
        set ox [expr {$x + $l / 2.0 + 0.34}]
        nosh_cco::small $inst sg13_hv_pmos $w $l $ox $oyp -1 $d $g $s
        if {$inst eq "Sp3"} { set xvss [expr {$ox - $l / 2.0 - 0.26}] }
        set x [expr {$ox + $l / 2.0 + 0.34 + 1.2}]
    }
    # --- Schmitt and buffer NMOS beyond the switches, gate contact above
    set x 42.0
    foreach {inst w l d g s} [list Sn1 0.3 4 sx n5 $vss_rail  Sn2 0.3 4 so n5 sx  Sn3 0.3 1 vdda so sx \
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
    for {set k 1} {$k <= 5} {incr k} {
        set xc [expr {1.0 + 14.0 * ($k - 1)}]
        set cx [expr {$xc + 6.6}]
        nosh::dev Cl$k cap_cmim $xc $ycap w 12 l 12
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
    nosh::rect nwell 0 [expr {$cyp - 5.34 - 0.62}] $W $ytop
    nosh::rect hvnsd 0.7 $yt1 [expr {$W - 0.7}] [expr {$yt1 + 0.6}]
    nosh::rect hvnsc 0.82 [expr {$yt1 + 0.12}] [expr {$W - 0.82}] [expr {$yt1 + 0.48}]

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

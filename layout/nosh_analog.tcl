# ---------------------------------------------------------------------------------------------------------
# nosh_analog.tcl: the analog part as one drawn cell: the five leaves and the wires between them
# ---------------------------------------------------------------------------------------------------------
# Drawn by layout/nosh_leaves.tcl after the five leaves, in the same Magic run (their device cells live in that
# run). Schematic: spice/nosh_analog.spice. Floorplan (um, lower-left corners):
#   ladder  (74, 0)    265.6 x 50.8, its right edge is the cell's: di_ecode[6:0] and vddd pins there
#   thermo  (14, 14)   left of the ladder, whose g1, d1, g2 pins face it
#   mirror  (8, 30)    above the thermosensor (its amplifier strip, 16 um, left of it); its pins leave through its top edge
#   divider (4, 55)    above the mirror; id1, id2 at its bottom, d5, vg7 at its top, iout at its left edge
#   cco     (103, 55)  right of the divider, above the ladder; iin at its left edge, do_osc at its right
# Wires: metal3 runs across, metal4 up and down; over the thermosensor, the mirror's right column and the ladder
# (metal1 and metal2 only) both are free, while the divider, the ring and the mirror's amplifier strip and left
# column (metal3 lines; metal3 to TopMetal1 in the strip, x 8..24) are passed in the channels around them: x 0..4 on the left (iout), x 96..102 between divider and ring (d5 and vdda), y 48..55 above the
# mirror and the ladder (one metal3 track a net, 0.8 um apart). vss: metal1 straps between the leaves' rings and
# rails. Pins: iref on the left edge, vdda and do_osc on the top edge, vss on the bottom edge, vddd and
# di_ecode[6:0] on the right edge (the ladder's own pin pads).

namespace eval nosh_analog {}

# x centre of a vertical pin strip, y centre of a horizontal bus or pad
proc nosh_analog::xc {inst pin} { lassign [nosh::pin $inst $pin] l x1 y1 x2 y2; expr {($x1 + $x2) / 2.0} }
proc nosh_analog::yc {inst pin} { lassign [nosh::pin $inst $pin] l x1 y1 x2 y2; expr {($y1 + $y2) / 2.0} }
# a metal2 jog from a via at x onto a ladder pin pad on its left edge, at the pad's height
proc nosh_analog::to_ladder {pin x} {
    lassign [nosh::pin xlad $pin] l x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    nosh::via 2 3 $x $y
    nosh::rect metal2 [expr {$x - 0.2}] $y1 $x2 $y2
    return $y
}
# a mirror pin strip taken up to a channel track at y, with a via onto metal3 there
proc nosh_analog::mirror_up {pin y} {
    lassign [nosh::pin xmir $pin] l x1 y1 x2 y2
    nosh::rect metal2 $x1 $y1 $x2 [expr {$y + 0.2}]
    nosh::via 2 3 [expr {($x1 + $x2) / 2.0}] $y
    return [expr {($x1 + $x2) / 2.0}]
}

proc nosh_analog {} {
    set W 0.3                                      ;# signal wires, metal2 to metal4
    nosh::place nosh_ladder  xlad 74 0
    nosh::place nosh_thermo  xthm 14 14
    nosh::place nosh_mirror  xmir 8 30
    nosh::place nosh_divider xdiv 4 55
    nosh::place nosh_cco     xcco 103 55

    # g1: thermosensor bus, up metal4 at x 57 to track 48.6, the mirror's I_T strip and the ladder's top pin
    set yg1 48.6
    nosh::via 2 4 57 [nosh_analog::yc xthm g1]
    nosh::path metal4 $W [list 57 [nosh_analog::yc xthm g1] 57 $yg1]
    nosh::via 3 4 57 $yg1
    set xit [nosh_analog::mirror_up it $yg1]
    set yl [nosh_analog::to_ladder g1 73]
    nosh::path metal3 $W [list $xit $yg1 73 $yg1 73 $yl]

    # d1 and g2: thermosensor bus, metal4 up (d1, at x 55) or down below the thermosensor (g2, at x 42.6) to the
    # height of the ladder's pin, across on metal3 to it
    foreach {pin xv} {d1 55 g2 42.6} {
        set yp [nosh_analog::yc xlad $pin]
        nosh::via 2 4 $xv [nosh_analog::yc xthm $pin]
        nosh::path metal4 $W [list $xv [nosh_analog::yc xthm $pin] $xv $yp]
        nosh::via 3 4 $xv $yp
        nosh_analog::to_ladder $pin 73
        nosh::path metal3 $W [list $xv $yp 73 $yp]
    }

    # id1s, id2s: thermosensor buses up metal4 into the mirror, across metal3 onto the mirror's strips
    foreach {pin xv ym} {id1s 45.5 40.0 id2s 40.2 44.3} {
        nosh::via 2 4 $xv [nosh_analog::yc xthm $pin]
        nosh::path metal4 $W [list $xv [nosh_analog::yc xthm $pin] $xv $ym]
        nosh::via 3 4 $xv $ym
        set xs [nosh_analog::xc xmir $pin]
        nosh::via 2 3 $xs $ym
        nosh::path metal3 $W [list $xv $ym $xs $ym]
    }

    # id1, id2: the mirror's strips up to tracks 53.4 and 54.2, left above the mirror, up onto the divider's pads
    foreach {pin y} {id1 53.4 id2 54.2} {
        set xs [nosh_analog::mirror_up $pin $y]
        lassign [nosh::pin xdiv $pin] l x1 y1 x2 y2
        set xd [expr {($x1 + $x2) / 2.0}]
        nosh::path metal3 $W [list $xs $y $xd $y $xd $y2]
    }

    # iref: the mirror's strip up to track 51.8, left to the cell's edge
    set yref 51.8
    set xs [nosh_analog::mirror_up iref $yref]
    nosh::path metal3 $W [list $xs $yref 0.5 $yref]
    nosh::port iref metal3 0 [expr {$yref - 0.15}] 0.5 [expr {$yref + 0.15}]

    # d5: the mirror's I_R strip up to track 52.6, right to the channel at x 97.5, up metal4 past the divider's
    # top, back over it on metal3 to its d5 pad (metal3) and vg7 pad (metal2)
    set yir 52.6; set xch 97.5; set ytop 91.0
    set xs [nosh_analog::mirror_up ir $yir]
    nosh::path metal3 $W [list $xs $yir $xch $yir]
    nosh::via 3 4 $xch $yir
    nosh::path metal4 $W [list $xch $yir $xch $ytop]
    nosh::via 3 4 $xch $ytop
    set xd5 [nosh_analog::xc xdiv d5]; set xg7 [nosh_analog::xc xdiv vg7]
    lassign [nosh::pin xdiv d5] l x1 y1 x2 yd5
    nosh::path metal3 $W [list $xch $ytop $xg7 $ytop]
    nosh::path metal3 $W [list $xd5 $ytop $xd5 $yd5]
    nosh::via 2 3 $xg7 $ytop
    nosh::path metal2 $W [list $xg7 $ytop $xg7 $yd5]

    # vdda: the mirror's rail strip (metal1) up to 50.2, 1 um of metal3 to the channel at x 100.5, metal4 up to the ring's
    # rail, drawn on past the ring's left edge to a stack outside it; the pin on that rail at the top edge
    set yva 50.2; set xva 100.5
    lassign [nosh::pin xmir vdda] l x1 y1 x2 y2
    nosh::rect $l $x1 $y1 $x2 [expr {$yva + 0.5}]
    set xs [expr {($x1 + $x2) / 2.0}]
    nosh::via 1 3 $xs $yva 0.45
    nosh::path metal3 1.0 [list $xs $yva $xva $yva]
    nosh::via 3 4 $xva $yva 0.5
    lassign [nosh::pin xcco vdda] l x1 y1 x2 y2
    set yr [expr {($y1 + $y2) / 2.0}]
    nosh::path metal4 1.0 [list $xva $yva $xva $yr]
    nosh::rect metal1 [expr {$xva - 1.0}] $y1 $x1 $y2
    nosh::via 1 4 $xva $yr 0.5
    nosh::port vdda metal1 [expr {$xva - 1.0}] [expr {$y2 - 0.5}] [expr {$xva + 1.5}] $y2

    # iout: the divider's left pin, up metal4 in the left channel at x 2, across above the divider to the ring's iin
    lassign [nosh::pin xdiv iout] l x1 y1 x2 y2
    set yio [expr {($y1 + $y2) / 2.0}]
    nosh::rect metal2 1.8 $y1 $x2 $y2
    nosh::via 2 4 2.0 $yio
    lassign [nosh::pin xcco iin] l x1 y1 x2 y2
    set yin [expr {($y1 + $y2) / 2.0}]
    nosh::path metal4 $W [list 2.0 $yio 2.0 $yin]
    nosh::via 3 4 2.0 $yin
    nosh::path metal3 $W [list 2.0 $yin 102.0 $yin]
    nosh::via 2 3 102.0 $yin
    nosh::rect metal2 101.8 $y1 $x2 $y2

    # do_osc: the ring's right pin out to x 176, up metal3 to the top edge
    lassign [nosh::pin xcco do_osc] l x1 y1 x2 y2
    lassign [nosh::pin xcco vdda] l v1 v2 v3 ytopc
    nosh::rect metal2 $x1 $y1 176.2 $y2
    nosh::via 2 3 176.0 [expr {($y1 + $y2) / 2.0}]
    nosh::path metal3 $W [list 176.0 [expr {($y1 + $y2) / 2.0}] 176.0 [expr {$ytopc - 0.15}]]
    nosh::port do_osc metal3 175.85 [expr {$ytopc - 0.5}] 176.15 $ytopc

    # vss: metal1 straps thermosensor-ladder, thermosensor-mirror, ladder-divider, ladder-ring
    lassign [nosh::pin xthm vss] l tx1 ty1 tx2 ty2
    nosh::rect metal1 [expr {$tx2 - 0.5}] 18.0 74.6 19.0
    lassign [nosh::pin xmir vss] l mx1 my1 mx2 my2
    nosh::rect metal1 30.0 $ty1 31.0 $my2
    nosh::rect metal1 75.0 50.2 76.5 55.6
    nosh::rect metal1 110.0 50.2 112.0 55.6
    nosh::port vss metal1 200.0 0 210.0 0.6

    # the ladder's right-edge pads are the cell's pins
    foreach pin {vddd di_ecode[6] di_ecode[5] di_ecode[4] di_ecode[3] di_ecode[2] di_ecode[1] di_ecode[0]} {
        lassign [nosh::pin xlad $pin] l x1 y1 x2 y2
        nosh::port $pin $l $x1 $y1 $x2 $y2
    }
}

# ---------------------------------------------------------------------------------------------------------
# nosh_ladder.tcl: the 127-unit rppd ladder, its tap tree and the local inverters
# ---------------------------------------------------------------------------------------------------------
# The string: 127 rppd units (0.5/22.4 um, bar 0) stand side by side at a 2 um pitch, one dummy unit at each end
# (both terminals on the vss ring: a shorted dummy), so every unit sees the same neighbours. The units alternate
# direction (a serpentine): R[k] runs from tap t[k] to t[k+1], even taps join two units at the top, odd taps at
# the bottom. Tap k has its own column at x = 2k (the gap between R[k-1] and R[k]); a metal1 line drops from
# each even tap's top strap down its gap, so that every tap leaves the string's bottom edge in its own column.
# The tap tree: one row of switches for each level below the string (level 0 nearest), each switch an lv NMOS
# 0.3/1 turned upright (source up, drain down, gate contact on its right). A level-j switch stands under the
# node it selects: level 0 under the taps, level j at the middle of the two level j-1 nodes it joins, so each
# level's output node is a short metal1 bar below its row from which one metal1 line drops to the next row. The
# gate lines of a level are two horizontal metal2 lines over its row, enb[j] above the channels and di_ecode[j]
# below; no metal1 line crosses another. Level 6's bar is g2. A p+ tie strip between levels 2 and 3 keeps every
# NMOS within 20 um of a substrate tie (LU.b) besides the ring.
# The seven inverters (lv NMOS 0.3/0.13, lv PMOS 0.6/0.13) stand at the right end of their levels' rows, between
# a vss rail (on a p+ tie) and a vddd rail (on an n-well tie): input from the di_ecode[j] line, output onto the
# enb[j] line.
# Ports: g1 (the string's top left end), d1 and g2 on metal2 at the left edge, where the thermosensor goes;
# di_ecode[6:0] (their gate lines) and vddd on metal2 at the right edge; vss on the p+ tie ring around the cell.
namespace eval nosh_ladder {}

# An upright tap switch (lv NMOS 0.3/1) whose channel centre is at (xc, yc): source pad at yc+0.56..0.82, drain
# pad at yc-0.82..-0.56 (both xc-/+0.08), gate contact at xc+0.29..0.45, yc-/+0.48.
proc nosh_ladder::switch {name xc yc} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_nmos $name w 0.3 l 1 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    rotate 90
    move to [expr {$xc - 0.33}]um [expr {$yc - 0.84}]um
    select clear
}

proc nosh_ladder {} {
    set P  2.0                          ;# tap column pitch (um); the units stand between the columns
    set ox 3.2                          ;# x of tap 0's column: the ring (0.6) and the left dummy before it
    set RP 3.0                          ;# row pitch of the tree
    set W  0.2                          ;# metal1 line width
    # rows: level 6 lowest; 1.2 um more between levels 2 and 3 for the tie strip
    set y(6) 3.6
    foreach j {5 4 3 2 1 0} { set y($j) [expr {$y([expr {$j + 1}]) + $RP + ($j == 2 ? 1.2 : 0)}] }
    set ytie [expr {$y(2) - 2.4}]       ;# the tie strip's centre line
    set yd1  [expr {$y(0) + 1.6}]       ;# d1's metal2 line
    set ys   [expr {$y(0) + 3.0}]       ;# the units' lower edge
    set yb   [expr {$ys + 0.19}]        ;# centre of the units' bottom pads
    set yt   [expr {$ys + 23.07}]       ;# centre of the units' top pads
    set yg2  [expr {$y(6) - 1.5}]       ;# g2's bar
    set YT   [expr {$ys + 23.26 + 1.74}] ;# top edge of the cell
    set xtap [expr {$ox + 127 * $P}]    ;# the last tap's column (d1)
    set xn   [expr {$xtap + 3.0}]       ;# inverter NMOS centres
    set xp   [expr {$xn + 2.0}]         ;# inverter PMOS centres
    set xss  [expr {$xn - 1.2}]         ;# vss rail centre
    set xdd  [expr {$xp + 1.0}]         ;# vddd rail centre
    set XR   [expr {$xp + 3.4}]         ;# right edge of the cell

    # --- the string: dummy, R[0] .. R[126], dummy; unit k's centre at x = ox + (k + 0.5) P
    for {set k -1} {$k <= 127} {incr k} {
        set xr [expr {$ox + ($k + 0.5) * $P}]
        set name [expr {$k < 0 ? "RD_0" : ($k > 126 ? "RD_1" : "R_$k")}]
        nosh::dev $name rppd [expr {$xr - 0.25}] $ys w 0.5 l 22.4 bar 0 guard 0 vias 0
    }
    # the dummies' pads to the ring
    foreach xr [list [expr {$ox - 0.5 * $P}] [expr {$ox + 127.5 * $P}]] xe [list 0.6 [expr {$XR - 0.6}]] {
        foreach yp [list $yb $yt] {
            nosh::rect metal1 [expr {min($xr - 0.23, $xe)}] [expr {$yp - 0.145}] [expr {max($xr + 0.23, $xe)}] [expr {$yp + 0.145}]
        }
    }
    # taps: t[k] joins R[k-1] and R[k] (top for even k, bottom for odd k); t[0] is R[0]'s top, t[127] R[126]'s bottom
    for {set k 0} {$k <= 127} {incr k} {
        set xk [expr {$ox + $k * $P}]
        set yp [expr {$k % 2 ? $yb : $yt}]
        set xa [expr {$k > 0   ? $xk - 0.5 * $P - 0.23 : $xk - $W / 2}]
        set xb [expr {$k < 127 ? $xk + 0.5 * $P + 0.23 : $xk + $W / 2}]
        nosh::rect metal1 $xa [expr {$yp - 0.145}] $xb [expr {$yp + 0.145}]
        # the tap's line down its column to its level-0 switch's source
        nosh::rect metal1 [expr {$xk - $W / 2}] [expr {$y(0) + 0.6}] [expr {$xk + $W / 2}] $yp
        set pos(-1,$k) $xk
    }

    # --- the tree: level j's switch a[i] selects node 2i of level j-1 (gate enb[j]), b[i] node 2i+1 (di_ecode[j])
    for {set j 0} {$j <= 6} {incr j} {
        set yc $y($j)
        set n [expr {64 >> $j}]
        set xs {}
        for {set i 0} {$i < $n} {incr i} {
            set xa $pos([expr {$j - 1}],[expr {2 * $i}])
            set xb $pos([expr {$j - 1}],[expr {2 * $i + 1}])
            set pos($j,$i) [expr {($xa + $xb) / 2.0}]
            foreach s {a b} xc [list $xa $xb] yv [list [expr {$yc + 0.6}] [expr {$yc - 0.6}]] {
                nosh_ladder::switch S$j${s}_$i $xc $yc
                # gate: a jog right, a stub across both gate lines, a via onto its own line
                nosh::rect metal1 [expr {$xc + 0.29}] [expr {$yc - 0.1}] [expr {$xc + 1.05}] [expr {$yc + 0.1}]
                nosh::rect metal1 [expr {$xc + 0.75}] [expr {$yc - 0.8}] [expr {$xc + 1.05}] [expr {$yc + 0.8}]
                nosh::via 1 2 [expr {$xc + 0.9}] $yv
                lappend xs [expr {$xc + 0.9}]
                # drain down to the node's bar
                nosh::rect metal1 [expr {$xc - $W / 2}] [expr {$yc - 1.6}] [expr {$xc + $W / 2}] [expr {$yc - 0.6}]
            }
            # the node's bar; from its middle a line drops to the next level's switch (level 6: g2)
            set x1 [expr {$j == 6 ? 1.5 : $xa}]
            nosh::rect metal1 [expr {$x1 - 0.15}] [expr {$yc - 1.65}] [expr {$xb + 0.15}] [expr {$yc - 1.35}]
            if {$j < 6} {
                set yn $y([expr {$j + 1}])
                nosh::rect metal1 [expr {$pos($j,$i) - $W / 2}] [expr {$yn + 0.6}] [expr {$pos($j,$i) + $W / 2}] [expr {$yc - 1.5}]
            }
        }
        set x0($j) [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    }

    # --- the inverters: NMOS at (xn, yi), PMOS at (xp, yi), yi 1.4 um below the row's centre so that the gates'
    # vias land on the di_ecode[j] line; drains joined at yi, a metal1 line up to the enb[j] line
    for {set j 0} {$j <= 6} {incr j} {
        set yi [expr {$y($j) - 1.4}]
        nosh::dev Min_$j sg13_lv_nmos [expr {$xn - 0.405}] [expr {$yi - 0.33}] w 0.3 l 0.13 nf 1 guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
        nosh::dev Mip_$j sg13_lv_pmos [expr {$xp - 0.715}] [expr {$yi - 0.61}] w 0.6 l 0.13 nf 1 guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
        foreach xg [list $xn $xp] yg {0.29 0.44} {
            nosh::rect metal1 [expr {$xg - 0.13}] [expr {$yi + $yg}] [expr {$xg + 0.13}] [expr {$yi + 1.0}]
            nosh::via 1 2 $xg [expr {$yi + 0.8}]
        }
        nosh::rect metal1 [expr {$xn + 0.125}] [expr {$yi - 0.08}] [expr {$xp - 0.125}] [expr {$yi + 0.08}]
        nosh::rect metal1 [expr {$xn + 0.9}] [expr {$yi - 0.08}] [expr {$xn + 1.1}] [expr {$y($j) + 0.6}]
        nosh::via 1 2 [expr {$xn + 1.0}] [expr {$y($j) + 0.6}]
        nosh::rect metal1 $xss [expr {$yi - 0.08}] [expr {$xn - 0.125}] [expr {$yi + 0.08}]   ;# NMOS source
        nosh::rect metal1 [expr {$xp + 0.125}] [expr {$yi - 0.08}] $xdd [expr {$yi + 0.08}]   ;# PMOS source
        # the level's gate lines: enb[j] from its first switch to the inverter, di_ecode[j] on to the right edge
        nosh::rect metal2 $x0($j) [expr {$y($j) + 0.45}] [expr {$xn + 1.2}] [expr {$y($j) + 0.75}]
        nosh::rect metal2 $x0($j) [expr {$y($j) - 0.75}] $XR [expr {$y($j) - 0.45}]
    }
    # vss rail on a p+ tie from the ring up past level 0's inverter; vddd rail on an n+ tie in the n-well
    set ytop [expr {$y(0) - 0.4}]
    nosh::rect psd [expr {$xss - 0.3}] 0.6 [expr {$xss + 0.3}] $ytop
    nosh::rect psc [expr {$xss - 0.15}] 0.75 [expr {$xss + 0.15}] [expr {$ytop - 0.15}]
    nosh::rect metal1 [expr {$xss - 0.3}] 0.6 [expr {$xss + 0.3}] $ytop
    set ynb [expr {$y(6) - 2.3}]
    nosh::rect nwell [expr {$xp - 0.9}] $ynb [expr {$xdd + 0.8}] [expr {$ytop + 0.2}]
    nosh::rect nsd [expr {$xdd - 0.3}] [expr {$ynb + 0.6}] [expr {$xdd + 0.3}] [expr {$ytop - 0.4}]
    nosh::rect nsc [expr {$xdd - 0.15}] [expr {$ynb + 0.75}] [expr {$xdd + 0.15}] [expr {$ytop - 0.55}]
    nosh::rect metal1 [expr {$xdd - 0.3}] [expr {$yg2 - 0.2}] [expr {$xdd + 0.3}] [expr {$ytop - 0.4}]
    nosh::via 1 2 $xdd $yg2
    nosh::rect metal2 $xdd [expr {$yg2 - 0.15}] $XR [expr {$yg2 + 0.15}]

    # the tie strip between levels 2 and 3, broken where level 2's lines drop
    set cuts {}
    for {set i 0} {$i < 16} {incr i} { lappend cuts $pos(2,$i) }
    set xa 0.6
    foreach xc [concat $cuts [expr {$xss + 0.3 + 0.5}]] {
        set xe [expr {$xc - 0.5}]
        nosh::rect psd $xa [expr {$ytie - 0.3}] $xe [expr {$ytie + 0.3}]
        nosh::rect psc [expr {$xa + 0.15}] [expr {$ytie - 0.15}] [expr {$xe - 0.15}] [expr {$ytie + 0.15}]
        nosh::rect metal1 $xa [expr {$ytie - 0.3}] $xe [expr {$ytie + 0.3}]
        set xa [expr {$xc + 0.5}]
    }

    # the vss ring: p+ tie, contacts, metal1
    foreach {layer d} {metal1 0 psd 0 psc 0.15} {
        set v [expr {0.6 - $d}]
        nosh::rect $layer $d $d [expr {$XR - $d}] $v
        nosh::rect $layer $d [expr {$YT - $v}] [expr {$XR - $d}] [expr {$YT - $d}]
        nosh::rect $layer $d $d $v [expr {$YT - $d}]
        nosh::rect $layer [expr {$XR - $v}] $d [expr {$XR - $d}] [expr {$YT - $d}]
    }

    # g1 from tap 0's top strap, d1 from tap 127's line, g2 from its bar: metal2 to the left edge
    nosh::via 1 2 $ox $yt
    nosh::rect metal2 0 [expr {$yt - 0.15}] $ox [expr {$yt + 0.15}]
    nosh::via 1 2 $xtap $yd1
    nosh::rect metal2 0 [expr {$yd1 - 0.15}] $xtap [expr {$yd1 + 0.15}]
    nosh::via 1 2 1.5 $yg2
    nosh::rect metal2 0 [expr {$yg2 - 0.15}] 1.5 [expr {$yg2 + 0.15}]

    # ports, in the schematic's order
    nosh::port vddd metal2 [expr {$XR - 0.5}] [expr {$yg2 - 0.15}] $XR [expr {$yg2 + 0.15}]
    nosh::port vss  metal1 0 0 [expr {$XR}] 0.6
    nosh::port g1   metal2 0 [expr {$yt - 0.15}] 0.5 [expr {$yt + 0.15}]
    nosh::port d1   metal2 0 [expr {$yd1 - 0.15}] 0.5 [expr {$yd1 + 0.15}]
    nosh::port g2   metal2 0 [expr {$yg2 - 0.15}] 0.5 [expr {$yg2 + 0.15}]
    foreach j {6 5 4 3 2 1 0} {
        nosh::port di_ecode\[$j\] metal2 [expr {$XR - 0.5}] [expr {$y($j) - 0.75}] $XR [expr {$y($j) - 0.45}]
    }
}

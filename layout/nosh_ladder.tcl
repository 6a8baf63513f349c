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
# At the right end of each level's row, from left to right: a vss rail (p+ tie), the buffer en[j] = not enb[j]
# (lv NMOS 0.3/0.13, lv PMOS 0.3/0.5), the vtg rail (n+ tie in the n-well the two PMOS columns share), the inverter
# enb[j] = not di_ecode[j] (lv PMOS 0.6/0.13, lv NMOS 0.3/0.13), a second vss rail. Over the row the upper metal2
# line is enb[j] (the a switches, the buffer's input), the lower one en[j] (the b switches, from the buffer's
# output) and, right of the buffer, di_ecode[j] (the inverter's input, from the right edge).
# The rail vtg (architecture 8.2 step 1): in a block above the rows, right of the string, between the right dummy's
# two vss straps: Ms1 (hv NMOS diode 0.6/8), Mb (hv NMOS 0.6/8, gate g1), Mpd and Mpc (lv PMOS 0.4/8 in an n-well
# on vddd), Ms2 (lv PMOS 1/1 in its own n-well on vtg). g1 reaches Mb on a metal2 line along the string's top.
# Ports: g1 (the string's top left end), d1 and g2 on metal2 at the left edge, where the thermosensor goes;
# di_ecode[6:0] (their gate lines) and vddd (the rail block's top) on metal2 at the right edge; vss on the p+ tie
# ring around the cell.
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

# A kit device with its centre (the generator's own origin) at (xc, yc); a, b: its outline's half-width and its
# extent below the origin (from the generator's layout of that size).
proc nosh_ladder::at {name type xc yc a b args} {
    nosh::dev $name $type [expr {$xc - $a}] [expr {$yc - $b}] {*}$args topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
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
    set xss  [expr {$xtap + 1.8}]       ;# vss rail centre (left of the buffers)
    set xbn  [expr {$xtap + 3.0}]       ;# buffer NMOS centres
    set xbp  [expr {$xtap + 5.2}]       ;# buffer PMOS centres
    set xtg  [expr {$xtap + 6.7}]       ;# vtg rail centre
    set xp   [expr {$xtap + 8.2}]       ;# inverter PMOS centres
    set xn   [expr {$xtap + 10.2}]      ;# inverter NMOS centres
    set xsb  [expr {$xtap + 11.4}]      ;# vss rail centre (right of the inverters)
    set XR   [expr {$xtap + 15.5}]      ;# right edge of the cell
    set xb0  [expr {$xtap + 8.0}]       ;# centre line of the rail block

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

    # --- per row, at yi 1.4 um below the row's centre (the devices' contacts at yi -/+ 0.08, gate contacts above):
    # the buffer (Mbn, Mbp: gates up to the enb[j] line, output down onto the en[j] line at x xtap + 4.1), then the
    # inverter (Mip, Min: gates onto the di_ecode[j] line, output up to the enb[j] line at x xp + 1.0)
    for {set j 0} {$j <= 6} {incr j} {
        set yi [expr {$y($j) - 1.4}]
        set yc [expr {$yi + 0.095}]
        nosh_ladder::at Mbn_$j sg13_lv_nmos $xbn $yc 0.405 0.425 w 0.3 l 0.13 nf 1 guard 0
        nosh_ladder::at Mbp_$j sg13_lv_pmos $xbp $yc 0.9 0.555 w 0.3 l 0.5 nf 1 guard 0
        nosh_ladder::at Mip_$j sg13_lv_pmos $xp $yc 0.715 0.705 w 0.6 l 0.13 nf 1 guard 0
        nosh_ladder::at Min_$j sg13_lv_nmos $xn $yc 0.405 0.425 w 0.3 l 0.13 nf 1 guard 0
        set xo [expr {$xtap + 4.1}]
        foreach xg [list $xbn $xbp] {
            nosh::rect metal1 [expr {$xg - 0.13}] [expr {$yi + 0.29}] [expr {$xg + 0.13}] [expr {$y($j) + 0.75}]
            nosh::via 1 2 $xg [expr {$y($j) + 0.6}]
        }
        foreach xg [list $xp $xn] yg {0.44 0.29} {
            nosh::rect metal1 [expr {$xg - 0.13}] [expr {$yi + $yg}] [expr {$xg + 0.13}] [expr {$yi + 1.0}]
            nosh::via 1 2 $xg [expr {$yi + 0.8}]
        }
        nosh::rect metal1 $xss [expr {$yi - 0.08}] [expr {$xbn - 0.125}] [expr {$yi + 0.08}]        ;# Mbn source
        nosh::rect metal1 [expr {$xbn + 0.125}] [expr {$yi - 0.08}] [expr {$xbp - 0.31}] [expr {$yi + 0.08}]
        nosh::rect metal1 [expr {$xo - 0.1}] [expr {$yi - 0.08}] [expr {$xo + 0.1}] [expr {$y($j) - 0.6}]
        nosh::via 1 2 $xo [expr {$y($j) - 0.6}]
        nosh::rect metal1 [expr {$xbp + 0.31}] [expr {$yi - 0.08}] [expr {$xp - 0.125}] [expr {$yi + 0.08}]  ;# vtg
        nosh::rect metal1 [expr {$xp + 0.125}] [expr {$yi - 0.08}] [expr {$xn - 0.125}] [expr {$yi + 0.08}]
        nosh::rect metal1 [expr {$xp + 0.9}] [expr {$yi - 0.08}] [expr {$xp + 1.1}] [expr {$y($j) + 0.6}]
        nosh::via 1 2 [expr {$xp + 1.0}] [expr {$y($j) + 0.6}]
        nosh::rect metal1 [expr {$xn + 0.125}] [expr {$yi - 0.08}] $xsb [expr {$yi + 0.08}]         ;# Min source
        # the level's lines: enb[j] from its first switch to the inverter's output, en[j] from its first switch to
        # the buffer's output, di_ecode[j] from the inverter's gates to the right edge
        nosh::rect metal2 $x0($j) [expr {$y($j) + 0.45}] [expr {$xp + 1.2}] [expr {$y($j) + 0.75}]
        nosh::rect metal2 $x0($j) [expr {$y($j) - 0.75}] [expr {$xo + 0.2}] [expr {$y($j) - 0.45}]
        nosh::rect metal2 [expr {$xp - 0.35}] [expr {$y($j) - 0.75}] $XR [expr {$y($j) - 0.45}]
    }
    # vss rails on p+ ties from the ring up past level 0's row; the vtg rail on an n+ tie in the PMOS columns' n-well,
    # on up past level 0's lines, where a metal2 line takes it to the rail block
    set ytop [expr {$y(0) - 0.4}]
    foreach xr [list $xss $xsb] {
        nosh::rect psd [expr {$xr - 0.3}] 0.6 [expr {$xr + 0.3}] $ytop
        nosh::rect psc [expr {$xr - 0.15}] 0.75 [expr {$xr + 0.15}] [expr {$ytop - 0.15}]
        nosh::rect metal1 [expr {$xr - 0.3}] 0.6 [expr {$xr + 0.3}] $ytop
    }
    set ynb [expr {$y(6) - 2.3}]
    nosh::rect nwell [expr {$xbp - 1.1}] $ynb [expr {$xp + 0.915}] [expr {$ytop + 0.2}]
    nosh::rect nsd [expr {$xtg - 0.3}] [expr {$ynb + 0.6}] [expr {$xtg + 0.3}] [expr {$ytop - 0.4}]
    nosh::rect nsc [expr {$xtg - 0.15}] [expr {$ynb + 0.75}] [expr {$xtg + 0.15}] [expr {$ytop - 0.55}]
    set yv [expr {$y(0) + 1.3}]
    nosh::rect metal1 [expr {$xtg - 0.3}] [expr {$ynb + 0.6}] [expr {$xtg + 0.3}] [expr {$yv + 0.2}]
    nosh::via 1 2 $xtg $yv

    # --- the rail block, rows A (Ms1) B (Mb) C (Mpd) D (Mpc) E (Ms2) between the right dummy's straps (yb, yt)
    set yA [expr {$yb + 1.4}]
    set yB [expr {$yA + 2.2}]
    set yC [expr {$yB + 2.4}]
    set yD [expr {$yC + 2.0}]
    set yE [expr {$yD + 2.6}]
    set xE [expr {$xb0 - 2.0}]
    nosh_ladder::at Ms1 sg13_hv_nmos $xb0 $yA 4.34 0.575 w 0.6 l 8 nf 1 guard 0
    nosh_ladder::at Mb  sg13_hv_nmos $xb0 $yB 4.34 0.575 w 0.6 l 8 nf 1 guard 0
    nosh_ladder::at Mpd sg13_lv_pmos $xb0 $yC 4.65 0.605 w 0.4 l 8 nf 1 guard 0
    nosh_ladder::at Mpc sg13_lv_pmos $xb0 $yD 4.65 0.605 w 0.4 l 8 nf 1 guard 0
    nosh_ladder::at Ms2 sg13_lv_pmos $xE $yE 1.15 0.905 w 1 l 1 nf 1 guard 0
    # vss: Ms1's and Mb's right contacts down to the dummy's lower strap
    nosh::rect metal1 [expr {$xb0 + 4.3}] [expr {$yb - 0.1}] [expr {$xb0 + 4.6}] [expr {$yB + 0.135}]
    # vs1: Ms1's left contact up to its gate; a metal2 line from its gate contact up to Ms2's right contact, which
    # joins Ms2's gate
    nosh::rect metal1 [expr {$xb0 - 4.32}] [expr {$yA - 0.325}] [expr {$xb0 - 4.06}] [expr {$yA + 0.505}]
    nosh::rect metal1 [expr {$xb0 - 4.32}] [expr {$yA + 0.345}] [expr {$xb0 - 3.9}] [expr {$yA + 0.505}]
    set xv [expr {$xE + 0.69}]
    nosh::via 1 2 $xv [expr {$yA + 0.425}]
    nosh::rect metal2 [expr {$xv - 0.15}] [expr {$yA + 0.425}] [expr {$xv + 0.15}] [expr {$yE - 0.1}]
    nosh::via 1 2 $xv [expr {$yE - 0.1}]
    nosh::rect metal1 [expr {$xE + 0.56}] [expr {$yE - 0.525}] [expr {$xE + 0.82}] [expr {$yE + 0.705}]
    nosh::rect metal1 [expr {$xE + 0.4}] [expr {$yE + 0.545}] [expr {$xE + 0.82}] [expr {$yE + 0.705}]
    # nb: Mb's left contact up to Mpd's left contact, which joins Mpd's gate; Mpd's gate to Mpc's gate in the middle
    nosh::rect metal1 [expr {$xb0 - 4.6}] [expr {$yB - 0.325}] [expr {$xb0 - 4.3}] [expr {$yC + 0.035}]
    nosh::rect metal1 [expr {$xb0 - 4.32}] [expr {$yC - 0.225}] [expr {$xb0 - 4.06}] [expr {$yC + 0.405}]
    nosh::rect metal1 [expr {$xb0 - 4.32}] [expr {$yC + 0.245}] [expr {$xb0 - 3.9}] [expr {$yC + 0.405}]
    nosh::rect metal1 [expr {$xb0 - 0.15}] [expr {$yC + 0.245}] [expr {$xb0 + 0.15}] [expr {$yD + 0.405}]
    # vddd: Mpd's and Mpc's right contacts and their n-well's tie; metal2 up to the port at the right edge
    set xw [expr {$xb0 + 5.2}]
    nosh::rect nwell [expr {$xb0 - 4.65}] [expr {$yC - 0.605}] [expr {$xb0 + 5.8}] [expr {$yD + 0.475}]
    nosh::rect nsd [expr {$xw - 0.3}] [expr {$yC - 0.2}] [expr {$xw + 0.3}] [expr {$yD + 0.1}]
    nosh::rect nsc [expr {$xw - 0.15}] [expr {$yC - 0.05}] [expr {$xw + 0.15}] [expr {$yD - 0.05}]
    nosh::rect metal1 [expr {$xb0 + 4.3}] [expr {$yC - 0.225}] [expr {$xw + 0.3}] [expr {$yD + 0.035}]
    set yvd [expr {$yE + 8.0}]
    nosh::via 1 2 $xw [expr {$yC + 1.0}]
    nosh::path metal2 0.3 [list $xw [expr {$yC + 1.0}] $xw $yvd $XR $yvd]
    # vtg: Mpc's left contact, a strip up to Ms2's left contact and its n-well's tie; metal2 from the rail below
    set xl [expr {$xb0 - 4.45}]
    nosh::rect metal1 [expr {$xb0 - 4.6}] [expr {$yD - 0.225}] [expr {$xb0 - 4.3}] [expr {$yE + 0.2}]
    nosh::rect metal1 [expr {$xb0 - 4.6}] [expr {$yE - 0.2}] [expr {$xE - 0.56}] [expr {$yE + 0.2}]
    nosh::rect nwell [expr {$xb0 - 4.95}] [expr {$yE - 0.905}] [expr {$xE + 1.15}] [expr {$yE + 0.715}]
    nosh::rect nsd [expr {$xb0 - 4.6}] [expr {$yE - 0.6}] [expr {$xb0 - 4.3}] [expr {$yE + 0.4}]
    nosh::rect nsc [expr {$xb0 - 4.53}] [expr {$yE - 0.45}] [expr {$xb0 - 4.37}] [expr {$yE + 0.25}]
    nosh::via 1 2 $xl [expr {$yD + 0.9}]
    nosh::path metal2 0.3 [list $xtg $yv $xl $yv $xl [expr {$yD + 0.9}]]
    # g1: along the string's top on metal2 from tap 0's strap, down onto Mb's gate contact
    set xg1 [expr {$xb0 + 2.0}]
    nosh::path metal2 0.3 [list $ox $yt $xg1 $yt $xg1 [expr {$yB + 0.425}]]
    nosh::via 1 2 $xg1 [expr {$yB + 0.425}]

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
    nosh::port vddd metal2 [expr {$XR - 0.5}] [expr {$yvd - 0.15}] $XR [expr {$yvd + 0.15}]
    nosh::port vss  metal1 0 0 [expr {$XR}] 0.6
    nosh::port g1   metal2 0 [expr {$yt - 0.15}] 0.5 [expr {$yt + 0.15}]
    nosh::port d1   metal2 0 [expr {$yd1 - 0.15}] 0.5 [expr {$yd1 + 0.15}]
    nosh::port g2   metal2 0 [expr {$yg2 - 0.15}] 0.5 [expr {$yg2 + 0.15}]
    foreach j {6 5 4 3 2 1 0} {
        nosh::port di_ecode\[$j\] metal2 [expr {$XR - 0.5}] [expr {$y($j) - 0.75}] $XR [expr {$y($j) - 0.45}]
    }
}

# bolmon_core: amplifier and feedback network, drawn with the kit's device generators

# Draws one part into cell top at origin (ox, oy): the kit's device cells in dev (name {generator parameters}),
# their placements P, the wires R (layer and box in um) and the labels T, every coordinate on the 5 nm grid.
proc draw_part {top dev P R T ox oy} {
    set um {v {format %.3fum [expr {round($v * 200) / 200.0}]}}
    dict for {cell gd} $dev {
        if {$cell in [cellname list allcells]} continue
        lassign $gd gen params
        load $cell
        box values 0 0 0 0
        sky130::sky130_fd_pr__${gen}_draw [dict merge [sky130::sky130_fd_pr__${gen}_defaults] $params]
        load $top
    }
    foreach {cell x y} $P {
        box values [apply $um [expr {$ox + $x}]] [apply $um [expr {$oy + $y}]] [apply $um [expr {$ox + $x}]] [apply $um [expr {$oy + $y}]]
        getcell $cell child 0 0
    }
    foreach {layer x1 y1 x2 y2} $R {
        box values [apply $um [expr {$ox + $x1}]] [apply $um [expr {$oy + $y1}]] [apply $um [expr {$ox + $x2}]] [apply $um [expr {$oy + $y2}]]
        switch $layer {
            via1 - via2 - via3 { sky130::${layer}_draw }
            tap     { sky130::subconn_draw }
            nring   { sky130::nwell_draw }
            pring   { sky130::subconn_guard_draw }
            fillblock { tech unlock fillblock; paint fillblock; tech revert }
            default { paint $layer }
        }
    }
    foreach {name layer x y} $T {
        box values [apply $um [expr {$ox + $x}]] [apply $um [expr {$oy + $y}]] [apply $um [expr {$ox + $x}]] [apply $um [expr {$oy + $y}]]
        label $name c $layer
    }
    select clear
}

# ================================================================ feedback network
# Unit length in um (10.000 kOhm with heads at tt), and the array order left to right (D dummy, H unit of RH, L unit
# of RL). An entry KIND:LENGTH draws that one unit at its own length, e.g. L:83.94 for an RL unit 3 % short.
set fbnet_unit_l 86.54
set fbnet_order {D H H L H H H H L H H H H L H H H H L H H D}

# Where each string's sense gate meets the string: bH_s and bL_s are the sense wires that leave the bottom heads
# from their own contacts (the Kelvin split). Naming bH_f, bL_f (the force wire at the gates) or IN (after the force
# gate) here puts the sense tap on the force path.
set fbnet_sense_tap {H bH_s L bL_s}

proc draw_fbnet {ox oy} {
    global fbnet_unit_l fbnet_order fbnet_sense_tap
    set top [cellname list self]
    set R {}    ;# wires: layer x1 y1 x2 y2 in um from the origin; viali is mcon, via1..via3 and tap (psc) go
                ;# through the kit's generators
    set P {}    ;# devices: cell x y (the cell's origin goes there)
    set T {}    ;# port labels: name layer x y

    # ---------------------------------------------------------------- the resistor row
    set pitch 3.33          ;# 2.85 um unit and 0.48 um poly spacing
    set hd 2.16             ;# each head (xpc) is 2.16 um long
    set ax 2.2              ;# left edge of the row (the VSS rail runs left of it)
    set ay 5.3              ;# lower edge of the bottom heads: every unit stands on this line
    set n [llength $fbnet_order]
    set lmax 0
    set i 0
    foreach item $fbnet_order {
        lassign [split $item :] kind l
        if {$l eq ""} {set l $fbnet_unit_l}
        set l [expr {round($l * 100) / 100.0}]
        set lmax [expr {max($lmax, $l)}]
        set cell fbnet_hpo_[string map {. p} $l]
        dict set dev $cell {res_high_po_2p85} [list l $l guard 0 vias 0]
        set xc($i) [expr {$ax + 1.425 + $i * $pitch}]
        set ytop($i) [expr {$ay + $l + 4.16}]           ;# drawn body l - 0.16, heads 2.16 each
        lappend P $cell $xc($i) [expr {$ay + ($l + 4.16) / 2}]
        lappend kinds $kind
        incr i
    }
    set xr [expr {$ax + ($n - 1) * $pitch + 2.85}]       ;# right edge of the row
    set yt [expr {$ay + $lmax + 4.16}]                  ;# top of the row

    # Every head gets the same two pads. Its xpc (one li1 plate in Magic) holds four licon slots along y, the outer
    # ones at x -1.16..-0.97 and 0.97..1.16 from the unit's centre. The force pad's mcons cover the slots; the sense
    # pad has its own mcons on the li1 margin beyond the last slot (x 1.195..1.365), where no current flows.
    for {set i 0} {$i < $n} {incr i} {
        foreach h0 [list $ay [expr {$ytop($i) - $hd}]] {
            set x $xc($i)
            lappend R m1 [expr {$x - 1.345}] [expr {$h0 + 0.08}] [expr {$x + 1.025}] [expr {$h0 + $hd - 0.08}]
            lappend R viali [expr {$x - 1.285}] [expr {$h0 + 0.14}] [expr {$x + 0.965}] [expr {$h0 + $hd - 0.14}]
            lappend R m1 [expr {$x + 1.165}] [expr {$h0 + 0.08}] [expr {$x + 1.395}] [expr {$h0 + $hd - 0.08}]
            lappend R viali [expr {$x + 1.195}] [expr {$h0 + 0.14}] [expr {$x + 1.365}] [expr {$h0 + $hd - 0.14}]
        }
    }

    # Levels (y ranges): m1 bars for neighbours, m2 tracks for joins that skip units, m1 VSS rail at the bottom.
    set up(bar) [list [expr {$yt + 0.3}] [expr {$yt + 1.1}]]
    foreach k {1 2 3 4 5} { set up($k) [list [expr {$yt + 0.1 + 1.4 * $k}] [expr {$yt + 0.9 + 1.4 * $k}]] }
    set dn(bar) [list [expr {$ay - 1.1}] [expr {$ay - 0.3}]]
    foreach k {1 2} { set dn($k) [list [expr {$ay - 0.9 - 1.4 * $k}] [expr {$ay - 0.1 - 1.4 * $k}]] }
    set dn(rail) [list [expr {$ay - 5.3}] [expr {$ay - 4.3}]]
    set track(H) 1; set track(L) 2                      ;# skip joins of RH on track 1, of RL on track 2
    set track(bH_f) 1; set track(bH_s) 2; set track(bL_f) 3; set track(bL_s) 4; set track(OUT) 5

    # A force stub: m1 from the force pad of a head (at y = head) to level y1..y2, with via1 when the level is m2.
    set stub {{x head y1 y2 via} {
        set out [list m1 [expr {$x - 1.2}] [expr {min($head, $y1)}] [expr {$x - 0.4}] [expr {max($head, $y2)}]]
        if {$via} { lappend out via1 [expr {$x - 1.1}] [expr {$y1 + 0.1}] [expr {$x - 0.5}] [expr {$y2 - 0.1}] }
        return $out
    }}

    # The strings: unit k of a string joins unit k+1 at the bottom for even k and at the top for odd k. The first
    # unit's top is OUT and the last one's top is the string's bottom node (bH, bL), so each count must be even.
    foreach s {H L} {
        set p [lsearch -all $kinds $s]
        if {[llength $p] % 2} { error "string $s has an odd number of units" }
        for {set k 0} {$k < [llength $p] - 1} {incr k} {
            set a [lindex $p $k]; set b [lindex $p $k+1]
            if {$k % 2} { set side up; set ha [expr {$ytop($a) - 0.1}]; set hb [expr {$ytop($b) - 0.1}] } \
            else        { set side dn; set ha [expr {$ay + 0.1}]; set hb $ha }
            if {$b - $a == 1} { set lev [set ${side}(bar)]; set via 0 } else { set lev [set ${side}($track($s))]; set via 1 }
            lassign $lev y1 y2
            lappend R {*}[apply $stub $xc($a) $ha $y1 $y2 $via] {*}[apply $stub $xc($b) $hb $y1 $y2 $via]
            lappend R [expr {$via ? "m2" : "m1"}] [expr {$xc($a) - 1.2}] $y1 [expr {$xc($b) - 0.4}] $y2
        }
        set first($s) [lindex $p 0]
        set last($s) [lindex $p end]
    }

    # ---------------------------------------------------------------- VSS: rails around the row, dummies tied to them
    set xl1 [expr {$ax - 2.2}]; set xl2 [expr {$ax - 1.2}]; set xr1 [expr {$xr + 1.2}]; set xr2 [expr {$xr + 2.2}]
    lassign $dn(rail) yr1 yr2
    lassign $up(bar) yb1 yb2
    lappend R m1 $xl1 $yr1 $xl2 $yb2  m1 $xr1 $yr1 $xr2 $yb2  m1 $xl1 $yr1 $xr2 $yr2
    # the kit's fill block over the row and its rails, so that chip fill puts no floating metal over the units
    lappend R fillblock $xl1 $yr1 $xr2 $yb2
    # substrate taps (psc, li1, mcon) under the rails
    foreach {tx1 ty1 tx2 ty2} [list [expr {$ax - 1.785}] [expr {$ay - 4.885}] [expr {$ax - 1.615}] [expr {$yt + 0.7}] \
                                   [expr {$xr + 1.615}] [expr {$ay - 4.885}] [expr {$xr + 1.785}] [expr {$yt + 0.7}] \
                                   [expr {$ax - 1.785}] [expr {$ay - 4.885}] [expr {$xr + 1.785}] [expr {$ay - 4.715}]] {
        lappend R tap $tx1 $ty1 $tx2 $ty2 viali $tx1 $ty1 $tx2 $ty2
    }
    foreach {i xa xb} [list 0 $xl1 $xc(0) [expr {$n - 1}] [expr {$xc([expr {$n - 1}]) - 1.2}] $xr2] {
        lappend R {*}[apply $stub $xc($i) [expr {$ytop($i) - 0.1}] $yb1 $yb2 0]
        lappend R {*}[apply $stub $xc($i) [expr {$ay + 0.1}] $yr1 $yr2 0]
        lappend R m1 $xa $yb1 $xb $yb2
    }

    # ---------------------------------------------------------------- the right-hand side: gates above, MIMs below
    set xq [expr {$xr + 3.4}]             ;# left edge of the right-hand side
    set xe [expr {$xq + 45.76}]           ;# right edge of the whole network
    set pg 1.58                           ;# gate column pitch: neighbouring guard rings share a side
    set c0 [expr {$xq + 26.8}]
    # the inverters' rings differ from the gates' and stand 0.5 um apart from them
    for {set k 0} {$k < 6} {incr k} { set c($k) [expr {$c0 + $k * $pg + ($k >= 4 ? 0.5 : 0)}] }
    set yn [expr {$yt - 2.5}]             ;# NMOS row centre
    set yp [expr {$yt + 7.5}]             ;# PMOS row centre
    set xsh [expr {$c(5) + 1.3}]; set xsl [expr {$c(5) + 2.1}]; set xrg [expr {$c(5) + 2.9}]   ;# m3 verticals

    # Column k: NMOS and PMOS of one gate, their left and right diffusion strips joined by m1 between the rows.
    # name  nmos-cell pmos-cell  left right  nmos-gate pmos-gate
    set gates [list \
        fH fbnet_nfet_w2   fbnet_pfet_w1 IN    bH_f                        sel_high sel_low \
        sH fbnet_nfet_w2   fbnet_pfet_w1 SENSE [dict get $fbnet_sense_tap H] sel_high sel_low \
        fL fbnet_nfet_w2   fbnet_pfet_w1 IN    bL_f                        sel_low  sel_high \
        sL fbnet_nfet_w2   fbnet_pfet_w1 SENSE [dict get $fbnet_sense_tap L] sel_low  sel_high \
        i1 fbnet_nfet_w0p5 fbnet_pfet_w1 -     sel_high                    RANGE    RANGE \
        i2 fbnet_nfet_w0p5 fbnet_pfet_w1 -     sel_low                     sel_high sel_high]
    dict set dev fbnet_nfet_w2 nfet_01v8 {w 2 l 0.15 topc 0}
    dict set dev fbnet_nfet_w0p5 nfet_01v8 {w 0.5 l 0.15 topc 0}
    dict set dev fbnet_pfet_w1 pfet_01v8 {w 1 l 0.15 botc 0}
    # diffusion top (NMOS) and gate contact centre, from the generators' drawings
    set ndiff(fbnet_nfet_w2) {1.155 -1.12}; set ndiff(fbnet_nfet_w0p5) {0.405 -0.37}

    # middle tracks (m2) between the rows; the string tracks come straight in from the channel above the row
    foreach net {bH_f bH_s bL_f bL_s OUT} { set ym($net) $up($track($net)) }
    set ym(IN) [list [expr {$yt - 0.5}] [expr {$yt - 0.1}]]
    set ym(SENSE) [list [expr {$yt + 0.5}] [expr {$yt + 0.9}]]
    set ym(sel_high) $ym(bH_f); set ym(sel_low) $ym(bH_s)         ;# inverter outputs, right of the string tracks
    # gate tracks (m2): below the NMOS row and above the PMOS row
    foreach {net d} {sel_high 2.2 sel_low 3.0 RANGE 3.8} { set yg(n,$net) [list [expr {$yn - $d - 0.2}] [expr {$yn - $d + 0.2}]] }
    foreach {net d} {sel_low 1.9 sel_high 2.7 RANGE 3.5} { set yg(p,$net) [list [expr {$yp + $d - 0.2}] [expr {$yp + $d + 0.2}]] }
    set xv(sel_high) $xsh; set xv(sel_low) $xsl; set xv(RANGE) $xrg

    set k 0
    foreach {name ncell pcell left right ngate pgate} $gates {
        set x $c($k)
        lassign $ndiff($ncell) ntop ngy
        lappend P $ncell $x $yn $pcell $x $yp
        # strips: right always, left only for the transmission gates (the inverters tie it to the rings in li1)
        foreach {dx net} [list -0.22 $left 0.22 $right] {
            if {$net eq "-"} continue
            lappend R m1 [expr {$x + $dx - 0.115}] [expr {$yn + $ntop}] [expr {$x + $dx + 0.115}] [expr {$yp - 0.68}]
            lassign $ym($net) y1 y2
            set yv [expr {($y1 + $y2) / 2}]
            lappend R via1 [expr {$x + $dx - 0.13}] [expr {$yv - 0.13}] [expr {$x + $dx + 0.13}] [expr {$yv + 0.13}]
        }
        if {$left eq "-"} {
            lappend R li [expr {$x - 0.875}] [expr {$yn + 0.0}] [expr {$x - 0.135}] [expr {$yn + 0.3}]
            lappend R li [expr {$x - 0.875}] [expr {$yp - 0.35}] [expr {$x - 0.135}] [expr {$yp - 0.05}]
        }
        # gates: m1 from the contact down (NMOS) or up (PMOS) to its track, via1 there
        lassign $yg(n,$ngate) y1 y2
        lappend R m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] [expr {$yn + $ngy}]
        lappend R via1 [expr {$x - 0.13}] [expr {$y1 + 0.07}] [expr {$x + 0.13}] [expr {$y2 - 0.07}]
        lassign $yg(p,$pgate) y1 y2
        lappend R m1 [expr {$x - 0.145}] [expr {$yp + 0.64}] [expr {$x + 0.145}] $y2
        lappend R via1 [expr {$x - 0.13}] [expr {$y1 + 0.07}] [expr {$x + 0.13}] [expr {$y2 - 0.07}]
        lappend gx(n,$ngate) $x; lappend gx(p,$pgate) $x
        if {$name eq "i1"} { set xout(sel_high) $x }
        if {$name eq "i2"} { set xout(sel_low) $x }
        incr k
    }
    # gate tracks and the m3 verticals that join each select net above and below (and the inverter output)
    foreach net {sel_high sel_low RANGE} {
        set x $xv($net)
        foreach row {n p} {
            lassign $yg($row,$net) y1 y2
            lappend R m2 [expr {[lindex $gx($row,$net) 0] - 0.3}] $y1 [expr {$x + 0.3}] $y2
            lappend R via2 [expr {$x - 0.14}] [expr {$y1 + 0.06}] [expr {$x + 0.14}] [expr {$y2 - 0.06}]
        }
        lappend R m3 [expr {$x - 0.2}] [lindex $yg(n,$net) 0] [expr {$x + 0.2}] [lindex $yg(p,$net) 1]
        if {$net ne "RANGE"} {
            lassign $ym($net) y1 y2
            lappend R m2 [expr {$xout($net) + 0.22 - 0.3}] $y1 [expr {$x + 0.3}] $y2
            lappend R via2 [expr {$x - 0.14}] [expr {$y1 + 0.06}] [expr {$x + 0.14}] [expr {$y2 - 0.06}]
        }
    }
    # IN and SENSE run from the gates to the right edge
    lassign $ym(IN) y1 y2;    lappend R m2 [expr {$c(0) - 0.5}] $y1 $xe $y2
    lassign $ym(SENSE) y1 y2; lappend R m2 [expr {$c(1) - 0.5}] $y1 $xe $y2
    # supplies of the gates: the guard rings (li1) take VSS from the right rail and VDD from a rail above
    set xg [expr {$c(0) - 0.79}]
    lappend R m1 [expr {$xg - 0.115}] [expr {$yn - 0.36}] [expr {$xg + 0.115}] [expr {$yn + 0.36}]
    lappend R viali [expr {$xg - 0.085}] [expr {$yn - 0.3}] [expr {$xg + 0.085}] [expr {$yn + 0.3}]
    lappend R m1 $xr1 [expr {$yn - 0.3}] [expr {$xg + 0.115}] [expr {$yn + 0.3}]
    set yv1 [expr {$yp + 4.1}]; set yv2 [expr {$yp + 4.9}]
    lappend R m1 [expr {$xg - 0.115}] [expr {$yp - 0.36}] [expr {$xg + 0.115}] $yv2
    lappend R viali [expr {$xg - 0.085}] [expr {$yp - 0.3}] [expr {$xg + 0.085}] [expr {$yp + 0.3}]
    lappend R m1 [expr {$xg - 0.115}] $yv1 [expr {$xrg + 0.5}] $yv2
    # li1 bridges from the gates' rings to the inverters' rings
    lappend R li [expr {$c(3) + 0.705}] [expr {$yn + 0.0}] [expr {$c(4) - 0.705}] [expr {$yn + 0.3}]
    lappend R li [expr {$c(3) + 0.705}] [expr {$yp - 0.35}] [expr {$c(4) - 0.705}] [expr {$yp - 0.05}]

    # ---------------------------------------------------------------- the string tracks from the row to the gates
    # bH_f and bL_f from the force pads of the last units' top heads, bH_s and bL_s from their sense pads
    set xend [expr {$c(3) + 0.62}]
    foreach s {H L} {
        set i $last($s)
        set x $xc($i)
        lassign $up($track(b${s}_f)) y1 y2
        lappend R {*}[apply $stub $x [expr {$ytop($i) - 0.1}] $y1 $y2 1]
        lappend R m2 [expr {$x - 1.2}] $y1 $xend $y2
        # the sense tap: its own m1 from the sense pad on the bottom head up to the sense track
        lassign $up($track(b${s}_s)) y1 y2
        lappend R m1 [expr {$x + 1.165}] [expr {$ytop($i) - 0.1}] [expr {$x + 1.395}] $y2
        lappend R via1 [expr {$x + 1.15}] [expr {$y1 + 0.1}] [expr {$x + 1.41}] [expr {$y2 - 0.1}]
        lappend R m2 [expr {$x + 1.1}] $y1 $xend $y2
    }
    # OUT: the first units' tops to track 5, which ends at the m3 drop to the MIM bottom plates
    lassign $up(5) y1 y2
    foreach s {H L} {
        set i $first($s)
        lappend R {*}[apply $stub $xc($i) [expr {$ytop($i) - 0.1}] $y1 $y2 1]
    }
    set xo [expr {$xq + 0.5}]
    lappend R m2 [expr {$xc($first(H)) - 1.2}] $y1 [expr {$xo + 2.0}] $y2
    lappend R via2 [expr {$xo + 0.1}] [expr {$y1 + 0.1}] [expr {$xo + 1.9}] [expr {$y2 - 0.1}]

    # ---------------------------------------------------------------- MIM capacitors (top plate m4, bottom plate m3)
    dict set dev fbnet_mim_21p02 cap_mim_m3_1 {w 21.02 l 21.02}
    dict set dev fbnet_mim_23p26 cap_mim_m3_1 {w 23.26 l 23.26}
    set x1 [expr {$xq + 11.44}]; set x2 [expr {$xq + 34.32}]     ;# CfL columns, bottom plates abut
    set y1 [expr {$ay - 5.3 + 10.71}]; set y2 [expr {$y1 + 23.0}]  ;# CfL rows
    set xh [expr {$xe - 12.56}]; set yh [expr {$y2 + 10.71 + 1.0 + 11.83}]   ;# CfH above the right column
    lappend P fbnet_mim_21p02 $x1 $y1 fbnet_mim_21p02 $x2 $y1 fbnet_mim_21p02 $x1 $y2 fbnet_mim_21p02 $x2 $y2
    lappend P fbnet_mim_23p26 $xh $yh
    # OUT: m3 between the rows and under CfH, and the drop from track 5
    lappend R m3 $xq [expr {$y1 + 10.7}] $xe [expr {$y2 - 10.7}]
    lappend R m3 $xq [expr {$y2 + 10.7}] $xe [expr {$yh - 11.82}]
    lappend R m3 $xo [expr {$y2 + 10.5}] [expr {$xo + 2.0}] [lindex $up(5) 1]
    # bL: m4 bar between the CfL rows with a short m4 to each top plate, and the drop from the bL_f track
    set yb [expr {($y1 + $y2) / 2}]
    lappend R m4 [expr {$x1 - 3.0}] [expr {$yb - 0.25}] [expr {$x2 + 3.0}] [expr {$yb + 0.25}]
    foreach x [list $x1 $x2] {
        lappend R m4 [expr {$x - 3.0}] [expr {$y1 + 10.0}] [expr {$x + 3.0}] [expr {$yb + 0.25}]
        lappend R m4 [expr {$x - 3.0}] [expr {$yb - 0.25}] [expr {$x + 3.0}] [expr {$y2 - 10.0}]
    }
    # bH and bL reach m4 through via2 and via3 stacks on their force tracks, then drop onto the top plates
    foreach {s x ystop} [list L [expr {$xq + 5.5}] [expr {$y2 + 10.0}] H [expr {$xh - 9.5}] [expr {$yh + 11.1}]] {
        lassign $up($track(b${s}_f)) ya yz
        lappend R via2 [expr {$x - 0.35}] [expr {$ya + 0.1}] [expr {$x + 0.35}] [expr {$yz - 0.1}]
        lappend R via3 [expr {$x - 0.3}] [expr {$ya + 0.15}] [expr {$x + 0.3}] [expr {$yz - 0.15}]
        lappend R m4 [expr {$x - 0.5}] $ystop [expr {$x + 0.5}] $yz
    }

    # ---------------------------------------------------------------- port labels on metal
    lappend T VSS metal1 [expr {$xl1 + 0.15}] [expr {$ay + 40.0}]
    lappend T VDD metal1 [expr {$xrg}] [expr {($yv1 + $yv2) / 2}]
    lappend T OUT metal2 [expr {$xc($first(H)) + 3.0}] [expr {[lindex $up(5) 0] + 0.4}]
    lappend T IN metal2 [expr {$xe - 0.5}] [expr {[lindex $ym(IN) 0] + 0.2}]
    lappend T SENSE metal2 [expr {$xe - 0.5}] [expr {[lindex $ym(SENSE) 0] + 0.2}]
    lappend T RANGE metal3 $xrg [expr {$yt + 0.2}]

    draw_part $top $dev $P $R $T $ox $oy
    return [lmap v [list $ox $oy [expr {$ox + $xe}] [expr {$oy + $yv2}]] {format %.3f $v}]
}

# ================================================================ amplifier
# Finger width w, length l and finger count nf in um, as the generators take them. M3 stands for M4 and M14 too,
# and M3C for M4C and M14C. Each of them has half of its fingers on either side of the mirror rows' centre, so
# nf must be even there, and M3's 4 um are two fingers (nf = 2 in the schematic).
set ota_size {
    unit {w 10  l 0.45 nf 6}
    casc {w 5   l 0.3  nf 2}
    M1R  {w 10  l 0.45 nf 3}
    MCR  {w 5   l 0.3  nf 1}
    MBR  {w 4   l 1    nf 1}
    MBN  {w 1   l 1    nf 1}
    MT   {w 4   l 1    nf 8}
    M7   {w 4   l 1    nf 8}
    M7C  {w 4   l 0.5  nf 8}
    M13  {w 5   l 0.5  nf 1}
    M8   {w 8   l 0.25 nf 8}
    M3C  {w 2   l 0.5  nf 4}
    M3   {w 2   l 1    nf 2}
    M6   {w 4   l 8    nf 4}
    M9   {w 2   l 1    nf 1}
    M10  {w 4   l 1    nf 3}
    M10B {w 4   l 1    nf 4}
    MR   {w 4   l 1    nf 1}
    MRC  {w 4   l 0.5  nf 1}
    MK   {w 1   l 1    nf 1}
    MD   {w 2   l 1    nf 1}
    MB   {w 4   l 1    nf 3}
}
set ota_ff_ratio 6              ;# M12 against M13: the feed-forward mirror
set ota_m12_w 3                 ;# M12 finger width
set ota_degen_l 35              ;# R3, R4, R14 (res_high_po_1p41)
set ota_r8_l 47                 ;# R8 (res_high_po_0p35)
set ota_rbn {10 50}             ;# RBN (res_high_po_0p35): pieces in series and the length of each
set ota_rf {22 50}              ;# RF (res_high_po_0p35), the same pieces as RBN
set ota_cap {CC1 36 CC2 26 CLX 38.7 CBN 40 CF 40}

proc draw_ota {ox oy} {
    global ota_size ota_ff_ratio ota_m12_w ota_degen_l ota_r8_l ota_rbn ota_rf ota_cap
    set top [cellname list self]
    set size $ota_size
    set R {}    ;# wires: layer x1 y1 x2 y2 in um from the origin; via1..via3 go through the kit's generators, viali
                ;# is mcon, nring an n-well with its tap ring (kit generator)
    set P {}    ;# devices: cell x y (the cell's origin goes there)
    set T {}    ;# labels: name layer x y

    # ---------------------------------------------------------------- helpers
    set nf12 [expr {round($ota_ff_ratio * [dict get $size M13 w] / double($ota_m12_w))}]
    dict set size M12 [list w $ota_m12_w l [dict get $size M13 l] nf $nf12]
    foreach {name gen} {unit pfet MT pfet M7 pfet M7C pfet M13 pfet M12 pfet M8 pfet
                        M3C nfet M3 nfet M6 nfet M9 nfet M10 nfet M10B nfet
                        MR pfet MRC pfet MK nfet MD nfet MB nfet} {
        set kind($name) $gen
    }
    # Every via gets pads 0.06 um wider than the via on both of its metals. Magic reads the fill block back as
    # obstructions around the metal, and its DRC then wants metal on every side of a via.
    set via {{layer x y} {
        set h [dict get {via1 0.13 via2 0.14 via3 0.16} $layer]
        set g [expr {$h + 0.06}]
        set out {}
        foreach metal [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $layer] {
            lappend out $metal [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
        }
        lappend out $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }}
    set hw {{layer x1 x2 y h} { list $layer $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}] }}
    set vw {{layer x y1 y2 w} { list $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }}

    # A transistor from the kit at (x, y), gates on side s (1 top, -1 bottom), with a guard ring unless ring is 0.
    # nets repeats over the diffusion strips from the left. Strips whose net has a track get via1 onto that m2
    # track over the body; strips whose net has a rail run in m1 across the ring (tied with mcon) to that rail.
    # Returns the strip pitch, the first strip's x and the gate pad's y; the gate bar is drawn unless bar is 0.
    set mos {{name x y s nets tracks {rails {}} {ring 1} {bar 1}} {
        upvar 1 R R P P dev dev size size kind kind via via hw hw
        set g [dict merge [dict get $size $name] [list guard $ring [expr {$s > 0 ? "botc" : "topc"}] 0]]
        set cell ota_[string tolower $name]
        dict set dev $cell [list $kind($name)_01v8 $g]
        lappend P $cell $x $y
        dict with g {}
        set p [expr {$l + 0.29}]
        set x0 [expr {$x - $nf * $p / 2.0}]
        set pf [expr {$kind($name) eq "pfet"}]
        set yb [expr {$y - $s * ($pf ? 0.18 : 0.155)}]
        set yr [expr {$w / 2.0 + ($pf ? 0.655 : 0.63)}]
        set yg [expr {$y + $s * ($w / 2.0 + ($pf ? 0.14 : 0.12))}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $nets [expr {$k % [llength $nets]}]]
            set xs [expr {$x0 + $k * $p}]
            if {[dict exists $tracks $net]} {
                lappend R {*}[apply $via via1 $xs [dict get $tracks $net]]
            }
            if {[dict exists $rails $net]} {
                set yrail [dict get $rails $net]
                set side [expr {$yrail > $y ? 1 : -1}]
                lappend R m1 [expr {$xs - 0.115}] [expr {min($yrail, $yb)}] [expr {$xs + 0.115}] [expr {max($yrail, $yb)}]
                if {$ring} { lappend R viali [expr {$xs - 0.085}] [expr {$y + $side * $yr - 0.085}] [expr {$xs + 0.085}] [expr {$y + $side * $yr + 0.085}] }
            }
        }
        dict for {net yt} $tracks {
            lappend R {*}[apply $hw m2 [expr {$x0 - 0.2}] [expr {$x0 + $nf * $p + 0.2}] $yt 0.4]
        }
        set half [expr {$l / 2.0 - 0.02}]
        if {$bar} {
            lappend R {*}[apply $hw m1 [expr {$x0 + $p / 2.0 - $half}] [expr {$x0 + ($nf - 0.5) * $p + $half}] $yg 0.23]
        }
        list $p $x0 $yg
    }}

    # Resistor pieces side by side from x0 at height y, joined head to head in m1 into one series string.
    # heads holds the four head edges, lower pair first; first names the pair the first join uses (0 lower, 2 upper).
    set pieces {{cell x0 y count heads first} {
        upvar 1 P P R R
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$x0 + 1.27 * $i}]
            lappend P $cell $x $y
            if {$i < $count - 1} {
                set k [expr {$i % 2 ? 2 - $first : $first}]
                lassign [lrange $heads $k [expr {$k + 1}]] h1 h2
                lappend R m1 [expr {$x - 0.125}] $h1 [expr {$x + 1.395}] $h2
            }
        }
    }}

    # half widths of the guarded transistors' boxes
    set halfw {{name} {
        upvar 1 size size kind kind
        dict with size $name {}
        expr {$nf * ($l + 0.29) / 2.0 + ($kind($name) eq "pfet" ? 0.835 : 0.78)}
    }}

    # ---------------------------------------------------------------- rails
    set xe 61.0                                   ;# right end of the device rows
    lappend R m1 0 0 $xe 1.0                      ;# VSS
    lappend R m1 0 82.6 $xe 83.8                  ;# VDD
    set yvss 0.5
    set yvdd 83.2

    # ---------------------------------------------------------------- R3 R14 R4 with a dummy at each end
    # One row of rings shared, R3 and R4 on either side of R14. The top heads carry S3, S14 and S4 on m2 tracks
    # straight to the mirror sources; the dummies' heads go to their rings.
    set rl [format %.2f $ota_degen_l]
    set rcell ota_degen_[string map {. p} $rl]
    dict set dev $rcell [list res_high_po_1p41 [list l $rl]]
    set ryc [expr {1.245 + $rl / 2.0 + 2.855}]     ;# ring box bottom on y = 1.245
    set rhead [expr {$rl / 2.0 - 0.055}]           ;# inner end of each head's m1 (2.105 um long)
    set ys {S3 39.4 S14 40.1 S4 40.8}
    set xs {}
    foreach net {- S3 S14 S4 -} i {0 1 2 3 4} {
        set x [expr {-2.7 + 2.54 * $i}]
        lappend P $rcell $x $ryc
        # bottom head to VSS, tying the ring on the way
        lappend R m1 [expr {$x - 0.4}] $yvss [expr {$x + 0.4}] [expr {$ryc - $rhead}]
        lappend R viali [expr {$x - 0.085}] [expr {$ryc - $rl / 2.0 - 2.73}] [expr {$x + 0.085}] [expr {$ryc - $rl / 2.0 - 2.56}]
        if {$net eq "-"} {
            lappend R m1 [expr {$x - 0.4}] [expr {$ryc + $rhead}] [expr {$x + 0.4}] [expr {$ryc + $rl / 2.0 + 2.76}]
            lappend R viali [expr {$x - 0.085}] [expr {$ryc + $rl / 2.0 + 2.56}] [expr {$x + 0.085}] [expr {$ryc + $rl / 2.0 + 2.73}]
        } else {
            lappend R {*}[apply $via via1 $x [dict get $ys $net]]
            dict set xs $net $x
        }
    }

    # ---------------------------------------------------------------- load mirror and cascodes
    # Two rows of slots, each device split in halves on either side of the centre: M3 M4 M14 M14 M4 M3 with a
    # dummy slot at each end. Every slot has its own diffusion, the mirror's gates below it and the cascode's
    # above, and one ring goes round each row. The strips leave the rows in m1 toward the band between them, where
    # m2 tracks join them; no metal crosses a channel. A rises at the centre, X on the right, F on the left.
    set xc 19.1                                   ;# centre of the rows and of the pair
    set ring {{x1 y1 x2 y2} { list pring $x1 $y1 $x2 $y2 }}
    dict with size M3 {set wm $w; set lm $l; set nm [expr {$nf / 2}]}
    dict with size M3C {set wc $w; set lc $l; set nc [expr {$nf / 2}]}
    if {[dict get $size M3 nf] % 2 || [dict get $size M3C nf] % 2} { error "mirror and cascode need even nf" }
    dict set dev ota_mirror [list nfet_01v8 [list w $wm l $lm nf $nm guard 0 topc 0]]
    dict set dev ota_cascode [list nfet_01v8 [list w $wc l $lc nf $nc guard 0 botc 0]]
    set pm [expr {$lm + 0.29}]; set pc [expr {$lc + 0.29}]
    set hd [expr {max($nm * $pm, $nc * $pc) / 2.0 + 0.145}]     ;# half width of the wider slot's diffusion
    set ps [expr {2 * $hd + 0.53}]                              ;# slot pitch
    set ym [expr {38.9 - $wm / 2.0}]              ;# mirror row: channel top at 39.055, under the band
    set yc [expr {44.9 + $wc / 2.0}]              ;# cascode row: channel bottom at 44.745, over the band
    # band tracks (m2): sources of the mirrors, their drains (the cascodes' sources), the cascodes' drains
    set tr {S3 39.4 S14 40.1 S4 40.8 A3 41.4 X4 42.0 F4 42.6 A 43.2 X 43.8 F 44.4}
    set slots {- M3 M4 M14 M14 M4 M3 -}
    set nets {M3 {S3 A3 A} M4 {S4 X4 X} M14 {S14 F4 F}}
    set x0 [expr {$xc - 3.5 * $ps}]
    set ydm [expr {$ym + $wm / 2.0 + 0.155}]; set ydc [expr {$yc - $wc / 2.0 - 0.155}]  ;# diffusion ends at the band
    set ygm [expr {$ym - $wm / 2.0 - 0.12}]; set ygc [expr {$yc + $wc / 2.0 + 0.12}]   ;# gate pads
    set rym [expr {$wm / 2.0 + 0.63}]; set ryc2 [expr {$wc / 2.0 + 0.63}]
    foreach name $slots k {0 1 2 3 4 5 6 7} {
        set x [expr {$x0 + $k * $ps}]
        lappend P ota_mirror $x $ym ota_cascode $x $yc
        if {$name eq "-"} {
            lappend R m1 [expr {$x - $nm * $pm / 2.0 - 0.115}] [expr {$ym - $rym}] [expr {$x + $nm * $pm / 2.0 + 0.115}] [expr {$ydm - $wm}]
            lappend R m1 [expr {$x - $nc * $pc / 2.0 - 0.115}] [expr {$ydc + $wc}] [expr {$x + $nc * $pc / 2.0 + 0.115}] [expr {$yc + $ryc2}]
            continue
        }
        lassign [dict get $nets $name] s d o
        # mirror strips up to S and D, source first toward the row's end
        for {set j 0} {$j <= $nm} {incr j} {
            set xj [expr {$x + ($j - $nm / 2.0) * $pm}]
            set net [expr {($j % 2 == 0) == ($k < 4) ? $s : $d}]
            lappend R m1 [expr {$xj - 0.115}] [expr {$ydm - 0.1}] [expr {$xj + 0.115}] [dict get $tr $net]
            lappend R {*}[apply $via via1 $xj [dict get $tr $net]]
            lappend span($net) $xj
        }
        # cascode strips down to D (the mirror's drain) and O, D on the outer strips
        for {set j 0} {$j <= $nc} {incr j} {
            set xj [expr {$x + ($j - $nc / 2.0) * $pc}]
            set net [expr {($j % 2 == 0) == ($k < 4 || $nc % 2 == 0) ? $d : $o}]
            lappend R m1 [expr {$xj - 0.115}] [dict get $tr $net] [expr {$xj + 0.115}] [expr {$ydc + 0.1}]
            lappend R {*}[apply $via via1 $xj [dict get $tr $net]]
            lappend span($net) $xj
        }
    }
    # gate bars over the real slots: A under the mirrors, VBNC over the cascodes
    set xg1 [expr {$x0 + $ps - $nm * $pm / 2.0 + $pm / 2.0 - $lm / 2.0 + 0.02}]
    lappend R {*}[apply $hw m1 $xg1 [expr {2 * $xc - $xg1}] $ygm 0.23]
    set xg1 [expr {$x0 + $ps - $nc * $pc / 2.0 + $pc / 2.0 - $lc / 2.0 + 0.02}]
    lappend R {*}[apply $hw m1 $xg1 [expr {2 * $xc - $xg1}] $ygc 0.23]
    lappend T VBNC metal1 [expr {$xc - $ps}] $ygc
    # rings, strapped to VSS along the mirrors' bottom, up the left side and along the cascodes' top
    set rx1 [expr {$x0 - $hd - 0.43}]; set rx2 [expr {2 * $xc - $rx1}]
    lappend R {*}[apply $ring $rx1 [expr {$ym - $rym}] $rx2 [expr {$ym + $rym}]]
    lappend R {*}[apply $ring $rx1 [expr {$yc - $ryc2}] $rx2 [expr {$yc + $ryc2}]]
    foreach y [list [expr {$ym - $rym}] [expr {$yc + $ryc2}]] {
        lappend R {*}[apply $hw m1 [expr {$rx1 - 0.115}] [expr {$rx2 + 0.115}] $y 0.23]
        lappend R viali [expr {$rx1 + 0.3}] [expr {$y - 0.085}] [expr {$rx2 - 0.3}] [expr {$y + 0.085}]
    }
    lappend R {*}[apply $vw m1 $rx1 [expr {$ym - $rym - 0.115}] [expr {$yc + $ryc2 + 0.115}] 0.23]
    foreach yr [list $ym $yc] h [list $rym $ryc2] {
        lappend R viali [expr {$rx1 - 0.085}] [expr {$yr - $h + 0.3}] [expr {$rx1 + 0.085}] [expr {$yr + $h - 0.3}]
    }
    # VSS drop from the mirrors' strap to the rail, left of the rings
    set xv 9.0
    lappend R {*}[apply $hw m1 [expr {$xv - 0.2}] $rx1 [expr {$ym - $rym}] 0.4]
    foreach y [list $yvss [expr {$ym - $rym}]] { lappend R {*}[apply $via via1 $xv $y] {*}[apply $via via2 $xv $y] }
    lappend R {*}[apply $vw m3 $xv $yvss [expr {$ym - $rym}] 0.4]

    # band tracks, and the risers: A at the centre, X right of the rings, F up the left side
    set xac $xc
    set xxo [expr {$rx2 + 1.0}]
    set yfc [dict get $tr F]
    dict for {net xs0} $xs { lappend span($net) $xs0 }
    lappend span(A) $xac; lappend span(X) $xxo; lappend span(F) 7.8
    dict for {net y} $tr {
        set lo [tcl::mathfunc::min {*}$span($net)]; set hi [tcl::mathfunc::max {*}$span($net)]
        lappend R {*}[apply $hw m2 [expr {$lo - 0.3}] [expr {$hi + 0.3}] $y 0.4]
    }
    lappend R {*}[apply $via via1 $xac $ygm] {*}[apply $via via2 $xac $ygm] {*}[apply $via via2 $xac [dict get $tr A]]
    lappend R {*}[apply $via via2 $xxo [dict get $tr X]]

    # ---------------------------------------------------------------- input pair and its cascodes
    # The pair's unit pitch leaves one finger place empty between units, and the risers of P1 and P2 that join its
    # rows run up through those gaps, clear of every via1 column.
    set pp [expr {[dict get $size unit l] + 0.29}]
    set up [expr {([dict get $size unit nf] + 1) * $pp}]
    set xa [expr {$xc - $up}]
    set xx [expr {$xc + $up}]
    # Two rows of four six-finger units with a dummy finger at each end, ABBA over BAAB (A is M1 on INN with its
    # drain on P1, B is M2 on INP with its drain on P2), all in one well tied to CS. Every unit starts and ends on a
    # source strip. The sources' m1 covers only the upper 30 % of each strip and the drains' m1 the lower 30 %. Full
    # strips put about 30 fF between the drains and CS and cost the OTA 3 to 4 degrees of margin at its light load.
    if {[dict get $size unit nf] % 2} { error "the pair's unit needs an even nf" }
    dict set dev ota_unit_pair [list pfet_01v8 [dict merge [dict get $size unit] {guard 0 botc 0 viadrn -30 viasrc +30}]]
    dict with size unit {}
    set dcell ota_dummy; dict set dev $dcell [list pfet_01v8 [list w $w l $l nf 1 guard 0 botc 0]]
    set ux [lmap k {-1.5 -0.5 0.5 1.5} {expr {$k * $up}}]       ;# unit centres from xc
    set dx [expr {1.5 * $up + (($nf - 1) / 2.0 + 2) * $pp}]     ;# dummy centres, two finger places out
    set ub [expr {($nf - 1) / 2.0 * $pp + $l / 2.0 - 0.02}]     ;# half length of a unit's gate bar
    set db [expr {$pp / 2.0 + 0.115}]                          ;# half width of a dummy's tie
    set rows {54.7 {B A A B} 67.7 {A B B A}}
    set pl [expr {$xc - $dx - $pp / 2.0 - 0.145}]; set pr [expr {2 * $xc - $pl}]   ;# diffusion ends

    # The cascodes stand right of the pair in its well, one row beside each row of the pair, so that P1 and P2 run
    # straight on from the pair's tracks. Two-finger units in the pair's order (A is M1C, B is M2C) with a dummy at
    # each end. Each row's channels sit 2.4 um below the pair's: the sources' m1 covers the lower half of each
    # strip, where P1 and P2 cross, and the drains' m1 the upper 30 %, under the A and X tracks. The generator
    # calls the outer strips of a unit its drains and anchors a + coverage at the bottom, hence viadrn +50.
    lassign [lmap key {w l nf} {dict get $size casc $key}] wq lq nq
    set pc [expr {$lq + 0.29}]
    if {$nq % 2} { error "the cascodes' unit needs an even nf" }
    dict set dev ota_pcasc [list pfet_01v8 [dict merge [dict get $size casc] {guard 0 botc 0 viadrn +50 viasrc -30}]]
    dict set dev ota_pcasc_dummy [list pfet_01v8 [list w $wq l $lq nf 1 guard 0 botc 0]]
    set uc [expr {($nq + 1) * $pc}]
    set dxc [expr {1.5 * $uc + (($nq - 1) / 2.0 + 2) * $pc}]
    set xq [expr {$pr + 0.6 + $dxc + $pc / 2.0 + 0.145}]       ;# centre of the cascode rows
    set qr [expr {2 * $xq - $pr - 0.6}]                         ;# their right diffusion end
    set ubc [expr {($nq - 1) / 2.0 * $pc + $lq / 2.0 - 0.02}]
    set dbc [expr {$pc / 2.0 + 0.115}]
    # risers (m3): A left of the cascodes, X right of them, VCP and INP on down to the bias leg
    set xar [expr {$pr + 0.3}]
    set xxr [expr {$qr + 0.45}]
    set xvcp [expr {$qr + 2.15}]
    set xinp [expr {$qr + 2.95}]

    foreach {yr order} $rows {
        set tr [dict create P1 [expr {$yr - 4.4}] P2 [expr {$yr - 3.0}] CS [expr {$yr + 3.3}]]
        set yg [expr {$yr + 5.14}]
        set ygt(A) [expr {$yr + 6.0}]; set ygt(B) [expr {$yr + 6.8}]
        foreach u $order du $ux {
            set x [expr {$xc + $du}]
            lappend P ota_unit_pair $x $yr
            set nets [list CS [expr {$u eq "A" ? "P1" : "P2"}]]
            for {set k 0} {$k <= $nf} {incr k} {
                set net [lindex $nets [expr {$k % 2}]]
                lappend R {*}[apply $via via1 [expr {$x + ($k - $nf / 2.0) * $pp}] [dict get $tr $net]]
            }
            lappend R {*}[apply $hw m1 [expr {$x - $ub}] [expr {$x + $ub}] $yg 0.23]
            lappend R m1 [expr {$x - 0.2}] $yg [expr {$x + 0.2}] [expr {$ygt($u) + 0.2}]
            lappend R {*}[apply $via via1 $x $ygt($u)]
        }
        # dummies: gate, both strips and the CS track in one
        foreach x [list [expr {$xc - $dx}] [expr {$xc + $dx}]] {
            lappend P $dcell $x $yr
            lappend R m1 [expr {$x - $db}] [expr {$yg - 0.4}] [expr {$x + $db}] [expr {$yg + 0.115}]
            foreach k {-0.5 0.5} { lappend R {*}[apply $via via1 [expr {$x + $k * $pp}] [dict get $tr CS]] }
        }

        # the row of cascodes
        set yq [expr {$yr - 2.4}]
        set yqg [expr {$yq + $wq / 2.0 + 0.14}]
        set tq [dict create A [expr {$yr - 1.05}] X [expr {$yr - 0.4}] VCP $yqg]
        foreach u $order k0 {-1.5 -0.5 0.5 1.5} {
            set x [expr {$xq + $k0 * $uc}]
            lappend P ota_pcasc $x $yq
            lassign [expr {$u eq "A" ? {P1 A} : {P2 X}}] s d
            for {set k 0} {$k <= $nq} {incr k} {
                set y [expr {$k % 2 ? [dict get $tq $d] : [dict get $tr $s]}]
                lappend R {*}[apply $via via1 [expr {$x + ($k - $nq / 2.0) * $pc}] $y]
            }
        }
        # one gate bar over the four units, onto VCP in the middle gap, where the nearest strips are sources
        lappend R {*}[apply $hw m1 [expr {$xq - 1.5 * $uc - $ubc}] [expr {$xq + 1.5 * $uc + $ubc}] $yqg 0.23]
        lappend R {*}[apply $via via1 $xq $yqg]
        foreach x [list [expr {$xq - $dxc}] [expr {$xq + $dxc}]] {
            lappend P ota_pcasc_dummy $x $yq
            lappend R m1 [expr {$x - $dbc}] [expr {$yqg - 0.4}] [expr {$x + $dbc}] [expr {[dict get $tr CS] + 0.2}]
            lappend R {*}[apply $via via1 $x [dict get $tr CS]]
        }

        # tracks: the pair's on over the cascodes, the cascodes' own out to their risers
        dict for {net yt} $tr {
            lappend R {*}[apply $hw m2 [expr {$pl - ($net eq "CS" ? 1.7 : 0)}] [expr {$xq + $dxc + 0.3}] $yt 0.4]
        }
        lappend R {*}[apply $hw m2 [expr {$xar - 0.2}] [expr {$xq + 1.5 * $uc + 0.3}] [dict get $tq A] 0.4]
        lappend R {*}[apply $hw m2 [expr {$xq - 1.5 * $uc - 0.3}] [expr {$xxr + 0.2}] [dict get $tq X] 0.4]
        lappend R {*}[apply $hw m2 [expr {$xq - 1.5 * $uc - 0.3}] [expr {$xvcp + 0.2}] $yqg 0.4]
        foreach {net x} [list A $xar X $xxr VCP $xvcp] { lappend R {*}[apply $via via2 $x [dict get $tq $net]] }
        set xg [expr {$xc + 1.5 * $up + 0.2}]
        lappend R {*}[apply $hw m2 4.5 $xg $ygt(A) 0.4] {*}[apply $hw m2 5.5 $xg $ygt(B) 0.4]
        set gt($yr) [list $ygt(A) $ygt(B)]
    }
    # the well and its tap ring, tied to CS on the left side
    set rb [list [expr {$pl - 1.3}] 48.22 [expr {$qr + 1.3}] 73.5]
    # Fill block over the degeneration resistors, the mirror rows, the pair, its cascodes and their bias leg. Its
    # right edge stands clear of the INP riser, since Magic reads the block as metal that must keep its spacing.
    lappend R fillblock -4.5 1.0 [expr {$xinp + 1.6}] [expr {[lindex $rb 3] + 0.5}]
    lappend R nring {*}$rb
    foreach {yr order} $rows {
        set x [lindex $rb 0]; set y [expr {$yr + 3.3}]
        lappend R m1 [expr {$x - 0.2}] [expr {$y - 0.8}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        lappend R viali [expr {$x - 0.085}] [expr {$y - 0.635}] [expr {$x + 0.085}] [expr {$y - 0.465}]
        lappend R {*}[apply $via via1 $x $y]
    }

    # rows joined by risers: P1, P2 and CS down the middle, INN and INP on the left
    lassign [dict keys $rows] y2 y1
    lappend R {*}[apply $vw m3 $xa [expr {$y2 - 4.4}] [expr {$y1 - 4.4}] 0.4]
    lappend R {*}[apply $via via2 $xa [expr {$y2 - 4.4}]] {*}[apply $via via2 $xa [expr {$y1 - 4.4}]]
    lappend R {*}[apply $vw m3 $xx [expr {$y2 - 3.0}] [expr {$y1 - 3.0}] 0.4]
    lappend R {*}[apply $via via2 $xx [expr {$y2 - 3.0}]] {*}[apply $via via2 $xx [expr {$y1 - 3.0}]]
    set xcs $xc
    lappend R {*}[apply $vw m3 $xcs [expr {$y2 + 3.3}] 78.5 0.4]
    lappend R {*}[apply $via via2 $xcs [expr {$y2 + 3.3}]] {*}[apply $via via2 $xcs [expr {$y1 + 3.3}]] {*}[apply $via via2 $xcs 78.5]
    foreach k {0 1} x {5.0 6.0} {
        set ya [lindex $gt($y2) $k]; set yb [lindex $gt($y1) $k]
        lappend R {*}[apply $vw m3 $x $ya $yb 0.4] {*}[apply $via via2 $x $ya] {*}[apply $via via2 $x $yb]
    }
    lappend T INN metal2 4.7 [lindex $gt($y2) 0] REF metal2 5.7 [lindex $gt($y2) 1] CS metal2 [expr {$pl - 1.0}] [expr {$y2 + 3.3}]
    # A and X leave the cascodes on m2 under the well, A to the mirror's gate riser and X to its riser right of the
    # mirror
    set yam 48.0; set yxm 48.7
    lappend R {*}[apply $vw m3 $xar $yam [expr {$y1 - 1.05}] 0.4] {*}[apply $via via2 $xar $yam]
    lappend R {*}[apply $hw m2 [expr {$xac - 0.2}] [expr {$xar + 0.2}] $yam 0.4]
    lappend R {*}[apply $vw m3 $xac $ygm $yam 0.4] {*}[apply $via via2 $xac $yam]
    lappend R {*}[apply $vw m3 $xxr $yxm [expr {$y1 - 0.4}] 0.4] {*}[apply $via via2 $xxr $yxm]
    lappend R {*}[apply $hw m2 [expr {$xxo - 0.2}] [expr {$xxr + 0.2}] $yxm 0.4]
    lappend R {*}[apply $vw m3 $xxo 6.42 $yxm 0.4] {*}[apply $via via2 $xxo $yxm]
    # VCP from the cascodes' gates and INP from the lower row's gate track, down to the bias leg
    lappend R {*}[apply $vw m3 $xvcp 30.7 [expr {$y1 + $yqg - $yr}] 0.4]
    lappend R {*}[apply $hw m2 $xg [expr {$xinp + 0.2}] [lindex $gt($y2) 1] 0.4] {*}[apply $via via2 $xinp [lindex $gt($y2) 1]]
    lappend R {*}[apply $vw m3 $xinp 45.14 [lindex $gt($y2) 1] 0.4]
    lappend T VCP metal2 [expr {$xq + 0.5 * $uc}] [expr {$y2 + $yqg - $yr}]

    # ---------------------------------------------------------------- cascode bias: MBR M1R RCP MCR MBN
    # The leg sits under the cascodes: RCP at the bottom, MBR in a ring of its own, M1R and MCR in one well tied to
    # CSR, MBN above RCP's far end. VBN comes from RBN's far end on m4 along the VSS rail.
    foreach {name gen} {M1R pfet MCR pfet MBR pfet MBN nfet} { set kind($name) $gen }
    set nrcp 10; set lrcp [format %.2f 13.0]                  ;# RCP in pieces, joined head to head in m1
    set rcell ota_r0p35_[string map {. p} $lrcp]
    dict set dev $rcell [list res_high_po_0p35 [list l $lrcp guard 0]]
    set xr0 32.47
    set yrc [expr {9.6 + $lrcp / 2.0 + 2.28}]
    set hq [list [expr {$yrc - $lrcp / 2.0 - 2.05}] [expr {$yrc - $lrcp / 2.0 + 0.055}] \
                 [expr {$yrc + $lrcp / 2.0 - 0.055}] [expr {$yrc + $lrcp / 2.0 + 2.05}]]
    apply $pieces $rcell $xr0 $yrc $nrcp $hq 0
    set xr9 [expr {$xr0 + 1.27 * ($nrcp - 1)}]

    # M1R and MCR in the CSR well; M1R's gate bar runs on over MCR to the INP riser
    lassign [apply $mos M1R 40.075 40.0 1 {CSR VSS} {CSR 43.5 VSS 36.27} {} 0] p x0 ygr
    lappend R {*}[apply $hw m1 40.0 [expr {$xinp + 0.2}] $ygr 0.23]
    lappend R {*}[apply $via via1 $xinp $ygr] {*}[apply $via via2 $xinp $ygr]
    lassign [apply $mos MCR 42.06 42.0 -1 {DCP VCP} {DCP 41.0 VCP 44.0} {} 0] p x0 ygc
    lappend R nring 37.52 33.7 43.8 46.35
    lappend R m1 37.32 42.7 37.72 43.7 viali 37.435 42.865 37.605 43.035 {*}[apply $via via1 37.52 43.5]
    lassign [apply $mos MBR [expr {$xq - $uc}] 43.5 -1 {VDD CSR} {CSR 43.5} {VDD 46.6}] p x0 ygb
    lassign [apply $mos MBN 40.54 30.6 -1 {VCP VSS} {VCP 30.7} {VSS 35.5}] p x0 ygn

    # CSR: RCP's first head up to the track over MBR and M1R
    lappend R {*}[apply $via via1 $xr0 [expr {[lindex $hq 3] - 0.6}]]
    lappend R {*}[apply $vw m2 $xr0 [expr {[lindex $hq 3] - 0.8}] 43.7 0.4]
    lappend R {*}[apply $hw m2 [expr {$xr0 - 0.2}] 40.0 43.5 0.4]
    lappend T CSR metal2 $xr0 38.0
    # DCP: RCP's last head up the right side onto MCR's source track
    lappend R m1 [expr {$xr9 - 0.15}] [expr {[lindex $hq 3] - 1.0}] [expr {$xr9 + 0.15}] 41.2
    lappend R {*}[apply $via via1 $xr9 41.0] {*}[apply $hw m2 41.6 [expr {$xr9 + 0.2}] 41.0 0.4]
    # VCP: MCR's gate below it and its drain, MBN's drain, all onto the riser
    lappend R m1 [expr {42.06 - 0.13}] 38.385 [expr {42.06 + 0.13}] $ygc
    lappend R {*}[apply $hw m1 [expr {42.06 - 0.13}] [expr {$xvcp + 0.2}] 38.5 0.23] {*}[apply $via via1 $xvcp 38.5]
    lappend R {*}[apply $hw m2 41.8 [expr {$xvcp + 0.2}] 44.0 0.4] {*}[apply $hw m2 40.0 [expr {$xvcp + 0.2}] 30.7 0.4]
    foreach y {30.7 38.5 44.0} { lappend R {*}[apply $via via2 $xvcp $y] }
    # VBP from M7's gate bar between two of its strips, then through the cascodes' gap; VDD from the rail
    set xbp [expr {$xq - $uc}]; set xdd [expr {$xq + $uc - 0.25}]   ;# VDD riser 0.3 um clear of the VBPC pickup
    lappend R {*}[apply $via via1 32.135 76.2] {*}[apply $via via2 32.135 76.2] {*}[apply $vw m3 32.135 72.0 76.2 0.4]
    lappend R {*}[apply $via via2 32.135 72.0] {*}[apply $hw m2 31.935 [expr {$xbp + 0.2}] 72.0 0.4] {*}[apply $via via2 $xbp 72.0]
    lappend R {*}[apply $vw m3 $xbp $ygb 72.0 0.4] {*}[apply $via via1 $xbp $ygb] {*}[apply $via via2 $xbp $ygb]
    lappend R {*}[apply $via via1 $xdd $yvdd] {*}[apply $via via2 $xdd $yvdd] {*}[apply $vw m3 $xdd 46.6 $yvdd 0.4]
    lappend R {*}[apply $via via2 $xdd 46.6] {*}[apply $via via1 $xdd 46.6]
    lappend R {*}[apply $hw m1 [expr {$xbp - 0.76}] [expr {$xdd + 0.2}] 46.6 0.3]
    # VSS: M1R's drains and MBN's source from the mirror's ring strap
    lappend R {*}[apply $hw m1 28.8 37.29 36.27 0.23] {*}[apply $via via1 37.1 36.27]
    lappend R {*}[apply $hw m2 36.9 39.0 36.27 0.4]
    # VBN onto MBN's gate from m4, with an m3 patch so that the stack meets the m3 minimum area
    foreach layer {via1 via2 via3} { lappend R {*}[apply $via $layer 40.54 $ygn] }
    lappend R {*}[apply $vw m4 40.54 0.0 [expr {$ygn + 0.22}] 0.4] {*}[apply $hw m3 40.24 40.84 $ygn 0.5]

    # ---------------------------------------------------------------- PMOS row: M13 M12 MT M7 M7C, gates below
    # All gate pads on one line; sources run up across the rings to the VDD rail, one well under the whole row.
    set ypad 76.2
    set rails [list VDD $yvdd]
    set pad {{name} {upvar 1 size size ypad ypad; expr {$ypad + [dict get $size $name w] / 2.0 + 0.14}}}
    set x13 [expr {0.3 + [apply $halfw M13]}]
    set x12 [expr {$x13 + [apply $halfw M13] + 0.4 + [apply $halfw M12]}]
    set xt $xc
    set x7 [expr {$xt + [apply $halfw MT] + 0.4 + [apply $halfw M7]}]
    set x7c [expr {$x7 + [apply $halfw M7] + 0.4 + [apply $halfw M7C]}]
    lassign [apply $mos M13 $x13 [apply $pad M13] -1 {VDD F} {} $rails 1 0] p x0
    lappend R m1 $x13 [expr {$ypad - 0.115}] [expr {$x0 + $p + 0.115}] [expr {$ypad + 0.5}]
    set yo [expr {[apply $pad M12] + 0.18}]
    lassign [apply $mos M12 $x12 [apply $pad M12] -1 {VDD OUT} [list OUT $yo] $rails 1 0] p x0
    lappend R {*}[apply $hw m1 [expr {$x13 - 0.23}] [expr {$x0 + ($nf12 - 0.5) * $p + 0.23}] $ypad 0.23]
    lassign [apply $mos MT $xt [apply $pad MT] -1 {VDD CS} {CS 78.5} $rails 1 0] p x0
    set xv [expr {$x0 + $p / 2.0 - 0.48}]
    lassign [apply $mos M7 $x7 [apply $pad M7] -1 {VDD Y7} {Y7 77.7} $rails 1 0] p x0
    lappend R {*}[apply $hw m1 $xv [expr {$x0 + 7.5 * $p + 0.48}] $ypad 0.23]
    lappend T VBP metal1 [expr {$xv + 0.3}] $ypad
    lassign [apply $mos M7C $x7c [apply $pad M7C] -1 {Y7 Y} {Y7 77.7 Y 79.3}] p x0
    # M7C's strips carry no VDD, so its ring gets a strap of its own up to the rail
    set yr7c [expr {[apply $pad M7C] + [dict get $size M7C w] / 2.0 + 0.655}]
    lappend R m1 $x0 [expr {$yr7c - 0.145}] [expr {$x0 + [dict get $size M7C nf] * $p}] [expr {$yvdd - 0.3}]
    lappend R viali [expr {$x0 + 0.3}] [expr {$yr7c - 0.085}] [expr {$x0 + [dict get $size M7C nf] * $p - 0.3}] [expr {$yr7c + 0.085}]
    lappend R {*}[apply $hw m2 [expr {$x7 + 1.0}] [expr {$x7c - 1.0}] 77.7 0.4]
    lappend T VBPC metal1 [expr {$x0 + 0.8}] $ypad
    set xwell [expr {$x7c + [apply $halfw M7C]}]
    lappend R nwell 0.3 [expr {$ypad - 0.78}] $xwell [expr {$ypad + 5.06}]
    # F riser onto the M13/M12 gate bar; OUT leaves M12 up to the m4 channel
    set xfr [expr {$x12 + 0.4}]
    lappend R {*}[apply $vw m3 7.8 $yfc $ypad 0.4] {*}[apply $via via2 7.8 $yfc]
    # bare vias here: pads would come within 0.14 um of a strip of M12
    lappend R via1 7.67 [expr {$ypad - 0.13}] 7.93 [expr {$ypad + 0.13}] via2 7.66 [expr {$ypad - 0.14}] 7.94 [expr {$ypad + 0.14}]
    set ych 87.9                                  ;# OUT channel (m4)
    lappend R {*}[apply $vw m3 $xfr $yo $ych 0.4] {*}[apply $via via2 $xfr $yo] {*}[apply $via via3 $xfr $ych]

    # ---------------------------------------------------------------- M6 and the output pull-downs
    set yn 4.3
    set x6 [expr {9.5 + [apply $halfw M6]}]
    set x9 [expr {$x6 + [apply $halfw M6] + 0.4 + [apply $halfw M9]}]
    set x10 [expr {$x9 + [apply $halfw M9] + 0.4 + [apply $halfw M10]}]
    set x10b [expr {$x10 + [apply $halfw M10] + 0.4 + [apply $halfw M10B]}]
    set rails [list VSS $yvss]
    lassign [apply $mos M6 $x6 $yn 1 {VSS Y} {Y 4.6} $rails] p x0
    set xy 44.65                                  ;# Y riser
    lappend R {*}[apply $hw m2 [expr {$x0 + $p}] [expr {$xy + 0.2}] 4.6 0.4]
    lassign [apply $mos M9 $x9 [expr {$yn + 1.0}] 1 {VSS G3} {} $rails 1 0] p x0
    lappend R m1 [expr {$x0 + $p - 0.115}] [expr {$yn + 1.7}] [expr {$x0 + $p + 0.115}] [expr {$yn + 2.235}]
    lassign [apply $mos M10 $x10 $yn 1 {VSS OUT} {OUT 4.6} $rails 1 0] p x0
    lappend R {*}[apply $hw m1 [expr {$x9 - 0.48}] [expr {$x0 + 2.5 * $p + 0.48}] [expr {$yn + 2.12}] 0.23]
    lassign [apply $mos M10B $x10b $yn 1 {VSS OUT} {OUT 4.6} $rails] p x0
    set xout 61.0                                 ;# OUT riser (m2), 1.34 um or more from the capm
    set xbnf 60.9                                 ;# VBNF down to its channel (m1)
    set ybnf 3.0                                  ;# VBNF channel (m2)
    lappend R {*}[apply $hw m2 $x10 $xout 4.6 0.4]
    lappend R {*}[apply $hw m1 [expr {$x0 + 3.5 * $p}] [expr {$xbnf + 0.15}] [expr {$yn + 2.12}] 0.23]
    lappend R {*}[apply $vw m1 $xbnf [expr {$ybnf - 0.2}] [expr {$yn + 2.235}] 0.3] {*}[apply $via via1 $xbnf $ybnf]
    # G3 from M8 onto the M9/M10 gate bar
    set xg3 48.0
    lappend R {*}[apply $via via1 $xg3 [expr {$yn + 2.12}]] {*}[apply $via via2 $xg3 [expr {$yn + 2.12}]]
    lappend R {*}[apply $vw m3 $xg3 [expr {$yn + 2.12}] 26.5 0.4] {*}[apply $via via2 $xg3 26.5]
    # X onto the M6 gate bar, then across to the top plates of Cc1 and Cc2
    lappend R {*}[apply $via via1 $xxo [expr {$yn + 2.12}]] {*}[apply $via via2 $xxo [expr {$yn + 2.12}]]
    set yxc 16.5
    lappend R {*}[apply $via via2 $xxo $yxc] {*}[apply $hw m2 [expr {$xxo - 0.2}] 60.2 $yxc 0.4]
    lappend R {*}[apply $via via2 60.0 $yxc] {*}[apply $via via3 60.0 $yxc] {*}[apply $hw m3 59.7 60.5 $yxc 0.44]
    lappend R {*}[apply $hw m4 59.8 64.5 $yxc 1.0]

    # ---------------------------------------------------------------- M8 under R8
    # M8 (l = 0.25) has its gate contacts on alternate ends, first finger below, so both gate bars are drawn here
    # and joined on Y.
    set x8 48.0; set y8 24.5
    set r8l [format %.2f $ota_r8_l]
    set r8cell ota_r0p35_[string map {. p} $r8l]
    dict set dev $r8cell [list res_high_po_0p35 [list l $r8l guard 0]]
    set yr8 [expr {$y8 + 5.095 + 0.62 + $r8l / 2.0 + 2.28}]
    lappend P $r8cell $x8 $yr8
    lappend R fillblock [expr {$x8 - 1.2}] [expr {$yr8 - $r8l / 2.0 - 2.6}] [expr {$x8 + 1.2}] [expr {$yr8 + $r8l / 2.0 + 2.6}]
    apply $mos M8 $x8 $y8 1 {S8 G3} {S8 22.5 G3 26.5} {} 1 0
    set nf8 [dict get $size M8 nf]
    lappend R {*}[apply $hw m1 [expr {$xy - 0.2}] [expr {$x8 + ($nf8 / 2.0 - 0.5) * 0.54 + 0.145}] [expr {$y8 + 4.32}] 0.23]
    lappend R {*}[apply $hw m1 [expr {$xy - 0.2}] [expr {$x8 + ($nf8 / 2.0 - 1.5) * 0.54 + 0.145}] [expr {$y8 - 4.32}] 0.23]
    foreach y [list [expr {$y8 + 4.32}] [expr {$y8 - 4.32}]] {
        lappend R {*}[apply $via via1 $xy $y] {*}[apply $via via2 $xy $y]
    }
    # S8: R8's lower head, down the right of M8, and the ring tie
    set ys8 [expr {$yr8 - $r8l / 2.0 - 1.0}]
    set xs8 [expr {$x8 + [apply $halfw M8] + 0.5}]
    set xr8 [expr {$x8 + $nf8 * 0.27 + 0.57}]     ;# right side of M8's ring
    lappend R {*}[apply $via via1 $x8 $ys8] {*}[apply $hw m2 [expr {$x8 - 0.2}] [expr {$xs8 + 0.2}] $ys8 0.4]
    lappend R {*}[apply $vw m2 $xs8 22.3 $ys8 0.4] {*}[apply $hw m2 $x8 [expr {$xs8 + 0.2}] 22.5 0.4]
    lappend T S8 metal2 $xs8 23.0
    lappend R m1 [expr {$xr8 - 0.2}] 21.6 [expr {$xr8 + 0.2}] 22.7 viali [expr {$xr8 - 0.085}] 21.8 [expr {$xr8 + 0.085}] 21.97
    lappend R {*}[apply $via via1 $xr8 22.5]
    # VDD: R8's upper head to the rail
    lappend R m1 [expr {$x8 - 0.4}] [expr {$yr8 + $r8l / 2.0 + 1.0}] [expr {$x8 + 0.4}] $yvdd
    # Y: one riser from M6 past M8 to M7C
    lappend R {*}[apply $vw m3 $xy 4.6 79.3 0.4] {*}[apply $via via2 $xy 4.6] {*}[apply $via via2 $xy 79.3]

    # ---------------------------------------------------------------- MIM capacitors
    # Cc2 under Cc1 with their top plates on X, joined, so that X sees no bottom plate's capacitance to the
    # substrate. Their bottom plates are on Y and OUT, both reached in m3 from the left. CBN under CLX (bottom
    # plates on VSS, joined). The right edge of each MIM is its bottom plate's m4 strap.
    foreach name {CC1 CC2 CLX CBN CF} {
        set w [dict get $ota_cap $name]
        set cc($name) ota_mim_[string map {. p} $w]
        dict set dev $cc($name) [list cap_mim_m3_1 [list w $w l $w]]
        set hx($name) [expr {$w / 2.0 + 0.93}]; set hy($name) [expr {$w / 2.0 + 0.2}]
    }
    set c1 62.5; set c2 [expr {$c1 + 2 * $hx(CC1) + 1.5}]
    set b 6.0
    set yc2 [expr {$b + $hy(CC2)}];   set yc1 [expr {$b + 2 * $hy(CC2) + 1.5 + $hy(CC1)}]
    set ybn [expr {$b + $hy(CBN)}];   set ylx [expr {$b + 2 * $hy(CBN) + 1.0 + $hy(CLX)}]
    lappend P $cc(CC2) [expr {$c1 + $hx(CC2)}] $yc2 $cc(CC1) [expr {$c1 + $hx(CC1)}] $yc1
    lappend P $cc(CBN) [expr {$c2 + $hx(CBN)}] $ybn $cc(CLX) [expr {$c2 + $hx(CLX)}] $ylx
    lappend R m3 $c2 [expr {$ybn + $hy(CBN)}] [expr {$c2 + 2 * $hx(CLX)}] [expr {$ylx - $hy(CLX)}]
    # Y onto Cc2's bottom plate above the G3 riser; X joins the top plates
    lappend R {*}[apply $hw m3 [expr {$xy - 0.2}] [expr {$c1 + 1.0}] 29.0 0.4]
    lappend R {*}[apply $vw m4 [expr {$c1 + $hx(CC2)}] $yc2 $yc1 2.0]
    lappend T X metal4 [expr {$c1 + $hx(CC2)}] [expr {$yc2 + $hy(CC2) + 0.5}]
    # OUT: from the pull-downs onto Cc1's bottom plate, from its strap up to the channel, and down onto CLX
    set yoc 50.0
    lappend R {*}[apply $vw m2 $xout 4.4 $yoc 0.4] {*}[apply $via via2 $xout $yoc]
    lappend R {*}[apply $hw m3 [expr {$xout - 0.2}] [expr {$c1 + 1.0}] $yoc 0.4]
    lappend R {*}[apply $hw m4 [expr {$xfr - 0.3}] [expr {$c2 + $hx(CLX)}] $ych 1.5]
    lappend R {*}[apply $vw m4 [expr {$c1 + 2 * $hx(CC1) - 0.26}] [expr {$yc1 + $hy(CC1) - 3.0}] $ych 1.0]
    lappend R {*}[apply $vw m4 [expr {$c2 + $hx(CLX) - 1.0}] [expr {$ylx + $hy(CLX) - 1.0}] $ych 2.0]
    lappend T OUT metal4 [expr {$c1 + $hx(CC1)}] $ych
    # VBNF: the channel under the MIMs onto CBN's top plate; VSS: CBN's bottom plate down to the rail
    set xn [expr {$c2 + 6.0}]
    lappend R {*}[apply $via via2 $xn $ybnf] {*}[apply $hw m3 [expr {$xn - 0.2}] [expr {$xn + 1.2}] $ybnf 0.4]
    lappend R {*}[apply $via via3 [expr {$xn + 1.0}] $ybnf] {*}[apply $vw m4 [expr {$xn + 1.0}] [expr {$ybnf - 0.2}] [expr {$b + 1.0}] 1.0]
    set xs [expr {$c2 + 2 * $hx(CBN) - 6.0}]
    lappend R {*}[apply $vw m3 $xs $yvss [expr {$b + 0.5}] 0.4] {*}[apply $via via2 $xs $yvss]
    lappend R {*}[apply $hw m2 [expr {$xs - 0.2}] [expr {$xs + 1.0}] $yvss 0.4] {*}[apply $via via1 [expr {$xs + 0.8}] $yvss]
    lappend R m1 $xe 0 [expr {$xs + 1.2}] 1.0

    # ---------------------------------------------------------------- RBN: pieces side by side, in series
    # VBNF leaves the first piece's lower head, VBN the last one's; neighbours are joined head to head in m1.
    lassign $ota_rbn nrbn lrbn
    set lrbn [format %.2f $lrbn]
    set rcell ota_r0p35_[string map {. p} $lrbn]
    dict set dev $rcell [list res_high_po_0p35 [list l $lrbn guard 0]]
    set xr0 [expr {$c2 + 2 * $hx(CBN) + 1.6}]
    set yrb [expr {$b + $lrbn / 2.0 + 2.28}]
    set hd [list [expr {$yrb - $lrbn / 2.0 - 2.05}] [expr {$yrb - $lrbn / 2.0 + 0.055}] \
                 [expr {$yrb + $lrbn / 2.0 - 0.055}] [expr {$yrb + $lrbn / 2.0 + 2.05}]]
    apply $pieces $rcell $xr0 $yrb $nrbn $hd 2
    lappend R {*}[apply $vw m1 $xr0 [expr {$ybnf - 0.2}] [lindex $hd 1] 0.3] {*}[apply $via via1 $xr0 $ybnf]
    lappend R fillblock [expr {$xr0 - 0.6}] [lindex $hd 0] [expr {$xr0 + 1.27 * ($nrbn - 1) + 0.6}] [lindex $hd 3]
    lappend R {*}[apply $hw m2 [expr {$xbnf - 0.2}] [expr {$xr0 + 0.2}] $ybnf 0.4]
    set xvbn [expr {$xr0 + 1.27 * ($nrbn - 1)}]
    lappend R {*}[apply $vw m1 $xvbn [expr {$ybnf - 0.2}] [lindex $hd 1] 0.3]
    lappend T VBN metal1 $xvbn $ybnf

    # ---------------------------------------------------------------- class-AB control
    # MR and MRC right of R8 on the PMOS row's gate line, MK and MD above M10 with MK's gate dropped onto the G3
    # bar, MB in the gap left of the amplifier beside F's band track, RF beside RBN and CF above both.
    set xmr [expr {49.5 + [apply $halfw MR]}]
    set xmrc [expr {$xmr + [apply $halfw MR] + 0.4 + [apply $halfw MRC]}]
    set rails [list VDD $yvdd]
    lassign [apply $mos MR $xmr [apply $pad MR] -1 {VDD NR} {NR 77.7} $rails] p x0
    lassign [apply $mos MRC $xmrc [apply $pad MRC] -1 {NR N} {NR 77.7 N 79.3}] p x0
    lappend R {*}[apply $hw m2 [expr {$xmr + 0.5}] [expr {$xmrc - 0.5}] 77.7 0.4]
    # MRC's strips carry no VDD, so its ring is strapped to the rail as M7C's is
    set yrc [expr {[apply $pad MRC] + [dict get $size MRC w] / 2.0 + 0.655}]
    lappend R m1 $x0 [expr {$yrc - 0.145}] [expr {$x0 + $p}] [expr {$yvdd - 0.3}]
    lappend R viali [expr {$x0 + 0.3}] [expr {$yrc - 0.085}] [expr {$x0 + $p - 0.3}] [expr {$yrc + 0.085}]
    lappend R nwell [expr {$xmr - [apply $halfw MR]}] [expr {$ypad - 0.78}] [expr {$xmrc + [apply $halfw MRC]}] [expr {$ypad + 5.06}]

    # VBP and VBPC cross over M7C and R8's upper head on m2, clear of R8's body
    set yvbp 80.4; set yvbpc 81.2
    set xvbp [expr {$x7 + 3.5 * 1.29}]            ;# M7's last gate
    set xvbpc [expr {$x7c - [dict get $size M7C nf] * 0.79 / 2.0 - 0.52}]   ;# left of M7C's first strip
    lappend R {*}[apply $hw m1 [expr {$xvbpc - 0.19}] [expr {$xvbpc + 0.8}] $ypad 0.23]
    foreach {x y} [list $xvbp $yvbp $xvbpc $yvbpc $xmr $yvbp] {
        lappend R {*}[apply $via via1 $x $ypad] {*}[apply $via via2 $x $ypad] {*}[apply $vw m3 $x $ypad $y 0.4]
        lappend R {*}[apply $via via2 $x $y]
    }
    # MRC's gates are too narrow for a via between its strips, so its bar is taken out to the right
    set xgc [expr {$xmrc + [apply $halfw MRC] + 0.5}]
    lappend R {*}[apply $hw m1 $xmrc [expr {$xgc + 0.19}] $ypad 0.23]
    lappend R {*}[apply $via via1 $xgc $ypad] {*}[apply $via via2 $xgc $ypad] {*}[apply $vw m3 $xgc $ypad $yvbpc 0.4]
    lappend R {*}[apply $via via2 $xgc $yvbpc]
    lappend R {*}[apply $hw m2 [expr {$xvbp - 0.2}] [expr {$xmr + 0.2}] $yvbp 0.4]
    lappend R {*}[apply $hw m2 [expr {$xvbpc - 0.2}] [expr {$xgc + 0.2}] $yvbpc 0.4]

    # MK and MD face down onto the bottom row, sources up to a VSS bar fed from the rail right of M10B
    set ykb 7.54                                  ;# box bottoms, 0.4 um over the bottom row's
    set yks 11.9                                  ;# VSS bar
    set ykn 8.9                                   ;# N track
    set xk [expr {$x10 - 0.3}]
    set xd [expr {$xk + [apply $halfw MK] + 0.4 + [apply $halfw MD]}]
    set rails [list VSS $yks]
    lassign [apply $mos MK $xk [expr {$ykb + [dict get $size MK w] / 2.0 + 0.84}] -1 {VSS N} [list N $ykn] $rails] p x0 ygk
    lappend R m1 [expr {$xk - 0.145}] [expr {$yn + 2.12}] [expr {$xk + 0.145}] $ygk
    set xks $x0
    lassign [apply $mos MD $xd [expr {$ykb + [dict get $size MD w] / 2.0 + 0.84}] -1 {VSS N} [list N $ykn] $rails] p x0 ygd
    lappend R m1 $xd [expr {$ygd - 0.115}] [expr {$x0 + $p + 0.115}] [expr {$ygd + 0.115}]
    lappend R m1 [expr {$x0 + $p - 0.115}] [expr {$ygd - 0.115}] [expr {$x0 + $p + 0.115}] [expr {$ygd + 0.535}]
    set xvs 61.9
    lappend R {*}[apply $vw m1 $xvs 0 [expr {$yks + 0.2}] 0.4]
    lappend R {*}[apply $hw m1 [expr {$xks - 0.115}] [expr {$xvs + 0.2}] $yks 0.4]

    # N: MK and MD up to MRC, stepping onto m2 under Y's m3, and down to the channel under the MIMs
    set xnr 57.0
    set ync 1.5                                   ;# N channel (m2)
    lappend R {*}[apply $hw m2 [expr {$xk + 0.445}] [expr {$xnr + 0.2}] $ykn 0.4]
    lappend R {*}[apply $hw m2 [expr {$xmrc + 0.2}] [expr {$xnr + 0.2}] 79.3 0.4]
    lappend R {*}[apply $vw m3 $xnr $ync 27.9 0.4] {*}[apply $vw m2 $xnr 27.9 30.1 0.4] {*}[apply $vw m3 $xnr 30.1 79.3 0.4]
    foreach y [list $ync $ykn 27.9 30.1 79.3] { lappend R {*}[apply $via via2 $xnr $y] }

    # MB left of the degeneration resistors' dummy, drains on F's band track, VSS and NF on m3 up the gap
    set xgap -5.35                                ;# m3 column in the gap, 0.4 um or more from the fill block
    set ybs 42.6                                  ;# VSS bar
    lassign [apply $mos MB -1.5 45.9 1 {VSS F} [list F $yfc] [list VSS $ybs]] p x0 ygb
    lappend R {*}[apply $hw m2 [expr {$x0 + 3 * $p}] 7.8 $yfc 0.4]
    lappend R {*}[apply $hw m1 [expr {$xgap - 0.2}] [expr {$x0 + 2 * $p + 0.115}] $ybs 0.3]
    lappend R {*}[apply $hw m1 [expr {$xgap - 0.2}] [expr {$x0 + $p / 2.0}] $ygb 0.23]
    lappend R {*}[apply $vw m3 $xgap $yvss $ybs 0.4]
    foreach y [list $yvss $ybs $ygb] { lappend R {*}[apply $via via1 $xgap $y] {*}[apply $via via2 $xgap $y] }

    # RF: pieces right of RBN, N into the first one's lower head, NF out of the last one's
    lassign $ota_rf nrf lrf
    if {[format %.2f $lrf] ne $lrbn} { error "RF is drawn with RBN's pieces" }
    set xf0 [expr {$xvbn + 3.81}]
    apply $pieces $rcell $xf0 $yrb $nrf $hd 2
    set xfn [expr {$xf0 + 1.27 * ($nrf - 1)}]
    if {$nrf % 2} { error "RF needs an even count, so that NF leaves a lower head" }
    lappend R fillblock [expr {$xf0 - 1.0}] [lindex $hd 0] [expr {$xfn + 1.0}] [lindex $hd 3]
    lappend R {*}[apply $vw m1 $xf0 [expr {$ync - 0.2}] [lindex $hd 1] 0.3] {*}[apply $via via1 $xf0 $ync]
    lappend R {*}[apply $hw m2 [expr {$xnr - 0.2}] [expr {$xf0 + 0.2}] $ync 0.4]
    set ynf 3.0
    lappend R {*}[apply $vw m1 $xfn [expr {$ynf - 0.2}] [lindex $hd 1] 0.3] {*}[apply $via via1 $xfn $ynf]

    # CF above RBN and RF, bottom plate joined to CLX's; NF up between RBN and RF and over the top to MB
    set xcf [expr {$xr0 - 0.635 + $hx(CF)}]
    set ycf [expr {[lindex $hd 3] + 1.2 + $hy(CF)}]
    lappend P $cc(CF) $xcf $ycf
    lappend R m3 [expr {$c2 + 2 * $hx(CLX) - 0.5}] [expr {$ycf - $hy(CF) + 1.0}] [expr {$xcf - $hx(CF) + 0.5}] [expr {$ylx + $hy(CLX) - 6.0}]
    set xnf [expr {$xvbn + 1.905}]                ;# midway between the fill blocks of RBN and RF
    set ytop 104.0                                ;# NF over the top (m2)
    lappend R {*}[apply $hw m2 [expr {$xnf - 0.2}] [expr {$xfn + 0.2}] $ynf 0.4]
    lappend R {*}[apply $vw m2 $xnf [expr {$ynf - 0.2}] [expr {$ytop + 0.2}] 0.4]
    lappend R {*}[apply $hw m2 [expr {$xgap - 0.2}] [expr {$xcf + 0.2}] $ytop 0.4]
    lappend R {*}[apply $vw m3 $xgap $ygb $ytop 0.4] {*}[apply $via via2 $xgap $ytop]
    lappend R {*}[apply $via via2 $xcf $ytop] {*}[apply $via via3 $xcf $ytop] {*}[apply $hw m3 [expr {$xcf - 0.4}] [expr {$xcf + 0.4}] $ytop 0.44]
    lappend R {*}[apply $vw m4 $xcf [expr {$ycf + $hy(CF) - 3.0}] [expr {$ytop + 0.2}] 1.0]
    set xend [expr {$xfn + 0.635}]
    set yend [expr {$ytop + 0.2}]

    # VBN from RBN's far end to MBN's gate, on m4 along the VSS rail
    foreach layer {via1 via2 via3} { lappend R {*}[apply $via $layer $xvbn 3.6] }
    lappend R {*}[apply $hw m3 [expr {$xvbn - 0.3}] [expr {$xvbn + 0.3}] 3.6 0.5]
    lappend R {*}[apply $vw m4 $xvbn 0.0 3.82 0.4] m4 40.34 0.0 [expr {$xvbn + 0.2}] 0.4

    lappend T VSS metal1 0.3 $yvss VDD metal1 0.3 $yvdd

    draw_part $top $dev $P $R $T $ox $oy
    return [lmap v [list $ox $oy [expr {$ox + $xend}] [expr {$oy + $yend}]] {format %.3f $v}]
}

# ================================================================ core
# The feedback network sits at the origin and the amplifier to its right, both on the VSS line y = 0.
cellname rename (UNNAMED) bolmon_core
load bolmon_core
set um {v {format %.3fum $v}}
set gap 6.0
lassign [draw_fbnet 0 0] fx0 fy0 fx1 fy1
set ax [expr {$fx1 + $gap}]
lassign [draw_ota $ax 0] ax0 ay0 ax1 ay1

set joins {}
# VSS: the network's bottom rail to the amplifier's
lappend joins m1 76.0 0 [expr {$ax + 0.5}] 1.0
# VDD: the network's gate rail, down the gap, onto the amplifier's rail
set xv [expr {$fx1 + 2.0}]
lappend joins m1 116.5 107.6 [expr {$xv + 0.8}] 108.4
lappend joins m1 $xv 82.6 [expr {$xv + 0.8}] 108.4
lappend joins m1 $xv 82.6 [expr {$ax + 0.5}] 83.8
# OUT: the amplifier's m4 channel, over the top of the network, onto the m3 drop at the end of the network's OUT track
set yo 111.0
lappend joins m4 [expr {$ax + 8.0}] 87.15 [expr {$ax + 10.0}] [expr {$yo + 1.5}]
lappend joins m4 78.88 $yo [expr {$ax + 10.0}] [expr {$yo + 1.5}]
lappend joins m4 78.88 103.1 80.88 [expr {$yo + 1.5}]
lappend joins via3 79.55 103.17 80.21 103.83
foreach {layer x1 y1 x2 y2} $joins {
    box values [apply $um $x1] [apply $um $y1] [apply $um $x2] [apply $um $y2]
    if {$layer eq "via3"} { sky130::via3_draw } else { paint $layer }
}

# ports in the schematic's order
set index 0
foreach name {VDD VSS REF IN SENSE INN OUT RANGE VBP VBPC VBN VBNC} {
    findlabel $name
    port make [incr index]
}
select clear
save bolmon_core
gds write bolmon_core
puts "drawn bolmon_core [expr {$ax1 - $fx0}] x [expr {max($fy1, $yo + 1.5) - $fy0}] um"
quit -noprompt

# one bit column of bogbean-latch, drawn from the kit's device generators
# run from the project's root by make layout, which starts Magic with the kit's setup
# coordinates are um from the column's centre line (x = 0) and its bottom edge; the column is
# 12 um wide, with VSS, VDD, WBL, RBL, RBLR, VBREF and Q as metal2 trunks and every control a
# metal3 strip across its width

snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via with its landing on both metals (via1: m1-m2, via2: m2-m3, mcon: li-m1); the s kinds
# are narrow, 0.26 and 0.28 um across, for vias on neighbouring contacts of a minimum device
proc via {kind x y} {
    switch $kind {
        mcon { rect li [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
               rect m1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
               rect mcon [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}] }
        via1 { rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
               rect m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
               rect via1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
        via1s { rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
               rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
               rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
        via2s { rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
               rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
               rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
        via2 { rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
               rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
               rect via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
    }
}

# a device from the kit's generator, its lower-left corner at (x, y); returns the instance name
proc dev {type x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    set name sky130_fd_pr__$type
    return [magic::gencell_create $name sky130 [magic::gencell_defaults $name sky130 $params]]
}

# a port label on metal; in the column, ::pinmap renames a block's port to the column's net,
# and a port mapped to "" is an inner net of the column and gets no label
set ::pinmap [dict create]
proc pin {name layer x1 y1 x2 y2} {
    if {[dict exists $::pinmap $name]} { set name [dict get $::pinmap $name] }
    if {$name eq ""} return
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# a substrate (psd) or well (nsd) tap strip centred on yc, with li and a metal1 rail over it
proc tapstrip {kind x1 x2 yc} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $d $x1 [expr {$yc-0.21}] $x2 [expr {$yc+0.21}]
    rect li $x1 [expr {$yc-0.17}] $x2 [expr {$yc+0.17}]
    rect m1 $x1 [expr {$yc-0.17}] $x2 [expr {$yc+0.17}]
    for {set x [expr {$x1+0.2}]} {$x+0.37 <= $x2} {set x [expr {$x+0.5}]} {
        rect $c $x [expr {$yc-0.085}] [expr {$x+0.17}] [expr {$yc+0.085}]
        rect mcon $x [expr {$yc-0.085}] [expr {$x+0.17}] [expr {$yc+0.085}]
    }
}


proc draw_write_driver {y0} {
    set height 12.37
    set top [expr {$y0 + $height}]

    # row plan, bottom to top: vss taps, register nfets, channel a, register pfets,
    # vdd taps, driver pfets, channel b, driver nfets, vss taps
    set tapLow [expr {$y0 + 0.335}]
    set nfetLow [expr {$y0 + 0.685}]
    set pfetLow [expr {$y0 + 3.56}]
    set tapVdd [expr {$y0 + 5.8}]
    set padHigh [expr {$y0 + 8.395}]
    set nfetHigh [expr {$y0 + 10.265}]
    set tapHigh [expr {$y0 + 12.03}]
    foreach i {0 1 2 3} {
        set a$i [expr {$y0 + 1.91 + 0.45 * $i}]
        set b$i [expr {$padHigh + 0.285 + 0.45 * $i}]
    }

    # diffusion edges facing the channels, where terminals are bridged and tapped
    set bandNa [list [expr {$y0 + 1.085}] [expr {$y0 + 1.255}]]
    set bandPa [list [expr {$pfetLow + 0.48}] [expr {$pfetLow + 0.65}]]
    set bandPb [list [expr {$padHigh - 0.585}] [expr {$padHigh - 0.415}]]
    set bandNb [list [expr {$nfetHigh + 0.42}] [expr {$nfetHigh + 0.59}]]

    # taps, well and trunks
    tapstrip p -5.75 5.75 $tapLow
    tapstrip n -5.75 5.75 $tapVdd
    tapstrip p -5.75 5.75 $tapHigh
    rect nwell -5.95 $pfetLow 5.95 [expr {$padHigh + 0.065}]
    rect m2 -5.9 $y0 -5.1 $top
    rect m2 5.1 $y0 5.9 $top
    via via1 -5.5 $tapLow
    via via1 -5.5 $tapHigh
    via via1 5.5 $tapVdd

    # flip-flop: output inverter, slave, master, input inverter, so that every
    # pass gate shares its two nodes with its neighbours
    set register {
        O  -4.75  0.15 0.63 1.26
        S1 -3.75  0.15 0.42 0.84
        F2 -2.675 0.3  0.42 0.42
        T4 -1.6   0.15 0.42 0.42
        T3 -0.6   0.15 0.42 0.42
        M1 0.4    0.15 0.42 0.84
        F1 1.475  0.3  0.42 0.42
        T2 2.55   0.15 0.42 0.42
        T1 3.55   0.15 0.42 0.42
        I1 4.55   0.15 0.42 0.84
    }
    foreach {name xc l wn wp} $register {
        set x($name) $xc
        set widthN($name) $wn
        set extra($name) [expr {($l - 0.15) / 2}]
        dev nfet_01v8 [expr {$xc - 0.365 - $extra($name)}] $nfetLow [list w $wn l $l guard 0 botc 0 viagate 0]
        dev pfet_01v8 [expr {$xc - 0.545 - $extra($name)}] $pfetLow [list w $wp l $l guard 0 topc 0 viagate 0]
    }

    # write path: bitline driver, clock buffers, select inverter, gated mux
    set driver {
        WO  -4.02 0.84 1.68
        C1  -3.02 0.42 0.84
        C2  -2.02 0.42 0.84
        SEL -1.02 0.42 0.84
        D   0.28  0.84 1.26
        DS  1.28  0.84 1.26
        E   2.28  0.84 0.84
        Q   3.28  0.84 1.26
        QS  4.28  0.84 1.26
    }
    foreach {name xc wn wp} $driver {
        set x($name) $xc
        set extra($name) 0
        set widthP($name) $wp
        dev pfet_01v8 [expr {$xc - 0.545}] [expr {$padHigh - 0.745 - $wp}] [list w $wp l 0.15 guard 0 botc 0 viagate 0]
        dev nfet_01v8 [expr {$xc - 0.365}] $nfetHigh [list w $wn l 0.15 guard 0 topc 0 viagate 0]
    }

    # shared-node columns and the risers between the channels
    foreach {net left right} {S T4 T3 MB T3 M1 M T2 T1 UPPER D DS MUX DS E UPPERQ Q QS} {
        set gap($net) [expr {($x($left) + $x($right)) / 2}]
    }
    set riseDreg -4.6
    set riseClkb -2.4
    set riseClki [expr {$x(C2) + 0.42}]
    set trunkQ 3.6

    # sources to the rails
    foreach {name side} {O 1 S1 1 F2 -1 M1 1 F1 -1 I1 1} {
        set inner [expr {$x($name) + $side * (0.105 + $extra($name))}]
        set outer [expr {$x($name) + $side * (0.335 + $extra($name))}]
        rect m1 [expr {min($inner, $outer)}] $tapLow [expr {max($inner, $outer)}] [expr {$nfetLow + 0.3}]
        rect m1 [expr {min($inner, $outer)}] [expr {$pfetLow + 0.6}] [expr {max($inner, $outer)}] $tapVdd
    }
    foreach {name side} {WO -1 C1 -1 C2 -1 SEL -1 D -1 Q -1} {
        set inner [expr {$x($name) + $side * 0.105}]
        set outer [expr {$x($name) + $side * 0.335}]
        rect m1 [expr {min($inner, $outer)}] [expr {$nfetHigh + 0.6}] [expr {max($inner, $outer)}] $tapHigh
    }
    foreach {name side} {WO -1 C1 -1 C2 -1 SEL -1 E 1 Q -1 QS 1} {
        set inner [expr {$x($name) + $side * 0.105}]
        set outer [expr {$x($name) + $side * 0.335}]
        set diffLow [expr {$padHigh - 0.435 - $widthP($name)}]
        rect m1 [expr {min($inner, $outer)}] $tapVdd [expr {max($inner, $outer)}] [expr {$diffLow + 0.1}]
    }

    # shared nodes between neighbours: one bridge on each row, joined across the channel
    foreach {left right} {F2 T4 T4 T3 T3 M1 F1 T2 T2 T1 T1 I1} {
        set x1 [expr {$x($left) + 0.135 + $extra($left)}]
        set x2 [expr {$x($right) - 0.135 - $extra($right)}]
        set xm [expr {($x($left) + $x($right)) / 2}]
        rect li $x1 [lindex $bandNa 0] $x2 [lindex $bandNa 1]
        rect li $x1 [lindex $bandPa 0] $x2 [lindex $bandPa 1]
        rect li [expr {$xm - 0.085}] [lindex $bandNa 0] [expr {$xm + 0.085}] [lindex $bandPa 1]
    }
    foreach {left right} {D DS DS E Q QS} {
        set x1 [expr {$x($left) + 0.135}]
        set x2 [expr {$x($right) - 0.135}]
        rect li $x1 [lindex $bandPb 0] $x2 [lindex $bandPb 1]
        rect li $x1 [lindex $bandNb 0] $x2 [lindex $bandNb 1]
    }
    foreach {xc y1 y2} [list $gap(UPPER) [lindex $bandPb 0] $b1 $gap(MUX) [lindex $bandPb 0] $b0 \
            $gap(MUX) $b3 [lindex $bandNb 1] $gap(UPPERQ) [lindex $bandPb 0] $b1] {
        rect li [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
    }

    # inverter outputs and lone terminals, offset clear of the gate contact
    set outLow [expr {$y0 + 1.295}]
    rect li [expr {$x(O) - 0.505}] $outLow [expr {$x(O) - 0.135}] [expr {$outLow + 0.17}]
    rect li [expr {$x(O) - 0.505}] [lindex $bandPa 0] [expr {$x(O) - 0.135}] [lindex $bandPa 1]
    rect li [expr {$x(O) - 0.505}] $outLow [expr {$x(O) - 0.335}] [lindex $bandPa 1]
    rect li [expr {$x(S1) - 0.505}] [lindex $bandNa 0] [expr {$x(S1) - 0.135}] [lindex $bandNa 1]
    rect li [expr {$x(S1) - 0.505}] [lindex $bandPa 0] [expr {$x(S1) - 0.135}] [lindex $bandPa 1]
    rect li [expr {$x(S1) - 0.505}] [lindex $bandNa 0] [expr {$x(S1) - 0.335}] [lindex $bandPa 1]
    foreach name {WO C1 C2 SEL} {
        rect li [expr {$x($name) + 0.135}] [lindex $bandPb 0] [expr {$x($name) + 0.505}] [lindex $bandPb 1]
        rect li [expr {$x($name) + 0.135}] [lindex $bandNb 0] [expr {$x($name) + 0.505}] [lindex $bandNb 1]
        rect li [expr {$x($name) + 0.335}] [lindex $bandPb 0] [expr {$x($name) + 0.505}] [lindex $bandNb 1]
    }
    rect li [expr {$x(D) - 0.505}] [lindex $bandPb 0] [expr {$x(D) - 0.135}] [lindex $bandPb 1]
    rect li [expr {$x(D) - 0.505}] [lindex $bandPb 0] [expr {$x(D) - 0.335}] $b0
    rect li [expr {$x(E) + 0.135}] [lindex $bandNb 0] [expr {$x(E) + 0.505}] [lindex $bandNb 1]
    rect li [expr {$x(E) + 0.335}] $b0 [expr {$x(E) + 0.505}] [lindex $bandNb 1]
    rect li [expr {$x(QS) + 0.135}] [lindex $bandNb 0] [expr {$x(QS) + 0.505}] [lindex $bandNb 1]
    rect li [expr {$x(QS) + 0.335}] $b3 [expr {$x(QS) + 0.505}] [lindex $bandNb 1]

    # gates: inverters straight across, pass gates split between the clock tracks
    foreach name {O S1 F2 M1 F1 I1} {
        rect li [expr {$x($name) - 0.085}] [expr {$nfetLow + $widthN($name) + 0.4}] [expr {$x($name) + 0.085}] [expr {$pfetLow + 0.2}]
    }
    foreach name {WO C1 C2 SEL D DS E Q QS} {
        rect li [expr {$x($name) - 0.085}] [expr {$padHigh - 0.1}] [expr {$x($name) + 0.085}] [expr {$nfetHigh + 0.15}]
    }
    foreach {name track} [list T4 $a2 T3 $a3 T2 $a3 T1 $a2] {
        rect li [expr {$x($name) - 0.085}] [expr {$y0 + 1.5}] [expr {$x($name) + 0.085}] $track
        via mcon $x($name) $track
    }
    # pass gate pfet contacts sit as low as li and metal1 spacing to the top track allow,
    # and t3 and t2 reach down past their nfet gate's li on metal2
    set gateP [expr {$a3 + 0.46}]
    foreach name {T4 T3 T2 T1} { via mcon $x($name) $gateP }
    foreach name {T4 T1} {
        rect m1 [expr {$x($name) - 0.145}] $a3 [expr {$x($name) + 0.145}] $gateP
    }
    foreach name {T3 T2} {
        set xJump [expr {$x($name) + 0.3}]
        rect m1 $x($name) [expr {$gateP - 0.145}] $xJump [expr {$gateP + 0.145}]
        via via1 $xJump $gateP
        via via1 $xJump $a2
        rect m2 [expr {$xJump - 0.16}] $a2 [expr {$xJump + 0.16}] $gateP
    }

    # channel a: register nets and clocks
    foreach xc [list $x(O) [expr {$x(S1) - 0.42}] $x(F2)] { via mcon $xc $a0 }
    rect m1 $x(O) [expr {$a0 - 0.115}] $x(F2) [expr {$a0 + 0.115}]
    foreach xc [list $gap(MB) $x(F1)] { via mcon $xc $a0 }
    rect m1 $gap(MB) [expr {$a0 - 0.115}] $x(F1) [expr {$a0 + 0.115}]
    via mcon $x(I1) $a0
    via via1 $x(I1) $a0
    via mcon [expr {$x(O) - 0.42}] $a1
    via via1 $riseDreg $a1
    rect m1 [expr {$x(O) - 0.42}] [expr {$a1 - 0.115}] $riseDreg [expr {$a1 + 0.115}]
    foreach xc [list $x(S1) $gap(S)] { via mcon $xc $a1 }
    rect m1 $x(S1) [expr {$a1 - 0.115}] $gap(S) [expr {$a1 + 0.115}]
    foreach xc [list $x(M1) $gap(M)] { via mcon $xc $a1 }
    rect m1 $x(M1) [expr {$a1 - 0.115}] $gap(M) [expr {$a1 + 0.115}]
    via via1 $riseClkb $a2
    rect m1 $riseClkb [expr {$a2 - 0.115}] $x(T1) [expr {$a2 + 0.115}]
    via via1 $riseClki $a3
    rect m1 $riseClki [expr {$a3 - 0.115}] $x(T1) [expr {$a3 + 0.115}]

    # channel b: mux nets, clock buffer outputs and the trunk feeds
    foreach xc [list $x(WO) [expr {$x(D) - 0.42}] $gap(MUX) [expr {$x(E) + 0.42}]] { via mcon $xc $b0 }
    rect m1 $x(WO) [expr {$b0 - 0.115}] [expr {$x(E) + 0.42}] [expr {$b0 + 0.115}]
    via mcon $x(Q) $b0
    via via1 $trunkQ $b0
    rect m1 $x(Q) [expr {$b0 - 0.16}] $trunkQ [expr {$b0 + 0.16}]
    foreach xc [list $gap(UPPER) $gap(UPPERQ)] { via mcon $xc $b1 }
    rect m1 $gap(UPPER) [expr {$b1 - 0.115}] $gap(UPPERQ) [expr {$b1 + 0.115}]
    rect li [expr {$x(C1) + 0.335}] [expr {$b1 - 0.145}] [expr {$x(C2) + 0.085}] [expr {$b1 + 0.145}]
    foreach xc [list $riseClkb $riseClki $x(SEL)] {
        via mcon $xc $b1
        via via1 $xc $b1
    }
    foreach xc [list [expr {$x(WO) + 0.42}] $x(C1) $x(E) $x(QS)] {
        via mcon $xc $b2
        via via1 $xc $b2
    }
    foreach xc [list [expr {$x(SEL) + 0.42}] $x(DS)] { via mcon $xc $b2 }
    rect m1 [expr {$x(SEL) + 0.42}] [expr {$b2 - 0.115}] $x(DS) [expr {$b2 + 0.115}]
    via via1 $riseDreg $b3
    via mcon $x(D) $b3
    rect m1 $riseDreg [expr {$b3 - 0.115}] $x(D) [expr {$b3 + 0.115}]
    foreach xc [list $gap(MUX) [expr {$x(QS) + 0.42}]] { via mcon $xc $b3 }
    rect m1 $gap(MUX) [expr {$b3 - 0.115}] [expr {$x(QS) + 0.42}] [expr {$b3 + 0.115}]

    # vertical runs between the channels
    foreach {xc y1 y2} [list $riseClkb $a2 $b1 $riseClki $a3 $b1 $riseDreg $a1 $b3] {
        rect m2 [expr {$xc - 0.16}] $y1 [expr {$xc + 0.16}] $y2
    }
    rect m2 -3.75 $b2 -3.45 $top
    rect m2 3.45 $b0 3.75 $top

    # control strips, each fed down to its gates
    set strips [list D [expr {$y0 + 4.65}] CLK [expr {$y0 + 6.65}] WBEN [expr {$y0 + 7.4}] WBSEL [expr {$y0 + 8.15}]]
    foreach {net ys} $strips {
        set strip($net) $ys
        rect m3 -6 [expr {$ys - 0.15}] 6 [expr {$ys + 0.15}]
    }
    foreach {net xc yGate} [list D $x(I1) $a0 CLK $x(C1) $b2 WBEN $x(E) $b2 WBSEL $x(SEL) $b1 WBSEL $x(QS) $b2] {
        rect m2 [expr {$xc - 0.16}] [expr {min($yGate, $strip($net))}] [expr {$xc + 0.16}] [expr {max($yGate, $strip($net))}]
        via via2 $xc $strip($net)
    }

    # ports
    foreach net {D CLK WBEN WBSEL} {
        pin $net m3 -6 [expr {$strip($net) - 0.15}] -5.5 [expr {$strip($net) + 0.15}]
    }
    pin VSS m2 -5.9 [expr {$top - 0.5}] -5.1 $top
    pin VDD m2 5.1 [expr {$top - 0.5}] 5.9 $top
    pin WBL m2 -3.75 [expr {$top - 0.5}] -3.45 $top
    pin Q m2 3.45 [expr {$top - 0.5}] 3.75 $top
    return $height
}

# trim dac: three rows of unit current sources under VBREF, then the read switches (REN) and the
# trim switches above them, every unit leg 0.42/1 with its gate vertical
proc draw_trim_dac {y0} {
    set H 13.7
    set top [expr {$y0 + $H}]

    # unit current sources: sources to the row's tap rail on li, drains to a metal1 bar under the row
    # the VBREF lane (m2, x 0.6) lands on every row's gate bar; N2 lanes reach the drain bars
    set unitL 1.0
    set pitch [expr {$unitL + 0.29}]
    set rows {
        1.2 {{-5.305 8 N2_3}}
        3.4 {{-1.725 4 N2_2}}
        5.6 {{-4.5 1 N2_0} {-2.6 2 N2_D} {0.59 2 N2_1}}
    }
    set lane [dict create N2_0 -2.275 N2_D -1.06 N2_1 -0.015 N2_3 1.325 N2_2 2.625]
    foreach {dy devices} $rows {
        set yd [expr {$y0 + $dy}]
        tapstrip p -5.85 5.85 [expr {$yd - 0.75}]
        via via1s -5.5 [expr {$yd - 0.75}]
        set gate_left 99; set gate_right -99
        foreach d $devices {
            lassign $d x0 nf net
            dev nfet_01v8 $x0 $yd [list w 0.42 l $unitL nf $nf guard 0 topc 1 botc 0]
            set gate_left [expr {min($gate_left, $x0 + 0.31)}]
            set gate_right [expr {max($gate_right, $x0 + $pitch * ($nf - 1) + 0.27 + $unitL)}]
            set bar_left 99; set bar_right -99
            for {set j 0} {$j <= $nf} {incr j} {
                set xs [expr {$x0 + $pitch * $j}]
                if {$j % 2 == 0} {
                    rect li [expr {$xs + 0.06}] [expr {$yd - 0.92}] [expr {$xs + 0.23}] [expr {$yd + 0.11}]
                } else {
                    rect m1 [expr {$xs + 0.03}] [expr {$yd - 0.42}] [expr {$xs + 0.26}] [expr {$yd + 0.13}]
                    set bar_left [expr {min($bar_left, $xs + 0.03)}]
                    set bar_right [expr {max($bar_right, $xs + 0.26)}]
                }
            }
            set xl [dict get $lane $net]
            set bar_left [expr {min($bar_left, $xl - 0.13)}]
            set bar_right [expr {max($bar_right, $xl + 0.13)}]
            rect m1 $bar_left [expr {$yd - 0.42}] $bar_right [expr {$yd - 0.10}]
            via via1s $xl [expr {$yd - 0.26}]
        }
        rect m1 $gate_left [expr {$yd + 0.71}] $gate_right [expr {$yd + 0.94}]
        via via1s 0.6 [expr {$yd + 0.86}]
    }

    # read switches (row R) and trim switches (row T): a trim switch's drain and its read switch's
    # source sit on one vertical N1 lane; gates are contacted on top in both rows
    set yr [expr {$y0 + 6.9}]
    set yt [expr {$y0 + 8.4}]
    set legs {{-3.3 N2_0 TRIM0} {-1.04 N2_1 TRIM1} {0.3 N2_3 TRIM3} {1.6 N2_2 TRIM2}}
    set strip [dict create REN 9.75 TRIM0 10.45 TRIM1 11.15 VBREF 11.85 TRIM2 12.55 TRIM3 13.25]
    foreach leg $legs {
        lassign $leg xt net trim
        set xr [expr {$xt + 0.44}]
        dev nfet_01v8 $xt $yt {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
        dev nfet_01v8 $xr $yr {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}

        # BLR drain of the trim switch down to the BLR bar
        rect m1 [expr {$xt + 0.03}] [expr {$y0 + 8.08}] [expr {$xt + 0.26}] [expr {$yt + 0.13}]

        # N1 from the trim switch to the read switch
        set x1 [expr {$xt + 0.585}]
        via via1s $x1 [expr {$yt + 0.34}]
        via via1s $x1 [expr {$yr + 0.34}]
        rect m2 [expr {$x1 - 0.13}] [expr {$yr + 0.34}] [expr {$x1 + 0.13}] [expr {$yt + 0.34}]

        # N2 down its lane to the leg's drain bar
        set x2 [expr {$xr + 0.585}]
        via via1s $x2 [expr {$yr + 0.34}]
        set ybar [dict get {N2_3 1.2 N2_2 3.4 N2_0 5.6 N2_1 5.6} $net]
        rect m2 [expr {$x2 - 0.13}] [expr {$y0 + $ybar - 0.26}] [expr {$x2 + 0.13}] [expr {$yr + 0.34}]

        # trim gate up to its strip
        set xg [expr {$xt + 0.365}]
        set ys [expr {$y0 + [dict get $strip $trim]}]
        via via1s $xg [expr {$yt + 0.86}]
        rect m2 [expr {$xg - 0.13}] [expr {$yt + 0.86}] [expr {$xg + 0.13}] $ys
        via via2s $xg $ys
    }

    # data-side read switch, its source on the RBL trunk
    dev nfet_01v8 -1.645 $yr {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
    via via1s -1.5 [expr {$yr + 0.34}]
    via via1s -1.06 [expr {$yr + 0.34}]
    rect m2 -1.19 [expr {$y0 + 5.6 - 0.26}] -0.93 [expr {$yr + 0.34}]

    # REN bar over the read switches' gates, BLR bar under the trim switches
    rect m1 -2.64 [expr {$yr + 0.71}] 2.55 [expr {$yr + 0.94}]
    via via1s -2.17 [expr {$yr + 0.86}]
    rect m2 -2.30 [expr {$yr + 0.86}] -2.04 [expr {$y0 + 9.75}]
    via via2s -2.17 [expr {$y0 + 9.75}]
    rect m1 -3.27 [expr {$y0 + 8.08}] 1.86 [expr {$y0 + 8.33}]
    via via1s 1.5 [expr {$y0 + 8.205}]

    # VBREF lane from the gate bars up through a gap of the switch rows to the centre trunk
    # it stays clear of the Q trunk, and its strip lies between static trim strips, so neither
    # the read data nor REN kicks the shared reference
    rect m2 0.47 [expr {$y0 + 1.2 + 0.70}] 0.73 [expr {$y0 + 6.86}]
    rect m2 0.255 [expr {$y0 + 6.62}] 0.73 [expr {$y0 + 6.86}]
    rect m2 0.255 [expr {$y0 + 6.62}] 0.395 [expr {$y0 + 9.9}]
    rect m2 -0.15 [expr {$y0 + 9.6}] 0.395 [expr {$y0 + 9.9}]
    via via2s 0 [expr {$y0 + 11.85}]

    # control strips
    dict for {name y} $strip {
        rect m3 -6 [expr {$y0 + $y - 0.15}] 6 [expr {$y0 + $y + 0.15}]
        pin $name m3 -6 [expr {$y0 + $y - 0.15}] -5.5 [expr {$y0 + $y + 0.15}]
    }

    # trunks
    rect m2 -5.9 $y0 -5.1 $top
    rect m2 5.1 $y0 5.9 $top
    rect m2 -3.75 $y0 -3.45 $top
    rect m2 3.45 $y0 3.75 $top
    rect m2 -1.65 [expr {$yr + 0.18}] -1.35 $top
    rect m2 1.35 [expr {$y0 + 8.08}] 1.65 $top
    rect m2 -0.15 [expr {$y0 + 9.6}] 0.15 $top
    pin VSS m2 -5.9 $y0 -5.1 [expr {$y0 + 0.5}]
    pin BL m2 -1.65 [expr {$top - 0.3}] -1.35 $top
    pin BLR m2 1.35 [expr {$top - 0.3}] 1.65 $top
    return $H
}

# y in these helpers is measured from the block's bottom edge
namespace eval sa {
    variable y0 0
    proc r {layer x1 y1 x2 y2} {
        variable y0
        rect $layer $x1 [expr {$y1 + $y0}] $x2 [expr {$y2 + $y0}]
    }
    proc v {kind x y} {
        variable y0
        via $kind $x [expr {$y + $y0}]
    }
    proc d {type x y params} {
        variable y0
        dev $type $x [expr {$y + $y0}] [dict merge {nf 1 guard 0} $params]
    }
    proc p {name layer x1 y1 x2 y2} {
        variable y0
        pin $name $layer $x1 [expr {$y1 + $y0}] $x2 [expr {$y2 + $y0}]
    }
    # body tie strip across the column, tied to its trunk at x = +-5.6
    proc tap {kind y} {
        if {$kind eq "ptap"} { set cut psc; set x -5.6 } else { set cut nsc; set x 5.6 }
        r $kind -5.75 $y 5.75 [expr {$y + 0.45}]
        r $cut -5.65 [expr {$y + 0.14}] 5.65 [expr {$y + 0.31}]
        r li -5.75 [expr {$y + 0.14}] 5.75 [expr {$y + 0.31}]
        v mcon $x [expr {$y + 0.225}]
        v via1 $x [expr {$y + 0.225}]
    }
}

proc draw_sense_amp {y0} {
    set sa::y0 $y0
    set h 26.4
    set up {w 0.42 l 0.15 topc 1 botc 0}
    set down {w 0.42 l 0.15 topc 0 botc 1}

    # trunks; vbref ends on the bias gate and q on the buffer
    sa::r m2 -5.9 0 -5.1 $h
    sa::r m2 5.1 0 5.9 $h
    sa::r m2 -3.75 0 -3.45 $h
    sa::r m2 -1.65 0 -1.35 $h
    sa::r m2 1.35 0 1.65 $h
    sa::r m2 -0.15 0 0.15 8.63
    sa::r m2 3.45 0 3.75 4.36

    # control strips, each reached from below through via2
    foreach {net y} {QLE 2.045  SAE 7.9  PD 8.915  ISO 22.875  EQ 25.25} {
        sa::r m3 -6 $y 6 [expr {$y + 0.3}]
        sa::p $net m3 -6 $y -5.5 [expr {$y + 0.3}]
    }

    # body ties
    sa::tap ptap 0.25
    sa::tap ntap 5.4
    sa::tap ptap 6.33
    sa::tap ptap 11.9
    sa::tap ntap 20.1
    sa::tap ptap 25.7
    sa::r nwell -5.99 2.55 5.99 6.03
    sa::r nwell -5.95 16.02 5.95 22.9

    # output latch and q buffer, nfets below and pfets above with their gates facing
    sa::d nfet_01v8 -5.8 1.0 $up
    sa::d nfet_01v8 -3.265 1.0 $up
    sa::d nfet_01v8 -1.865 1.0 $up
    sa::d nfet_01v8 -0.865 1.0 $up
    sa::d nfet_01v8 0.66 1.0 {w 0.42 l 0.3 topc 1 botc 0}
    sa::d nfet_01v8 3.455 1.0 {w 0.84 l 0.15 topc 1 botc 0}
    sa::d pfet_01v8 -5.98 2.85 $down
    sa::d pfet_01v8 -3.445 2.85 $down
    sa::d pfet_01v8 -2.045 2.85 $down
    sa::d pfet_01v8 -1.045 2.85 $down
    sa::d pfet_01v8 0.48 2.85 {w 0.42 l 0.3 topc 0 botc 1}
    sa::d pfet_01v8 3.275 2.85 {w 1.68 l 0.15 topc 0 botc 1}

    # output latch rails
    foreach x {-5.655 -0.28 1.395 4.04} {
        sa::r li [expr {$x - 0.085}] 0.5 [expr {$x + 0.085}] 1.2
    }
    foreach x {-5.655 -0.28 1.395} {
        sa::r li [expr {$x - 0.085}] 3.5 [expr {$x + 0.085}] 5.6
    }
    sa::r li 3.955 4.9 4.125 5.6

    # output latch drains, below the nfets and above the pfets
    foreach {ya yb yl yt yc} {0.75 1.13 0.75 0.98 0.865  3.77 4.14 3.91 4.14 4.025} {
        foreach x {-5.215 -2.68 -1.72 -1.28 0.805} {
            sa::r m1 [expr {$x - 0.115}] $ya [expr {$x + 0.115}] $yb
        }
        sa::r m1 -5.33 $yl -4.54 $yt
        sa::r m1 -2.795 $yl -1.605 $yt
        sa::r m1 -1.395 $yl 0.92 $yt
        sa::v via1 -4.7 $yc
        sa::v via1 -2.68 $yc
    }
    foreach y {1.34 3.56} {
        sa::v via1 -3.12 $y
        sa::v via1 -0.72 $y
        sa::v via1 0.805 $y
    }
    sa::v via1 3.6 1.55
    sa::v via1 3.6 4.2
    sa::r m2 -4.8 0.705 -4.6 4.185
    sa::r m2 -2.78 0.705 -2.58 4.185
    sa::r m2 -0.82 1.18 -0.62 3.72
    sa::r m2 0.705 1.18 0.905 3.72

    # output latch gates, between the rows
    sa::r m1 -5.58 1.71 -5.29 3.145
    sa::r m1 -0.645 1.71 -0.355 3.145
    sa::r m1 0.955 1.71 1.245 3.145
    sa::r m1 3.675 2.13 3.965 3.145
    sa::r m1 -5.58 2.08 -2.755 2.31
    sa::r m1 -3.045 1.71 -2.755 2.73
    sa::r m1 -3.045 2.5 -1.355 2.73
    sa::r m1 -1.645 2.5 -1.355 3.145
    sa::v via2 -4.15 2.195
    sa::v via1 -4.15 2.195
    sa::v via1 -4.7 2.685
    sa::r mcon -4.785 2.6 -4.615 2.77
    sa::r li -4.785 2.6 -1.415 2.77
    sa::r li -1.585 1.74 -1.415 2.77
    sa::r li -2.985 2.6 -2.815 3.115
    sa::r m2 -2.78 2.04 -2.3 2.36
    sa::v via1 -2.3 2.2
    sa::r m1 -2.46 2.085 -0.355 2.315
    sa::r m2 -1.11 2.46 -0.62 2.78
    sa::v via1 -0.95 2.62
    sa::r li -1.035 2.535 3.905 2.705
    foreach x {-0.95 1.1 3.82} {
        sa::r mcon [expr {$x - 0.085}] 2.535 [expr {$x + 0.085}] 2.705
    }

    # so from the sense inverter crosses wbl on metal1
    sa::v via1 -4.165 4.6
    sa::v via1 -3.12 4.6
    sa::r m1 -4.165 4.485 -3.12 4.715
    sa::r m2 -3.22 1.18 -3.02 4.76
    sa::r m2 -4.265 4.44 -4.065 24.56

    # qle up to the tail
    sa::v via2 4.4 2.195
    sa::r m2 4.3 1.995 4.5 8.605
    sa::v via1 4.4 8.445
    sa::r m1 3.485 8.33 4.56 8.56

    # tail on the centre line: reset, bias, switch, regeneration
    sa::d nfet_01v8 -2.435 7.2 $up
    sa::d nfet_01v8 -1.435 7.2 {w 0.84 l 1.0 nf 2 topc 1 botc 0}
    sa::d nfet_01v8_lvt 1.835 7.2 $up
    sa::d nfet_01v8_lvt 3.265 7.2 {w 0.84 l 0.15 topc 1 botc 0}
    foreach x {-1.85 -1.29 1.29 3.85} {
        sa::r li [expr {$x - 0.085}] 6.5 [expr {$x + 0.085}] 7.4
    }
    sa::r m1 -2.405 6.45 -2.175 7.33
    sa::r m1 -0.115 6.93 0.115 7.33
    sa::r m1 1.865 6.93 2.095 7.33
    sa::r m1 2.305 6.45 2.535 7.33
    sa::r m1 3.295 6.45 3.525 7.33
    sa::r m1 -0.115 6.93 2.095 7.16
    sa::r m1 -3.025 6.45 3.525 6.68
    sa::r m1 -3.025 6.45 -2.795 7.33
    sa::r m1 -0.9 8.33 0.9 8.56
    sa::v via1 0 8.47
    sa::r m1 2.0 7.91 2.46 8.14
    sa::v via1 2.3 8.05
    sa::v via2 2.3 8.05
    sa::r m1 -2.215 7.91 -1.925 9.18

    # tail node up to the latch
    sa::v via1 0.5 6.565
    sa::r m2 0.4 6.405 0.6 13.16
    sa::r m2 -0.6 12.84 0.6 13.16
    sa::r m2 -0.6 9.45 -0.4 13.16
    sa::v via1 -0.5 6.565
    sa::r m2 -0.6 6.405 -0.4 8.6
    sa::v via1 0 13.0

    # pre-discharge pair with its split diode
    sa::d nfet_01v8_lvt -3.215 8.9 {w 2 l 0.15 topc 0 botc 1}
    sa::d nfet_01v8 -2.085 8.9 {w 1.26 l 0.15 topc 0 botc 1}
    sa::d nfet_01v8 1.355 8.9 {w 1.26 l 0.15 topc 0 botc 1}
    sa::d nfet_01v8_lvt 2.485 8.9 {w 2 l 0.15 topc 0 botc 1}
    sa::r m1 -2.215 8.95 1.865 9.18
    sa::v via1 -0.7 9.065
    sa::v via2 -0.7 9.065
    foreach s {-1 1} {
        sa::r m1 [expr {$s * 2.995}] 8.95 [expr {$s * 2.515}] 9.18
        sa::r m1 [expr {$s * 2.745}] 8.95 [expr {$s * 2.515}] 9.45
        sa::r m1 [expr {$s * 2.745}] 11.34 [expr {$s * 2.515}] 11.68
        sa::r m1 [expr {$s * 2.055}] 10.6 [expr {$s * 1.825}] 11.68
        sa::r li [expr {$s * 3.155}] 11.3 [expr {$s * 2.985}] 12.1
        sa::v via1 [expr {$s * 1.5}] 10.0
    }
    sa::r m1 -2.745 11.45 2.745 11.68

    # latch nfets between dummies, tail at x = 0
    sa::d nfet_01v8_lvt -2.285 12.5 {w 2 l 0.5 topc 1 botc 0}
    sa::d nfet_01v8_lvt -0.935 12.5 {w 2 l 0.5 nf 2 topc 1 botc 0}
    sa::d nfet_01v8_lvt 1.205 12.5 {w 2 l 0.5 topc 1 botc 0}
    foreach s {-1 1} {
        sa::r li [expr {$s * 2.225}] 12.1 [expr {$s * 2.055}] 12.7
        sa::r li [expr {$s * 1.435}] 12.1 [expr {$s * 1.265}] 12.7
        sa::r li [expr {$s * 2.225}] 14.82 [expr {$s * 1.9}] 14.99
        sa::r li [expr {$s * 2.225}] 14.6 [expr {$s * 2.055}] 14.99
        sa::v via1 [expr {$s * 0.9}] 14.0
        sa::r m2 [expr {$s * 1.05}] 13.84 [expr {$s * 0.85}] 24.76
    }

    # cross-coupling: each gate group jumps to the far drain line on metal2,
    # both jumps the same length
    sa::r m1 -0.625 14.79 -0.165 16.315
    sa::r m1 0.165 14.79 0.625 16.315
    sa::v via1 -0.395 15.32
    sa::r m2 -0.555 15.16 1.05 15.48
    sa::v via1 0.395 15.78
    sa::r m2 -1.05 15.62 0.555 15.94

    # latch pfets, four fingers a side and a dummy finger at each end
    sa::d pfet_01v8 -4.275 16.02 {w 3 l 0.5 nf 10 topc 0 botc 1}
    sa::r m1 -2.995 16.085 -0.165 16.315
    sa::r m1 0.165 16.085 2.995 16.315
    foreach s {-1 1} {
        sa::r li [expr {$s * 4.035}] 16.115 [expr {$s * 3.7}] 16.285
        sa::r li [expr {$s * 4.035}] 16.115 [expr {$s * 3.865}] 16.6
        foreach x {2.37 0.79} {
            sa::r m1 [expr {$s * ($x - 0.115)}] 19.52 [expr {$s * ($x + 0.115)}] 19.93
        }
        sa::r m1 [expr {$s * 2.485}] 19.7 [expr {$s * 0.675}] 19.93
        sa::v via1 [expr {$s * 0.9}] 18.0
    }
    foreach k {0 1 3 5 7 9 10} {
        set x [expr {-3.95 + 0.79 * $k}]
        sa::r li [expr {$x - 0.085}] 19.4 [expr {$x + 0.085}] 20.3
    }

    # column path pfets with the equalizer pfet between them, dummies at the ends,
    # sense inverter pfets outside
    sa::d pfet_01v8 -2.825 20.875 {w 0.84 l 0.15 topc 1 botc 0}
    sa::d pfet_01v8 -1.825 20.875 {w 0.84 l 0.15 topc 1 botc 0}
    sa::d pfet_01v8 0.735 20.875 {w 0.84 l 0.15 topc 1 botc 0}
    sa::d pfet_01v8 1.735 20.875 {w 0.84 l 0.15 topc 1 botc 0}
    sa::d pfet_01v8 -0.545 20.685 {w 0.84 l 0.15 topc 0 botc 1}
    sa::d pfet_01v8 -4.93 20.875 $up
    sa::d pfet_01v8 -3.93 20.875 $up
    sa::d pfet_01v8 3.84 20.875 $up
    sa::d pfet_01v8 2.84 20.875 $up
    foreach x {-4.605 -3.605 -2.5 -2.06 2.06 2.5 3.165 4.605} {
        sa::r li [expr {$x - 0.085}] 20.3 [expr {$x + 0.085}] 21.3
    }
    foreach s {-1 1} {
        sa::r li [expr {$s * 2.585}] 22.26 [expr {$s * 2.3}] 22.43
        sa::r li [expr {$s * 2.585}] 21.9 [expr {$s * 2.415}] 22.43
        sa::v via1 [expr {$s * 1.5}] 21.6
        sa::v via1 [expr {$s * 1.0}] 21.6
    }
    sa::v via1 -4.165 21.4
    sa::v via1 -3.15 21.4
    sa::v via1 4.165 21.4
    sa::v via1 3.6 21.4
    sa::r m2 -3.25 21.24 -3.05 24.56
    sa::v via1 3.15 22.685
    sa::r mcon 3.065 22.6 3.235 22.77
    sa::r m2 3.05 21.24 3.25 23.6
    sa::r m2 4.065 21.24 4.265 24.56
    sa::r m2 3.5 21.24 3.7 24.56

    # eqb below the pfets
    sa::r m1 3.49 20.75 3.72 21.185
    sa::r m1 -3.72 20.75 3.72 20.98

    # gates of the column path: isob, iso, x and xb tracks
    sa::r li -5.47 22.6 5.47 22.77
    foreach s {-1 1} {
        sa::r li [expr {$s * 1.365}] 22.26 [expr {$s * 1.195}] 22.77
        sa::r li [expr {$s * 5.47}] 22.6 [expr {$s * 5.3}] 24.0
        sa::r m1 [expr {$s * 4.53}] 21.81 [expr {$s * 4.24}] 24.03
        sa::r m1 [expr {$s * 4.53}] 23.35 [expr {$s * 0.105}] 23.58
        sa::r m1 [expr {$s * 0.335}] 22.025 [expr {$s * 0.105}] 24.19
        sa::v via1 [expr {$s * 0.95}] 23.465
        sa::r poly [expr {$s * 3.46}] 22.0 [expr {$s * 3.31}] 23.8
    }
    sa::v via1 -3.15 22.685
    sa::r mcon -3.235 22.6 -3.065 22.77
    sa::r li -3.47 22.94 3.47 23.11
    foreach x {-3.385 -1.28 1.28} {
        sa::r li [expr {$x - 0.085}] 22.94 [expr {$x + 0.085}] 24.0
    }
    sa::r li 3.3 22.94 3.47 23.6
    foreach s {-1 1} {
        sa::v via2 [expr {$s * 2.5}] 23.025
        sa::v via1 [expr {$s * 2.5}] 23.025
        sa::r mcon [expr {$s * 2.5 - 0.085}] 22.94 [expr {$s * 2.5 + 0.085}] 23.11
    }
    sa::v via2 2.8 25.4
    sa::r m2 2.7 23.885 2.9 25.4
    sa::v via1 2.8 23.885
    sa::r m1 2.64 23.8 3.53 24.03

    # column path nfets with the equalizer nfet between them, dummies at the ends,
    # sense inverter nfets and their feet outside
    sa::d nfet_01v8 -2.645 23.75 {w 0.84 l 0.15 topc 0 botc 1}
    sa::d nfet_01v8 -1.645 23.75 {w 0.84 l 0.15 topc 0 botc 1}
    sa::d nfet_01v8 0.915 23.75 {w 0.84 l 0.15 topc 0 botc 1}
    sa::d nfet_01v8 1.915 23.75 {w 0.84 l 0.15 topc 0 botc 1}
    sa::d nfet_01v8_lvt -0.365 24.06 {w 0.84 l 0.15 topc 1 botc 0}
    sa::d nfet_01v8 -5.75 23.75 $down
    sa::d nfet_01v8 -4.75 23.75 $down
    sa::d nfet_01v8 -3.75 23.75 $down
    sa::d nfet_01v8 5.02 23.75 $down
    sa::d nfet_01v8 4.02 23.75 $down
    sa::d nfet_01v8 3.02 23.75 $down
    foreach x {-5.605 -3.605 -2.5 -2.06 2.06 2.5 3.165 5.605} {
        sa::r li [expr {$x - 0.085}] 24.5 [expr {$x + 0.085}] 25.9
    }
    foreach s {-1 1} {
        sa::r li [expr {$s * 2.585}] 23.83 [expr {$s * 2.3}] 24.0
        sa::r li [expr {$s * 2.585}] 23.83 [expr {$s * 2.415}] 24.3
        sa::v via1 [expr {$s * 1.5}] 24.6
        sa::v via1 [expr {$s * 1.0}] 24.6
        foreach x {5.165 4.605} {
            sa::r m1 [expr {$s * ($x - 0.115)}] 24.61 [expr {$s * ($x + 0.115)}] 24.98
        }
        sa::r m1 [expr {$s * 5.28}] 24.75 [expr {$s * 4.49}] 24.98
    }
    sa::v via1 -4.165 24.4
    sa::v via1 -3.15 24.4
    sa::v via1 4.165 24.4
    sa::v via1 3.6 24.4
    sa::v via1 0 25.4
    sa::v via2 0 25.4

    # gate pads reached on li or poly only, widened to the minimum metal1 area
    foreach {x y} {-1.5 1.71  -2.9 2.915  -3.385 21.81  3.385 21.81  -5.385 23.8  5.385 23.8  -3.385 23.8} {
        sa::r m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.23}]
    }
    foreach x {-2.28 -1.28 1.28 2.28} {
        sa::r m1 [expr {$x - 0.2}] 22.23 [expr {$x + 0.2}] 22.46
        sa::r m1 [expr {$x - 0.2}] 23.8 [expr {$x + 0.2}] 24.03
    }

    # vss shields outside bl and blr keep the wbl trunk and the outer wiring off the bitlines
    foreach s {-1 1} {
        sa::r m2 [expr {$s * 2.65}] 4.9 [expr {$s * 2.85}] 22.5
        sa::v mcon [expr {$s * 2.75}] 12.125
        sa::r li [expr {$s * 2.75}] 11.98 [expr {$s * 3.155}] 12.27
        sa::v via1 [expr {$s * 2.75}] 12.125
    }

    # trunk ports at the bottom edge
    foreach {net x1 x2} {VSS -5.9 -5.1  VDD 5.1 5.9  BL -1.65 -1.35  BLR 1.35 1.65  VBREF -0.15 0.15  Q 3.45 3.75} {
        sa::p $net m2 $x1 0 $x2 0.5
    }
    return $h
}

proc draw_array {y0} {
    set pitch 1.73
    set base [expr {$y0 + 2.95}]
    set top [expr {$base + 16 * $pitch}]
    set height [expr {$top + 0.5 - $y0}]
    set ytop [expr {$y0 + $height}]

    # trunks
    rect m2 -5.9 $y0 -5.1 $ytop
    rect m2 -3.75 $y0 -3.45 $ytop
    rect m2 -1.65 $y0 -1.35 $ytop
    rect m2 1.35 $y0 1.65 $ytop
    rect m2 5.1 $y0 5.9 $ytop
    set ypin [expr {$ytop - 1}]
    pin VSS m2 -5.9 $ypin -5.1 $ytop
    pin WBL m2 -3.75 $ypin -3.45 $ytop
    pin RBL m2 -1.65 $ypin -1.35 $ytop
    pin RBLR m2 1.35 $ypin 1.65 $ytop
    pin VDD m2 5.1 $ypin 5.9 $ytop

    # substrate rail under the precharges
    set y [expr {$y0 + 0.15}]
    rect ptap -5.8 $y 4.6 [expr {$y + 0.3}]
    rect li -5.8 $y 4.6 [expr {$y + 0.3}]
    rect m1 -5.8 $y 4.6 [expr {$y + 0.3}]
    rect psc -5.68 [expr {$y + 0.065}] 4.48 [expr {$y + 0.235}]
    rect mcon -5.65 [expr {$y + 0.065}] 4.45 [expr {$y + 0.235}]
    rect via1 -5.63 [expr {$y + 0.02}] -5.37 [expr {$y + 0.28}]

    # precharges, mirrored about the centre line so both bitlines rest alike
    set y [expr {$y0 + 0.7}]
    foreach side {-1 1} {
        dev nfet_01v8 [expr {$side < 0 ? -3.335 : 2.605}] [expr {$y + 0.5}] \
            {w 0.42 l 0.15 guard 0 topc 1 botc 0}
        dev pfet_01v8 [expr {$side < 0 ? -2.265 : 1.175}] $y \
            {w 0.84 l 0.15 guard 0 topc 0 botc 1}

        # follower gate and drain to the supply line
        set x [expr {$side * 3.19}]
        rect li [expr {$x - 0.085}] [expr {$y + 0.61}] [expr {$x + 0.085}] [expr {$y + 1.41}]
        set x [expr {$side * 2.97}]
        rect m1 [expr {$x - 0.145}] [expr {$y + 1.21}] [expr {$x + 0.145}] [expr {$y + 2.05}]

        # follower source to pullup
        rect li [expr {$side < 0 ? -2.835 : 1.855}] [expr {$y + 0.7}] \
            [expr {$side < 0 ? -1.855 : 2.835}] [expr {$y + 1.0}]

        # pullup drain to the bitline
        set x [expr {$side * 1.5}]
        rect m1 [expr {$x - 0.13}] [expr {$y + 0.76}] [expr {$x + 0.13}] [expr {$y + 1.08}]
        rect via1 [expr {$x - 0.13}] [expr {$y + 0.79}] [expr {$x + 0.13}] [expr {$y + 1.05}]
    }

    # shared well, tapped on the centre line
    rect nwell -2.265 $y 2.265 [expr {$y + 1.65}]
    rect ntap -0.25 [expr {$y + 0.5}] 0.25 [expr {$y + 1.34}]
    rect li -0.085 [expr {$y + 0.52}] 0.085 [expr {$y + 1.985}]
    rect nsc -0.085 [expr {$y + 0.6}] 0.085 [expr {$y + 1.24}]
    rect m1 -3.4 [expr {$y + 1.75}] 5.8 [expr {$y + 2.05}]
    rect mcon -0.085 [expr {$y + 1.815}] 0.085 [expr {$y + 1.985}]
    rect via1 5.37 [expr {$y + 1.77}] 5.63 [expr {$y + 2.03}]

    # both pullup gates meet at the centre line
    rect m1 -1.865 [expr {$y + 0.065}] 1.865 [expr {$y + 0.295}]
    rect m1 -0.16 [expr {$y + 0.05}] 0.16 [expr {$y + 0.31}]
    rect m2 -0.185 [expr {$y + 0.04}] 0.185 [expr {$y + 0.32}]
    rect m3 -6 [expr {$y + 0.03}] 6 [expr {$y + 0.33}]
    rect m3 -0.165 [expr {$y + 0.015}] 0.165 [expr {$y + 0.345}]
    rect via1 -0.13 [expr {$y + 0.05}] 0.13 [expr {$y + 0.31}]
    rect via2 -0.14 [expr {$y + 0.04}] 0.14 [expr {$y + 0.32}]
    pin PRE_N m3 -6 [expr {$y + 0.03}] -5.5 [expr {$y + 0.33}]

    # grounded metal1 beside the storage devices, over every row
    rect m1 -5.785 $base -4.42 [expr {$top + 0.3}]

    # cells, row 0 next to the precharges
    for {set row 0} {$row <= 16} {incr row} {
        set y [expr {$base + $row * $pitch}]

        # grounded poly and li between rows screen one storage gate from the next;
        # magic couples poly to poly across a tap, so the screen has to be poly
        rect poly -5.8 [expr {$y + 0.05}] -4.25 [expr {$y + 0.32}]
        rect pc -5.7 [expr {$y + 0.1}] -4.4 [expr {$y + 0.27}]
        rect li -5.8 [expr {$y + 0.1}] -4.2 [expr {$y + 0.27}]
        rect li -5.8 [expr {$y + 0.08}] -3.33 [expr {$y + 0.25}]
        rect mcon -5.7 [expr {$y + 0.1}] -4.5 [expr {$y + 0.27}]

        # substrate tap
        rect ptap -4.12 $y -3.58 [expr {$y + 0.33}]
        rect psc -4.0 [expr {$y + 0.08}] -3.7 [expr {$y + 0.25}]
        # the screen is drawn once more above the last row
        if {$row == 16} break

        # diffusions of the row at y + 0.71 to y + 1.13
        set d [expr {$y + 0.71}]
        dev nfet_01v8_lvt -5.8 [expr {$d - 0.13}] {w 0.42 l 1.2 guard 0 topc 1 botc 0 viagate 0}
        dev nfet_01v8 -3.45 [expr {$d - 0.44}] {w 0.42 l 0.5 guard 0 topc 0 botc 1 viadrn 0}
        dev nfet_01v8 -2.085 [expr {$d - 0.13}] {w 0.42 l 0.15 guard 0 topc 1 botc 0}
        # the reference bitline's dummy is the read device's mirror image
        dev nfet_01v8 1.355 [expr {$d - 0.13}] {w 0.42 l 0.15 guard 0 topc 1 botc 0}

        # storage node on li, from the storage gate to the write device's left end
        rect li -5.51 [expr {$d + 0.61}] -3.22 [expr {$d + 0.78}]
        rect li -3.39 [expr {$d + 0.44}] -3.22 [expr {$d + 0.78}]

        # grounded li between the storage node and the read stack middle
        rect li -3.905 [expr {$y + 0.08}] -3.735 [expr {$d + 0.44}]

        # grounded li over the write gate, between the storage node and the write bitline
        rect li -2.995 [expr {$d - 0.02}] -2.825 [expr {$d + 0.44}]
        rect mcon -2.995 [expr {$d + 0.13}] -2.825 [expr {$d + 0.3}]

        # grounded metal1 over the storage node keeps WBL, the word lines and MID off it
        rect m1 -5.785 [expr {$d + 0.56}] -2.79 [expr {$d + 0.86}]
        rect m1 -3.85 $d -2.79 [expr {$d + 0.86}]

        # read stack middle, under the write word line's contact
        rect m1 -4.28 $y -4.05 [expr {$d + 0.42}]
        rect m1 -2.055 $y -1.825 [expr {$d + 0.42}]
        rect m1 -4.28 $y -1.825 [expr {$y + 0.16}]

        # source, write and read bitlines onto their trunks
        foreach x {-5.655 -2.515 -1.5 1.5} {
            rect m1 [expr {$x - 0.13}] [expr {$d + 0.05}] [expr {$x + 0.13}] [expr {$d + 0.37}]
            rect via1 [expr {$x - 0.13}] [expr {$d + 0.08}] [expr {$x + 0.13}] [expr {$d + 0.34}]
        }
        rect m2 -3.6 [expr {$d + 0.05}] -2.355 [expr {$d + 0.37}]

        # write word line
        set g [expr {$d - 0.275}]
        rect m1 -3.01 [expr {$g - 0.13}] -2.69 [expr {$g + 0.13}]
        rect m2 -3.035 [expr {$g - 0.14}] -2.665 [expr {$g + 0.14}]
        rect via1 -2.98 [expr {$g - 0.13}] -2.72 [expr {$g + 0.13}]
        rect via2 -2.99 [expr {$g - 0.14}] -2.71 [expr {$g + 0.14}]
        rect m3 -6 [expr {$g - 0.15}] 6 [expr {$g + 0.15}]
        rect m3 -3.015 [expr {$g - 0.165}] -2.685 [expr {$g + 0.165}]
        pin WWL$row m3 -6 [expr {$g - 0.15}] -5.5 [expr {$g + 0.15}]

        # read word line, and the same landing on the dummy's gate
        set g [expr {$d + 0.72}]
        foreach x {-1.99 1.99} {
            rect m1 [expr {$x - 0.16}] [expr {$g - 0.13}] [expr {$x + 0.16}] [expr {$g + 0.13}]
            rect m2 [expr {$x - 0.185}] [expr {$g - 0.14}] [expr {$x + 0.185}] [expr {$g + 0.14}]
            rect via1 [expr {$x - 0.13}] [expr {$g - 0.13}] [expr {$x + 0.13}] [expr {$g + 0.13}]
        }
        rect m3 -6 [expr {$g - 0.15}] 6 [expr {$g + 0.15}]
        rect m3 -2.155 [expr {$g - 0.165}] -1.825 [expr {$g + 0.165}]
        rect via2 -2.13 [expr {$g - 0.14}] -1.85 [expr {$g + 0.14}]
        pin RWL$row m3 -6 [expr {$g - 0.15}] -5.5 [expr {$g + 0.15}]

        # dummy gate and source to the tap column
        rect li 1.855 [expr {$d - 0.02}] 2.025 [expr {$d + 0.78}]
        rect li 1.855 [expr {$d + 0.06}] 2.4 [expr {$d + 0.36}]
    }

    # tap column beside the dummies, strapped to VSS above the last row
    rect ptap 2.355 $base 2.755 $top
    rect li 2.355 $base 2.755 $top
    rect m1 2.4 [expr {$base + 0.15}] 2.7 [expr {$top + 0.3}]
    rect m1 -5.8 $top 2.7 [expr {$top + 0.3}]
    rect psc 2.47 [expr {$base + 0.2}] 2.64 [expr {$top - 0.2}]
    rect mcon 2.47 [expr {$base + 0.2}] 2.64 [expr {$top - 0.2}]
    rect via1 -5.63 [expr {$top + 0.02}] -5.37 [expr {$top + 0.28}]
    return [format %.2f $height]
}

# blocks stacked from the write driver up to the cell array
# the kit's sram library holds cells called write_driver and sense_amp, so the column is drawn
# under a name of its own and renamed before it is written
load bogbean_column -force
set y 0
foreach {block map} {
    write_driver {Q "" WBL "" VDD "" VSS ""}
    trim_dac {BL "" BLR "" VSS ""}
    sense_amp {BL "" BLR "" VBREF "" VDD "" VSS ""}
    array {RBL "" RBLR "" WBL "" VDD "" VSS ""}
} {
    set ::pinmap $map
    set y [expr {$y + [draw_$block $y]}]
}
set ::pinmap [dict create]
pin VSS m2 -5.9 0 -5.1 0.5
pin VDD m2 5.1 0 5.9 0.5

cellname rename bogbean_column column
file mkdir build/gds
gds write build/gds/column.gds
quit -noprompt

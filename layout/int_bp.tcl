# int_bp drawn core: run in batch Magic from build/layout

# array: 10 x 10 um units at the generator's own pitch, cross-quad halves about one centre
set unit_pitch_x 13.06
set unit_pitch_y 11.6
set small_row_gap 8.0       ;# big unit centre to small unit centre, capm.11 to the small plates
set bus_pitch 0.8
set bus_width 0.4
set band_margin 2.7         ;# small mimcap to the first bus, capm.11 is 1.34 um in Magic's rules

# column pairs j and 21 - j, from the left edge to the centre: C25, Cf1, C25, C13, C25, Cf1, C25, C13,
# C25, and Cin with Cd's three units in the middle, where their odd split costs least
set column_types {c25 cf c25 c13 c25 cf c25 c13 c25 cd}
# small sites per column pair: Cd's fixed small units (cds) and q-bank bits b0 to b3
set small_types {dummy b3 b2 b3 cds b1 b3 b2 b3 b0}

# buses of one side, from the small row inward. vss shields keep each X-side plate net (c25x, x, br,
# the bank's pl) off the driven plates of other capacitors.
set side_nets {c25y c25x x c13y vss br vss cf1a cina cda vss pl0 pl1 pl2 pl3}
set band_nets {vss}
foreach s {p n} {
    foreach net $side_nets { lappend band_nets [expr {$net eq "vss" ? $net : "$net$s"}] }
    lappend band_nets vss
}

# device sizes: cell, total W, L, fingers drawn
# OTA as in xschem/ota_fc.sch, most fingers as wide as the rows allow. The tail and top sources keep the
# schematic's 8 um fingers: their current sets the output common mode through the CMFB, and wider fingers
# put it 27 mV lower at ff, 1.62 V, 85 C.
set ota_tail {pfet_01v8 544 0.5 68}         ;# 8 um fingers as in the schematic, half on each side
set ota_pair {pfet_01v8 392 0.18 16}        ;# 24.5 um fingers, each side holds half of both
set ota_top {pfet_01v8 104 0.5 13}          ;# 8 um fingers as in the schematic
set ota_cascode_p {pfet_01v8 104 0.3 5}     ;# 20.8 um fingers
set ota_cascode_n {nfet_01v8 52 0.2 4}      ;# 13 um fingers
set ota_sink {nfet_01v8 672 1.0 32}         ;# 21 um fingers, each side holds half of both
set ota_cmfb_sink {nfet_01v8 32 1.0 2}      ;# 16 um fingers
set ota_degeneration {21 9}                 ;# res_high_po W and L, drawn as two halves of W
set ota_bias_filter {1 30}                  ;# res_high_po W and L, vbn to vbq
set ota_load 22                             ;# MIM side, two from each output to vss
# switches as in spice/int_bp.spice, xschem/tgate.sch, capbank4_q.sch and cmfb_sc.sch
set x_switch {nfet_01v8_lvt 5.2 0.15 2}
set tgate_n {nfet_01v8_lvt 20 0.15 1}       ;# one 20 um finger
set tgate_p {pfet_01v8_lvt 72 0.35 3}       ;# 24 um fingers
set bank_switch {nfet_01v8_lvt 1 0.15 1}
set bank_reset {nfet_01v8_lvt 0.42 0.15 1}
set bank_inverter_n {nfet_01v8 0.42 0.15 1}
set bank_inverter_p {pfet_01v8 0.84 0.15 1}
set cmfb_n {nfet_01v8_lvt 1 0.15 1}
set cmfb_p {pfet_01v8_lvt 1 0.35 1}

# lines beside rows 1 and 2, from the row outward (in, lp, bp, top, rb, rt and codeb take the side's letter,
# bp_other the other side's). A shield is a vss line between the clocks and the analog lines. The fold
# nodes sit on either side of the tail, so both see the same coupling.
set lines_1 {vdd p1 p2 p1d p2d p1db p2db shield vcmo vcmi bp bp_other in lp
    qcode0 qcode1 qcode2 qcode3 codeb0 codeb1 codeb2 codeb3 foldp tail foldn vbn vbq}
set lines_2 {vss vdd p1 p2 p1b p2b shield vcmo vbcm bp cmfb rb rt vbp vbpc foldp tail foldn vbnc vbq top sp sn}

# joiners of the lines at the far left, from the rows outward. Each vss is a shield of its own, so no clock
# runs beside an output, a reference or a bias, and cmfb sits between the two outputs.
set joiners {vss bpp cmfb bpn vss vcmo vcmi vbcm vbp vbpc vbnc vbq vss p1 p2 p1b p2b p1d p2d p1db p2db vss
    qcode0 qcode1 qcode2 qcode3 vdd}
# OTA nets joined beside the array
set right_joined {sp foldp tail foldn sn}
set row_height 26.5         ;# tallest ring in row 1: the input pair, 24.5 um fingers
set row_2_height 25.0       ;# a 22 um MIM and capm.11 to the lines on both sides

drc off
units microns
snap internal
load int_bp
select top cell
delete

# paint helpers, coordinates in um
proc snapped {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snapped [expr {min($x1,$x2)}]] [snapped [expr {min($y1,$y2)}]] \
        [snapped [expr {max($x1,$x2)}]] [snapped [expr {max($y1,$y2)}]]
    paint $layer
}

proc centred {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# via3 with its m3 and m4 pads
proc via3 {x y} {
    centred metal3 $x $y 0.25 0.25
    centred metal4 $x $y 0.25 0.25
    centred via3 $x $y 0.16 0.16
}

# m2 to m4 stack
proc stack24 {x y} {
    centred metal2 $x $y 0.19 0.19
    centred via2 $x $y 0.14 0.14
    centred metal3 $x $y 0.25 0.25
    via3 $x $y
}

# a device from the kit's generator, its bounding box centred on (cx, cy)
proc place {cell name cx cy args} {
    box 0 0 0 0
    magic::gencell sky130::$cell $name {*}$args
    move_to $name $cx $cy
}

proc move_to {name cx cy} {
    select cell $name
    set b [box values]
    set dx [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dy [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    if {$dx >= 0} { move e [snapped $dx] } else { move w [snapped [expr {-$dx}]] }
    if {$dy >= 0} { move n [snapped $dy] } else { move s [snapped [expr {-$dy}]] }
    select clear
}

# bus rows in the band, counted from each half's small row
proc bus_y {half net} {
    global band_nets
    set k [lsearch -exact $band_nets $net]
    if {$k < 0} { error "no bus for $net" }
    return [bus_y_at $half $k]
}

proc bus_y_at {half k} {
    global bus_pitch band_low band_high
    if {$half eq "low"} { return [expr {$band_low + ($k + 0.5) * $bus_pitch}] }
    return [expr {$band_high - ($k + 0.5) * $bus_pitch}]
}

# a vertical m4 lane from y0 to the bus of net
proc lane {half net x width y0} {
    global bus_left
    set y [bus_y $half $net]
    if {![info exists bus_left($net)] || $x < $bus_left($net)} { set bus_left($net) $x }
    set w [expr {$width / 2.0}]
    if {$half eq "low"} { set y1 [expr {$y + 0.25}] } else { set y1 [expr {$y - 0.25}] }
    rect metal4 [expr {$x - $w}] $y0 [expr {$x + $w}] $y1
    via3 $x $y
}

# capacitor array
proc other {side} { return [expr {$side eq "p" ? "n" : "p"}] }

proc column_pair {j} { return [expr {$j <= 10 ? $j : 21 - $j}] }

proc upper_side {j} {
    set i [column_pair $j]
    set side [expr {$i % 2 ? "p" : "n"}]
    return [expr {$j <= 10 ? $side : [other $side]}]
}

# units of one half column, from the band outward: {top bottom} or dummy
proc segment {j half} {
    global column_types
    set i [column_pair $j]
    set type [lindex $column_types [expr {$i - 1}]]
    set side [upper_side $j]
    if {$half eq "low"} { set side [other $side] }
    switch $type {
        c25 { set units [lrepeat 5 [list c25x$side c25y$side]] }
        c13 { set units [lrepeat 5 [list x$side c13y$side]] }
        cf  { set units [lrepeat 5 [list br$side cf1a$side]] }
        cd  {
            set units [list [list br$side cina$side] [list br$side cina$side] [list br$side cda$side]]
            if {$half eq "low"} { lappend units [list br$side cda$side] dummy dummy } else { lappend units dummy dummy }
        }
    }
    # the C13 and Cf1 pairs nearest the centre give up their outer lower unit on each side (19 of 20)
    if {$type in {c13 cf} && $half eq "low" && $i == [lindex [lsearch -exact -all $column_types $type] end] + 1} {
        lset units 4 dummy
    }
    return $units
}

# small site: {top bottom} or dummy
proc small_site {j half} {
    global small_types
    if {$j == 0 || $j == 21} { return dummy }
    set i [column_pair $j]
    set type [lindex $small_types [expr {$i - 1}]]
    if {$type eq "dummy" || ($type eq "b0" && $half eq "low")} { return dummy }
    set side [expr {($j <= 10) == ($half eq "high") ? "p" : "n"}]
    if {$type eq "cds"} { return [list br$side cda$side] }
    return [list pl[string index $type 1]$side cda$side]
}

proc big_centre {j k} {
    global unit_pitch_x unit_pitch_y small_low small_high small_row_gap
    if {$k <= 5} { set y [expr {$k * $unit_pitch_y}] } else {
        set y [expr {$small_high + $small_row_gap + ($k - 6) * $unit_pitch_y}]
    }
    return [list [expr {$j * $unit_pitch_x}] $y]
}

proc capacitor_array {} {
    global unit_pitch_x unit_pitch_y small_low small_high
    # site map: big sites (j, k), k = 0 and 11 the ring rows
    for {set j 0} {$j <= 21} {incr j} {
        for {set k 0} {$k <= 11} {incr k} { set site($j,$k) dummy }
        if {$j == 0 || $j == 21} continue
        foreach half {low high} ks {{5 4 3 2 1} {6 7 8 9 10}} {
            foreach k $ks unit [segment $j $half] { set site($j,$k) $unit }
        }
    }

    for {set j 0} {$j <= 21} {incr j} {
        for {set k 0} {$k <= 11} {incr k} {
            lassign [big_centre $j $k] cx cy
            place sky130_fd_pr__cap_mim_m3_1 c${j}_$k $cx $cy w 10 l 10
            if {$site($j,$k) eq "dummy"} {
                # dummy: top plate to bottom plate
                rect metal4 [expr {$cx + 4.0}] [expr {$cy - 2}] [expr {$cx + 5.5}] [expr {$cy + 2}]
            }
        }
    }

    # straps inside a half column, and dummies tied together
    for {set j 0} {$j <= 21} {incr j} {
        foreach pair {{0 1} {1 2} {2 3} {3 4} {4 5} {6 7} {7 8} {8 9} {9 10} {10 11}} {
            lassign $pair k0 k1
            set a $site($j,$k0)
            set b $site($j,$k1)
            lassign [big_centre $j $k0] cx y0
            set y1 [lindex [big_centre $j $k1] 1]
            if {($a eq "dummy") != ($b eq "dummy")} continue
            if {$a eq "dummy" || [lindex $a 0] eq [lindex $b 0]} {
                rect metal4 [expr {$cx - 1.73}] [expr {$y0 + 4.5}] [expr {$cx + 0.27}] [expr {$y1 - 4.5}]
            }
            if {$a ne "dummy" && [lindex $a 1] eq [lindex $b 1]} {
                rect metal4 [expr {$cx + 5.43}] [expr {$y0 + 5}] [expr {$cx + 5.91}] [expr {$y1 - 5}]
            }
        }
    }
    for {set j 0} {$j < 21} {incr j} {
        foreach k {0 11} {
            lassign [big_centre $j $k] cx cy
            rect metal4 [expr {$cx + 5.8}] [expr {$cy - 2}] [expr {$cx + 7.7}] [expr {$cy + 2}]
        }
    }

    # lanes into the band: top plate, bottom plate, and Cd's own track past Cin
    for {set j 1} {$j <= 20} {incr j} {
        foreach half {low high} k {5 6} dir {1 -1} {
            lassign [big_centre $j $k] cx cy
            lassign $site($j,$k) top bottom
            lane $half $top [expr {$cx - 0.9}] 0.6 [expr {$cy + $dir * 4.5}]
            lane $half $bottom [expr {$cx + 5.67}] 0.48 [expr {$cy + $dir * 5.0}]
            set cd cda[string index $top end]
            set far ""
            foreach kk [expr {$half eq "low" ? {5 4 3 2 1} : {6 7 8 9 10}}] {
                if {[lindex $site($j,$kk) 1] eq $cd} {
                    set far [lindex [big_centre $j $kk] 1]
                    rect metal4 [expr {$cx + 5.8}] [expr {$far - 2}] [expr {$cx + 6.63}] [expr {$far + 2}]
                }
            }
            if {$far ne ""} { lane $half $cd [expr {$cx + 6.43}] 0.4 $far }
        }
    }

    # small row beside the band on each side
    foreach half {low high} sy [list $small_low $small_high] dir {1 -1} {
        for {set j 0} {$j <= 21} {incr j} {
            set sx [expr {$j * $unit_pitch_x - 4.28}]
            place sky130_fd_pr__cap_mim_m3_1 s${j}_$half [expr {$sx}] $sy w 2.62 l 2.62
            set nets [small_site $j $half]
            if {$nets eq "dummy"} { set nets {vss vss} }
            lane $half [lindex $nets 0] [expr {$sx - 0.9}] 0.6 [expr {$sy + $dir * 0.8}]
            lane $half [lindex $nets 1] [expr {$sx + 1.98}] 0.48 [expr {$sy + $dir * 1.2}]
        }
        # the ring's columns reach vss through their small dummies
        foreach j {0 21} k [expr {$half eq "low" ? {5 5} : {6 6}}] {
            lassign [big_centre $j $k] cx cy
            rect metal4 [expr {$cx - 5.3}] [expr {$cy + $dir * 4.5}] [expr {$cx - 4.2}] [expr {$sy - $dir * 1.0}]
        }
    }
}

# device rows beside the array, p side high and n side low. Row 1 reaches the band and its own lines,
# row 2 only its own lines.
proc half_of {row} { return [string range $row 0 end-1] }
proc direction {row} { return [expr {[half_of $row] eq "high" ? 1 : -1}] }

proc line_y {row net} {
    global lines_1 lines_2 row_ref
    set list [expr {[string index $row end] eq "1" ? $lines_1 : $lines_2}]
    if {$net eq "bp[other [expr {[half_of $row] eq "high" ? "p" : "n"}]]"} { set net bp_other }
    set k [lsearch -exact $list $net]
    if {$k < 0} { set k [lsearch -exact $list [string range $net 0 end-1]] }
    if {$k < 0} { error "no line for $net beside row $row" }
    return [expr {$row_ref($row) + [direction $row] * (1.3 + $k * 0.8)}]
}

# m4 strap to the net's bus, or to its line beside the row
proc strap {row net x y} {
    global band_nets line_ends
    if {$net in $band_nets && [string index $row end] eq "1"} {
        lane [half_of $row] $net $x 0.4 $y
        return
    }
    set ly [line_y $row $net]
    rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ly
    via3 $x $ly
    lappend line_ends($row,$net) $x
}

# m1 to m4 stack
proc stack14 {x y} {
    centred metal1 $x $y 0.16 0.16
    centred via1 $x $y 0.13 0.13
    stack24 $x $y
}

# one MOS, its ring's right edge at x and its outer side on the row's line
proc mos {row x size source drain gate {bulk ""}} {
    global row_ref rail_list
    lassign $size cell wtot l nf
    set w [expr {double($wtot) / $nf}]
    set dir [direction $row]
    set pmos [string match pfet* $cell]
    set ring [expr {$w / 2 + ($pmos ? 0.915 : 0.87)}]
    set limit [expr {[string index $row end] eq "1" ? $::row_height : $::row_2_height - 1.1}]
    if {2 * $ring > $limit} { error "$cell with $w um fingers does not fit row $row" }
    set cy [expr {$row_ref($row) - $dir * $ring}]
    set name [string map {. _} "m[incr ::device_count]"]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$cell $name w $w l $l nf $nf \
        viagt [expr {$dir > 0 ? 100 : 0}] viagb [expr {$dir < 0 ? 100 : 0}]
    select cell $name
    set b [box values]
    set half_x [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set cx [expr {$x - $half_x + 0.18}]
    move_to $name $cx $cy
    set ring_x [expr {$half_x - 0.18}]
    set x0 [expr {$ring_x - 0.655}]
    set pitch [expr {2 * $x0 / $nf}]

    # sources to the outer bar, drains to the inner one
    set y_out [expr {$cy + $dir * ($w / 2 - 0.16)}]
    set y_in [expr {$cy - $dir * ($w / 2 - 0.16)}]
    set bar_out [expr {$cy + $dir * ($ring + 0.35)}]
    set bar_in [expr {$cy - $dir * ($ring + 0.35)}]
    set x_source [expr {$cx - $x0 - 0.5}]
    set x_drain [expr {$cx + $x0 + 0.5}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$cx - $x0 + $k * $pitch}]
        if {$k % 2 == 0} { set y $y_out; set bar $bar_out; set d $dir } else { set y $y_in; set bar $bar_in; set d [expr {-$dir}] }
        centred metal1 $sx $y 0.13 0.16
        centred via1 $sx $y 0.13 0.13
        rect metal2 [expr {$sx - 0.13}] [expr {$y - $d * 0.16}] [expr {$sx + 0.13}] $bar
    }
    set left [expr {$cx - $x0 - 0.13}]
    set right [expr {$cx + $x0 + 0.13}]
    rect metal2 [expr {min($left, $x_source - 0.19)}] [expr {$bar_out - 0.15}] [expr {max($right, $x_source + 0.19)}] [expr {$bar_out + 0.15}]
    rect metal2 [expr {min($left, $x_drain - 0.19)}] [expr {$bar_in - 0.15}] [expr {max($right, $x_drain + 0.19)}] [expr {$bar_in + 0.15}]
    stack24 $x_source $bar_out
    stack24 $x_drain $bar_in
    strap $row $source $x_source $bar_out
    strap $row $drain $x_drain $bar_in

    # gate heads joined, out on the left
    set head [expr {$w / 2 + ($pmos ? 0.205 : 0.16)}]
    set x_gate [expr {$cx - $x0 - 1.3}]
    foreach sign {1 -1} {
        rect metal1 [expr {$cx - $x0 - 0.5}] [expr {$cy + $sign * $head}] [expr {$cx + $x0 - $pitch / 2 + 0.2}] [expr {$cy + $sign * ($head + 0.23)}]
    }
    rect metal1 [expr {$cx - $x0 - 0.5}] [expr {$cy - $head - 0.23}] [expr {$cx - $x0 - 0.28}] [expr {$cy + $head + 0.23}]
    set y_gate [expr {$cy + $dir * ($head + 0.115)}]
    rect metal1 [expr {$x_gate - 0.16}] [expr {$y_gate - 0.115}] [expr {$cx - $x0 - 0.28}] [expr {$y_gate + 0.115}]
    stack14 $x_gate $y_gate
    strap $row $gate $x_gate $y_gate

    if {$bulk eq ""} { set bulk [expr {$pmos ? "vdd" : "vss"}] }
    set x1 [expr {$cx - $ring_x}]
    set x2 [expr {$cx + $ring_x}]
    set last [lindex $rail_list end]
    if {[lrange $last 0 1] eq [list $row $bulk]} {
        lset rail_list end 2 $x1
    } else {
        lappend rail_list [list $row $bulk $x1 $x2]
    }
    return [expr {$cx - $ring_x - 0.9}]
}

# a share of a device: W and fingers divided by parts
proc share {size parts} {
    lassign $size cell w l nf
    return [list $cell [expr {double($w) / $parts}] $l [expr {$nf / $parts}]]
}

proc switch_row {row x} {
    global ota_pair x_switch tgate_n tgate_p bank_switch bank_reset bank_inverter_n bank_inverter_p
    set s [expr {[half_of $row] eq "high" ? "p" : "n"}]
    set o [other $s]
    set tgates [list c25y$s bp$s p1d p1db  c13y$s vcmo p1d p1db  c13y$s bp$s p2d p2db  cina$s in$s p1d p1db \
        cina$s cina$o p2d p2db  cda$s bp$o p1d p1db  cda$s vcmo p2d p2db  cf1a$s vcmo p1d p1db  cf1a$s lp$o p2d p2db]

    # OTA input pair: cross quad with dummies, own well on the tail
    if {$s eq "p"} { lassign {xp foldp xn foldn} gate_1 drain_1 gate_2 drain_2 } else {
        lassign {xn foldn xp foldp} gate_1 drain_1 gate_2 drain_2 }
    set dummy [share $ota_pair [lindex $ota_pair 3]]
    set x [mos $row $x $dummy tail tail tail tail]
    set x [mos $row [expr {$x - 1}] [share $ota_pair 2] tail $drain_1 $gate_1 tail]
    set x [mos $row [expr {$x - 1}] [share $ota_pair 2] tail $drain_2 $gate_2 tail]
    set x [mos $row [expr {$x - 1}] $dummy tail tail tail tail]

    # X switches, bank switches, tgate nfets
    set x [mos $row [expr {$x - 3}] $x_switch x$s c25x$s p1]
    set x [mos $row [expr {$x - 1}] $x_switch x$s br$s p2]
    set x [mos $row [expr {$x - 1}] $x_switch vcmi br$s p1]
    foreach b {3 2 1 0} {
        set x [mos $row [expr {$x - 1}] $bank_switch br$s pl$b$s qcode$b]
        set x [mos $row [expr {$x - 1}] $bank_reset vcmi pl$b$s codeb$b$s]
    }
    foreach {a b en enb} $tgates {
        set x [mos $row [expr {$x - 1}] $tgate_n $b $a $en]
    }

    # tgate pfets, then the bank's inverters
    set x [expr {$x - 3}]
    foreach {a b en enb} $tgates {
        set x [mos $row [expr {$x - 1}] $tgate_p $b $a $enb]
    }
    foreach b {3 2 1 0} {
        set x [mos $row [expr {$x - 1}] $bank_inverter_p vdd codeb$b$s qcode$b]
    }
    set x [expr {$x - 3}]
    foreach b {3 2 1 0} {
        set x [mos $row [expr {$x - 1}] $bank_inverter_n vss codeb$b$s qcode$b]
    }

    # the OTA's sink gate filter, once, where row 1 is shorter than row 2
    if {$s eq "p"} { set x [resistor $row [expr {$x - 3}] $::ota_bias_filter 1 vbn vbq] }
    return $x
}

# row 2: this side's OTA output branch, mirrored about the band, then the CMFB
proc outer_row {row x} {
    global ota_tail ota_top ota_cascode_p ota_cascode_n ota_sink ota_cmfb_sink ota_load
    global ota_degeneration cmfb_n cmfb_p
    set s [expr {[half_of $row] eq "high" ? "p" : "n"}]
    set o [other $s]

    # fold sinks in a cross quad with the other side's, as the input pair
    set x [mos $row $x [share $ota_sink 2] s$s fold$s vbq]
    set x [mos $row [expr {$x - 1}] [share $ota_sink 2] s$o fold$o vbq]
    set x [mos $row [expr {$x - 1}] $ota_cmfb_sink vss fold$s cmfb]
    set x [mos $row [expr {$x - 1}] $ota_cascode_n fold$s bp$s vbnc]

    # output loads between the cascodes, at the output node
    set x [mim $row [expr {$x - 1.5}] $ota_load bp$s vss]
    set x [mim $row $x $ota_load bp$s vss]
    set x [mos $row [expr {$x - 2.5}] $ota_cascode_p top$s bp$s vbpc]
    set x [mos $row [expr {$x - 1}] $ota_top vdd top$s vbp]
    set x [mos $row [expr {$x - 1}] [share $ota_tail 2] vdd tail vbp]

    # degeneration resistors in halves of W, a cross quad as the sinks
    lassign $ota_degeneration w l
    set half [list [expr {$w / 2.0}] $l]
    set x [resistor $row [expr {$x - 3}] $half 0 vss s$s]
    set x [resistor $row $x $half 0 vss s$o]

    # CMFB nfets, pfets and capacitors
    set x [expr {$x - 3}]
    foreach {source drain gate} [list rb$s vcmo p1 rb$s bp$s p2 rt$s vbcm p1 rt$s cmfb p2] {
        set x [mos $row [expr {$x - 1}] $cmfb_n $source $drain $gate]
    }
    set x [expr {$x - 3}]
    foreach {source drain gate} [list rb$s vcmo p1b rb$s bp$s p2b] {
        set x [mos $row [expr {$x - 1}] $cmfb_p $source $drain $gate]
    }
    set x [expr {$x - 2}]
    foreach {top bottom} [list cmfb bp$s cmfb bp$s rt$s rb$s] {
        set x [mim $row $x 10 $top $bottom]
    }
    return $x
}

# square MIM with its right edge at x, plates strapped to their lines
proc mim {row x size top bottom} {
    set dir [direction $row]
    set half_x [expr {$size / 2.0 + 0.93}]
    set half_y [expr {$size / 2.0 + 0.2}]
    set cx [expr {$x - $half_x}]
    set cy [expr {$::row_ref($row) - $dir * ($half_y + 0.2)}]
    place sky130_fd_pr__cap_mim_m3_1 cm[incr ::device_count] $cx $cy w $size l $size
    strap $row $top [expr {$cx - 0.9}] [expr {$cy + $dir * ($size / 2.0 - 0.5)}]
    strap $row $bottom [expr {$cx + $size / 2.0 + 0.67}] [expr {$cy + $dir * $size / 2.0}]
    return [expr {$x - 2 * $half_x - 1.2}]
}

# res_high_po with its right edge at x, upright or turned to lie along the row. The generator keeps to
# its fixed widths unless wmin and wmax are given with w.
proc resistor {row x size turned end_1 end_2} {
    lassign $size w l
    set dir [direction $row]
    set name r[incr ::device_count]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $name w $w l $l wmin $w wmax $w
    if {$turned} {
        select cell $name
        clockwise 90
        select clear
    }
    select cell $name
    set b [box values]
    set half_x [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set half_y [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]
    set cx [expr {$x - $half_x}]
    set cy [expr {$::row_ref($row) - $dir * ($half_y + 0.2)}]
    move_to $name $cx $cy
    set head [expr {$l / 2.0 + 1.0}]
    if {$turned} {
        foreach net [list $end_1 $end_2] sign {-1 1} {
            set hx [expr {$cx + $sign * $head}]
            stack14 $hx $cy
            strap $row $net $hx $cy
        }
    } else {
        # end 1 on the outer head, end 2 on the inner one
        foreach net [list $end_1 $end_2] sign {1 -1} offset {-0.25 0.25} {
            set hx [expr {$cx + $offset * $w}]
            set hy [expr {$cy + $dir * $sign * $head}]
            stack14 $hx $hy
            strap $row $net $hx $hy
        }
    }
    return [expr {$x - 2 * $half_x - 0.9}]
}

# tap rings of each run of devices, joined on m1 and tied to their net
proc rails {} {
    global rail_list row_ref
    foreach rail $rail_list {
        lassign $rail row net x1 x2
        set y $row_ref($row)
        rect metal1 [expr {$x1 + 0.3}] [expr {$y - 0.2}] [expr {$x2 + 1.0}] [expr {$y + 0.03}]
        stack14 [expr {$x2 + 0.85}] [expr {$y - 0.085}]
        strap $row $net [expr {$x2 + 0.85}] [expr {$y - 0.085}]
    }
}

# lines beside the rows, joined at the far left from the table of joiners, or beside the array
proc lines {x_left x_right} {
    global line_ends band_nets bus_left right_joined joiners lines_1 lines_2

    # rows of each net's lines
    set nets {}
    foreach key [array names line_ends] {
        lassign [split $key ,] row net
        if {![info exists rows_of($net)]} { lappend nets $net; set rows_of($net) {} }
        lappend rows_of($net) $row
    }

    # joiner places: the table's, counted from the rows outward, and those beside the array
    set k 0
    foreach net $joiners {
        lappend xj($net) [expr {$x_left - $k * 0.8}]
        incr k
    }
    set x_far [expr {$x_left - ($k - 1) * 0.8}]
    set k 0
    foreach net $right_joined {
        lappend xj($net) [expr {$x_right + $k * 0.8}]
        incr k
    }
    foreach net $nets {
        set needs [expr {[llength $rows_of($net)] > 1 || $net in $band_nets}]
        if {$needs && ![info exists xj($net)]} { error "no joiner for $net" }
        if {!$needs && [info exists xj($net)]} { error "joiner for $net, which has one line" }
    }
    foreach net [array names xj] {
        if {$net ni $nets} { error "joiner for $net, which has no line" }
    }

    # lines, from the strap farthest left or the joiner to the strap farthest right
    set y_low 1e9
    set y_high -1e9
    foreach net $nets {
        foreach row $rows_of($net) {
            set xs $line_ends($row,$net)
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {[info exists xj($net)]} {
                set x1 [tcl::mathfunc::min $x1 {*}$xj($net)]
                set x2 [tcl::mathfunc::max $x2 {*}$xj($net)]
            }
            # room for a port label on a line with one strap
            set x1 [expr {min($x1, $x2 - 1.5)}]
            set y [line_y $row $net]
            set ::line_left($row,$net) [expr {$x1 - 0.25}]
            rect metal3 [expr {$x1 - 0.25}] [expr {$y - 0.2}] [expr {$x2 + 0.25}] [expr {$y + 0.2}]
            lappend ys($net) $y
            if {![info exists row_end($row)] || $x2 > $row_end($row)} { set row_end($row) $x2 }
            set y_low [expr {min($y_low, $y)}]
            set y_high [expr {max($y_high, $y)}]
        }
    }

    # shields over each row's length, out to the farthest joiner
    foreach row {low2 low1 high1 high2} {
        set list [expr {[string index $row end] eq "1" ? $lines_1 : $lines_2}]
        foreach k [lsearch -exact -all $list shield] {
            set y [expr {$::row_ref($row) + [direction $row] * (1.3 + $k * 0.8)}]
            rect metal3 [expr {$x_far - 0.25}] [expr {$y - 0.2}] [expr {$row_end($row) + 0.25}] [expr {$y + 0.2}]
            lappend ys(vss) $y
        }
    }

    # the band's vss bus out to the farthest vss joiner
    foreach half {low high} { lappend ys(vss) [bus_y $half vss] }
    set bus_left(vss) [tcl::mathfunc::min {*}$xj(vss)]

    # joiners: vss over the whole height of the lines, every other net over its own lines
    foreach net [array names xj] {
        if {$net eq "vss"} {
            set y1 $y_low
            set y2 $y_high
        } else {
            set y1 [tcl::mathfunc::min {*}$ys($net)]
            set y2 [tcl::mathfunc::max {*}$ys($net)]
        }
        foreach x $xj($net) {
            rect metal4 [expr {$x - 0.2}] [expr {$y1 - 0.25}] [expr {$x + 0.2}] [expr {$y2 + 0.25}]
            foreach y $ys($net) { via3 $x $y }
        }
    }
}

# band of buses between the halves, joined at the right end
proc band {} {
    global band_nets bus_width unit_pitch_x bus_left
    set x_join [expr {21 * $unit_pitch_x + 7.5}]
    set k 0
    foreach net $band_nets {
        # the shields share one joiner, left of the others
        set x [expr {$net eq "vss" ? $x_join - 0.8 : $x_join + $k * 0.8}]
        foreach half {low high} {
            set y [bus_y_at $half $k]
            rect metal3 [expr {$bus_left($net) - 0.25}] [expr {$y - $bus_width / 2}] [expr {$x + 0.25}] [expr {$y + $bus_width / 2}]
            via3 $x $y
        }
        incr k
    }
    set k 0
    foreach net $band_nets {
        if {$net ne "vss"} {
            set x [expr {$x_join + $k * 0.8}]
            rect metal4 [expr {$x - 0.2}] [bus_y low $net] [expr {$x + 0.2}] [bus_y high $net]
        }
        incr k
    }
    set x [expr {$x_join - 0.8}]
    rect metal4 [expr {$x - 0.2}] [bus_y_at low 0] [expr {$x + 0.2}] [bus_y_at high 0]
}

# a label on one of the net's lines
proc line_label {net} {
    global line_left
    foreach row {high1 low1 high2 low2} {
        if {[info exists line_left($row,$net)]} {
            set x [expr {$line_left($row,$net) + 0.6}]
            set y [line_y $row $net]
            box [snapped $x] [snapped [expr {$y - 0.1}]] [snapped [expr {$x + 0.2}]] [snapped [expr {$y + 0.1}]]
            label $net c metal3
            return
        }
    }
    error "no line for $net"
}

# ports, then the OTA's inner nets under their schematic names, which benches read on the extracted netlist
proc ports {} {
    set k 0
    foreach net {inp inn bpp bpn lpp lpn qcode0 qcode1 qcode2 qcode3 p1 p1d p2 p2d p1b p1db p2b p2db
                 vcmi vcmo vbp vbpc vbnc vbn vbcm vdd vss} {
        line_label $net
        port make [incr k]
    }
    foreach net {tail foldp foldn topp topn sp sn vbq} { line_label $net }
}

# band and row positions
set device_count 0
set rail_list {}
set small_low [expr {5 * $unit_pitch_y + $small_row_gap}]
set band_low [expr {$small_low + $band_margin}]
set band_high [expr {$band_low + 2 * [llength $band_nets] * $bus_pitch + 0.8}]
set small_high [expr {$band_high + $band_margin}]
foreach half {high low} dir {1 -1} band_edge [list $band_high $band_low] {
    set row_ref(${half}1) [expr {$band_edge + $dir * (1.5 + $row_height)}]
    set last_1 [expr {$row_ref(${half}1) + $dir * (1.3 + ([llength $lines_1] - 1) * 0.8)}]
    set row_ref(${half}2) [expr {$last_1 + $dir * (0.5 + $row_2_height)}]
}

# drawing
capacitor_array
set x_right [expr {-8.0 - [llength $right_joined] * 0.8}]
set start [expr {$x_right - 2.5}]
foreach row {high1 low1 high2 low2} {
    set left($row) [expr {[string index $row end] eq "1" ? [switch_row $row $start] : [outer_row $row $start]}]
}
rails
lines [expr {min($left(high1), $left(low1), $left(high2), $left(low2)) - 2}] $x_right
band
ports

select top cell
cellname delete (UNNAMED)
writeall force
gds write int_bp.gds
quit -noprompt

# CROSS-COUPLED PAIR
set pair_nmos_units 8          ;# two-finger units a device
set pair_pmos_units 16
set pair_finger 5.0            ;# um, every finger of both pairs
set pair_pitch 0.96            ;# unit pitch, the outer stripes shared
set pair_stripe 0.34           ;# metal1 and metal2 over each stripe
set pair_coupling 22.0         ;# um, side of each coupling MIM
set pair_bias_length 3.2       ;# um, res_high_po_0p69

# y places, um
set pair_pmos_y 7.5            ;# PMOS row centre
set pair_nmos_y 19.4           ;# NMOS row centre
set pair_cap_y 38.6            ;# MIM centres
set pair_resistor_y 5.0        ;# bias resistor centres

# x places from the axis, um
set pair_strip_x {2.0 24.9}    ;# tank strips on metal5
set pair_strip_m4 19.3         ;# outer edge of the strips' metal4
set pair_bus_reach 18.5        ;# zone buses run out to here under their own strip
set pair_gate_x 20.3           ;# PMOS gate lines, metal4
set pair_resistor_x 22.5
set pair_edge 25.2

# buses from the row centre
set pair_bus_y {2.64 5.74}     ;# zone buses above and below each row
set pair_source_half 2.2       ;# source bus on metal3 over the row's middle

# generator's gate pads at l = 0.15, poly and metal1 spans above the finger centre
set pair_pad {
    sky130_fd_pr__nfet_01v8 {2.61 2.94 2.66 2.89}
    sky130_fd_pr__pfet_01v8 {2.655 2.985 2.705 2.935}
}

# kit device centred on x, y
proc pair_device {name model x y args} {
    lassign [device $name $model 0 0 {*}$args] x1 y1 x2 y2
    select cell $name
    set dx [expr {$x - ($x2 - $x1) / 2}]
    set dy [expr {$y - ($y2 - $y1) / 2}]
    move [expr {$dx < 0 ? "w" : "e"}] [um [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [um [expr {abs($dy)}]]
    select clear
}

# via2 on a 0.34 um stripe, narrower than the stack's inset allows
proc pair_via2 {path x1 y1 x2 y2 times} {
    rect via2 $x1 $y1 $x2 $y2
    note $path cuts via2 count [cuts_in 2 [expr {$x2 - $x1}] [expr {$y2 - $y1}]] times $times
}

# tap ring in li only, crossed freely by metal1
proc pair_ring {tap contact x1 y1 x2 y2} {
    set t 0.29
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $t}] $x1 [expr {$y2 - $t}] $x2 $y2] {
        rect $tap $a $b $c $d
        rect li $a [expr {$b + 0.06}] $c [expr {$d - 0.06}]
        rect $contact [expr {$a + 0.4}] [expr {$b + 0.06}] [expr {$c - 0.4}] [expr {$d - 0.06}]
    }
    foreach {a b c d} [list $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$x2 - $t}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect li [expr {$a + 0.06}] $b [expr {$c - 0.06}] $d
        rect $contact [expr {$a + 0.06}] [expr {$b + 0.4}] [expr {$c - 0.06}] [expr {$d - 0.4}]
    }
}

# ROW
# Two-finger units alternate a b a b between dummy units. Each unit's middle stripe is its drain,
# so that neighbouring units share their sources. Turned by 180 degrees the row maps a onto b.
proc pair_row {prefix model y units paths} {
    global pair_finger pair_pitch pair_stripe pair_pad pair_bus_y pair_source_half
    lassign $paths path_a path_b path_source
    lassign [dict get $pair_pad $model] poly_in poly_out pad_in pad_out
    set n [expr {2 * $units + 2}]
    set half_finger [expr {$pair_finger / 2}]
    set half_stripe [expr {$pair_stripe / 2}]
    set step [expr {$pair_pitch / 2}]
    set bar_in [expr {$pad_out + 0.14}]
    set bar_out [expr {$bar_in + 0.4}]
    set bus_in [lindex $pair_bus_y 0]

    # units, straps and gate stubs
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {($i - ($n - 1) / 2.0) * $pair_pitch}]
        pair_device $prefix$i $model $x $y w $pair_finger l 0.15 nf 2 guard 0
        # dummy, gates tied to the sources
        if {$i == 0 || $i == $n - 1} {
            rect m1 [expr {$x - $half_stripe}] [expr {$y + $half_finger - 0.2}] [expr {$x + 0.385}] [expr {$y + $pad_out}]
            rect m1 [expr {$x - 0.385}] [expr {$y - $pad_out}] [expr {$x + $half_stripe}] [expr {$y - $half_finger + 0.2}]
            continue
        }

        # The generator contacts the left gate below and the right gate on top. A poly strap joins
        # them below for a and on top for b, so that each device needs one bar.
        set side [expr {$i % 2 == 1 ? -1 : 1}]
        set near [expr {$y + $side * $poly_in}]
        set far [expr {$y + $side * $poly_out}]
        rect poly [expr {$x + $side * 0.08}] $near [expr {$x - $side * 0.315}] $far
        rect poly [expr {$x - $side * 0.165}] [expr {$y + $side * $half_finger}] [expr {$x - $side * 0.315}] $far
        rect m1 [expr {$x + $side * 0.095}] [expr {$y + $side * $pad_in}] [expr {$x + $side * 0.385}] \
            [expr {$y + $side * ($bar_in + 0.05)}]

        # unused pad, widened to metal1's minimum area
        rect m1 [expr {$x - $side * 0.015}] [expr {$y - $side * $pad_in}] [expr {$x - $side * 0.465}] [expr {$y - $side * $pad_out}]
    }

    # stripes
    set sources [expr {2 * $units + 1}]
    set counted [dict create a 0 b 0 source 0]
    for {set j 0} {$j <= 2 * $n} {incr j} {
        set x [expr {($j - $n) * $step}]
        set unit [expr {($j - 1) / 2}]
        if {$j % 2 == 1 && $unit > 0 && $unit < $n - 1} {
            # drain stripe to its device's bus
            set bus [lindex {bottom top} [expr {$unit % 2}]]
            set device [lindex {b a} [expr {$unit % 2}]]
            set path [expr {[dict get $counted $device] == 0 ? [set path_$device] : ""}]
            dict incr counted $device
            set sign [expr {$bus eq "top" ? 1 : -1}]
            set edge [expr {$y + $sign * $half_finger}]
            wire $path m2 [expr {$x - $half_stripe}] $edge [expr {$x + $half_stripe}] [expr {$y + $sign * $bus_in}] y $units
            rect m2 [expr {$x - $half_stripe}] $edge [expr {$x + $half_stripe}] [expr {$y + $sign * ($bus_in + 0.3)}]
        } else {
            set active [expr {$j % 2 == 0 && $j >= 2 && $j <= 2 * $n - 2}]
            set path [expr {$active && [dict get $counted source] == 0 ? $path_source : ""}]
            if {$active} {
                dict incr counted source
            }
            pair_via2 $path [expr {$x - 0.14}] [expr {$y - $pair_source_half + 0.025}] [expr {$x + 0.14}] \
                [expr {$y + $pair_source_half - 0.025}] $sources
        }
        set times [expr {$j % 2 == 1 ? $units : $sources}]
        stack $path 1 2 [expr {$x - $half_stripe}] [expr {$y - $half_finger}] [expr {$x + $half_stripe}] [expr {$y + $half_finger}] $times
        wire $path m1 [expr {$x - $half_stripe}] [expr {$y - $half_finger}] [expr {$x + $half_stripe}] [expr {$y + $half_finger}] y $times 1
        note $path cuts mcon count [cuts_in 0 0.17 [expr {$pair_finger - 0.12}]] times $times
    }

    # gate bars over the pads, b on top and a below
    set first [expr {(1 - ($n - 1) / 2.0) * $pair_pitch}]
    set bars {}
    foreach sign {1 -1} {
        set y1 [expr {$y + $sign * $bar_in}]
        set y2 [expr {$y + $sign * $bar_out}]
        rect m1 [expr {$first - 0.5}] $y1 [expr {-$first + 0.5}] $y2
        lappend bars [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    }
    return $bars
}

proc draw_pair {} {
    global pair_nmos_units pair_pmos_units pair_pitch pair_coupling pair_bias_length \
        pair_pmos_y pair_nmos_y pair_cap_y pair_resistor_y pair_strip_x pair_strip_m4 pair_bus_reach \
        pair_gate_x pair_resistor_x pair_edge pair_bus_y pair_source_half
    cellname create pair
    load pair
    lassign $pair_strip_x strip_in strip_out
    lassign $pair_bus_y bus_in bus_out
    set nmos_end [expr {($pair_nmos_units + 0.5) * $pair_pitch + 0.625}]
    set pmos_end [expr {($pair_pmos_units + 0.5) * $pair_pitch + 0.625}]
    set bottom [expr {$pair_pmos_y - $bus_out}]
    set top [expr {$pair_cap_y + $pair_coupling / 2 + 0.2}]
    set band [list [expr {$pair_nmos_y + $bus_out + 0.4}] [expr {$pair_cap_y - $pair_coupling / 2 - 0.54}]]

    # TANK STRIPS
    # tankp on the left, tankn on the right. Their metal4 stops below the MIMs' top plates.
    foreach sign {-1 1} {
        set x1 [expr {$sign * $strip_in}]
        stack "" 4 5 $x1 $bottom [expr {$sign * $pair_strip_m4}] [lindex $band 1]
        rect m5 $x1 $bottom [expr {$sign * $strip_out}] $top
    }
    pin tankp m5 -$strip_out [expr {$top - 1.0}] -$strip_in $top
    pin tankn m5 $strip_in [expr {$top - 1.0}] $strip_out $top

    # ZONE BUSES
    set zones [list \
        pair_ndrain_p $pair_nmos_y 1 $nmos_end pair_ndrain_n $pair_nmos_y -1 $nmos_end \
        pair_pdrain_p $pair_pmos_y 1 $pmos_end pair_pdrain_n $pair_pmos_y -1 $pmos_end]
    foreach {path y sign end} $zones {
        # tankp above each row, tankn below
        set y1 [expr {$y + $sign * $bus_in}]
        set y2 [expr {$y + $sign * $bus_out}]
        set side [expr {-$sign}]
        wire $path m5 [expr {$side * $strip_in}] $top [expr {$side * $strip_out}] [expr {($y1 + $y2) / 2}] y
        stack $path 3 5 [expr {$side * $strip_in}] $y1 [expr {$side * $pair_bus_reach}] $y2
        wire $path m3 [expr {$sign * ($end + 0.2)}] $y1 [expr {$side * $strip_in}] $y2 x 1 1

        # Metal2 stops 0.2 um short of the far edge, since over 3 um wide it would need 0.28 um
        # to the source stripes.
        stack $path 2 3 [expr {$sign * ($end + 0.2)}] $y1 [expr {$side * $pair_bus_reach}] [expr {$y2 - $sign * 0.2}]
    }

    # MIM bottom plates to the strips
    foreach sign {-1 1} {
        rect m3 [expr {$sign * 1.07}] [lindex $band 0] [expr {$sign * ($pair_coupling / 2 + 13.86)}] [expr {[lindex $band 1] + 0.44}]
        stack "" 3 4 [expr {$sign * $strip_in}] [lindex $band 0] [expr {$sign * $pair_strip_m4}] [lindex $band 1]
    }

    # TAIL
    # The line runs on over the tankp bus, since stopping at the source bus left tankn with about
    # 1 fF more than tankp in the extraction.
    set source [list [expr {$pair_pmos_y - $pair_source_half}] [expr {$pair_pmos_y + $pair_source_half}]]
    wire pair_source_p m4 -1.5 0 1.5 $pair_pmos_y y
    rect m4 -1.5 $pair_pmos_y 1.5 [expr {$pair_pmos_y + $bus_out}]
    pin tail m4 -1.5 0 1.5 1.0
    stack pair_source_p 3 4 -1.5 [lindex $source 0] 1.5 [lindex $source 1]
    wire pair_source_p m3 0 [lindex $source 0] $pmos_end [lindex $source 1] x 2 1
    rect m3 [expr {-$pmos_end - 0.8}] [lindex $source 0] [expr {$pmos_end + 0.8}] [lindex $source 1]

    # VSS
    set source [list [expr {$pair_nmos_y - $pair_source_half}] [expr {$pair_nmos_y + $pair_source_half}]]
    wire pair_source_n m3 $nmos_end [lindex $source 0] $pair_edge [lindex $source 1] x 2
    wire pair_source_n m3 0 [lindex $source 0] $nmos_end [lindex $source 1] x 2 1
    rect m3 -$pair_edge [lindex $source 0] $pair_edge [lindex $source 1]
    pin vss m3 -$pair_edge [lindex $source 0] [expr {1.0 - $pair_edge}] [lindex $source 1]
    pin vss m3 [expr {$pair_edge - 1.0}] [lindex $source 0] $pair_edge [lindex $source 1]

    # ROWS
    # a is xmn1 and xmp1, b is xmn2 and xmp2
    set nmos_bars [pair_row xn sky130_fd_pr__nfet_01v8 $pair_nmos_y $pair_nmos_units \
        {pair_ndrain_p pair_ndrain_n pair_source_n}]
    set pmos_bars [pair_row xp sky130_fd_pr__pfet_01v8 $pair_pmos_y $pair_pmos_units \
        {pair_pdrain_p pair_pdrain_n pair_source_p}]

    # NMOS gate bars to the zone buses
    set x [expr {$pair_nmos_units * $pair_pitch}]
    foreach bar $nmos_bars {
        stack "" 1 2 -$x [lindex $bar 0] $x [lindex $bar 1]
    }

    # GUARD RINGS
    set ring [expr {$pmos_end + 0.79}]
    set ring_y 3.3
    pair_ring nsd nsc -$ring [expr {$pair_pmos_y - $ring_y - 0.29}] $ring [expr {$pair_pmos_y + $ring_y + 0.29}]
    set well [expr {$ring + 0.4}]
    rect nwell -$well [expr {$pair_pmos_y - $ring_y - 0.69}] $well [expr {$pair_pmos_y + $ring_y + 0.69}]

    # p-tap ring around both rows
    set outer [expr {$well + 0.79}]
    set low [expr {$pair_pmos_y - $ring_y - 1.48}]
    set high [expr {$pair_nmos_y + $ring_y + 0.29}]
    pair_ring psd psc -$outer $low $outer $high

    # A second middle bar puts a p-tap bar under every zone bus, for equal loads on the tank nodes.
    foreach middle [list [expr {$pair_pmos_y + $ring_y + 1.19}] [expr {$pair_nmos_y - $ring_y - 0.29}]] {
        rect psd -$outer $middle $outer [expr {$middle + 0.29}]
        rect li -$outer [expr {$middle + 0.06}] $outer [expr {$middle + 0.23}]
        rect psc [expr {-$outer + 0.5}] [expr {$middle + 0.06}] [expr {$outer - 0.5}] [expr {$middle + 0.23}]
    }

    # ring ties
    foreach sign {-1 1} {
        set x [expr {$sign * ($ring - 0.145)}]
        stack "" 0 3 [expr {$x - 0.3}] [expr {$pair_pmos_y - 2.0}] [expr {$x + 0.3}] [expr {$pair_pmos_y + 2.0}]
        set x [expr {$sign * ($outer - 0.145)}]
        stack "" 0 3 [expr {$x - 0.3}] [expr {$pair_nmos_y - 2.0}] [expr {$x + 0.3}] [expr {$pair_nmos_y + 2.0}]
    }

    # COUPLING CAPACITORS
    # xcc1 is mirrored so that both bottom plate contacts face the axis.
    set x [expr {$pair_coupling / 2 + 1.995}]
    pair_device xcc2 sky130_fd_pr__cap_mim_m3_1 -$x $pair_cap_y w $pair_coupling l $pair_coupling
    pair_device xcc1 sky130_fd_pr__cap_mim_m3_1 $x $pair_cap_y w $pair_coupling l $pair_coupling
    select cell xcc1
    sideways
    select clear

    # PMOS GATES
    # gaten from the top bar on the left, gatep from the bottom bar on the right
    set plate [expr {$pair_cap_y - $pair_coupling / 2 + 0.5}]
    set head [expr {$pair_resistor_y + 3.0}]
    set low [expr {[lindex $pmos_bars 1 0] - 0.3}]
    foreach sign {-1 1} bar [list [lindex $pmos_bars 0] [lindex $pmos_bars 1]] name {xrb2 xrb1} {
        set x [expr {$sign * $pair_gate_x}]
        set y [expr {[lindex $bar 0] + 0.2}]
        rect m1 [expr {-$sign * $pmos_end}] [lindex $bar 0] $x [lindex $bar 1]
        stack "" 1 4 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
        rect m4 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $plate

        # bias resistor, gate end up
        set resistor [expr {$sign * $pair_resistor_x}]
        pair_device $name sky130_fd_pr__res_high_po_0p69 $resistor $pair_resistor_y l $pair_bias_length guard 0
        stack "" 1 4 [expr {$resistor - 0.295}] [expr {$head - 0.5}] [expr {$resistor + 0.295}] [expr {$head + 0.5}]
        rect m4 $x [expr {$head - 0.5}] $resistor [expr {$head + 0.5}]
        rect m1 [expr {$resistor - 0.295}] 0.3 [expr {$resistor + 0.295}] [expr {$pair_resistor_y - 2.0}]
    }

    # BIAS AND SUPPLY PINS
    # pbias runs on metal1, since on metal2 beside the tankn bus it gave tankn 2.6 fF more than
    # tankp in the extraction.
    rect m1 -$pair_resistor_x 0.3 $pair_resistor_x 0.7
    stack "" 1 2 4.0 0.2 5.0 0.8
    pin pbias m2 4.0 0 5.0 0.8

    # No device of the pair uses vdd, so its port is a labelled stub for the level above.
    pin vdd m2 -5.0 0 -4.0 0.5
}

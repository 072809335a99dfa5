# DRAWING
# Coordinates are in um on the 5 nm grid. Every block has x = 0 on the tank's axis.

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
}

proc tag {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
}

# DEVICES
# The kit's generator draws every device. The instance's lower left corner lands on (x, y).
proc device {name model x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$model $name {*}$args
    return [device_box $name]
}

proc device_box {name} {
    select cell $name
    set box [box values]
    select clear
    return [lmap value $box {expr {$value * 0.005}}]
}

# WIRING RECORD
# Each piece of metal and each via array on a named current path is recorded as it is drawn.
# scripts/wiring.py turns the record into series resistance, line inductance and current density.
set record {}

proc note {path kind layer args} {
    global record
    if {$path ne ""} {
        lappend record [list $path $kind $layer {*}$args]
    }
}

# Metal on a path. The current runs along x or y; times counts identical copies in parallel,
# and distributed marks a stripe that collects its current evenly along its length. A list of
# layers (such as {m4 m5}) draws them all, carrying the current side by side.
proc wire {path layers x1 y1 x2 y2 along {times 1} {distributed 0}} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
    set layer [join $layers +]
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    set length [expr {$along eq "x" ? $dx : $dy}]
    set width [expr {$along eq "x" ? $dy : $dx}]
    note $path line $layer length $length width $width times $times distributed $distributed \
        box [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Via arrays, level 0 being li. Magic draws a contact as an area and cuts squares into it,
# so each area is inset by what its metals need beyond the cut's own border.
set contact_of {mcon via1 via2 via3 via4}
set metal_of {li m1 m2 m3 m4 m5}
set contact_inset {0.06 0.04 0.05 0.04 0.13}
# border, cut and space of Magic's squares rule for each contact
set contact_squares {{0 0.17 0.19} {0.055 0.15 0.17} {0.04 0.2 0.2} {0.06 0.2 0.2} {0.19 0.8 0.8}}

proc cuts_in {level width height} {
    global contact_squares
    lassign [lindex $contact_squares $level] border cut space
    set across [expr {int(floor(($width - 2 * $border + $space) / ($cut + $space) + 1e-9))}]
    set along [expr {int(floor(($height - 2 * $border + $space) / ($cut + $space) + 1e-9))}]
    return [expr {max($across, 0) * max($along, 0)}]
}

proc stack {path from to xa ya xb yb {times 1}} {
    global contact_of metal_of contact_inset
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]
    set y2 [expr {max($ya, $yb)}]
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metal_of $level] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [lindex $contact_inset $level]
        set contact [lindex $contact_of $level]
        rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        set cuts [cuts_in $level [expr {$x2 - $x1 - 2 * $inset}] [expr {$y2 - $y1 - 2 * $inset}]]
        if {$cuts < 1} {
            error "stack on $path: no $contact cut fits in [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um"
        }
        note $path cuts $contact count $cuts times $times
    }
}

proc write_record {file} {
    global record
    set out [open $file w]
    puts $out "\["
    set rows {}
    foreach entry $record {
        set fields [list "\"path\": \"[lindex $entry 0]\"" "\"kind\": \"[lindex $entry 1]\"" "\"layer\": \"[lindex $entry 2]\""]
        foreach {key value} [lrange $entry 3 end] {
            if {$key eq "box"} {
                lappend fields "\"box\": \[[join $value {, }]\]"
            } else {
                lappend fields "\"$key\": $value"
            }
        }
        lappend rows "  {[join $fields {, }]}"
    }
    puts $out [join $rows ",\n"]
    puts $out "\]"
    close $out
}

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

# CAP BANK
set bank_fixed 14.4                  ;# um, side of each fixed MIM
set bank_sides {10.0 14.22 20.19 28.63}   ;# um, MIM side of bits 0 to 3
set bank_fingers {11 15 25 45}       ;# switch fingers of bits 0 to 3
# Bit 0's fingers stay above 5 um. With fingers of 4.1 um, in another model bin, its flat
# extracted unit Q fell by 0.3 at ss_hot and by 6 at ff_cold.
set bank_widths {5.73 6.0 7.2 8.0}   ;# um, switch finger width
set bank_pulldowns {1.0 2.0 4.0 {4.0 4.0}}   ;# um, xd finger width, one row a finger
set bank_gap 1.6                     ;# um between MIM rows
set bank_order {0 2 fixn fixp 3 1}   ;# rows from the bottom, the feed between the fixed MIMs
set bank_inner 8.7                   ;# um from the axis to each MIM
set bank_collect 2.0                 ;# um at most of a stripe's end under metal3
set bank_long_x 6.5                  ;# um from the axis to each xr
set bank_pitch 0.48                  ;# switch finger pitch the generator draws

# Places a generated device with its box centred on x, y, turned a quarter clockwise and
# then mirrored left to right as asked.
proc bank_device {name model x y turn mirror args} {
    device $name $model 0 0 {*}$args
    select cell $name
    if {$turn} {
        clockwise 90
    }
    if {$mirror} {
        sideways
    }
    set box [device_box $name]
    select cell $name
    move to [um [expr {$x - ([lindex $box 2] - [lindex $box 0]) / 2}]] \
        [um [expr {$y - ([lindex $box 3] - [lindex $box 1]) / 2}]]
    select clear
}

# A MIM with its bottom plate's contact strip facing the axis, its box at x, y
proc bank_mim {name side x y size} {
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $size l $size
    if {$side > 0} {
        select cell $name
        sideways
        select clear
    }
}

# A metal1 to metal2 join centred on x, y
proc bank_join {x y {width 0.34}} {
    stack "" 1 2 [expr {$x - $width / 2}] [expr {$y - 0.2}] [expr {$x + $width / 2}] [expr {$y + 0.2}]
}

# The kit's MIM model is a bare capacitor, so its bottom plate and top contacts are recorded on
# the path to its top plate. The generator's contact array covers the plate but 0.2 um a side,
# and its cuts follow via3's rule, as the kit's own MIM model counts them.
proc bank_plates {path side} {
    note $path line m3 length $side width $side times 1 distributed 1
    note $path cuts via3 count [cuts_in 3 [expr {$side - 0.4}] [expr {$side - 0.4}]] times 1
}

# mcon squares the generator puts on one stripe
proc bank_mcon {width} {
    return [expr {int(floor(($width - 0.12 + 0.19) / 0.36 + 1e-9))}]
}

proc draw_cap_bank {} {
    global bank_fixed bank_sides bank_fingers bank_widths bank_pulldowns bank_gap bank_order bank_inner \
        bank_collect bank_long_x bank_pitch
    cellname create cap_bank
    load cap_bank
    set inner $bank_inner
    set column [tcl::mathfunc::max $bank_fixed {*}$bank_sides]
    set edge [expr {$inner + $column + 0.2}]
    set plane [expr {$inner + 0.195}]
    set left -$edge

    # FLOORPLAN
    # A MIM's box is its bottom plate, 0.2 beyond the cap, plus the generator's contact strip
    # on the side of the axis. The bank is fed from its middle, between the fixed MIMs, with
    # the two largest bits beside them.
    set y $bank_gap
    foreach name $bank_order {
        set side [expr {[string is integer $name] ? [lindex $bank_sides $name] : $bank_fixed}]
        dict set rows $name $y
        dict set row_tops $name [expr {$y + $side + 0.4}]
        set y [expr {$y + $side + 0.4 + $bank_gap}]
    }
    set top $y
    set feed [expr {[dict get $row_tops fixn] + $bank_gap / 2}]

    # TANK PLANES
    # Magic cannot stack via4 on a MIM contact, so the via4 arrays sit where a plane's metal4
    # has no MIM below, in the gap below each row and above the last.
    set below 0.1
    foreach name $bank_order {
        dict set zones $name [list $below [expr {[dict get $rows $name] + 0.3}]]
        set below [expr {[dict get $row_tops $name] - 0.3}]
    }
    lappend spans {*}[dict values $zones] [list $below [expr {$top - 0.1}]]
    foreach side {-1 1} name {tankp tankn} {
        rect m4 [expr {$side * $edge}] 0 [expr {$side * $plane}] $top
        rect m5 [expr {$side * $edge}] 0 [expr {$side * $plane}] $top
        pin $name m5 [expr {$side * $edge}] [expr {$feed - 1.0}] [expr {$side * $plane}] [expr {$feed + 1.0}]
        foreach span $spans {
            stack "" 4 5 [expr {$side * $edge}] [lindex $span 0] [expr {$side * $plane}] [lindex $span 1]
        }
    }

    # FIXED MIMS
    # xcfixp on the left of the top row and xcfixn on the right of the row below. Each bottom
    # plate crosses the axis and lands on the far plane through via3 and via4 arrays.
    set c $bank_fixed
    foreach side {-1 1} name {xcfixp xcfixn} row {fixp fixn} half {p n} {
        set y [dict get $rows $row]
        set middle [expr {$y + $c / 2 + 0.2}]
        bank_mim $name $side [expr {$side < 0 ? -$inner - $c - 0.2 : $inner - 1.66}] $y $c
        if {$column - $c > 1.6} {
            stack "" 4 5 [expr {$side * $edge}] [expr {$y + 0.4}] [expr {$side * ($inner + $c + 0.1)}] [expr {$y + $c}]
        }
        set path bank_fixed_${half}_top
        wire $path {m4 m5} [expr {$side * $edge}] $middle [expr {$side * $plane}] $feed y
        bank_plates $path $c
        lassign [dict get $zones $row] low high
        stack $path 4 5 [expr {$side * $edge}] $low [expr {$side * $plane}] $high 2

        set path bank_fixed_${half}_bottom
        set far [expr {-$side * $edge}]
        wire $path m3 [expr {$side * $inner}] $y [expr {-$side * $inner}] [expr {$y + $c + 0.4}] x
        rect m3 [expr {-$side * $inner}] $y $far [expr {$y + $c + 0.4}]
        set x1 [expr {-$side * ($inner + 0.6)}]
        set x2 [expr {$far + $side * 0.2}]
        stack $path 3 4 $x1 [expr {$y + 0.2}] $x2 [expr {$y + $c + 0.2}]
        stack $path 4 5 $x1 [expr {$y + 0.4}] $x2 [expr {$y + $c}]
        wire $path {m4 m5} $far $middle [expr {-$side * $plane}] $feed y
    }

    # BITS
    set vss_rail [list $left [expr {$left + 1.1}]]
    set vdd_rail [list [expr {$left + 1.4}] [expr {$left + 2.5}]]
    for {set k 0} {$k < 4} {incr k} {
        set s [lindex $bank_sides $k]
        set nf [lindex $bank_fingers $k]
        set w [lindex $bank_widths $k]
        set y [dict get $rows $k]
        set pulldowns [lindex $bank_pulldowns $k]
        set stripes [expr {($nf + 1) / 2}]

        # UNIT MIMS
        # The via4 arrays in the gaps below and above a MIM are alike, so the one below is
        # recorded twice.
        foreach side {-1 1} half {p n} {
            set middle [expr {$y + $s / 2 + 0.2}]
            bank_mim xc$k$half $side [expr {$side < 0 ? -$inner - $s - 0.2 : $inner - 1.66}] $y $s
            if {$column - $s > 1.6} {
                stack "" 4 5 [expr {$side * $edge}] [expr {$y + 0.4}] [expr {$side * ($inner + $s + 0.1)}] [expr {$y + $s}]
            }
            set path bank_top_$half$k
            wire $path {m4 m5} [expr {$side * $edge}] $middle [expr {$side * $plane}] $feed y
            bank_plates $path $s
            lassign [dict get $zones $k] low high
            stack $path 4 5 [expr {$side * $edge}] $low [expr {$side * $plane}] $high 2
        }

        # CONTROL LINES
        # vss, bandb and band upwards, from the left edge to the switch
        set rows_d [llength $pulldowns]
        set first [expr {$y + 0.6}]
        set vss_y [expr {$first + 1.5 * ($rows_d - 1) + 0.75}]
        set bandb_y [expr {$vss_y + 0.75}]
        set band_y [expr {$bandb_y + 0.75}]
        set reach [expr {$w / 2 + 1.8}]
        set xp [expr {$left + 3.9}]
        set xn [expr {$xp + 2.41}]
        rect m2 $left [expr {$vss_y - 0.2}] $reach [expr {$vss_y + 0.2}]
        rect m2 [expr {$xp + 0.9}] [expr {$bandb_y - 0.2}] [expr {$bank_long_x - 0.315}] [expr {$bandb_y + 0.2}]
        rect m2 $left [expr {$band_y - 0.2}] $reach [expr {$band_y + 0.2}]
        stack "" 1 2 [lindex $vss_rail 0] [expr {$vss_y - 0.2}] [lindex $vss_rail 1] [expr {$vss_y + 0.2}]
        pin band$k m2 $left [expr {$band_y - 0.2}] [expr {$left + 0.6}] [expr {$band_y + 0.2}]
        if {$k == 0} {
            pin vss m2 $left [expr {$vss_y - 0.2}] [expr {$left + 0.6}] [expr {$vss_y + 0.2}]
        }
        lappend vss_ys $vss_y
        lappend bandb_ys $bandb_y

        # INVERTER
        # xi{k}p beside the vdd rail and xi{k}n to its right, each in its own tap ring
        set yi $bandb_y
        bank_device xi${k}p sky130_fd_pr__pfet_01v8 $xp $yi 0 0 w 0.84 l 0.15 nf 1 guard 1
        bank_device xi${k}n sky130_fd_pr__nfet_01v8 $xn $yi 0 0 w 0.42 l 0.15 nf 1 guard 1

        # gates up to band, the unused lower pads grown to the minimum area
        rect m1 [expr {$xp - 0.145}] [expr {$yi + 0.625}] [expr {$xn + 0.145}] [expr {$yi + 0.855}]
        rect m1 [expr {$xn - 0.145}] [expr {$yi + 0.37}] [expr {$xn + 0.145}] [expr {$yi + 0.855}]
        stack "" 1 2 [expr {$xn - 0.3}] [expr {$band_y - 0.2}] [expr {$xn + 0.3}] [expr {$band_y + 0.2}]
        rect m1 [expr {$xp - 0.145}] [expr {$yi - 1.005}] [expr {$xp + 0.145}] [expr {$yi - 0.625}]
        rect m1 [expr {$xn - 0.145}] [expr {$yi - 0.75}] [expr {$xn + 0.145}] [expr {$yi - 0.37}]

        # drains to bandb
        rect m1 [expr {$xp + 0.105}] [expr {$yi - 0.15}] [expr {$xn - 0.105}] [expr {$yi + 0.15}]
        stack "" 1 2 [expr {$xp + 0.9}] [expr {$yi - 0.2}] [expr {$xn - 0.9}] [expr {$yi + 0.2}]

        # sources and tap rings to the supplies
        rect m1 [lindex $vdd_rail 0] [expr {$yi - 0.15}] [expr {$xp - 0.105}] [expr {$yi + 0.15}]
        stack "" 0 1 [expr {$xp - 0.935}] [expr {$yi - 0.6}] [expr {$xp - 0.645}] [expr {$yi + 0.6}]
        rect m1 [expr {$xn + 0.105}] [expr {$yi - 0.15}] [expr {$xn + 0.935}] [expr {$yi + 0.15}]
        stack "" 0 1 [expr {$xn + 0.645}] [expr {$yi - 0.6}] [expr {$xn + 0.935}] [expr {$yi + 0.6}]
        rect m1 [expr {$xn + 0.645}] [expr {$vss_y - 0.2}] [expr {$xn + 0.935}] $yi
        stack "" 1 2 [expr {$xn + 0.645}] [expr {$vss_y - 0.2}] [expr {$xn + 1.745}] [expr {$vss_y + 0.2}]

        # SWITCH
        # Fingers run along x. Each sp stripe is collected at its left end under the metal3 from
        # xc{k}p and each sn stripe at its right end. Metal2 along whole fingers cost more unit Q
        # in sp to sn capacitance on the extracted layout than it saved in resistance.
        set switch_y [expr {$band_y + 0.05 + $nf * $bank_pitch / 2 + 0.835}]
        bank_device xs$k sky130_fd_pr__nfet_01v8 0 $switch_y 1 0 w $w l 0.15 nf $nf guard 1
        set low [expr {$switch_y - $nf * $bank_pitch / 2}]
        set high [expr {$low + $nf * $bank_pitch}]
        set collect [expr {min($bank_collect, $w / 2 - 0.2)}]
        foreach side {-1 1} half {p n} parity {0 1} {
            set path bank_bottom_$half$k
            set near [expr {$side * $w / 2}]
            set end [expr {$side * ($w / 2 - $collect)}]
            set first_stripe [expr {$low + $parity * $bank_pitch}]
            set last_stripe [expr {$first_stripe + 2 * $bank_pitch * ($stripes - 1)}]
            set tongue_low [expr {$first_stripe - 0.41}]
            set tongue_top($side) [expr {$last_stripe + 0.41}]
            wire $path m3 [expr {$side * $inner}] $tongue_low [expr {($near + $end) / 2}] $tongue_top($side) x
            rect m3 [expr {($near + $end) / 2}] $tongue_low $end $tongue_top($side)
            for {set j 0} {$j < $stripes} {incr j} {
                set stripe [expr {$first_stripe + 2 * $bank_pitch * $j}]
                set record [expr {$j == 0 ? $path : ""}]
                stack $record 2 3 $near [expr {$stripe - 0.41}] $end [expr {$stripe + 0.41}] $stripes
                stack $record 1 2 $near [expr {$stripe - 0.17}] $end [expr {$stripe + 0.17}] $stripes
            }
            note $path line m1 length [expr {$w - $collect}] width 0.23 times $stripes distributed 1
            note $path cuts mcon count [bank_mcon $w] times $stripes

            # gate bar down to band, tap ring down to vss
            set bar [expr {$side * ($w / 2 + 0.275)}]
            rect m1 [expr {$bar - 0.115}] [expr {$band_y - 0.2}] [expr {$bar + 0.115}] $high
            bank_join $bar $band_y
            set ring [list [expr {$side * ($w / 2 + 0.64)}] [expr {$side * ($w / 2 + 0.93)}]]
            stack "" 0 1 [lindex $ring 0] [expr {$low - 0.1}] [lindex $ring 1] [expr {$high + 0.1}]
            rect m1 [lindex $ring 0] [expr {$vss_y - 0.2}] [lindex $ring 1] [expr {$low - 0.1}]
            stack "" 1 2 [lindex $ring 0] [expr {$vss_y - 0.2}] [expr {$side * ($w / 2 + 1.74)}] [expr {$vss_y + 0.2}]
        }

        # PULL-DOWNS
        # xd rows below the lines, vss on each upper stripe and sp or sn on each lower one.
        # Bit 3's two fingers are two rows, and the lower row's vss climbs past the upper in metal2.
        foreach side {-1 1} half {p n} {
            set row 0
            foreach width $pulldowns {
                set name xd$k$half[expr {$rows_d > 1 ? [lindex {a b} $row] : ""}]
                set xd [expr {$side * (0.3 + $width / 2 + 0.44)}]
                set yd [expr {$first + 1.5 * $row}]
                set shift [expr {$rows_d > 1 ? 1.0 : 0.0}]
                bank_device $name sky130_fd_pr__nfet_01v8 $xd $yd 1 [expr {$side > 0}] w $width l 0.15 nf 1 guard 0

                # vss up
                set x [expr {$xd + $side * $shift}]
                set join_y [expr {$row == $rows_d - 1 ? $vss_y : $yd + 0.75}]
                rect m1 [expr {$x - 0.17}] [expr {$yd + 0.22}] [expr {$x + 0.17}] $join_y
                bank_join $x $join_y 1.0
                if {$join_y < $vss_y} {
                    rect m2 [expr {$x - 0.17}] $join_y [expr {$x + 0.17}] $vss_y
                }

                # switch node down, then metal3 to the MIM
                set x [expr {$xd - $side * $shift}]
                stack "" 1 3 [expr {$x - 0.19}] [expr {$yd - 0.6}] [expr {$x + 0.19}] [expr {$yd - 0.22}]
                rect m3 $x [expr {$yd - 0.6}] [expr {$side * ($inner - 1.0)}] [expr {$yd - 0.22}]

                # gate up to band, the outer pad grown to the minimum area
                set pad [expr {$xd - $side * ($width / 2 + 0.275)}]
                rect m1 [expr {$pad - 0.115}] [expr {$yd - 0.145}] [expr {$pad + 0.115}] $band_y
                bank_join $pad $band_y
                set pad [expr {$xd + $side * ($width / 2 + 0.275)}]
                rect m1 [expr {$pad - 0.115}] [expr {$yd - 0.145}] [expr {$pad + $side * 0.265}] [expr {$yd + 0.145}]
                incr row
            }
        }

        # LONG DEVICES
        # xr{k}p and xr{k}n stand beside the switch with their tank end in the gap above the
        # MIMs, where a metal4 tab from the plane passes between the MIMs' contact strips.
        set gap_y [expr {$y + $s + 0.4 + $bank_gap / 2}]
        set long_y [expr {$gap_y - 2.145}]
        set bottom [expr {$long_y - 2.145}]
        foreach side {-1 1} half {p n} {
            set x [expr {$side * $bank_long_x}]
            bank_device xr$k$half sky130_fd_pr__nfet_01v8 $x $long_y 1 [expr {$side > 0}] w 0.42 l 4 nf 1 guard 0
            stack "" 1 4 [expr {$x - 0.21}] [expr {$gap_y - 0.3}] [expr {$x + 0.21}] [expr {$gap_y + 0.3}]
            rect m4 [expr {$side * $plane}] [expr {$gap_y - 0.3}] $x [expr {$gap_y + 0.3}]

            # switch node end to the MIM's plate and down into the switch's metal3
            stack "" 1 3 [expr {$x - 0.19}] [expr {$bottom - 0.3}] [expr {$x + 0.19}] [expr {$bottom + 0.08}]
            rect m3 [expr {$x - $side * 0.19}] [expr {min($bottom - 0.3, $tongue_top($side) - 0.4)}] \
                [expr {$side * ($inner - 1.0)}] [expr {$bottom + 0.08}]

            # gate up from bandb
            set pad [expr {$x - $side * 0.485}]
            rect m1 [expr {$pad - 0.115}] [expr {$bandb_y - 0.2}] [expr {$pad + 0.115}] $long_y
            bank_join $pad $bandb_y
        }
    }

    # SUPPLY RAILS
    # metal1 up the left edge under the lines, vdd pinned on a metal2 stub below bit 0
    rect m1 [lindex $vss_rail 0] [expr {[tcl::mathfunc::min {*}$vss_ys] - 0.2}] [lindex $vss_rail 1] \
        [expr {[tcl::mathfunc::max {*}$vss_ys] + 0.2}]
    rect m1 [lindex $vdd_rail 0] 0.4 [lindex $vdd_rail 1] [expr {[tcl::mathfunc::max {*}$bandb_ys] + 0.15}]
    rect m2 $left 0.4 [lindex $vdd_rail 0] 0.8
    stack "" 1 2 [lindex $vdd_rail 0] 0.4 [lindex $vdd_rail 1] 0.8
    pin vdd m2 $left 0.4 [expr {$left + 0.6}] 0.8
}

# TAIL DAC
# Half units by row from the bottom, where b is the base, h the half step, r the reference,
# 0 to 3 the code segments and d a dummy. Every segment is symmetric about the half step in
# the centre, and a row or column of dummies is added on each side.
set dac_rows {
    "d 3 b 2 b 3 d b 3 b 2 b d"
    "3 b 2 3 b r 1 r b 3 2 b 3"
    "b 3 1 0 r r h r r 0 1 3 b"
    "3 b 2 3 b r 1 r b 3 2 b 3"
    "d b 2 b 3 b d 3 b 2 b 3 d"
}
set dac_pitch_x 3.2                     ;# um, half unit columns
set dac_pitch_y 12.8                    ;# um, unit rows with their gate channel
set dac_bottom 2.4                      ;# um, lower dummy row
set dac_finger_pitch 0.54               ;# the generator's stripe pitch at L = 0.25
set dac_unit_cuts 22                    ;# mcon the generator puts on a unit's stripe
set dac_vdd_bus {0.7 3.9}               ;# um over a row
set dac_out_bus {5.1 7.9}
set dac_track_of {r 0 b 0 h 1 0 2 1 3 2 4 3 5}
# The largest segment's track runs lowest, right over the pads and beside the bias track,
# because the wiring on its gate sets the settling. With about 140 fF on gt3 the step from
# code 7 to 8 settled in 15.85 ns at ss_hot, with 88 fF in 14.55 ns.
set dac_track_y {10.3 10.8 11.3 11.8 12.3 9.3}        ;# um over a row, bias, ghalf, gt0 to gt3
set dac_gate_x {-27.2 -28.0 -28.8 -29.6 -30.4 -31.6}  ;# um, gate lines in the same order
set dac_switches {2 4 h 1 3 4 0 1 1 2}  ;# segment and pass width, one pair a row from row 2
set dac_switch_x -35.8                  ;# um, switch pairs and enable inverter
set dac_series_y {88.8 95.4}            ;# um, xsen in two halves of 100 fingers
set dac_series_pitch 0.48               ;# the generator's stripe pitch at L = 0.15
set dac_series_cuts 14
set dac_series_out {0.6 2.8}            ;# um over an xsen half, dacout bus
set dac_series_tail {3.2 5.4}
set dac_islands {1.5 7.5 13.5 19.5}     ;# um, vdd and tail via columns, mirrored
set dac_straps {4.5 16.5}               ;# um, dacout straps on m3, mirrored
set dac_column_width 2.4                ;# um, islands and straps
set dac_left -49.6                      ;# um, left edge and decoupling capacitor
set dac_top 103.8
set dac_nring {-25.7 1.3 25.7 102.5}    ;# um, outer edges of the n-tap ring
set dac_pring {-26.75 0.3 26.75 103.5}
set dac_sheet 26.0                      ;# um, half width of the vdd sheet on m4

proc tail_dac_mirrored {values} {
    set both {}
    foreach value $values {
        lappend both -$value $value
    }
    return $both
}

# Tap ring 0.5 um wide inside the box, with li and m1 all round
proc tail_dac_ring {tap contact x1 y1 x2 y2} {
    set t 0.5
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $t}] $x1 [expr {$y2 - $t}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$x2 - $t}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        stack "" 0 1 $a $b $c $d
    }
}

# HALF UNIT
# Four fingers of 8 um with stripes 0, 2 and 4 as sources. The generator contacts fingers 1
# and 3 below and 2 and 4 above, since L = 0.25 leaves no room for a contact on every finger.
# A poly bar above the diffusion joins the four gates, so that no metal1 loop around the unit
# loads the segment's gate line. A reference or dummy ties its gates to its drains.
proc tail_dac_unit {name kind x y} {
    global dac_finger_pitch dac_vdd_bus dac_out_bus dac_track_of dac_track_y
    device $name sky130_fd_pr__pfet_01v8 $x $y w 8 l 0.25 nf 4 guard 0
    set stripes {}
    for {set j 0} {$j < 5} {incr j} {
        lappend stripes [expr {$x + 0.325 + $j * $dac_finger_pitch}]
    }

    # gates, each pad pair joined for metal1 area
    rect poly [expr {$x + 0.47}] [expr {$y + 8.63}] [expr {$x + 2.38}] [expr {$y + 8.985}]
    rect m1 [expr {$x + 0.45}] [expr {$y + 0.065}] [expr {$x + 1.82}] [expr {$y + 0.295}]
    if {$kind in {d r}} {
        rect m1 [expr {$x + 0.75}] [expr {$y + 8.705}] [expr {$x + 2.36}] [expr {$y + 8.935}]
        foreach j {1 3} {
            set s [lindex $stripes $j]
            rect m1 [expr {$s - 0.115}] [expr {$y + 8.5}] [expr {$s + 0.115}] [expr {$y + 8.935}]
        }
    } else {
        rect m1 [expr {$x + 0.99}] [expr {$y + 8.705}] [expr {$x + 2.36}] [expr {$y + 8.935}]
    }

    # stripes to the row buses
    lassign $dac_vdd_bus low high
    set to_vdd [expr {$kind eq "d" ? {0 1 2 3 4} : {0 2 4}}]
    foreach j $to_vdd {
        set s [lindex $stripes $j]
        stack "" 1 2 [expr {$s - 0.17}] [expr {$y + $low}] [expr {$s + 0.17}] [expr {$y + $high}]
    }
    lassign $dac_out_bus low high
    if {$kind ni {d r}} {
        foreach j {1 3} {
            set s [lindex $stripes $j]
            stack "" 1 2 [expr {$s - 0.17}] [expr {$y + $low}] [expr {$s + 0.17}] [expr {$y + $high}]
        }
    }

    # jog from the fourth gate's pad to the gate track
    if {$kind ne "d"} {
        set track [expr {$y + [lindex $dac_track_y [dict get $dac_track_of $kind]]}]
        rect m1 [expr {$x + 2.045}] [expr {$y + 8.705}] [expr {$x + 2.385}] [expr {$track + 0.17}]
        stack "" 1 2 [expr {$x + 2.045}] [expr {$track - 0.17}] [expr {$x + 2.385}] [expr {$track + 0.17}]
    }
}

# GATE SWITCH PAIR
# xu below and xp above on one gate. Their drains meet on the left and go out on m2 to the
# segment's gate line, the sources and wells go out to the right. Returns the y of the gate
# and bias lines.
proc tail_dac_pair {segment w x y} {
    global dac_track_of dac_gate_x dac_left dac_nring dac_pring
    set gate_x [lindex $dac_gate_x [dict get $dac_track_of $segment]]
    set bias_x [lindex $dac_gate_x 0]
    set input [expr {$segment eq "h" ? "half" : "code$segment"}]
    set ny [expr {$y + $w + 2.4}]
    device xu$segment sky130_fd_pr__pfet_01v8 $x $y w $w l 0.15 nf 1 guard 1
    device xp$segment sky130_fd_pr__nfet_01v8_lvt $x $ny w $w l 0.15 nf 1 guard 1

    # gate and bit, the unused pads grown to the least metal1 area
    rect m1 [expr {$x + 0.645}] [expr {$y + 0.3}] [expr {$x + 0.935}] [expr {$y + 0.625}]
    rect m1 [expr {$x + 0.55}] [expr {$ny + $w + 0.945}] [expr {$x + 1.05}] [expr {$ny + $w + 1.175}]
    rect m1 [expr {$x + 0.645}] [expr {$y + $w + 1.035}] [expr {$x + 0.935}] [expr {$ny + 0.625}]
    stack "" 1 2 [expr {$x + 0.62}] [expr {$y + $w + 1.1}] [expr {$x + 0.96}] [expr {$y + $w + 1.44}]
    rect m2 $dac_left [expr {$y + $w + 1.1}] [expr {$x + 0.96}] [expr {$y + $w + 1.44}]
    pin $input m2 $dac_left [expr {$y + $w + 1.1}] [expr {$dac_left + 1.0}] [expr {$y + $w + 1.44}]

    # drains
    rect m1 [expr {$x - 0.65}] [expr {$y + 0.83}] [expr {$x + 0.685}] [expr {$y + 1.13}]
    rect m1 [expr {$x - 0.65}] [expr {$ny + 0.785}] [expr {$x + 0.685}] [expr {$ny + 1.085}]
    rect m1 [expr {$x - 0.65}] [expr {$y + 0.83}] [expr {$x - 0.31}] [expr {$ny + 1.085}]
    stack "" 1 2 [expr {$x - 0.65}] [expr {$ny + 0.1}] [expr {$x - 0.31}] [expr {$ny + 0.44}]
    rect m2 [expr {$x - 0.65}] [expr {$ny + 0.1}] $gate_x [expr {$ny + 0.44}]
    tag [expr {$segment eq "h" ? "ghalf" : "gt$segment"}] m2 [expr {$x - 0.48}] [expr {$ny + 0.27}]
    stack "" 2 3 [expr {$gate_x - 0.2}] [expr {$ny + 0.07}] [expr {$gate_x + 0.2}] [expr {$ny + 0.47}]

    # xu source and well to the n-tap ring
    lassign $dac_nring ring_x
    rect m1 [expr {$x + 0.895}] [expr {$y + 0.83}] [expr {$x + 2.54}] [expr {$y + 1.13}]
    stack "" 0 1 [expr {$x + 1.38}] [expr {$y + 0.83}] [expr {$x + 1.78}] [expr {$y + 1.23}]
    stack "" 1 2 [expr {$x + 2.2}] [expr {$y + 0.83}] [expr {$x + 2.54}] [expr {$y + 1.17}]
    rect m2 [expr {$x + 2.2}] [expr {$y + 0.83}] $ring_x [expr {$y + 1.17}]
    stack "" 1 2 $ring_x [expr {$y + 0.83}] [expr {$ring_x + 0.5}] [expr {$y + 1.17}]

    # xp source to the bias line
    rect m1 [expr {$x + 0.895}] [expr {$ny + 0.785}] [expr {$x + 2.54}] [expr {$ny + 1.085}]
    stack "" 1 2 [expr {$x + 2.2}] [expr {$ny + 0.785}] [expr {$x + 2.54}] [expr {$ny + 1.125}]
    rect m2 [expr {$x + 2.2}] [expr {$ny + 0.785}] $bias_x [expr {$ny + 1.125}]
    stack "" 2 3 [expr {$bias_x - 0.2}] [expr {$ny + 0.755}] [expr {$bias_x + 0.2}] [expr {$ny + 1.155}]

    # xp body to the p-tap ring
    stack "" 0 1 [expr {$x + 0.4}] [expr {$ny + $w + 1.37}] [expr {$x + 1.2}] [expr {$ny + $w + 1.77}]
    rect m1 [expr {$x + 0.4}] [expr {$ny + $w + 1.37}] [lindex $dac_pring 0] [expr {$ny + $w + 1.77}]
    return [list [expr {$ny + 0.27}] [expr {$ny + 0.955}]]
}

# ENABLE INVERTER
# xien below in two fingers, contacted one below and one above, with a metal1 loop on the left
# that takes en. Returns the y of the enb line.
proc tail_dac_inverter {x y} {
    global dac_left dac_nring dac_pring
    set ny [expr {$y + 6.4}]
    device xien sky130_fd_pr__pfet_01v8 $x $y w 4 l 0.15 nf 2 guard 1
    device xienn sky130_fd_pr__nfet_01v8 [expr {$x + 0.5}] $ny w 4 l 0.15 nf 1 guard 1

    # gate loop and en
    rect m1 [expr {$x + 1.05}] [expr {$ny + 4.945}] [expr {$x + 1.55}] [expr {$ny + 5.175}]
    rect m1 [expr {$x - 0.67}] [expr {$y + 0.395}] [expr {$x + 0.955}] [expr {$y + 0.625}]
    rect m1 [expr {$x - 0.67}] [expr {$y + 5.035}] [expr {$x + 1.435}] [expr {$y + 5.265}]
    rect m1 [expr {$x - 0.67}] [expr {$y + 0.395}] [expr {$x - 0.33}] [expr {$y + 5.265}]
    rect m1 [expr {$x + 1.145}] [expr {$y + 5.035}] [expr {$x + 1.435}] [expr {$ny + 0.625}]
    stack "" 1 2 [expr {$x - 0.67}] [expr {$y + 1.5}] [expr {$x - 0.33}] [expr {$y + 1.84}]
    rect m2 $dac_left [expr {$y + 1.5}] [expr {$x - 0.33}] [expr {$y + 1.84}]
    pin en m2 $dac_left [expr {$y + 1.5}] [expr {$dac_left + 1.0}] [expr {$y + 1.84}]

    # xien sources and well to the n-tap ring
    lassign $dac_nring ring_x
    foreach s {0.57 1.53} {
        stack "" 1 2 [expr {$x + $s - 0.17}] [expr {$y + 0.9}] [expr {$x + $s + 0.17}] [expr {$y + 2.5}]
    }
    stack "" 0 2 [expr {$x + 1.9}] [expr {$y + 0.9}] [expr {$x + 2.3}] [expr {$y + 1.3}]
    rect m2 [expr {$x + 0.4}] [expr {$y + 0.9}] [expr {$x + 2.3}] [expr {$y + 2.5}]
    rect m2 [expr {$x + 2.3}] [expr {$y + 0.9}] $ring_x [expr {$y + 1.24}]
    stack "" 1 2 $ring_x [expr {$y + 0.9}] [expr {$ring_x + 0.5}] [expr {$y + 1.24}]

    # enb from the middle stripe and from xienn's drain
    stack "" 1 2 [expr {$x + 0.88}] [expr {$y + 3.0}] [expr {$x + 1.22}] [expr {$y + 4.7}]
    rect m2 [expr {$x - 1.3}] [expr {$y + 3.0}] [expr {$x + 1.22}] [expr {$y + 3.34}]
    rect m1 [expr {$x - 1.3}] [expr {$ny + 0.785}] [expr {$x + 1.185}] [expr {$ny + 1.085}]
    stack "" 1 2 [expr {$x - 1.3}] [expr {$ny + 0.785}] [expr {$x - 0.96}] [expr {$ny + 1.125}]
    rect m2 [expr {$x - 1.3}] [expr {$y + 3.0}] [expr {$x - 0.96}] [expr {$ny + 1.125}]

    # xienn source and body to the p-tap ring
    stack "" 0 1 [expr {$x + 1.88}] [expr {$ny + 0.785}] [expr {$x + 2.28}] [expr {$ny + 1.185}]
    rect m1 [expr {$x + 1.395}] [expr {$ny + 0.785}] [lindex $dac_pring 0] [expr {$ny + 1.185}]
    return [expr {$ny + 0.785}]
}

proc draw_tail_dac {} {
    global dac_rows dac_pitch_x dac_pitch_y dac_bottom dac_finger_pitch dac_unit_cuts dac_vdd_bus \
        dac_out_bus dac_track_of dac_track_y dac_gate_x dac_switches dac_switch_x dac_series_y \
        dac_series_pitch dac_series_cuts dac_series_out dac_series_tail dac_islands dac_straps \
        dac_column_width dac_left dac_top dac_nring dac_pring dac_sheet
    cellname create tail_dac
    load tail_dac

    set columns 15
    set rows [expr {[llength $dac_rows] + 2}]
    set half_width [expr {$columns * $dac_pitch_x / 2}]
    set islands [tail_dac_mirrored $dac_islands]
    set straps [tail_dac_mirrored $dac_straps]
    set a [expr {$dac_column_width / 2}]
    lassign $dac_vdd_bus vdd_low vdd_high
    lassign $dac_out_bus out_low out_high

    # ARRAY
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$dac_bottom + $row * $dac_pitch_y}]
        set active [expr {$row > 0 && $row < $rows - 1}]
        if {$active} {
            set kinds [concat d [lindex $dac_rows [expr {$row - 1}]] d]
        } else {
            set kinds [lrepeat $columns d]
        }
        set reach {}
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {-$half_width + $c * $dac_pitch_x}]
            set kind [lindex $kinds $c]
            tail_dac_unit xm${row}_$c $kind $x $y
            if {$kind ne "d"} {
                dict set reach [dict get $dac_track_of $kind] [expr {$x + 2.385}]
            }
        }

        # gate tracks out to the gate lines
        dict for {track end} $reach {
            set ty [expr {$y + [lindex $dac_track_y $track]}]
            set gx [lindex $dac_gate_x $track]
            rect m2 [expr {$gx - 0.2}] [expr {$ty - 0.07}] $end [expr {$ty + 0.07}]
            stack "" 2 3 [expr {$gx - 0.2}] [expr {$ty - 0.2}] [expr {$gx + 0.2}] [expr {$ty + 0.2}]
        }

        # An n-tap strip in li across the channel, joined to the ring, keeps every unit within
        # the latch-up distance of a tap.
        if {$row < $rows - 1} {
            set x2 [expr {[lindex $dac_nring 2] - 0.5}]
            rect nsd -$x2 [expr {$y + 10.6}] $x2 [expr {$y + 11.01}]
            rect nsc [expr {0.3 - $x2}] [expr {$y + 10.72}] [expr {$x2 - 0.3}] [expr {$y + 10.89}]
            rect li -$x2 [expr {$y + 10.6}] $x2 [expr {$y + 11.01}]
        }

        # row buses, vdd islands up to the sheet and dacout straps
        rect m2 -$half_width [expr {$y + $vdd_low}] $half_width [expr {$y + $vdd_high}]
        foreach xc $islands {
            stack "" 2 4 [expr {$xc - $a}] [expr {$y + $vdd_low}] [expr {$xc + $a}] [expr {$y + $vdd_high}]
        }
        if {$active} {
            rect m2 -$half_width [expr {$y + $out_low}] $half_width [expr {$y + $out_high}]
            foreach xc $straps {
                stack "" 2 3 [expr {$xc - $a}] [expr {$y + $out_low}] [expr {$xc + $a}] [expr {$y + $out_high}]
            }
        }
    }
    set first [expr {$dac_bottom + $dac_pitch_y}]
    set last [expr {$dac_bottom + ($rows - 2) * $dac_pitch_y}]

    # ENABLE SWITCH
    # xsen in two halves with dacout on the even stripes. The gate bars meet on the left, where
    # enb arrives.
    set fingers 100
    set xs [expr {-($fingers * $dac_series_pitch + 0.65) / 2}]
    set enb_x [expr {$xs - 0.575}]
    set bus_x [expr {-$xs - 0.155}]
    foreach ys $dac_series_y half {a b} {
        device xsen_$half sky130_fd_pr__pfet_01v8 $xs $ys w 5 l 0.15 nf $fingers guard 0
        set bottom_end [expr {$xs + 0.71 + ($fingers / 2 - 1) * 2 * $dac_series_pitch}]
        set top_end [expr {$xs + 1.19 + ($fingers / 2 - 1) * 2 * $dac_series_pitch}]
        rect m1 $enb_x [expr {$ys + 0.065}] $bottom_end [expr {$ys + 0.295}]
        rect m1 $enb_x [expr {$ys + 5.705}] $top_end [expr {$ys + 5.935}]
        rect m1 $enb_x [expr {$ys + 0.065}] [expr {$enb_x + 0.34}] [expr {$ys + 5.935}]
        stack "" 1 2 $enb_x [expr {$ys + 2.8}] [expr {$enb_x + 0.34}] [expr {$ys + 3.2}]
        for {set j 0} {$j <= $fingers} {incr j} {
            set s [expr {$xs + 0.325 + $j * $dac_series_pitch}]
            lassign [expr {$j % 2 == 0 ? $dac_series_out : $dac_series_tail}] low high
            stack "" 1 2 [expr {$s - 0.17}] [expr {$ys + $low}] [expr {$s + 0.17}] [expr {$ys + $high}]
        }
        lassign $dac_series_out low high
        rect m2 -$bus_x [expr {$ys + $low}] $bus_x [expr {$ys + $high}]
        foreach xc $straps {
            stack "" 2 3 [expr {$xc - $a}] [expr {$ys + $low}] [expr {$xc + $a}] [expr {$ys + $high}]
        }
        lassign $dac_series_tail low high
        rect m2 -$bus_x [expr {$ys + $low}] $bus_x [expr {$ys + $high}]
        foreach xc $islands {
            stack "" 2 4 [expr {$xc - $a}] [expr {$ys + $low}] [expr {$xc + $a}] [expr {$ys + $high}]
        }
    }
    lassign $dac_series_y series_a series_b
    foreach xc $straps {
        rect m3 [expr {$xc - $a}] [expr {$first + $out_low}] [expr {$xc + $a}] \
            [expr {$series_b + [lindex $dac_series_out 1]}]
    }
    tag dacout m3 [lindex $straps 0] [expr {$first + $out_low + 1.0}]

    # SUPPLY AND TAIL
    rect m4 -$dac_sheet 0 $dac_sheet [expr {$last + $dac_pitch_y + 4.2}]
    pin vdd m4 -$dac_sheet 0 $dac_sheet 1.0
    rect m4 $xs [expr {$series_a + 3.0}] [expr {-$xs}] $dac_top
    pin tail m4 $xs [expr {$dac_top - 1.0}] [expr {-$xs}] $dac_top

    # RINGS
    lassign $dac_nring x1 y1 x2 y2
    rect nwell [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    tail_dac_ring nsd nsc {*}$dac_nring
    stack "" 1 4 -$half_width $y1 $half_width [expr {$y1 + 0.5}]
    tail_dac_ring psd psc {*}$dac_pring
    lassign $dac_pring x1 y1
    stack "" 1 3 -20.0 $y1 -10.0 [expr {$y1 + 0.5}]
    pin vss m3 -20.0 0 -10.0 [expr {$y1 + 0.5}]

    # GATE SWITCHES
    # A narrow pair sits higher in its row, clear of the wide pair below.
    set row 2
    set ends {}
    foreach {segment w} $dac_switches {
        set lift [expr {$w < 4 ? 1.5 : 0.0}]
        lassign [tail_dac_pair $segment $w $dac_switch_x [expr {$dac_bottom + $row * $dac_pitch_y + $lift}]] \
            gate_y bias_y
        set ty [lindex $dac_track_y [dict get $dac_track_of $segment]]
        dict set ends [dict get $dac_track_of $segment] \
            [list [expr {min($first + $ty, $gate_y)}] [expr {max($last + $ty, $gate_y)}]]
        incr row
    }
    dict set ends 0 [list 21.4 $bias_y]
    set inverter_y [expr {$dac_bottom + ($row - 1) * $dac_pitch_y + 10.4}]
    set enb_y [tail_dac_inverter $dac_switch_x $inverter_y]
    rect m2 [expr {$dac_switch_x - 1.3}] $enb_y [expr {$enb_x + 0.34}] [expr {$enb_y + 0.34}]
    rect m2 $enb_x [expr {$series_a + 2.8}] [expr {$enb_x + 0.34}] [expr {$series_b + 3.2}]
    tag enb m2 [expr {$enb_x + 0.17}] [expr {$enb_y + 0.17}]

    # gate lines no longer than their tracks and switch, the bias line down to the capacitor
    dict for {track span} $ends {
        set gx [lindex $dac_gate_x $track]
        lassign $span bottom top
        rect m3 [expr {$gx - 0.2}] [expr {$bottom - 0.2}] [expr {$gx + 0.2}] [expr {$top + 0.2}]
    }

    # DECOUPLING
    # xcdec at the lower left, bottom plate to the vdd sheet and top plate to the bias line
    set cap_y 0.5
    device xcdec sky130_fd_pr__cap_mim_m3_1 $dac_left $cap_y w 20 l 20
    rect m4 [expr {$dac_left + 21.36}] [expr {$cap_y + 0.06}] -$dac_sheet [expr {$cap_y + 20.34}]
    rect m4 [expr {$dac_left + 10.0}] [expr {$cap_y + 19.5}] [expr {$dac_left + 20.005}] 22.0
    set bias_x [lindex $dac_gate_x 0]
    rect m4 [expr {$dac_left + 10.0}] 21.4 [expr {$bias_x + 0.3}] 22.0
    stack "" 3 4 [expr {$bias_x - 0.3}] 21.4 [expr {$bias_x + 0.3}] 22.0
    stack "" 2 3 [expr {$bias_x - 0.2}] 22.3 [expr {$bias_x + 0.2}] 22.7
    rect m2 $dac_left 22.33 $bias_x 22.67
    pin bias m2 $dac_left 22.33 [expr {$dac_left + 1.0}] 22.67

    # RECORD
    # One piece of each kind stands for its copies in parallel, on the lower active row and on
    # the longest stretch of each bus, in series order from pin to pin.
    set segments 0
    foreach line $dac_rows {
        foreach kind $line {
            if {$kind ni {d r}} {
                incr segments
            }
        }
    }
    set sources [expr {3 * $segments}]
    set drains [expr {2 * $segments}]
    set active [expr {$rows - 2}]
    set y $first
    set s [expr {-$half_width + 2 * $dac_pitch_x + 0.325}]
    set far [lindex $dac_islands end]
    set copies [expr {$active * [llength $islands]}]
    wire dac_vdd m4 -$dac_sheet 0 $dac_sheet [expr {$last + $vdd_high}] y
    stack dac_vdd 3 4 [expr {$far - $a}] [expr {$y + $vdd_low}] [expr {$far + $a}] [expr {$y + $vdd_high}] $copies
    stack dac_vdd 2 3 [expr {$far - $a}] [expr {$y + $vdd_low}] [expr {$far + $a}] [expr {$y + $vdd_high}] $copies
    wire dac_vdd m2 [expr {$far + $a}] [expr {$y + $vdd_low}] $half_width [expr {$y + $vdd_high}] x [expr {2 * $copies}] 1
    stack dac_vdd 1 2 [expr {$s - 0.17}] [expr {$y + $vdd_low}] [expr {$s + 0.17}] [expr {$y + $vdd_high}] $sources
    wire dac_vdd m1 [expr {$s - 0.115}] [expr {$y + $vdd_high}] [expr {$s + 0.115}] [expr {$y + 8.5}] y $sources 1
    note dac_vdd cuts mcon count $dac_unit_cuts times $sources

    set s [expr {$s + $dac_finger_pitch}]
    set far [lindex $dac_straps end]
    set copies [expr {$active * [llength $straps]}]
    note dac_tail cuts mcon count $dac_unit_cuts times $drains
    wire dac_tail m1 [expr {$s - 0.115}] [expr {$y + 0.5}] [expr {$s + 0.115}] [expr {$y + $out_low}] y $drains 1
    stack dac_tail 1 2 [expr {$s - 0.17}] [expr {$y + $out_low}] [expr {$s + 0.17}] [expr {$y + $out_high}] $drains
    wire dac_tail m2 [expr {$far + $a}] [expr {$y + $out_low}] $half_width [expr {$y + $out_high}] x [expr {2 * $copies}] 1
    stack dac_tail 2 3 [expr {$far - $a}] [expr {$y + $out_low}] [expr {$far + $a}] [expr {$y + $out_high}] $copies

    lassign $dac_series_out low high
    set copies [expr {2 * [llength $straps]}]
    set dacout_stripes [expr {$fingers + 2}]
    set tail_stripes $fingers
    wire dac_tail m3 [expr {$far - $a}] [expr {$y + $out_low}] [expr {$far + $a}] [expr {$series_a + $high}] y [llength $straps]
    stack dac_tail 2 3 [expr {$far - $a}] [expr {$series_a + $low}] [expr {$far + $a}] [expr {$series_a + $high}] $copies
    wire dac_tail m2 [expr {$far + $a}] [expr {$series_a + $low}] $bus_x [expr {$series_a + $high}] x [expr {2 * $copies}] 1
    set s [expr {$xs + 0.325}]
    stack dac_tail 1 2 [expr {$s - 0.17}] [expr {$series_a + $low}] [expr {$s + 0.17}] [expr {$series_a + $high}] $dacout_stripes
    wire dac_tail m1 [expr {$s - 0.115}] [expr {$series_a + $high}] [expr {$s + 0.115}] [expr {$series_a + 5.5}] y $dacout_stripes 1
    note dac_tail cuts mcon count $dac_series_cuts times $dacout_stripes

    lassign $dac_series_tail low high
    set s [expr {$s + $dac_series_pitch}]
    set far [lindex $dac_islands end]
    set copies [expr {2 * [llength $islands]}]
    note dac_tail cuts mcon count $dac_series_cuts times $tail_stripes
    wire dac_tail m1 [expr {$s - 0.115}] [expr {$series_a + 0.5}] [expr {$s + 0.115}] [expr {$series_a + $low}] y $tail_stripes 1
    stack dac_tail 1 2 [expr {$s - 0.17}] [expr {$series_a + $low}] [expr {$s + 0.17}] [expr {$series_a + $high}] $tail_stripes
    wire dac_tail m2 [expr {$far + $a}] [expr {$series_a + $low}] $bus_x [expr {$series_a + $high}] x [expr {2 * $copies}] 1
    stack dac_tail 2 3 [expr {$far - $a}] [expr {$series_a + $low}] [expr {$far + $a}] [expr {$series_a + $high}] $copies
    stack dac_tail 3 4 [expr {$far - $a}] [expr {$series_a + $low}] [expr {$far + $a}] [expr {$series_a + $high}] $copies
    wire dac_tail m4 $xs [expr {$series_a + $low}] [expr {-$xs}] $dac_top y
}

# CORE
set core_gap_dac 4.0           ;# um from the DAC up to the pair, room for pbias and vdd
set core_gap_bank 2.0          ;# um from the pair up to the bank, bridged by the tank lines
set core_channel 5.0           ;# um below the DAC for the supply joins
set core_vss_lane 6.0          ;# um, metal4 lane joining every block's vss on the left
set core_vdd_lane 2.0          ;# um, metal3 lane joining every block's vdd on the left
set core_lane_space 1.5
set core_vss_width 4.4         ;# um, the pair's vss bus out to the core's sides

# A block placed with its origin at (0, y). Returns its box in the core.
proc core_place {cell instance y} {
    load $cell
    select top cell
    lassign [lmap value [box values] {expr {$value * 0.005}}] x1 y1 x2 y2
    load core
    box values [um $x1] [um [expr {$y + $y1}]] [um $x1] [um [expr {$y + $y1}]]
    getcell $cell
    identify $instance
    select clear
    return [list $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]]
}

# A block's pin in the core, where the block has that label once
proc core_pin {instance name} {
    box values 0 0 0 0
    findlabel $instance/$name
    set found [lmap value [box values] {expr {$value * 0.005}}]
    if {$found eq {0.0 0.0 0.0 0.0}} {
        error "no label $name in $instance"
    }
    return $found
}

proc draw_core {} {
    global core_gap_dac core_gap_bank core_channel core_vss_lane core_vdd_lane core_lane_space core_vss_width \
        pair_strip_x pair_nmos_y pair_edge bank_gap
    cellname create core
    load core

    # FLOORPLAN
    # The DAC at the bottom, the pair above it and the bank on top, at the resonator's ports
    set dac [core_place tail_dac xdac 0]
    set pair_y [expr {[lindex $dac 3] + $core_gap_dac}]
    set pair [core_place pair xpair $pair_y]
    set bank_y [expr {[lindex $pair 3] + $core_gap_bank}]
    set bank [core_place cap_bank xbank $bank_y]
    set left [expr {min([lindex $dac 0], [lindex $bank 0], [lindex $pair 0])}]
    set vss_lane [list [expr {$left - $core_lane_space - $core_vss_width}] [expr {$left - $core_lane_space}]]
    set vdd_lane [list [expr {[lindex $vss_lane 0] - $core_lane_space - $core_vdd_lane}] \
        [expr {[lindex $vss_lane 0] - $core_lane_space}]]
    set core_left [expr {[lindex $vdd_lane 0] - $core_lane_space}]
    set core_right [expr {max([lindex $dac 2], [lindex $bank 2], [lindex $pair 2]) + $core_lane_space}]
    set bottom -$core_channel
    set top [lindex $bank 3]
    set lane_top [expr {[lindex $bank 1] + 6.0}]

    # TANK LINES
    # The resonator's ports land on the bank's planes at the feed, between the fixed MIMs.
    # Metal5 bridges down to the pair's strips, whose metal4 must stay clear of the coupling
    # capacitors' plates. The lines' inductance counts the planes from the feed down, the bridge
    # and the pair's strips to its NMOS drains, and the feed alone the half gap ahead of the
    # fixed MIMs.
    lassign $pair_strip_x strip_in strip_out
    foreach side {-1 1} half {p n} name {tankp tankn} {
        lassign [core_pin xbank $name] x1 y1 x2 y2
        set plane [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
        set width [expr {[lindex $plane 1] - [lindex $plane 0]}]
        set feed [expr {($y1 + $y2) / 2}]
        pin $name m5 [lindex $plane 0] $y1 [lindex $plane 1] $y2
        note line_$half line m4+m5 length [expr {$feed - $bank_y}] width $width times 1 distributed 0 \
            box [list [lindex $plane 0] $bank_y [lindex $plane 1] $feed]
        note feed_$half line m4+m5 length [expr {$bank_gap / 2}] width $width times 1 distributed 0 \
            box [list [lindex $plane 0] [expr {$feed - $bank_gap / 2}] [lindex $plane 1] $feed]
        set outer [expr {$side < 0 ? [lindex $plane 0] : [lindex $plane 1]}]
        wire line_$half m5 $outer [expr {[lindex $pair 3] - 1.0}] [expr {$side * $strip_in}] [expr {$bank_y + 1.0}] y
        note strip_$half line m5 length [expr {[lindex $pair 3] - $pair_y - $pair_nmos_y}] \
            width [expr {$strip_out - $strip_in}] times 1 distributed 0 \
            box [list [expr {min($side * $strip_in, $side * $strip_out)}] [expr {$pair_y + $pair_nmos_y}] \
            [expr {max($side * $strip_in, $side * $strip_out)}] [lindex $pair 3]]
    }

    # TAIL LINE
    lassign [core_pin xdac tail] x1 y1 x2 y2
    wire tail_line m4 $x1 $y1 $x2 [expr {$pair_y + 1.0}] y

    # VSS
    # The pair's source bus runs out to both sides on metal4, where the core's vss pins are. A
    # lane on the left joins the DAC's and the bank's vss.
    set vss_y [list [expr {$pair_y + $pair_nmos_y - $core_vss_width / 2}] [expr {$pair_y + $pair_nmos_y + $core_vss_width / 2}]]
    foreach side {-1 1} edge [list $core_left $core_right] {
        set x [expr {$side * $pair_edge}]
        stack vss_trunk 3 4 [expr {$x - $side * 1.0}] [lindex $vss_y 0] $x [lindex $vss_y 1] [expr {$side < 0 ? 2 : 1}]
        set record [expr {$side < 0 ? "vss_trunk" : ""}]
        wire $record m4 $x [lindex $vss_y 0] $edge [lindex $vss_y 1] x 2
        pin vss m4 [expr {$edge - $side * 1.0}] [lindex $vss_y 0] $edge [lindex $vss_y 1]
    }
    rect m4 [lindex $vss_lane 0] $bottom [lindex $vss_lane 1] $lane_top
    # metal3 kept 1.34 um below the DAC's edge, where its MIM may sit
    lassign [core_pin xdac vss] x1 y1 x2 y2
    rect m3 $x1 [expr {$bottom + 2.3}] $x2 $y2
    rect m3 [lindex $vss_lane 0] [expr {$bottom + 2.3}] $x2 [expr {$bottom + 3.65}]
    stack "" 3 4 [lindex $vss_lane 0] [expr {$bottom + 2.3}] [lindex $vss_lane 1] [expr {$bottom + 3.65}]
    lassign [core_pin xbank vss] x1 y1 x2 y2
    rect m2 [lindex $vss_lane 0] $y1 $x2 $y2
    stack "" 2 4 [lindex $vss_lane 0] [expr {$y1 - 0.2}] [lindex $vss_lane 1] [expr {$y2 + 0.2}]

    # VDD
    # The DAC's vdd pin runs down to the core's edge. A metal3 lane outside the vss lane joins
    # the bank's vdd and the pair's stub through metal2.
    lassign [core_pin xdac vdd] x1 y1 x2 y2
    wire vdd_trunk m4 $x1 $bottom $x2 $y2 y
    pin vdd m4 $x1 $bottom $x2 [expr {$bottom + 1.0}]
    rect m3 [lindex $vdd_lane 0] [expr {$bottom + 0.3}] [lindex $vdd_lane 1] $lane_top
    stack "" 2 3 [lindex $vdd_lane 0] [expr {$bottom + 0.3}] [lindex $vdd_lane 1] [expr {$bottom + 1.5}]
    rect m2 [lindex $vdd_lane 0] [expr {$bottom + 0.3}] $x2 [expr {$bottom + 1.5}]
    stack "" 2 4 $x1 [expr {$bottom + 0.3}] $x2 [expr {$bottom + 1.5}]
    lassign [core_pin xbank vdd] x1 y1 x2 y2
    rect m2 [lindex $vdd_lane 0] $y1 $x2 $y2
    stack "" 2 3 [lindex $vdd_lane 0] [expr {$y1 - 0.2}] [lindex $vdd_lane 1] [expr {$y2 + 0.2}]
    lassign [core_pin xpair vdd] x1 y1 x2 y2
    set track [expr {$pair_y - 1.3}]
    rect m2 $x1 [expr {$track - 0.2}] $x2 $y2
    rect m2 [lindex $vdd_lane 0] [expr {$track - 0.2}] $x2 [expr {$track + 0.2}]
    stack "" 2 3 [lindex $vdd_lane 0] [expr {$track - 0.3}] [lindex $vdd_lane 1] [expr {$track + 0.3}]

    # CONTROLS
    # metal2 from each block's pin out to the core's left edge
    lassign [core_pin xpair pbias] x1 y1 x2 y2
    set track [expr {$pair_y - 2.9}]
    rect m2 $x1 [expr {$track - 0.2}] $x2 $y2
    rect m2 $core_left [expr {$track - 0.2}] $x2 [expr {$track + 0.2}]
    pin pbias m2 $core_left [expr {$track - 0.2}] [expr {$core_left + 0.6}] [expr {$track + 0.2}]
    foreach {instance name outer} {xbank band0 band0 xbank band1 band1 xbank band2 band2 xbank band3 band3 \
            xdac code0 code0 xdac code1 code1 xdac code2 code2 xdac code3 code3 xdac half half xdac en en \
            xdac bias dacbias} {
        lassign [core_pin $instance $name] x1 y1 x2 y2
        rect m2 $core_left $y1 $x2 $y2
        pin $outer m2 $core_left $y1 [expr {$core_left + 0.6}] $y2
    }
}

# MAIN
# make looks for the last line, which an error keeps Magic from reaching. Magic writes a poly
# resistor's implant into the first GDS of a session only, so each run writes one cell, the
# one that WRITE names.
set folder build/layout
file mkdir $folder
foreach block {pair cap_bank tail_dac core} {
    if {[catch {draw_$block} message]} {
        puts stderr "drawing $block failed: $message\n$errorInfo"
        quit -noprompt
    }
}
set written core
if {[info exists env(WRITE)]} {
    set written $env(WRITE)
}
load $written
gds write $folder/$written.gds
write_record $folder/wiring.json
puts "LAYOUT DONE"
quit -noprompt

# DRAWING HELPERS
# Coordinates are in um, on the 5 nm grid.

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

# Via stacks, level 0 being li. Magic draws a contact as its cut plus enclosure,
# so each contact is inset by what its metals need beyond that.
set contact_of {mcon via1 via2 via3 via4}
set metal_of {li m1 m2 m3 m4 m5}
set contact_inset {0.06 0.04 0.05 0.04 0.13}

proc stack {from to xa ya xb yb} {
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
        rect [lindex $contact_of $level] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# FINGER ROWS
# Fingers stand upright. Stripe j lies left of gate j and carries contacts and li.
# Metal1 goes only where a caller puts it, to keep opposite stripes from facing each other.
set sd_width 0.29

proc stripe_x {x0 l j} {
    global sd_width
    return [expr {$x0 + $sd_width / 2 + $j * ($l + $sd_width)}]
}

proc gate_x {x0 l i} {
    global sd_width
    return [expr {$x0 + $sd_width + $i * ($l + $sd_width)}]
}

proc row_width {l n} {
    global sd_width
    return [expr {$n * ($l + $sd_width) + $sd_width}]
}

# Gates run from below to above, measured from the diffusion's edges.
proc mos_row {diffusion contact x0 y0 w l n {below 0.13} {above 0.13}} {
    rect $diffusion $x0 $y0 [expr {$x0 + [row_width $l $n]}] [expr {$y0 + $w}]
    for {set i 0} {$i < $n} {incr i} {
        set x [gate_x $x0 $l $i]
        rect poly $x [expr {$y0 - $below}] [expr {$x + $l}] [expr {$y0 + $w + $above}]
    }
    for {set j 0} {$j <= $n} {incr j} {
        set x [stripe_x $x0 $l $j]
        rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
        rect li [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y0 + $w + 0.02}]
    }
}

# Poly strap over gates first to last, joined to the gates, up to a metal1 bar, reaching past the
# outer gates by reach. Returns the bar's bottom and top.
proc strap {x0 y0 w l first last side {reach 0.09}} {
    if {$side eq "t"} {
        set y1 [expr {$y0 + $w + 0.22}]
    } else {
        set y1 [expr {$y0 - 0.57}]
    }
    set y2 [expr {$y1 + 0.35}]
    for {set i $first} {$i <= $last} {incr i} {
        set x [gate_x $x0 $l $i]
        rect poly $x [expr {min($y1, $y0)}] [expr {$x + $l}] [expr {max($y2, $y0 + $w)}]
    }
    set x1 [expr {[gate_x $x0 $l $first] - $reach}]
    set x2 [expr {[gate_x $x0 $l $last] + $l + $reach}]
    rect poly $x1 $y1 $x2 $y2
    rect pc [expr {$x1 + 0.08}] [expr {$y1 + 0.09}] [expr {$x2 - 0.08}] [expr {$y2 - 0.09}]
    rect li $x1 [expr {$y1 + 0.09}] $x2 [expr {$y2 - 0.09}]
    rect mcon [expr {$x1 + 0.08}] [expr {$y1 + 0.09}] [expr {$x2 - 0.08}] [expr {$y2 - 0.09}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.03}] [expr {$x2 - 0.05}] [expr {$y2 - 0.03}]
    return [list [expr {$y1 + 0.03}] [expr {$y2 - 0.03}]]
}

# Metal1 on a stripe centred on x from y1 to y2, with its contacts down to li
proc contact_m1 {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

proc stripe_m1 {x0 l j y1 y2} {
    contact_m1 [stripe_x $x0 $l $j] $y1 $y2
}

proc stripe_via {x0 l j y1 y2} {
    set x [stripe_x $x0 $l $j]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Poly contact up to metal1 on a pad 0.33 wide and 0.35 high centred on x, y
proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.175}] [expr {$x + 0.165}] [expr {$y + 0.175}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.175}] [expr {$x + 0.165}] [expr {$y + 0.175}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.175}] [expr {$x + 0.17}] [expr {$y + 0.175}]
}

# Tap strip with li over it and contacts, for a ring or a lone tie
proc tap_strip {tap contact x1 y1 x2 y2} {
    rect $tap $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        rect li $x1 [expr {$y1 + 0.06}] $x2 [expr {$y2 - 0.06}]
        rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.06}] [expr {$x2 - 0.2}] [expr {$y2 - 0.06}]
    } else {
        rect li [expr {$x1 + 0.06}] $y1 [expr {$x2 - 0.06}] $y2
        rect $contact [expr {$x1 + 0.06}] [expr {$y1 + 0.2}] [expr {$x2 - 0.06}] [expr {$y2 - 0.2}]
    }
}

# MIM CAPACITOR
proc mim {x1 y1 w l} {
    rect m3 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + $w + 0.15}] [expr {$y1 + $l + 0.15}]
    rect mimcap $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $l}]
}

# The top plate is reached only through a strip of contacts along one edge (l, r, b or t), of
# length reach centred on that edge, because Magic counts metal4 over the plate as coupling across
# the capacitor. Returns the metal4 box over the strip.
proc mim_contact {x1 y1 w l edge reach} {
    set x2 [expr {$x1 + $w}]
    set y2 [expr {$y1 + $l}]
    set xc [expr {($x1 + $x2) / 2}]
    set yc [expr {($y1 + $y2) / 2}]
    set a [expr {$reach / 2 - 0.2}]
    switch $edge {
        l {set box [list [expr {$x1 + 0.2}] [expr {$yc - $a}] [expr {$x1 + 1.2}] [expr {$yc + $a}]]}
        r {set box [list [expr {$x2 - 1.2}] [expr {$yc - $a}] [expr {$x2 - 0.2}] [expr {$yc + $a}]]}
        b {set box [list [expr {$xc - $a}] [expr {$y1 + 0.2}] [expr {$xc + $a}] [expr {$y1 + 1.2}]]}
        t {set box [list [expr {$xc - $a}] [expr {$y2 - 1.2}] [expr {$xc + $a}] [expr {$y2 - 0.2}]]}
    }
    rect mimcc {*}$box
    lassign $box bx1 by1 bx2 by2
    set box [list [expr {$bx1 - 0.005}] [expr {$by1 - 0.005}] [expr {$bx2 + 0.005}] [expr {$by2 + 0.005}]]
    rect m4 {*}$box
    return $box
}

# POLY RESISTOR
# res_high_po_0p69 standing on y1. Its l counts 0.16 um of the heads. Returns the two metal1 pads.
proc resistor {x y1 l} {
    set half 0.345
    set body [expr {$l - 0.16}]
    set y2 [expr {$y1 + 2.16}]
    set y3 [expr {$y2 + $body}]
    set y4 [expr {$y3 + 2.16}]
    rect xpc [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect xhrpoly [expr {$x - $half}] $y2 [expr {$x + $half}] $y3
    rect xpc [expr {$x - $half}] $y3 [expr {$x + $half}] $y4
    set pads {}
    foreach {a b} [list $y1 $y2 $y3 $y4] {
        rect mcon [expr {$x - $half + 0.08}] [expr {$a + 0.085}] [expr {$x + $half - 0.08}] [expr {$b - 0.085}]
        rect m1 [expr {$x - $half + 0.05}] [expr {$a + 0.025}] [expr {$x + $half - 0.05}] [expr {$b - 0.025}]
        lappend pads [list [expr {$x - $half + 0.05}] [expr {$a + 0.025}] [expr {$x + $half - 0.05}] [expr {$b - 0.025}]]
    }
    return $pads
}

# TANK LINE
proc tank_line {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.31}] [expr {$y1 + 0.31}] [expr {$x2 - 0.31}] [expr {$y2 - 0.31}]
}

# CROSS-COUPLED PAIR
set pair_finger 5.0            ;# um, every finger of both pairs
set pair_length 0.15
set pair_nmos_units 8          ;# two-finger units a device
set pair_pmos_units 16
set pair_coupling 22.0         ;# um, side of each coupling MIM
set pair_bias_length 3.2       ;# um, res_high_po_0p69
set pair_line_width 3.0

# Tap ring of li only, so that metal1 can cross it
proc ring {tap contact x1 y1 x2 y2} {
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

proc ring_tie {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# CROSS-COUPLED PAIR ROW
# Two-finger units alternate between devices a and b, with a dummy finger on the sources at each end.
# a's drains take the top bus and b's gates the top bar, which both leave on the left; b's drains and
# a's gates leave on the right. So each side's bus lies beside a bar of its own phase, and the row
# turned by 180 degrees maps a onto b. Each stripe carries metal1 only under its own bus.
proc pair_row {diffusion contact tap tap_contact x0 y0 w l units bus_left bus_right bar_left bar_right} {
    set n [expr {2 * $units + 2}]
    set width [row_width $l $n]
    mos_row $diffusion $contact $x0 $y0 $w $l $n

    # dummy gates tied to the end stripes in li, under the bars
    set last [expr {$n - 1}]
    foreach i [list 0 $last] j [list 0 $n] side {t b} {
        set x [gate_x $x0 $l $i]
        set y1 [expr {$side eq "t" ? $y0 + $w + 0.22 : $y0 - 0.57}]
        set y2 [expr {$y1 + 0.35}]
        rect poly $x [expr {min($y1, $y0)}] [expr {$x + $l}] [expr {max($y2, $y0 + $w)}]
        rect poly [expr {$x - 0.09}] $y1 [expr {$x + $l + 0.09}] $y2
        rect pc [expr {$x - 0.01}] [expr {$y1 + 0.09}] [expr {$x + $l + 0.01}] [expr {$y2 - 0.09}]
        set stripe [stripe_x $x0 $l $j]
        rect li [expr {min($stripe - 0.085, $x - 0.09)}] [expr {$y1 + 0.09}] [expr {max($stripe + 0.085, $x + $l + 0.09)}] [expr {$y2 - 0.09}]
        rect li [expr {$stripe - 0.085}] [expr {min($y1 + 0.09, $y0)}] [expr {$stripe + 0.085}] [expr {max($y2 - 0.09, $y0 + $w)}]
    }

    # gate straps and bars
    for {set k 0} {$k < $units} {incr k} {
        set side [expr {$k % 2 == 0 ? "b" : "t"}]
        set bars($side) [strap $x0 $y0 $w $l [expr {2 * $k + 1}] [expr {2 * $k + 2}] $side]
    }
    rect m1 $bar_left [lindex $bars(t) 0] [expr {$x0 + $width - 0.9}] [lindex $bars(t) 1]
    rect m1 [expr {$x0 + 0.9}] [lindex $bars(b) 0] $bar_right [lindex $bars(b) 1]

    # buses
    set top [list [expr {$y0 + 0.69 * $w}] [expr {$y0 + 0.95 * $w}]]
    set middle [list [expr {$y0 + 0.37 * $w}] [expr {$y0 + 0.63 * $w}]]
    set bottom [list [expr {$y0 + 0.05 * $w}] [expr {$y0 + 0.31 * $w}]]
    set ring_box [list [expr {$x0 - 1.0}] [expr {$y0 - 1.3}] [expr {$x0 + $width + 1.0}] [expr {$y0 + $w + 1.3}]]
    rect m2 $bus_left [lindex $top 0] [expr {[stripe_x $x0 $l [expr {$n - 4}]] + 0.3}] [lindex $top 1]
    rect m2 [expr {[stripe_x $x0 $l 4] - 0.3}] [lindex $bottom 0] $bus_right [lindex $bottom 1]
    rect m2 [lindex $ring_box 0] [lindex $middle 0] [lindex $ring_box 2] [lindex $middle 1]
    for {set j 0} {$j <= $n} {incr j} {
        if {$j % 2 == 1 || $j == 0 || $j == $n} {
            set bus $middle
        } elseif {($j / 2 - 1) % 2 == 0} {
            set bus $top
        } else {
            set bus $bottom
        }
        stripe_m1 $x0 $l $j {*}$bus
        stripe_via $x0 $l $j [expr {[lindex $bus 0] + 0.05}] [expr {[lindex $bus 1] - 0.05}]
    }

    # tap ring on the sources
    ring $tap $tap_contact {*}$ring_box
    foreach x [list [lindex $ring_box 0] [expr {[lindex $ring_box 2] - 0.29}]] {
        ring_tie $x [lindex $middle 0] [expr {$x + 0.29}] [lindex $middle 1]
        rect via1 [expr {$x + 0.015}] [expr {[lindex $middle 0] + 0.05}] [expr {$x + 0.275}] [expr {[lindex $middle 1] - 0.05}]
    }
    return [dict create top $top middle $middle bottom $bottom bar_top $bars(t) bar_bottom $bars(b) ring $ring_box width $width]
}

proc draw_pair {} {
    global pair_finger pair_length pair_nmos_units pair_pmos_units pair_coupling pair_bias_length pair_line_width
    set w $pair_finger
    set l $pair_length
    set c $pair_coupling
    cellname create pair
    load pair

    # floorplan
    set nmos_width [row_width $l [expr {4 * $pair_nmos_units + 2}]]
    set pmos_width [row_width $l [expr {4 * $pair_pmos_units + 2}]]
    set cap_x 1.5
    set line_x [expr {$cap_x + $c + 4.0}]
    set line_centre [expr {$line_x + $pair_line_width / 2}]
    set nmos_y 0.0
    set pmos_y [expr {$nmos_y + $w + 4.5}]
    set cap_y [expr {$pmos_y + $w + 3.5}]
    set res_y [expr {$cap_y + $c + 3.0}]
    set top [expr {$res_y + $pair_bias_length + 4.32 + 1.5}]
    set bottom [expr {$nmos_y - 2.5}]
    set gate_x [expr {$pmos_width / 2 + 2.0}]

    # tank lines
    tank_line [expr {-$line_x - $pair_line_width}] $bottom [expr {-$line_x}] $top
    tank_line $line_x $bottom [expr {$line_x + $pair_line_width}] $top
    tag tankp m5 -$line_centre $bottom
    tag tankn m5 $line_centre $bottom

    # NMOS PAIR
    # a is xmn1, b is xmn2
    set row [pair_row ndiff ndc psd psc [expr {-$nmos_width / 2}] $nmos_y $w $l [expr {2 * $pair_nmos_units}] \
        -$line_centre $line_centre -$line_centre $line_centre]
    foreach side {-1 1} bar {bar_top bar_bottom} bus {top bottom} {
        set x [expr {$side * $line_centre}]
        set ends [concat [dict get $row $bar] [dict get $row $bus]]
        stack 1 4 [expr {$x - 0.5}] [expr {[tcl::mathfunc::min {*}$ends] - 0.35}] [expr {$x + 0.5}] [expr {[tcl::mathfunc::max {*}$ends] + 0.35}]
    }
    set bus [dict get $row middle]
    pin vss m2 -2.0 [lindex $bus 0] 2.0 [lindex $bus 1]

    # PMOS PAIR
    # a is xmp1, b is xmp2, well and sources on tail
    set row [pair_row pdiff pdc nsd nsc [expr {-$pmos_width / 2}] $pmos_y $w $l [expr {2 * $pair_pmos_units}] \
        -$line_centre $line_centre [expr {-$gate_x - 0.5}] [expr {$gate_x + 0.5}]]
    set ring [dict get $row ring]
    rect nwell [expr {[lindex $ring 0] - 0.2}] [expr {[lindex $ring 1] - 0.2}] [expr {[lindex $ring 2] + 0.2}] [expr {[lindex $ring 3] + 0.2}]
    foreach side {-1 1} bus {top bottom} {
        set x [expr {$side * $line_centre}]
        set y [dict get $row $bus]
        stack 2 4 [expr {$x - 0.5}] [lindex $y 0] [expr {$x + 0.5}] [lindex $y 1]
    }
    set bus [dict get $row middle]
    pin tail m2 -2.0 [lindex $bus 0] 2.0 [lindex $bus 1]

    # gate bars up to the top plates, gaten on the left and gatep on the right
    foreach side {-1 1} bar {bar_top bar_bottom} {
        set y [dict get $row $bar]
        set x [expr {$side * $gate_x}]
        stack 1 4 [expr {$x - 0.5}] [expr {[lindex $y 0] - 0.35}] [expr {$x + 0.5}] [expr {[lindex $y 1] + 0.35}]
        rect m4 [expr {$x - 0.5}] [lindex $y 0] [expr {$x + 0.5}] [expr {$cap_y + 1.0}]
    }

    # COUPLING CAPACITORS
    # xcc2 on the left, xcc1 on the right, bottom plates out to the tank lines
    foreach side {-1 1} {
        set x1 [expr {$side < 0 ? -$cap_x - $c : $cap_x}]
        mim $x1 $cap_y $c $c
        mim_contact $x1 $cap_y $c $c b [expr {$c - 1.0}]
        mim_contact $x1 $cap_y $c $c t [expr {$c - 1.0}]
        set outer [expr {$side * ($cap_x + $c + 0.15)}]
        rect m3 $outer [expr {$cap_y - 0.15}] [expr {$side * ($line_centre + 0.5)}] [expr {$cap_y + $c + 0.15}]
        stack 3 4 [expr {$side * $line_centre - 0.5}] [expr {$cap_y + 1.0}] [expr {$side * $line_centre + 0.5}] [expr {$cap_y + $c - 1.0}]
    }

    # BIAS RESISTORS
    # xrb2 on the left, xrb1 on the right
    foreach side {-1 1} {
        set x [expr {$side * ($cap_x + $c / 2)}]
        set pads [resistor $x $res_y $pair_bias_length]
        set low [lindex $pads 0]
        set high [lindex $pads 1]
        stack 1 4 [expr {$x - 0.5}] [expr {$cap_y + $c + 1.5}] [expr {$x + 0.5}] [expr {$cap_y + $c + 2.5}]
        rect m4 [expr {$x - 0.5}] [expr {$cap_y + $c - 1.0}] [expr {$x + 0.5}] [expr {$cap_y + $c + 2.5}]
        rect m1 [lindex $low 0] [expr {$cap_y + $c + 2.0}] [lindex $low 2] [lindex $low 3]
        stack 1 2 [lindex $high 0] [expr {[lindex $high 3] - 0.6}] [lindex $high 2] [lindex $high 3]
    }
    set y [expr {[lindex $high 3] - 0.6}]
    pin pbias m2 [expr {-$cap_x - $c / 2 - 0.3}] $y [expr {$cap_x + $c / 2 + 0.3}] [expr {$y + 0.6}]

    # No device of the pair uses vdd, so its port is a labelled stub for the level above.
    pin vdd m2 -1.0 [expr {$y + 1.2}] 1.0 [expr {$y + 1.8}]
}

# CAP BANK
set bank_unit 10.0             ;# um, side of each unit MIM
set bank_fixed 16.1            ;# um, side of each fixed half
set bank_fingers 9             ;# switch fingers a slice
set bank_finger 5.0
set bank_reach 4.0             ;# um of top-plate contacts on a unit MIM
set bank_m1_share 0.5          ;# part of each switch finger that carries metal1 for sp, the rest for sn
set bank_bar_reach 0.52        ;# gate bars' outer edge beyond the fingers
set bank_pitch 11.0            ;# slice pitch
set bank_control 6.6           ;# height of each bit's control row
set bank_long {0.42 4.0}       ;# w and l of xr*
set bank_dummy {1 2 4 4}       ;# finger width of xd*, two fingers for bit 3
set bank_inverter {0.84 0.42}  ;# pfet and nfet widths of xi*

# x places from the centre line, um
set bank_band_x 3.6            ;# band lines, metal1
set bank_rail_x 4.6            ;# vss rail left and vdd rail right, metal2
set bank_cap_x 6.0             ;# inner edge of the unit MIMs
set bank_line_x 17.0           ;# inner edge of each tank line
set bank_line_width 3.0
set bank_long_x 14.75          ;# outer end of each xr
set bank_dummy_x 8.16          ;# switch node stripe of each xd
set bank_tie_x 15.3            ;# substrate tie beside each xr

# One unit: two MIMs with the switch slice between them, sp on the left and sn on the right.
# sp is collected above the fingers and sn below, and the gate bars leave on the other side.
proc bank_slice {y} {
    global bank_unit bank_fingers bank_finger bank_reach bank_m1_share bank_bar_reach bank_band_x bank_cap_x \
        bank_line_x
    set l 0.15
    set w $bank_finger
    set n $bank_fingers
    set c $bank_unit
    set x0 [expr {-[row_width $l $n] / 2}]
    set y0 [expr {$y + ($c - $w) / 2}]

    # unit MIMs
    mim [expr {-$bank_cap_x - $c}] $y $c $c
    set box [mim_contact [expr {-$bank_cap_x - $c}] $y $c $c l $bank_reach]
    rect m4 -$bank_line_x [lindex $box 1] [lindex $box 2] [lindex $box 3]
    mim $bank_cap_x $y $c $c
    set box [mim_contact $bank_cap_x $y $c $c r $bank_reach]
    rect m4 [lindex $box 0] [lindex $box 1] $bank_line_x [lindex $box 3]

    # switch fingers and gate bars
    mos_row ndiff ndc $x0 $y0 $w $l $n $bank_bar_reach $bank_bar_reach
    set last [expr {[gate_x $x0 $l [expr {$n - 1}]] + $l}]
    set top [expr {$y0 + $w + $bank_bar_reach - 0.1}]
    set bottom [expr {$y0 - $bank_bar_reach + 0.1}]
    rect poly [gate_x $x0 $l 0] [expr {$top - 0.1}] $bank_band_x [expr {$top + 0.1}]
    rect poly -$bank_band_x [expr {$bottom - 0.1}] $last [expr {$bottom + 0.1}]
    poly_contact $bank_band_x [expr {$top - 0.075}]
    poly_contact -$bank_band_x [expr {$bottom + 0.075}]

    # sp above, sn below, in metal1 past the gate bars
    set split [expr {$y0 + $bank_m1_share * $w}]
    set high [list [expr {$y0 + $w + 0.8}] [expr {$y0 + $w + 1.3}]]
    set low [list [expr {$y0 - 1.3}] [expr {$y0 - 0.8}]]
    for {set j 0} {$j <= $n} {incr j} {
        set x [stripe_x $x0 $l $j]
        if {$j % 2 == 0} {
            stripe_m1 $x0 $l $j $split [expr {$y0 + $w + 0.02}]
            rect m1 [expr {$x - 0.145}] $split [expr {$x + 0.145}] [lindex $high 1]
        } else {
            stripe_m1 $x0 $l $j [expr {$y0 - 0.02}] $split
            rect m1 [expr {$x - 0.145}] [lindex $low 0] [expr {$x + 0.145}] $split
        }
    }
    set near [expr {-$x0 + 0.325}]
    set far [expr {$near + 0.55}]
    set right [expr {[stripe_x $x0 $l [expr {$n - 1}]] + 0.145}]
    rect m1 -$near [lindex $high 0] $right [lindex $high 1]
    stack 1 3 -$far [lindex $high 0] -$near [lindex $high 1]
    rect m3 [expr {-$bank_cap_x + 0.15}] [lindex $high 0] -$far [lindex $high 1]
    set left [expr {[stripe_x $x0 $l 1] - 0.145}]
    rect m1 $left [lindex $low 0] $near [lindex $low 1]
    stack 1 3 $near [lindex $low 0] $far [lindex $low 1]
    rect m3 $far [lindex $low 0] [expr {$bank_cap_x - 0.15}] [lindex $low 1]
}

# Tap strip between two slices, tied to the vss rail
proc bank_tap {y} {
    global bank_rail_x bank_fingers
    set edge [expr {[row_width 0.15 $bank_fingers] / 2 + 0.075}]
    tap_strip psd psc -$edge [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
    rect li -$bank_rail_x [expr {$y - 0.09}] -$edge [expr {$y + 0.09}]
    stack 0 2 [expr {-$bank_rail_x - 0.25}] [expr {$y - 0.2}] [expr {-$bank_rail_x + 0.25}] [expr {$y + 0.2}]
}

# Control row of bit k at y: xr* and xd* on each side, the inverter in the middle.
# Returns the band bar's centre.
proc bank_control {k y} {
    global bank_long bank_dummy bank_inverter bank_line_x bank_line_width bank_rail_x bank_control bank_long_x \
        bank_dummy_x bank_tie_x
    set band_y [expr {$y + 5.9}]
    set bandb_y [expr {$y + 0.57}]
    set device_y [expr {$y + 1.3}]
    set vss [list [expr {$y + 1.9}] [expr {$y + 2.3}]]
    set vdd [list [expr {$y + 3.5}] [expr {$y + 3.9}]]
    set line [expr {$bank_line_x + $bank_line_width / 2}]
    set dummy_w [lindex $bank_dummy $k]
    set fingers [expr {$k == 3 ? 2 : 1}]
    lassign $bank_long long_w long_l
    set long_gate [expr {$bank_long_x - 0.29 - $long_l / 2}]

    foreach side {-1 1} {
        # xr: the tank to the switch node through a long channel
        set x0 [expr {$side < 0 ? -$bank_long_x : $bank_long_x - [row_width $long_l 1]}]
        mos_row ndiff ndc $x0 $device_y $long_w $long_l 1 [expr {$device_y - $bandb_y + 0.175}] 0.13
        poly_contact [expr {$side * $long_gate}] $bandb_y
        set outer [stripe_x $x0 $long_l [expr {$side < 0 ? 0 : 1}]]
        set inner [stripe_x $x0 $long_l [expr {$side < 0 ? 1 : 0}]]
        stripe_m1 $x0 $long_l [expr {$side < 0 ? 0 : 1}] [expr {$device_y - 0.02}] [expr {$device_y + $long_w + 0.02}]
        rect m1 $outer [expr {$device_y - 0.02}] [expr {$side * ($line + 0.3)}] [expr {$device_y + $long_w + 0.02}]
        stack 1 4 [expr {$side * ($line - 0.3)}] [expr {$device_y - 0.04}] [expr {$side * ($line + 0.3)}] [expr {$device_y + 0.46}]
        stack 0 3 [expr {$inner - 0.25}] [expr {$device_y - 0.04}] [expr {$inner + 0.25}] [expr {$device_y + 0.46}]
        rect m1 [expr {$inner - 0.145}] [expr {$device_y - 0.4}] [expr {$inner + 0.145}] [expr {$device_y}]
        rect m3 [expr {$inner - 0.25}] [expr {$device_y - 0.04}] [expr {$inner + 0.25}] [expr {$y + $bank_control}]

        # xd: its switch node stripe joins xr's below the fingers
        set node [expr {$side * $bank_dummy_x}]
        set x0 [expr {$node - ($fingers == 2 || $side > 0 ? 0.585 : 0.145)}]
        mos_row ndiff ndc $x0 $device_y $dummy_w 0.15 $fingers 0.13 [expr {$band_y - $device_y - $dummy_w + 0.175}]
        if {$fingers == 2} {
            rect poly [gate_x $x0 0.15 0] [expr {$band_y - 0.175}] [expr {[gate_x $x0 0.15 1] + 0.15}] [expr {$band_y + 0.175}]
        }
        poly_contact [expr {$fingers == 2 ? $node : $node - $side * 0.22}] $band_y
        rect li [expr {$node - 0.085}] [expr {$device_y - 0.4}] [expr {$node + 0.085}] $device_y
        rect mcon [expr {$node - 0.085}] [expr {$device_y - 0.34}] [expr {$node + 0.085}] [expr {$device_y + 0.2}]
        rect m1 [expr {$node - 0.145}] [expr {$device_y - 0.4}] [expr {$node + 0.145}] [expr {$device_y + min(0.4, $dummy_w - 0.6)}]
        rect m1 [expr {min($node, $inner) - 0.145}] [expr {$device_y - 0.4}] [expr {max($node, $inner) + 0.145}] [expr {$device_y - 0.04}]
        for {set j 0} {$j <= $fingers} {incr j} {
            set x [stripe_x $x0 0.15 $j]
            if {abs($x - $node) < 0.01} continue
            rect mcon [expr {$x - 0.085}] [expr {[lindex $vss 0] + 0.06}] [expr {$x + 0.085}] [expr {[lindex $vss 1] - 0.06}]
            rect m1 [expr {$x - 0.145}] [lindex $vss 0] [expr {$x + 0.145}] [lindex $vss 1]
            if {$side < 0} {
                rect via1 [expr {$x - 0.13}] [expr {[lindex $vss 0] + 0.07}] [expr {$x + 0.13}] [expr {[lindex $vss 1] - 0.07}]
            }
        }
    }

    # bandb and band bars
    set x [expr {$long_gate + 0.17}]
    rect m1 -$x [expr {$bandb_y - 0.175}] $x [expr {$bandb_y + 0.175}]
    set x [expr {$bank_dummy_x + 0.24}]
    rect m1 -$x [expr {$band_y - 0.175}] $x [expr {$band_y + 0.175}]
    tag band$k m1 [expr {-$bank_dummy_x + 2.0}] $band_y

    # vss: metal2 from the left up to the vdd rail, past it in metal1
    set x [expr {$bank_tie_x + 0.2}]
    set pass [expr {$bank_rail_x - 0.7}]
    rect m2 -$x [lindex $vss 0] $pass [lindex $vss 1]
    stack 1 2 [expr {$pass - 0.4}] [lindex $vss 0] $pass [lindex $vss 1]
    rect m1 [expr {$pass - 0.4}] [lindex $vss 0] $x [lindex $vss 1]

    # substrate ties beside the long devices
    foreach side {-1 1} {
        set x [expr {$side * $bank_tie_x}]
        tap_strip psd psc [expr {$x - 0.2}] [lindex $vss 0] [expr {$x + 0.2}] [expr {[lindex $vss 1] + 0.3}]
        stack 0 [expr {$side < 0 ? 2 : 1}] [expr {$x - 0.2}] [lindex $vss 0] [expr {$x + 0.2}] [lindex $vss 1]
    }

    # INVERTER
    set pfet_w [lindex $bank_inverter 0]
    set nfet_w [lindex $bank_inverter 1]
    set pfet_y [expr {$y + 3.3}]
    set x0 -0.365
    mos_row ndiff ndc $x0 $device_y $nfet_w 0.15 1 0.13 0
    mos_row pdiff pdc $x0 $pfet_y $pfet_w 0.15 1 [expr {$pfet_y - $device_y - $nfet_w}] [expr {$band_y - $pfet_y - $pfet_w}]
    poly_contact 0 $band_y
    # output on the right stripes, down to the bandb bar
    rect li 0.135 $device_y 0.305 [expr {$pfet_y + $pfet_w}]
    rect m1 0.075 [expr {$bandb_y}] 0.365 [expr {$pfet_y + $pfet_w + 0.02}]
    rect mcon 0.135 [expr {$device_y + 0.06}] 0.305 [expr {$device_y + $nfet_w - 0.06}]
    rect mcon 0.135 [expr {$pfet_y + 0.06}] 0.305 [expr {$pfet_y + $pfet_w - 0.06}]
    # nfet source through li to a substrate tap
    rect li -0.305 $device_y -0.135 [lindex $vss 1]
    rect li -1.2 [expr {[lindex $vss 0] + 0.06}] -0.135 [expr {[lindex $vss 1] - 0.06}]
    # pfet source and well tap to the vdd rail
    stripe_m1 $x0 0.15 0 [expr {$pfet_y - 0.02}] [expr {$pfet_y + $pfet_w + 0.02}]
    rect via1 -0.35 [expr {[lindex $vdd 0] + 0.07}] -0.09 [expr {[lindex $vdd 1] - 0.07}]
    tap_strip nsd nsc 0.8 $pfet_y 1.1 [expr {$pfet_y + $pfet_w}]
    stack 0 2 0.75 [lindex $vdd 0] 1.15 [lindex $vdd 1]
    rect m2 -0.365 [lindex $vdd 0] [expr {$bank_rail_x + 0.3}] [lindex $vdd 1]
    rect nwell -0.6 [expr {$pfet_y - 0.35}] 1.35 [expr {$pfet_y + $pfet_w + 0.36}]
    tap_strip psd psc -1.2 $device_y -0.9 [lindex $vss 1]
    stack 0 2 -1.25 [lindex $vss 0] -0.85 [lindex $vss 1]
    return $band_y
}

proc draw_cap_bank {} {
    global bank_unit bank_finger bank_fixed bank_pitch bank_control bank_band_x bank_rail_x bank_cap_x bank_line_x \
        bank_line_width
    cellname create cap_bank
    load cap_bank
    set c $bank_unit

    # BITS
    set y 0.0
    for {set k 0} {$k < 4} {incr k} {
        set band_y [bank_control $k $y]
        set first [expr {$y + $bank_control}]
        set count [expr {1 << $k}]
        for {set i 0} {$i < $count} {incr i} {
            set slice_y [expr {$first + $i * $bank_pitch}]
            bank_slice $slice_y
            if {$i > 0} {
                bank_tap [expr {$slice_y - ($bank_pitch - $c) / 2}]
                foreach x1 [list [expr {-$bank_cap_x - $c - 0.15}] [expr {$bank_cap_x - 0.15}]] {
                    rect m3 $x1 [expr {$slice_y - $bank_pitch + $c}] [expr {$x1 + $c + 0.3}] $slice_y
                }
            }
        }
        # band lines up the slices
        foreach side {-1 1} {
            set x [expr {$side * $bank_band_x}]
            rect m1 [expr {$x - 0.17}] $band_y [expr {$x + 0.17}] [expr {$slice_y + ($c + $bank_finger) / 2 + 0.395}]
        }
        set y [expr {$slice_y + $bank_pitch}]
    }
    set rails_top [expr {$y - $bank_pitch + $c}]

    # rails
    rect m2 [expr {-$bank_rail_x - 0.3}] 0 [expr {-$bank_rail_x + 0.3}] $rails_top
    rect m2 [expr {$bank_rail_x - 0.3}] 0 [expr {$bank_rail_x + 0.3}] $rails_top
    tag vss m2 -$bank_rail_x $rails_top
    tag vdd m2 $bank_rail_x $rails_top

    # FIXED CAPACITOR
    # xcfixp then xcfixn, each with its bottom plate out to the far tank line
    set half [expr {$bank_fixed / 2}]
    set line [expr {$bank_line_x + $bank_line_width / 2}]
    set fixed_y [expr {$y + 0.5}]
    foreach side {-1 1} {
        set edge [expr {$side < 0 ? "l" : "r"}]
        mim -$half $fixed_y $bank_fixed $bank_fixed
        set box [mim_contact -$half $fixed_y $bank_fixed $bank_fixed $edge [expr {$bank_fixed - 1.0}]]
        if {$side < 0} {
            rect m4 -$bank_line_x [lindex $box 1] [lindex $box 2] [lindex $box 3]
        } else {
            rect m4 [lindex $box 0] [lindex $box 1] $bank_line_x [lindex $box 3]
        }
        set middle [expr {$fixed_y + $half}]
        set far [expr {-$side * ($line + 1.0)}]
        rect m3 [expr {-$side * $half}] [expr {$middle - 1.0}] $far [expr {$middle + 1.0}]
        stack 3 4 [expr {-$side * ($line - 1.0)}] [expr {$middle - 1.0}] $far [expr {$middle + 1.0}]
        set fixed_y [expr {$fixed_y + $bank_fixed + 1.5}]
    }
    set top [expr {$fixed_y - 1.0}]

    # TANK LINES
    tank_line [expr {-$bank_line_x - $bank_line_width}] 0 -$bank_line_x $top
    tank_line $bank_line_x 0 [expr {$bank_line_x + $bank_line_width}] $top
    tag tankp m5 -$line 0
    tag tankn m5 $line 0
}

# TAIL DAC
set dac_finger 8.0             ;# um, four fingers a half unit
set dac_length 0.25
set dac_pitch_y 14.0           ;# row pitch, one gate channel a row
set dac_track 0.6              ;# gate line pitch in a channel
set dac_switch {h 1 0 1 1 2 2 4 3 4}   ;# w of xp* and xu* for each segment
set dac_enable {4 4}           ;# nfet and pfet finger widths of the enable inverter, the pfet in two fingers
set dac_series_rows 4          ;# xsen in rows of equal fingers
set dac_series_finger 5.0
set dac_series_fingers 200
set dac_decoupling 20.0        ;# um, side of xcdec

# Units, the first row at the bottom: b base, h half step, r reference, 0 to 3 tail bits, d dummy.
# Every segment is symmetric about the half step in the centre, and dummies ring the array.
set dac_rows {
    "d 3 b 2 b 3 d b 3 b 2 b d"
    "3 b 2 3 b r 1 r b 3 2 b 3"
    "b 3 1 0 r r h r r 0 1 3 b"
    "3 b 2 3 b r 1 r b 3 2 b 3"
    "d b 2 b 3 b d 3 b 2 b 3 d"
}
set dac_track_of {r 0 b 0 h 1 0 2 1 3 2 4 3 5}

# One row of units sharing their diffusion, each unit S D S D S with its own gate strap. The reference
# joins its drains to its strap, and a dummy ties everything to vdd. Returns each unit's strap centre x.
proc dac_row {y kinds} {
    global dac_finger dac_length
    set w $dac_finger
    set l $dac_length
    set units [llength $kinds]
    mos_row pdiff pdc 0 $y $w $l [expr {4 * $units}]
    set vdd [list [expr {$y + 0.5}] [expr {$y + 1.5}]]
    set drain [list [expr {$y + 6.5}] [expr {$y + 7.5}]]
    set middles {}
    for {set c 0} {$c < $units} {incr c} {
        set kind [lindex $kinds $c]
        set bar [strap 0 $y $w $l [expr {4 * $c}] [expr {4 * $c + 3}] t 0]
        foreach j [list [expr {4 * $c + 1}] [expr {4 * $c + 3}]] {
            switch $kind {
                r {stripe_m1 0 $l $j [lindex $drain 0] [expr {$y + $w}]
                   set x [stripe_x 0 $l $j]
                   rect m1 [expr {$x - 0.145}] [lindex $drain 0] [expr {$x + 0.145}] [lindex $bar 1]}
                d {stripe_m1 0 $l $j {*}$vdd
                   stripe_via 0 $l $j [expr {[lindex $vdd 0] + 0.05}] [expr {[lindex $vdd 1] - 0.05}]}
                default {stripe_m1 0 $l $j {*}$drain
                   stripe_via 0 $l $j [expr {[lindex $drain 0] + 0.05}] [expr {[lindex $drain 1] - 0.05}]}
            }
        }
        set middle [stripe_x 0 $l [expr {4 * $c + 2}]]
        if {$kind eq "d"} {
            rect m1 [expr {$middle - 0.145}] [lindex $vdd 1] [expr {$middle + 0.145}] [lindex $bar 1]
        }
        lappend middles $middle
    }
    for {set j 0} {$j <= 4 * $units} {incr j 2} {
        stripe_m1 0 $l $j {*}$vdd
        stripe_via 0 $l $j [expr {[lindex $vdd 0] + 0.05}] [expr {[lindex $vdd 1] - 0.05}]
        set x [stripe_x 0 $l $j]
        rect li [expr {$x - 0.085}] [expr {$y - 0.6}] [expr {$x + 0.085}] $y
    }
    tap_strip nsd nsc 0 [expr {$y - 0.75}] [row_width $l [expr {4 * $units}]] [expr {$y - 0.45}]
    return [list $middles [lindex $bar 1]]
}

# An nfet below and a pfet above on one gate, contacted 5.45 um over y. Returns the stripes' x.
proc dac_column {x y nfet_w pfet_w} {
    mos_row ndiff ndc $x [expr {$y + 1.0}] $nfet_w 0.15 1
    rect nfetlvt [expr {$x + 0.29}] [expr {$y + 1.0}] [expr {$x + 0.44}] [expr {$y + 1.0 + $nfet_w}]
    mos_row pdiff pdc $x [expr {$y + 7.0}] $pfet_w 0.15 1
    rect poly [expr {$x + 0.29}] [expr {$y + 0.87}] [expr {$x + 0.44}] [expr {$y + 7.13 + $pfet_w}]
    poly_contact [expr {$x + 0.365}] [expr {$y + 5.45}]
    return [list [expr {$x + 0.145}] [expr {$x + 0.585}]]
}

# Rails, taps and well of a cell from x to x2, with the vss and vdd lines at x - 1.8 and x - 2.6
proc dac_rails {x x2 y} {
    rect m1 [expr {$x - 2.0}] $y $x2 [expr {$y + 0.4}]
    rect via1 [expr {$x - 1.93}] [expr {$y + 0.07}] [expr {$x - 1.67}] [expr {$y + 0.33}]
    tap_strip psd psc $x [expr {$y + 0.05}] $x2 [expr {$y + 0.35}]
    rect mcon [expr {$x + 0.2}] [expr {$y + 0.11}] [expr {$x2 - 0.2}] [expr {$y + 0.29}]
    rect m1 [expr {$x - 2.8}] [expr {$y + 11.6}] $x2 [expr {$y + 12.0}]
    rect via1 [expr {$x - 2.73}] [expr {$y + 11.67}] [expr {$x - 2.47}] [expr {$y + 11.93}]
    tap_strip nsd nsc $x [expr {$y + 11.65}] $x2 [expr {$y + 11.95}]
    rect mcon [expr {$x + 0.2}] [expr {$y + 11.71}] [expr {$x2 - 0.2}] [expr {$y + 11.89}]
    rect nwell [expr {$x - 0.4}] [expr {$y + 6.5}] [expr {$x2 + 0.2}] [expr {$y + 12.3}]
}

# Gate switch pair of one segment: xp from the bias line and xu from vdd, both driven by the bit.
# Returns the x of its output lane.
proc dac_switch {x y input width} {
    lassign [dac_column $x $y $width $width] left right
    dac_rails $x [expr {$x + 1.6}] $y
    set lane [expr {$right + 0.51}]

    # bias on the nfet's left stripe, vdd on the pfet's, the segment's gate on both right stripes
    contact_m1 $left [expr {$y + 0.98}] [expr {$y + 1.65}]
    rect via1 [expr {$left - 0.13}] [expr {$y + 1.2}] [expr {$left + 0.13}] [expr {$y + 1.46}]
    contact_m1 $left [expr {$y + 6.98}] [expr {$y + 7.02 + $width}]
    rect m1 [expr {$left - 0.145}] [expr {$y + 7.0 + $width}] [expr {$left + 0.145}] [expr {$y + 11.6}]
    foreach bottom {1.0 7.0} {
        contact_m1 $right [expr {$y + $bottom - 0.02}] [expr {$y + $bottom + 0.65}]
        rect m1 [expr {$right - 0.145}] [expr {$y + $bottom + 0.3}] [expr {$lane + 0.17}] [expr {$y + $bottom + 0.6}]
    }
    rect m1 [expr {$lane - 0.17}] [expr {$y + 1.3}] [expr {$lane + 0.17}] [expr {$y + 7.6}]
    rect via1 [expr {$lane - 0.13}] [expr {$y + 5.87}] [expr {$lane + 0.13}] [expr {$y + 6.13}]

    # the bit in metal1 from the left
    rect m1 [expr {$x - 3.4}] [expr {$y + 5.3}] [expr {$x + 0.2}] [expr {$y + 5.6}]
    tag $input m1 [expr {$x - 3.2}] [expr {$y + 5.45}]
    return $lane
}

# Enable inverter: en from the en line at x - 1.0, enb out on the lane. Returns the lane's x.
proc dac_enable {x y} {
    global dac_enable
    lassign $dac_enable nfet_w pfet_w
    mos_row ndiff ndc $x [expr {$y + 1.0}] $nfet_w 0.15 1
    mos_row pdiff pdc $x [expr {$y + 7.0}] $pfet_w 0.15 2
    rect poly [expr {$x + 0.29}] [expr {$y + 0.87}] [expr {$x + 0.44}] [expr {$y + 7.0}]
    rect poly [expr {$x + 0.29}] [expr {$y + 6.5}] [expr {$x + 0.88}] [expr {$y + 6.7}]
    rect poly [expr {$x + 0.73}] [expr {$y + 6.5}] [expr {$x + 0.88}] [expr {$y + 7.0}]
    poly_contact [expr {$x + 0.365}] [expr {$y + 5.45}]
    dac_rails $x [expr {$x + 2.0}] $y
    set lane [expr {$x + 1.6}]

    # vss and vdd on the outer stripes, enb on the nfet's right stripe and the pfet's middle one
    contact_m1 [expr {$x + 0.145}] [expr {$y + 0.98}] [expr {$y + 1.02 + $nfet_w}]
    rect m1 $x [expr {$y + 0.4}] [expr {$x + 0.29}] [expr {$y + 1.0}]
    foreach j {0 2} {
        set stripe [expr {$x + 0.145 + 0.44 * $j}]
        contact_m1 $stripe [expr {$y + 7.6}] [expr {$y + 7.02 + $pfet_w}]
        rect m1 [expr {$stripe - 0.145}] [expr {$y + 7.0 + $pfet_w}] [expr {$stripe + 0.145}] [expr {$y + 11.6}]
    }
    contact_m1 [expr {$x + 0.585}] [expr {$y + 0.98}] [expr {$y + 1.65}]
    contact_m1 [expr {$x + 0.585}] [expr {$y + 6.98}] [expr {$y + 7.45}]
    rect m1 [expr {$x + 0.44}] [expr {$y + 1.3}] [expr {$lane + 0.17}] [expr {$y + 1.6}]
    rect m1 [expr {$x + 0.44}] [expr {$y + 7.1}] [expr {$lane + 0.17}] [expr {$y + 7.4}]
    rect m1 [expr {$lane - 0.17}] [expr {$y + 1.3}] [expr {$lane + 0.17}] [expr {$y + 7.4}]
    rect via1 [expr {$lane - 0.13}] [expr {$y + 5.87}] [expr {$lane + 0.13}] [expr {$y + 6.13}]
    rect m1 [expr {$x - 1.2}] [expr {$y + 5.3}] [expr {$x + 0.2}] [expr {$y + 5.6}]
    stack 1 2 [expr {$x - 1.2}] [expr {$y + 5.25}] [expr {$x - 0.8}] [expr {$y + 5.65}]
    return $lane
}

proc draw_tail_dac {} {
    global dac_finger dac_length dac_pitch_y dac_track dac_switch dac_series_rows dac_series_finger \
        dac_series_fingers dac_decoupling dac_rows dac_track_of
    cellname create tail_dac
    load tail_dac

    # floorplan: x 0 is the left edge of the array, y 0 the bottom of the lower dummy row
    set units [expr {[llength [lindex $dac_rows 0]] + 2}]
    set width [row_width $dac_length [expr {4 * $units}]]
    set rows [expr {[llength $dac_rows] + 2}]
    set array_top [expr {($rows - 1) * $dac_pitch_y + $dac_finger + 0.6}]
    set trunk_left -1.5
    set trunk_right [expr {$width + 0.5}]
    set vdd_x [expr {$width + 2.6}]
    set tail_x [expr {$width + 4.2}]
    set cell_x -11.0
    foreach {name track} $dac_track_of {
        set gate_x($name) [expr {-3.0 - 0.8 * $track}]
    }

    # ARRAY
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $dac_pitch_y}]
        if {$row == 0 || $row == $rows - 1} {
            set kinds [lrepeat $units d]
        } else {
            set kinds [concat d [lindex $dac_rows [expr {$row - 1}]] d]
        }
        lassign [dac_row $y $kinds] middles bar_top
        set reach {}
        foreach kind $kinds middle $middles {
            if {$kind eq "d"} continue
            set track [expr {$y + 9.2 + $dac_track * [dict get $dac_track_of $kind]}]
            rect m1 [expr {$middle - 0.17}] [expr {$bar_top - 0.29}] [expr {$middle + 0.17}] [expr {$track + 0.17}]
            rect via1 [expr {$middle - 0.13}] [expr {$track - 0.13}] [expr {$middle + 0.13}] [expr {$track + 0.13}]
            dict set reach [dict get $dac_track_of $kind] [list $kind [expr {$middle + 0.17}]]
        }

        # gate lines out to their verticals
        foreach track [dict keys $reach] {
            lassign [dict get $reach $track] kind end
            set line [expr {$y + 9.2 + $dac_track * $track}]
            rect m2 [expr {$gate_x($kind) - 0.2}] [expr {$line - 0.17}] $end [expr {$line + 0.17}]
            rect via2 [expr {$gate_x($kind) - 0.15}] [expr {$line - 0.15}] [expr {$gate_x($kind) + 0.15}] [expr {$line + 0.15}]
        }

        # buses: vdd out to the right, dacout to both trunks
        rect m2 0 [expr {$y + 0.5}] [expr {$vdd_x + 0.5}] [expr {$y + 1.5}]
        rect via2 [expr {$vdd_x - 0.4}] [expr {$y + 0.55}] [expr {$vdd_x + 0.4}] [expr {$y + 1.45}]
        if {$row > 0 && $row < $rows - 1} {
            rect m2 [expr {$trunk_left - 0.5}] [expr {$y + 6.5}] [expr {$trunk_right + 1.0}] [expr {$y + 7.5}]
            foreach x [list $trunk_left [expr {$trunk_right + 0.5}]] {
                rect via2 [expr {$x - 0.4}] [expr {$y + 6.55}] [expr {$x + 0.4}] [expr {$y + 7.45}]
            }
        }
    }

    # ENABLE SWITCH
    # xsen in rows above the array: dacout below and tail above on each row, gates to the enb line
    set l 0.15
    set w $dac_series_finger
    set fingers [expr {$dac_series_fingers / $dac_series_rows}]
    set series_x 0.5
    set enb_x -0.5
    set series_y [expr {$array_top + 2.0}]
    set series_pitch [expr {$w + 3.0}]
    for {set row 0} {$row < $dac_series_rows} {incr row} {
        set y [expr {$series_y + $row * $series_pitch}]
        mos_row pdiff pdc $series_x $y $w $l $fingers
        set bar [strap $series_x $y $w $l 0 [expr {$fingers - 1}] t]
        rect m1 [expr {$enb_x - 0.17}] [lindex $bar 0] [expr {$series_x + 0.5}] [lindex $bar 1]
        set source [list [expr {$y + 0.05 * $w}] [expr {$y + 0.31 * $w}]]
        set drain [list [expr {$y + 0.69 * $w}] [expr {$y + 0.95 * $w}]]
        for {set j 0} {$j <= $fingers} {incr j} {
            set bus [expr {$j % 2 == 0 ? $source : $drain}]
            stripe_m1 $series_x $l $j {*}$bus
            stripe_via $series_x $l $j [expr {[lindex $bus 0] + 0.05}] [expr {[lindex $bus 1] - 0.05}]
        }
        rect m2 [expr {$trunk_left - 0.5}] [lindex $source 0] [expr {$trunk_right + 1.0}] [lindex $source 1]
        foreach x [list $trunk_left [expr {$trunk_right + 0.5}]] {
            rect via2 [expr {$x - 0.4}] [expr {[lindex $source 0] + 0.05}] [expr {$x + 0.4}] [expr {[lindex $source 1] - 0.05}]
        }
        rect m2 $series_x [lindex $drain 0] [expr {$tail_x + 0.5}] [lindex $drain 1]
        rect via2 [expr {$tail_x - 0.4}] [expr {[lindex $drain 0] + 0.05}] [expr {$tail_x + 0.4}] [expr {[lindex $drain 1] - 0.05}]
        set tap_right [expr {$series_x + [row_width $l $fingers]}]
        tap_strip nsd nsc $series_x [expr {$y - 0.75}] $tap_right [expr {$y - 0.45}]
        stack 0 2 [expr {$tap_right - 0.6}] [expr {$y - 0.8}] $tap_right [expr {$y - 0.4}]
        rect m2 [expr {$tap_right - 0.6}] [expr {$y - 0.8}] [expr {$vdd_x + 0.5}] [expr {$y - 0.4}]
        rect via2 [expr {$vdd_x - 0.4}] [expr {$y - 0.75}] [expr {$vdd_x + 0.4}] [expr {$y - 0.45}]
    }
    set series_top [expr {$series_y + ($dac_series_rows - 1) * $series_pitch + $w + 1.0}]
    rect m1 [expr {$enb_x - 0.17}] [expr {($rows - 1) * $dac_pitch_y + 5.7}] [expr {$enb_x + 0.17}] $series_top
    rect nwell -0.4 -1.2 [expr {$width + 0.4}] $series_top

    # trunks
    set first [expr {$dac_pitch_y + 6.5}]
    rect m3 [expr {$trunk_left - 0.5}] $first [expr {$trunk_left + 0.5}] $series_top
    rect m3 $trunk_right $first [expr {$trunk_right + 1.0}] $series_top
    rect m3 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] $series_top
    rect m3 [expr {$tail_x - 0.5}] $series_y [expr {$tail_x + 0.5}] $series_top
    tag tail m3 $tail_x $series_top

    # SWITCHES
    # one cell a row, aligned with its row so that its metal2 crosses no gate line
    set row 1
    foreach {segment input} {h half 0 code0 1 code1 2 code2 3 code3} {
        set y [expr {$row * $dac_pitch_y}]
        set lane [dac_switch $cell_x $y $input [dict get $dac_switch $segment]]
        rect m2 [expr {$lane - 0.17}] [expr {$y + 5.83}] [expr {$gate_x($segment) + 0.2}] [expr {$y + 6.17}]
        rect via2 [expr {$gate_x($segment) - 0.15}] [expr {$y + 5.85}] [expr {$gate_x($segment) + 0.15}] [expr {$y + 6.15}]
        rect m2 [expr {$cell_x + 0.015}] [expr {$y + 1.15}] [expr {$gate_x(r) + 0.2}] [expr {$y + 1.51}]
        rect via2 [expr {$gate_x(r) - 0.15}] [expr {$y + 1.18}] [expr {$gate_x(r) + 0.15}] [expr {$y + 1.48}]
        incr row
    }
    set y [expr {$row * $dac_pitch_y}]
    set lane [dac_enable $cell_x $y]
    rect m2 [expr {$lane - 0.17}] [expr {$y + 5.83}] [expr {$enb_x + 0.2}] [expr {$y + 6.17}]
    rect via1 [expr {$enb_x - 0.13}] [expr {$y + 5.87}] [expr {$enb_x + 0.13}] [expr {$y + 6.13}]
    set cells_top [expr {$y + 12.0}]
    foreach {name x bottom} [list en -1.0 [expr {$dac_pitch_y - 1.0}] vss -1.8 [expr {$dac_pitch_y - 1.0}] vdd -2.6 -2.0] {
        rect m2 [expr {$cell_x + $x - 0.2}] $bottom [expr {$cell_x + $x + 0.2}] $cells_top
        tag $name m2 [expr {$cell_x + $x}] $cells_top
    }

    # DECOUPLING
    # xcdec under the array, its top plate to the bias line and its bottom plate to the vdd trunk
    set side $dac_decoupling
    set cap_y [expr {-3.5 - $side}]
    mim 0.5 $cap_y $side $side
    set box [mim_contact 0.5 $cap_y $side $side l [expr {$side - 1.0}]]
    rect m4 [expr {$gate_x(r) - 0.3}] [lindex $box 1] [lindex $box 2] [lindex $box 3]
    stack 3 4 [expr {$gate_x(r) - 0.3}] [lindex $box 1] [expr {$gate_x(r) + 0.3}] [expr {[lindex $box 1] + 1.0}]
    rect m3 [expr {0.5 + $side}] [expr {$cap_y + $side - 2.0}] [expr {$vdd_x + 0.5}] [expr {$cap_y + $side}]
    rect m3 [expr {$vdd_x - 0.5}] [expr {$cap_y + $side - 2.0}] [expr {$vdd_x + 0.5}] 0
    rect m2 [expr {$cell_x - 2.8}] -2.0 [expr {$vdd_x + 0.5}] -1.6
    rect via2 [expr {$vdd_x - 0.4}] -1.95 [expr {$vdd_x + 0.4}] -1.65

    # gate verticals
    foreach name {r h 0 1 2 3} {
        set x $gate_x($name)
        set bottom [expr {$name eq "r" ? [lindex $box 1] : $dac_pitch_y}]
        rect m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {($rows - 2) * $dac_pitch_y + 13.0}]
    }
    tag bias m3 $gate_x(r) [expr {($rows - 2) * $dac_pitch_y + 13.0}]
}

# MAIN
# make looks for the last line, which an error keeps Magic from reaching.
set folder build/layout
file mkdir $folder
foreach block {pair cap_bank tail_dac} {
    if {[catch {draw_$block} message]} {
        puts stderr "drawing $block failed: $message"
        quit -noprompt
    }
    gds write $folder/$block.gds
}
puts "LAYOUT DONE"
quit -noprompt

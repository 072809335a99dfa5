# CAP BANK
set bank_fixed 14.4                  ;# um, side of each fixed MIM
set bank_sides {10.0 14.22 20.19 28.63}   ;# um, MIM side of bits 0 to 3
set bank_fingers {11 15 25 45}       ;# switch fingers of bits 0 to 3
# Bit 0 keeps fingers of 5 um. Its flat extracted unit Q fell by 0.3 at ss_hot and by 6 at
# ff_cold with fingers of 4.1 um, which sit in another model bin.
set bank_widths {5.73 6.0 7.2 8.0}   ;# um, switch finger width
set bank_pulldowns {1.0 2.0 4.0 {4.0 4.0}}   ;# um, xd finger width, one row a finger
set bank_gap 1.6                     ;# um between MIM rows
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
    global bank_fixed bank_sides bank_fingers bank_widths bank_pulldowns bank_gap bank_inner bank_collect \
        bank_long_x bank_pitch
    cellname create cap_bank
    load cap_bank
    set inner $bank_inner
    set column [tcl::mathfunc::max $bank_fixed {*}$bank_sides]
    set edge [expr {$inner + $column + 0.2}]
    set plane [expr {$inner + 0.195}]
    set left -$edge

    # FLOORPLAN
    # A MIM's box is its bottom plate, 0.2 beyond the cap, plus the generator's contact strip
    # on the side of the axis. Rows go from bit 0 upwards, then xcfixn, then xcfixp.
    set y $bank_gap
    foreach side [concat $bank_sides $bank_fixed $bank_fixed] {
        lappend rows $y
        lappend row_tops [expr {$y + $side + 0.4}]
        set y [expr {$y + $side + 0.4 + $bank_gap}]
    }
    set top $y

    # TANK PLANES
    # Magic cannot stack via4 on a MIM contact, so the via4 arrays sit where a plane's metal4
    # has no MIM below, in the gaps between rows and beside the smaller MIMs.
    set zones [list [list 0.1 [expr {[lindex $rows 0] + 0.3}]]]
    foreach row_top $row_tops next [concat [lrange $rows 1 end] $top] {
        lappend zones [list [expr {$row_top - 0.3}] [expr {min($next + 0.3, $top - 0.1)}]]
    }
    foreach side {-1 1} name {tankp tankn} {
        rect m4 [expr {$side * $edge}] 0 [expr {$side * $plane}] $top
        rect m5 [expr {$side * $edge}] 0 [expr {$side * $plane}] $top
        pin $name m5 [expr {$side * $edge}] [expr {$top - 2.0}] [expr {$side * $plane}] $top
        foreach zone $zones {
            stack "" 4 5 [expr {$side * $edge}] [lindex $zone 0] [expr {$side * $plane}] [lindex $zone 1]
        }
    }

    # FIXED MIMS
    # xcfixp on the left of the top row and xcfixn on the right of the row below. Each bottom
    # plate crosses the axis and lands on the far plane through via3 and via4 arrays.
    set c $bank_fixed
    foreach side {-1 1} name {xcfixp xcfixn} row {5 4} half {p n} {
        set y [lindex $rows $row]
        set middle [expr {$y + $c / 2 + 0.2}]
        bank_mim $name $side [expr {$side < 0 ? -$inner - $c - 0.2 : $inner - 1.66}] $y $c
        if {$column - $c > 1.6} {
            stack "" 4 5 [expr {$side * $edge}] [expr {$y + 0.4}] [expr {$side * ($inner + $c + 0.1)}] [expr {$y + $c}]
        }
        set path bank_fixed_${half}_top
        wire $path {m4 m5} [expr {$side * $edge}] $middle [expr {$side * $plane}] $top y
        bank_plates $path $c
        stack $path 4 5 [expr {$side * $edge}] [lindex $zones $row 0] [expr {$side * $plane}] [lindex $zones $row 1] 2

        set path bank_fixed_${half}_bottom
        set far [expr {-$side * $edge}]
        wire $path m3 [expr {$side * $inner}] $y [expr {-$side * $inner}] [expr {$y + $c + 0.4}] x
        rect m3 [expr {-$side * $inner}] $y $far [expr {$y + $c + 0.4}]
        set x1 [expr {-$side * ($inner + 0.6)}]
        set x2 [expr {$far + $side * 0.2}]
        stack $path 3 4 $x1 [expr {$y + 0.2}] $x2 [expr {$y + $c + 0.2}]
        stack $path 4 5 $x1 [expr {$y + 0.4}] $x2 [expr {$y + $c}]
        wire $path {m4 m5} $far $middle [expr {-$side * $plane}] $top y
    }

    # BITS
    set vss_rail [list $left [expr {$left + 1.1}]]
    set vdd_rail [list [expr {$left + 1.4}] [expr {$left + 2.5}]]
    for {set k 0} {$k < 4} {incr k} {
        set s [lindex $bank_sides $k]
        set nf [lindex $bank_fingers $k]
        set w [lindex $bank_widths $k]
        set y [lindex $rows $k]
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
            wire $path {m4 m5} [expr {$side * $edge}] $middle [expr {$side * $plane}] $top y
            bank_plates $path $s
            stack $path 4 5 [expr {$side * $edge}] [lindex $zones $k 0] [expr {$side * $plane}] [lindex $zones $k 1] 2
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
    rect m1 [lindex $vss_rail 0] [expr {[lindex $vss_ys 0] - 0.2}] [lindex $vss_rail 1] [expr {[lindex $vss_ys end] + 0.2}]
    rect m1 [lindex $vdd_rail 0] 0.4 [lindex $vdd_rail 1] [expr {[lindex $bandb_ys end] + 0.15}]
    rect m2 $left 0.4 [lindex $vdd_rail 0] 0.8
    stack "" 1 2 [lindex $vdd_rail 0] 0.4 [lindex $vdd_rail 1] 0.8
    pin vdd m2 $left 0.4 [expr {$left + 0.6}] 0.8
}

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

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
    # The bank's planes carry the resonator's ports at their top edges. Metal5 bridges down to
    # the pair's strips, whose metal4 must stay clear of the coupling capacitors' plates.
    lassign $pair_strip_x strip_in strip_out
    foreach side {-1 1} half {p n} name {tankp tankn} {
        lassign [core_pin xbank $name] x1 y1 x2 y2
        set plane [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
        pin $name m5 [lindex $plane 0] $y1 [lindex $plane 1] $y2
        note line_$half line m4+m5 length [expr {$top - $bank_y}] width [expr {[lindex $plane 1] - [lindex $plane 0]}] \
            times 1 distributed 0 box [list [lindex $plane 0] $bank_y [lindex $plane 1] $top]
        note feed_$half line m4+m5 length $bank_gap width [expr {[lindex $plane 1] - [lindex $plane 0]}] \
            times 1 distributed 0 box [list [lindex $plane 0] [expr {$top - $bank_gap}] [lindex $plane 1] $top]
        set outer [expr {$side < 0 ? [lindex $plane 0] : [lindex $plane 1]}]
        wire line_$half m5 $outer [expr {[lindex $pair 3] - 1.0}] [expr {$side * $strip_in}] [expr {$bank_y + 1.0}] y

        # the pair's strip down to its NMOS drains, for the lines' inductance alone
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

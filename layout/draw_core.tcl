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

# MAIN
# make looks for the last line, which an error keeps Magic from reaching. Magic writes a poly
# resistor's implant into the first GDS of a session only, so each run writes one cell, the
# one that WRITE names. DRAW may name fewer blocks while one is being worked on.
set folder build/layout
file mkdir $folder
set blocks {pair cap_bank tail_dac core}
if {[info exists env(DRAW)]} {
    set blocks $env(DRAW)
}
foreach block $blocks {
    if {[info procs draw_$block] eq ""} {
        source layout/draft_$block.tcl
    }
    if {[catch {draw_$block} message]} {
        puts stderr "drawing $block failed: $message\n$errorInfo"
        quit -noprompt
    }
}
set written [lindex $blocks end]
if {[info exists env(WRITE)]} {
    set written $env(WRITE)
}
load $written
gds write $folder/$written.gds
write_record $folder/wiring.json
puts "LAYOUT DONE"
quit -noprompt

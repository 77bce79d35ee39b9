# shared drawing procedures for the walkphase leaves

drc off
snap internal

set grid 0.005
set stubs {}
set tracks [dict create]
set track_width [dict create]

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device cells are drawn once for each set of parameters
proc device_cell {cell generator parameters} {
    global top
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set merged [dict merge [sky130::${generator}_defaults] $parameters]
        load $cell -silent
        box values 0 0 0 0
        sky130::${generator}_draw $merged
        load $top -silent
    }
    load $cell -silent
    select top cell
    set bbox [box values]
    load $top -silent
    return $bbox
}

proc place {cell x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0
}

# a spot stacks metal1 to metal3 and records the metal3 stub down to its net's track
proc spot {net x y} {
    global stubs
    square m1 $x $y 0.32
    square m2 $x $y 0.4
    square via1 $x $y 0.26
    square via2 $x $y 0.28
    square m3 $x $y 0.4
    lappend stubs [list $net $x $y]
}

# a spot on metal2 only, for a device bus
proc bus_spot {net x y} {
    global stubs
    square m2 $x $y 0.4
    square via2 $x $y 0.28
    square m3 $x $y 0.4
    lappend stubs [list $net $x $y]
}

# the x of each finger's gate pad about the device centre, as {top bottom}: every pad on top, or for
# short fingers alternately top and bottom, where the generator puts them
proc gate_pads {nf pitch alternate} {
    set top_pads {}
    set bottom_pads {}
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {($k - ($nf - 1) / 2.0) * $pitch}]
        if {!$alternate || $k % 2 == 1} {lappend top_pads $gx}
        if {$alternate && $k % 2 == 0} {lappend bottom_pads $gx}
    }
    return [list $top_pads $bottom_pads]
}

# a metal1 gate strap at height y over the pads of a device centred at x, out to its gate column
proc gate_strap {x y pads column} {
    set xs [concat $pads $column]
    rect m1 [expr {$x + [tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.16}] \
        [expr {$x + [tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.16}]
}

proc mos {generator left bottom w l nf pmos {net_gate ""} {net_drain ""} {net_source ""} {net_body ""}} {
    set finger [expr {$w / double($nf)}]
    set cell [string map {. p} "walkphase_${generator}_${finger}_${l}_${nf}"]
    set parameters [list w $finger l $l nf $nf]
    if {$pmos} {lappend parameters viagt 100} else {lappend parameters viagb 100}
    set bbox [device_cell $cell $generator $parameters]
    set half_width [expr {[lindex $bbox 2] * $::grid}]
    set half_height [expr {[lindex $bbox 3] * $::grid}]
    set x [expr {$left + $half_width}]
    set yc [expr {$bottom + $half_height}]
    place $cell $x $yc

    if {$l < 0.26} {set pitch 0.48} else {set pitch [expr {$l + 0.29}]}
    set half_strip [expr {$finger / 2.0}]
    if {$pmos} {set pad_offset 0.32} else {set pad_offset 0.275}
    set pad_y [expr {$half_strip + $pad_offset}]
    set alternate [expr {$nf > 1 && $l < 0.26}]

    # spot columns
    if {$nf == 1} {
        lassign {0.0 0.72 -0.72} column_gate column_drain column_source
        set bus_y 0.0
    } else {
        lassign {-0.72 0.0 0.72} column_gate column_drain column_source
        set bus_y [expr {min(1.0, $half_strip - 0.16)}]
    }

    # gate straps, top row and for alternating contacts the bottom row
    lassign [gate_pads $nf $pitch $alternate] top_pads bottom_pads
    set strip_y [expr {$pad_y + 0.045}]
    gate_strap $x [expr {$yc + $strip_y}] $top_pads $column_gate
    spot $net_gate [expr {$x + $column_gate}] [expr {$yc + $strip_y}]
    if {$alternate} {
        gate_strap $x [expr {$yc - $strip_y}] $bottom_pads $column_gate
        spot $net_gate [expr {$x + $column_gate}] [expr {$yc - $strip_y}]
    } elseif {$nf == 1} {
        # the lone bottom contact is below the metal1 minimum area
        rect m1 [expr {$x - 0.16}] [expr {$yc - $strip_y - 0.16}] [expr {$x + 0.16}] [expr {$yc - $strip_y + 0.16}]
    }

    # source on even strips, drain on odd strips
    foreach role {source drain} column [list $column_source $column_drain] \
            net [list $net_source $net_drain] sign {-1 1} parity {0 1} {
        set y [expr {$yc + $sign * $bus_y}]
        set xs [list [expr {$column - 0.07}] [expr {$column + 0.07}]]
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set sx [expr {($k - $nf / 2.0) * $pitch}]
            rect m1 [expr {$x + $sx - 0.13}] [expr {$y - 0.16}] [expr {$x + $sx + 0.13}] [expr {$y + 0.16}]
            square via1 [expr {$x + $sx}] $y 0.26
            lappend xs $sx
        }
        rect m2 [expr {$x + [tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.16}] \
            [expr {$x + [tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.16}]
        bus_spot $net [expr {$x + $column}] $y
    }

    # an nwell ring takes its own spot, a substrate ring joins the rail
    if {$pmos} {
        set ring_y [expr {$yc + $half_height - 0.265}]
        if {$nf == 1} {set column $column_source} else {set column 1.44}
        spot $net_body [expr {$x + $column}] $ring_y
    }
    return [expr {$x + $half_width}]
}

proc resistor {left bottom w l} {
    set cell [string map {. p} "walkphase_res_high_po_${w}_${l}"]
    set bbox [device_cell $cell sky130_fd_pr__res_high_po_1p41 [list w $w l $l viagb 100]]
    set half_width [expr {[lindex $bbox 2] * $::grid}]
    set half_height [expr {[lindex $bbox 3] * $::grid}]
    set x [expr {$left + $half_width}]
    set yc [expr {$bottom + $half_height}]
    place $cell $x $yc
    set pad_y [expr {$half_height - 1.855}]
    return [list $x [expr {$x + $half_width}] [expr {$yc + $pad_y}] [expr {$yc - $pad_y}]]
}

# metal1 from a resistor's end to a spot beside it
proc end_spot {net x_end x y} {
    rect m1 $x_end [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    spot $net $x $y
}

# stubs run down from every spot to the net's track: places the tracks below channel_top, draws the
# stubs down to them and the tracks, and returns the channel's bottom
proc route {channel_top} {
    global stubs tracks track_width extent
    set extent [dict create]
    set y $channel_top
    foreach net [dict keys $tracks] {
        set width [dict get $track_width $net]
        # a script may ask for more than the least spacing above a track
        set space 0.4
        if {[info exists ::track_space] && [dict exists $::track_space $net]} {
            set space [dict get $::track_space $net]
        }
        set y [expr {$y - $space - $width / 2.0}]
        dict set tracks $net $y
        set y [expr {$y - $width / 2.0}]
    }

    # no two stubs of different nets may share a column
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] net_a xa ya
        set ta [dict get $tracks $net_a]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] net_b xb yb
            if {$net_a eq $net_b || abs($xa - $xb) >= 0.7} continue
            set tb [dict get $tracks $net_b]
            if {min($ya, $yb) + 0.35 > max($ta, $tb)} {
                error "stubs of $net_a and $net_b collide at x $xa $xb"
            }
        }
    }

    foreach stub $stubs {
        lassign $stub net x stub_y
        set ty [dict get $tracks $net]
        rect m3 [expr {$x - 0.2}] $stub_y [expr {$x + 0.2}] [expr {$ty - 0.2}]
        square via2 $x $ty 0.28
        dict lappend extent $net $x
    }
    draw_tracks
    return $y
}

# each channel track in metal2, over the span of its landings
# a metal3 riser up the left side for each net with more than one track end,
# joined to each end by metal2; returns the next riser's place
proc risers {joins} {
    set riser_x -1.0
    dict for {net ends} $joins {
        if {[llength $ends] < 2} continue
        set ys {}
        foreach end $ends {
            lassign $end y left
            rect m2 [expr {$riser_x - 0.3}] [expr {$y - 0.2}] $left [expr {$y + 0.2}]
            square via2 $riser_x $y 0.28
            lappend ys $y
        }
        rect m3 [expr {$riser_x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$riser_x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        set riser_x [expr {$riser_x - 0.8}]
    }
    return $riser_x
}

proc draw_tracks {} {
    global tracks track_width extent
    foreach net [dict keys $tracks] {
        set ty [dict get $tracks $net]
        set half [expr {[dict get $track_width $net] / 2.0}]
        set xs [dict get $extent $net]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + $half}]
    }
}

proc port_labels {ports} {
    global tracks extent
    set index 1
    foreach net $ports {
        set ty [dict get $tracks $net]
        set x [expr {[tcl::mathfunc::min {*}[dict get $extent $net]] - 0.1}]
        rect m2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        label $net c m2
        port make $index
        incr index
    }
}

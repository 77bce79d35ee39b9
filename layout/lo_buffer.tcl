# lo buffer: the pairs and their loads in the upper row, the steering switches and the split tail under
# them in the lower row, and one routing channel between the rows

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

set top lo_buffer
set output build/layout/lo_buffer.gds
set nmos sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set gap 1.0
set lower_gap 1.5

# sizes, each device once; the pairs and the tail are drawn in two pieces
set size [dict create \
    XM11 {w 32 l 0.15 nf 8} XM12 {w 32 l 0.15 nf 8} \
    XM13 {w 20 l 0.15 nf 4} XM14 {w 20 l 0.15 nf 4} \
    XM5 {w 40 l 0.15 nf 8} XM7 {w 40 l 0.15 nf 8} \
    XM9 {w 256 l 0.5 nf 64} XM2 {w 4 l 0.5 nf 1} \
    XM1 {w 20 l 0.15 nf 4} \
    XM3 {w 2 l 0.15 nf 1} XM4 {w 1 l 0.15 nf 1} \
    XM15 {w 2 l 0.15 nf 1} XM16 {w 1 l 0.15 nf 1} \
    XM17 {w 2 l 0.15 nf 1} XM18 {w 2 l 0.15 nf 1} XM19 {w 1 l 0.15 nf 1} XM20 {w 1 l 0.15 nf 1} \
    XM21 {w 2 l 0.15 nf 1} XM22 {w 2 l 0.15 nf 1} XM23 {w 1 l 0.15 nf 1} XM24 {w 1 l 0.15 nf 1} \
    XM25 {w 4 l 0.15 nf 1} XM26 {w 4 l 0.15 nf 1} XM27 {w 20 l 0.5 nf 5} XM8 {w 4 l 0.15 nf 1} \
    XM28 {w 8 l 0.15 nf 1} XM29 {w 1 l 0.15 nf 1} XM30 {w 1 l 0.15 nf 1} \
    XM31 {w 2 l 0.35 nf 1} XM32 {w 1 l 0.15 nf 1} XM33 {w 40 l 0.15 nf 4} XM34 {w 80 l 0.15 nf 8} \
    XM35 {w 1 l 0.15 nf 1} \
    XR1 {w 12 l 0.68} XR2 {w 12 l 0.68} XR3 {w 1 l 29.6} XR4 {w 1 l 49.08} XR5 {w 1 l 10.06} \
    XR6 {w 2 l 12.19} XR7 {w 12 l 6.3} XR8 {w 12 l 6.3} XR9 {w 8 l 1.14} \
    XR10 {w 1 l 12} XR11 {w 1 l 12}]

# electromigration limits, as cited in the output driver's script (SKY130 standard-cell technology LEF,
# DC average at Tj 90 C): 2.8 mA/um on met1 and met2, 6.8 mA/um on met3, 0.29 mA a via1 cut and 0.48 mA a
# via2 cut. The tail and top carry 3.2 mA, each load and pair half of it, and the follower 0.3 mA, so
# the wide tracks and stubs below stay under half the limit, and every heavy band lands on several via2 cuts.
foreach {net width} {
    lo_p 0.6 lo_n 0.6 clk_n 1.2 clk_p 1.2 top 2.2 ct 0.6 vdd 2.4 test_p 0.4 test_n 0.4
    tail_lo 1.2 tail_test 1.2 vss 2.4 tail 2.2 ibias 0.4 tm 0.4 tmb 0.4 step 0.4 step_inv 0.4
    on_mid 0.4 off_mid 0.4 step_on 0.4 step_off 0.4 pre_tail 0.4 pre_source 0.4 pre_top 0.4
    ref 0.4 vg 0.4 pd 0.4 pdb 0.4 foot 0.4 follower_drain 0.4 clamp_foot 0.4
} {
    dict set tracks $net 0
    dict set track_width $net $width
}

load $top -silent
set collisions {}

proc device {name {divide 1}} {
    set parameters [dict get $::size $name]
    if {$divide eq ""} {set divide 1}
    if {[dict exists $parameters nf]} {
        dict set parameters w [expr {[dict get $parameters w] / double($divide)}]
        dict set parameters nf [expr {[dict get $parameters nf] / $divide}]
    }
    return $parameters
}

# half width and half height of a transistor cell, named as mos names it
proc mos_half {generator parameters pmos} {
    dict with parameters {}
    set finger [expr {$w / double($nf)}]
    set cell [string map {. p} "walkphase_${generator}_${finger}_${l}_${nf}"]
    set list [list w $finger l $l nf $nf]
    if {$pmos} {lappend list viagt 100} else {lappend list viagb 100}
    set bbox [device_cell $cell $generator $list]
    return [list [expr {[lindex $bbox 2] * $::grid}] [expr {[lindex $bbox 3] * $::grid}]]
}

proc res_half {parameters} {
    dict with parameters {}
    set cell [string map {. p} "walkphase_res_high_po_${w}_${l}"]
    set bbox [device_cell $cell sky130_fd_pr__res_high_po_1p41 [list w $w l $l viagb 100]]
    return [list [expr {[lindex $bbox 2] * $::grid}] [expr {[lindex $bbox 3] * $::grid}]]
}

# mos without the nwell ring spot, whose stub would cross the source stub of a single-finger device;
# the rings of these devices are joined by a metal1 rail instead
set mos_body [info body mos]
set ring_start [string first "# an nwell ring" $mos_body]
set ring_end [string first "return" $mos_body $ring_start]
proc railed_mos {generator left bottom w l nf pmos {net_gate ""} {net_drain ""} {net_source ""} {net_body ""}} \
    "[string range $mos_body 0 [expr {$ring_start - 1}]][string range $mos_body $ring_end end]"

# a transistor with its source and drain on wide metal2 bands, the source band in the lower half and the
# drain band in the upper half, each lifted to the channel by several stubs on its own columns
proc banded {generator center bottom parameters net_gate net_drain net_source stub_width side} {
    dict with parameters {}
    lassign [mos_half $generator $parameters 0] half_width half_height
    set finger [expr {$w / double($nf)}]
    set cell [string map {. p} "walkphase_${generator}_${finger}_${l}_${nf}"]
    set x $center
    set yc [expr {$bottom + $half_height}]
    place $cell $x $yc
    if {$l < 0.26} {set pitch 0.48} else {set pitch [expr {$l + 0.29}]}
    set half_strip [expr {$finger / 2.0}]
    set strip_y [expr {$half_strip + 0.32}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set column_gate -0.72

    # gate straps
    foreach pads [gate_pads $nf $pitch $alternate] sign {1 -1} {
        if {$pads eq ""} continue
        set y [expr {$yc + $sign * $strip_y}]
        gate_strap $x $y $pads $column_gate
        spot $net_gate [expr {$x + $column_gate}] $y
    }

    # stub columns either side of the gate column, drain first to the right and source first to the left
    set reach [expr {$nf / 2.0 * $pitch + 0.13 + 0.4}]
    set columns {}
    set role 0
    for {set edge [expr {$column_gate + 0.55}]} {$edge + $stub_width <= $reach} {set edge [expr {$edge + $stub_width + 0.35}]} {
        lappend columns [expr {$edge + $stub_width / 2.0}] [expr {$role % 2 == 0 ? "drain" : "source"}]
        incr role
    }
    set role 0
    for {set edge [expr {$column_gate - 0.55}]} {$edge - $stub_width >= -$reach} {set edge [expr {$edge - $stub_width - 0.35}]} {
        lappend columns [expr {$edge - $stub_width / 2.0}] [expr {$role % 2 == 0 ? "source" : "drain"}]
        incr role
    }
    set lefts [list [expr {-$nf / 2.0 * $pitch - 0.13}]]
    set rights [list [expr {$nf / 2.0 * $pitch + 0.13}]]
    foreach {cx role} $columns {
        lappend lefts [expr {$cx - $stub_width / 2.0 - 0.05}]
        lappend rights [expr {$cx + $stub_width / 2.0 + 0.05}]
    }
    set band_left [expr {$x + [tcl::mathfunc::min {*}$lefts]}]
    set band_right [expr {$x + [tcl::mathfunc::max {*}$rights]}]

    foreach role {source drain} net [list $net_source $net_drain] sign {-1 1} parity {0 1} {
        set y0 [expr {$yc + $sign * 0.25}]
        set y1 [expr {$yc + $sign * ($half_strip - 0.25)}]
        if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            rect via1 [expr {$sx - 0.13}] $y0 [expr {$sx + 0.13}] $y1
        }
        rect m2 $band_left $y0 $band_right $y1
        foreach {cx column_role} $columns {
            if {$column_role ne $role} continue
            set sx [expr {$x + $cx}]
            rect via2 [expr {$sx - $stub_width / 2.0 + 0.06}] [expr {$y0 + 0.06}] \
                [expr {$sx + $stub_width / 2.0 - 0.06}] [expr {$y1 - 0.06}]
            # the stub starts at the band's far edge from the channel
            set far [expr {$side < 0 ? $y1 : $y0}]
            lappend ::stubs [list $net $sx $far $stub_width]
        }
    }
    return [expr {$x + $half_width}]
}

# a resistor end lifted from its whole contact to a stub of the given width
proc heavy_end {net xc half_pad y column width} {
    rect via1 [expr {$xc - $half_pad + 0.1}] [expr {$y - 0.7}] [expr {$xc + $half_pad - 0.1}] [expr {$y + 0.7}]
    rect m2 [expr {$xc - $half_pad + 0.05}] [expr {$y - 0.8}] [expr {$xc + $half_pad - 0.05}] [expr {$y + 0.8}]
    set sx [expr {$xc + $column}]
    rect via2 [expr {$sx - $width / 2.0 + 0.06}] [expr {$y - 0.7}] [expr {$sx + $width / 2.0 - 0.06}] [expr {$y + 0.7}]
    lappend ::stubs [list $net $sx [expr {$y + 0.8}] $width]
}

proc heavy_resistor {name left top_net top_column bottom_net bottom_column width} {
    dict with ::size $name {}
    lassign [resistor $left 0 $w $l] xc right top_y bottom_y
    set half_pad [expr {$w / 2.0}]
    heavy_end $top_net $xc $half_pad $top_y $top_column $width
    heavy_end $bottom_net $xc $half_pad $bottom_y $bottom_column $width
    return [list $xc $right $top_y]
}

# stubs from both rows to the tracks of one channel, each stub with its own width
proc channel {channel_top} {
    global stubs tracks track_width extent
    set extent [dict create]
    set y $channel_top
    foreach net [dict keys $tracks] {
        set width [dict get $track_width $net]
        set y [expr {$y - 0.4 - $width / 2.0}]
        dict set tracks $net $y
        set y [expr {$y - $width / 2.0}]
    }

    set spans {}
    foreach stub $stubs {
        lassign $stub net x y width
        if {$width eq ""} {set width 0.4}
        set ty [dict get $tracks $net]
        set half [expr {[dict get $track_width $net] / 2.0}]
        if {$y > $ty} {set end [expr {$ty - $half}]} else {set end [expr {$ty + $half}]}
        # the spot end stands 0.2 beyond its centre, the track end is exact
        if {$y > $ty} {
            lappend spans [list $net $x $width $end [expr {$y + 0.2}] $ty $half $end $y]
        } else {
            lappend spans [list $net $x $width [expr {$y - 0.2}] $end $ty $half $end $y]
        }
    }

    # no two stubs of different nets may come within metal3 spacing
    set dropped {}
    set landings [dict create]
    set count [llength $spans]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $spans $i] net_a xa wa lo_a hi_a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $spans $j] net_b xb wb lo_b hi_b
            if {$net_a eq $net_b || abs($xa - $xb) > ($wa + $wb) / 2.0 + 0.299} continue
            if {$lo_a < $hi_b + 0.3 && $lo_b < $hi_a + 0.3} {
                if {[lindex $stubs $i 4] eq "optional"} {lappend dropped $i; continue}
                if {[lindex $stubs $j 4] eq "optional"} {lappend dropped $j; continue}
                lappend ::collisions "$net_a $net_b [format %.2f $xa] [format %.2f $xb] [format %.2f [lindex $stubs $i 2]] [format %.2f [lindex $stubs $j 2]]"
            }
        }
    }

    if {[llength $::collisions]} {error "stubs collide: [join $::collisions {; }]"}
    foreach index [lsort -integer -unique $dropped] {
        lset spans $index [list "" 0 0 0 0 0 0 0 0]
    }
    foreach span $spans stub $stubs {
        lassign $span net x width lo hi ty half end y
        if {$net eq ""} continue
        if {[lindex $stub 4] eq "optional"} {
            square m1 $x $y 0.32
            square via1 $x $y 0.26
            square m2 $x $y 0.4
        }
        rect m3 [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] $end
        dict lappend landings $net [list [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]]
        dict lappend extent $net [expr {$x - $width / 2.0 + 0.2}] [expr {$x + $width / 2.0 - 0.2}]
    }

    # landings of one net closer than a via2 pitch are joined into one
    dict for {net spans_of_net} $landings {
        set ty [dict get $tracks $net]
        set half [expr {[dict get $track_width $net] / 2.0}]
        set merged {}
        foreach landing [lsort -real -index 0 $spans_of_net] {
            lassign $landing x0 x1
            if {[llength $merged] && $x0 < [lindex $merged end 1] + 0.5} {
                lset merged end 1 [expr {max([lindex $merged end 1], $x1)}]
            } else {
                lappend merged [list $x0 $x1]
            }
        }
        foreach landing $merged {
            lassign $landing x0 x1
            rect m3 $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]
            rect via2 [expr {$x0 + 0.06}] [expr {$ty - $half + 0.06}] [expr {$x1 - 0.06}] [expr {$ty + $half - 0.06}]
        }
    }

    # the two clock tracks are drawn over the same span, so they leave with equal lengths
    set clocks [concat [dict get $extent clk_p] [dict get $extent clk_n]]
    dict set extent clk_p $clocks
    dict set extent clk_n $clocks

    draw_tracks
    return $y
}

# upper row, bottoms on the channel's top edge, centred on the top resistor XR9
lassign [res_half [dict get $size XR7]] load_half
lassign [res_half [dict get $size XR9]] top_half
lassign [res_half [dict get $size XR1]] termination_half
lassign [mos_half $lvt [device XM11 2] 0] piece_half
set pair_width [expr {12 * $piece_half + 5 * $gap}]
set lo_center [expr {-$top_half - $gap - $pair_width / 2.0}]
set test_center [expr {-$lo_center}]
set x [expr {$lo_center - $pair_width / 2.0 - 2 * $gap - 2 * $load_half - 4 * $termination_half - $gap}]
set upper_start $x
set upper_gaps {}

# termination pair, mirrored, the centre tap in the gap between them
lassign [heavy_resistor XR1 $x ct 5.0 lo_p -5.0 0.6] xr1 right ct_y
set upper_gaps [list [expr {$right + $gap / 2.0}]]
lassign [heavy_resistor XR2 [expr {$right + $gap}] ct -5.0 lo_n 5.0 0.6] xr2 right
rect m2 [expr {$xr1 + 5.0}] [expr {$ct_y - 0.8}] [expr {$xr2 - 5.0}] [expr {$ct_y + 0.8}]
set x [expr {$right + 2 * $gap}]
lappend upper_gaps [expr {$right + $gap}]

# loads and pairs, mirrored about XR9
lassign [heavy_resistor XR7 $x top 0.75 clk_p -0.75 0.6] xc right
lappend upper_gaps [expr {$right + $gap / 2.0}]
set x [expr {$right + $gap}]
foreach {pair_a pair_b gate_a gate_b source} {XM11 XM12 lo_p lo_n tail_lo XM13 XM14 test_p test_n tail_test} {
    set piece [device $pair_a 2]
    foreach item {d a b b a d} {
        set center [expr {$x + $piece_half}]
        switch $item {
            d {mos $lvt $x 0 [dict get $piece w] [dict get $piece l] [dict get $piece nf] 0 vss vss vss}
            a {banded $lvt $center 0 $piece $gate_a clk_n $source 0.4 -1}
            b {banded $lvt $center 0 [device $pair_b 2] $gate_b clk_p $source 0.4 -1}
        }
        set x [expr {$center + $piece_half}]
        lappend upper_gaps [expr {$x + $gap / 2.0}]
        set x [expr {$x + $gap}]
    }
    if {$pair_a eq "XM11"} {
        lassign [heavy_resistor XR9 $x vdd -1.5 top 1.5 1.0] xc right
        lappend upper_gaps [expr {$right + $gap / 2.0}]
        set x [expr {$right + $gap}]
    }
}
lassign [heavy_resistor XR8 $x top -0.75 clk_n 0.75 0.6] xc right
set upper_end $right

# substrate rail along the upper rings, tied down in every gap
rect m1 $upper_start 0.095 $upper_end 0.325
# a tie whose stub would cross a lower-row stub is left to the rail
foreach rx $upper_gaps {
    lappend stubs [list vss $rx 0.21 0.4 optional]
}

# lower row, tops under the channel
proc item_half {item} {
    lassign $item kind name nets divide
    switch $kind {
        nmos {return [mos_half $::nmos [device $name $divide] 0]}
        lvt {return [mos_half $::lvt [device $name $divide] 0]}
        pmos {return [mos_half $::pmos [device $name $divide] 1]}
        res {return [res_half [dict get $::size $name]]}
    }
}

# bias string and follower pull-up, each with its power-down foot switch, then the follower and the logic
# headers on one nwell rail
set left_items {
    {res XR3 {vdd ref}} {res XR4 {ref vg}} {res XR5 {vg foot}} {nmos XM33 {pdb foot vss}}
    {res XR6 {vdd ct}} {nmos XM34 {pdb follower_drain vss}}
}
set pmos_items {
    {pmos XM31 {pd pdb vdd}} {pmos XM1 {vg follower_drain ct}} {pmos XM3 {tm tmb vdd}}
    {pmos XM15 {step step_inv vdd}} {pmos XM17 {tmb on_mid vdd}} {pmos XM18 {step_inv step_on on_mid}}
    {pmos XM21 {tmb off_mid vdd}} {pmos XM22 {step step_off off_mid}} {pmos XM28 {tmb pre_top vdd}}
}
set right_items {
    {nmos XM4 {tm tmb vss}} {nmos XM16 {step step_inv vss}} {nmos XM19 {step_inv step_on vss}}
    {nmos XM20 {tmb step_on vss}} {nmos XM23 {step step_off vss}} {nmos XM24 {tmb step_off vss}}
    {nmos XM29 {tmb test_p clamp_foot}} {nmos XM30 {tmb test_n clamp_foot}}
    {nmos XM8 {tm pre_tail pre_source}} {lvt XM25 {step_on test_n pre_tail}} {lvt XM26 {step_off test_p pre_tail}}
    {nmos XM27 {ibias pre_source vss}} {res XR10 {pre_top test_p}} {res XR11 {pre_top test_n}}
    {nmos XM32 {pd pdb vss}} {nmos XM35 {pdb clamp_foot vss}}
}

set channel_bottom -0.3
foreach net [dict keys $tracks] {
    set channel_bottom [expr {$channel_bottom - 0.4 - [dict get $track_width $net]}]
}
set channel_bottom [expr {$channel_bottom - 0.4}]
set rings {}
proc lower_bottom {half_height} {
    return [expr {$::channel_bottom - 0.3 - 2 * $half_height}]
}

# steering switches under their pairs, the diode between them and the tail in two pieces outside
proc draw_lower {item left} {
    lassign $item kind name nets divide
    lassign [item_half $item] half_width half_height
    set bottom [lower_bottom $half_height]
    switch $kind {
        res {
            lassign $nets net_top net_bottom
            dict with ::size $name {}
            lassign [resistor $left $bottom $w $l] xc right top_y bottom_y
            end_spot $net_top $xc [expr {$xc - 0.72}] $top_y
            end_spot $net_bottom $xc [expr {$xc + 0.72}] $bottom_y
        }
        nmos - lvt {
            lassign $nets gate drain source
            dict with ::size $name {}
            set generator [expr {$kind eq "lvt" ? $::lvt : $::nmos}]
            set right [mos $generator $left $bottom $w $l $nf 0 $gate $drain $source]
        }
        pmos {
            lassign $nets gate drain source
            dict with ::size $name {}
            set right [railed_mos $::pmos $left $bottom $w $l $nf 1 $gate $drain $source vdd]
        }
    }
    if {$kind ne "pmos"} {lappend ::rings [list $left $bottom]}
    return $right
}

proc core_piece {generator name divide center gate drain source width} {
    lassign [mos_half $generator [device $name $divide] 0] half_width half_height
    set bottom [lower_bottom $half_height]
    lappend ::rings [list [expr {$center - $half_width}] $bottom]
    banded $generator $center $bottom [device $name $divide] $gate $drain $source $width 1
    return [list [expr {$center - $half_width}] [expr {$center + $half_width}]]
}

lassign [core_piece $nmos XM5 1 $lo_center tmb tail_lo tail 0.6] switch_left
lassign [core_piece $nmos XM7 1 $test_center tm tail_test tail 0.6] - switch_right
lassign [mos_half $nmos [device XM2] 0] diode_half diode_height
set diode_left [expr {-$diode_half}]
lappend rings [list $diode_left [lower_bottom $diode_height]]
mos $nmos $diode_left [lower_bottom $diode_height] 4 0.5 1 0 ibias ibias vss
lassign [mos_half $nmos [device XM9 2] 0] tail_half
set tail_left [expr {$switch_left - $lower_gap - 2 * $tail_half}]
core_piece $nmos XM9 2 [expr {$tail_left + $tail_half}] ibias tail vss 0.8
core_piece $nmos XM9 2 [expr {$switch_right + $lower_gap + $tail_half}] ibias tail vss 0.8

# the rest of the lower row, leftwards and rightwards from the tail pieces
set x [expr {$tail_left - 2 * $lower_gap}]
set pmos_lefts {}
foreach item [lreverse [concat $left_items $pmos_items]] {
    lassign [item_half $item] half_width
    set x [expr {$x - 2 * $half_width}]
    if {[lindex $item 0] eq "pmos"} {lappend pmos_lefts $x [expr {$x + 2 * $half_width}]}
    draw_lower $item $x
    set x [expr {$x - $lower_gap}]
}
set lower_start [expr {$x + $lower_gap}]
set x [expr {$switch_right + 2 * $lower_gap + 2 * $tail_half + 2 * $lower_gap}]
foreach item $right_items {
    set x [expr {[draw_lower $item $x] + $lower_gap}]
}
set lower_end [expr {$x - $lower_gap}]

# nwell rail along the top rings of the headers, tied up in the gaps
set ring_y [expr {$channel_bottom - 0.3 - 0.265}]
set rail_left [tcl::mathfunc::min {*}$pmos_lefts]
set rail_right [tcl::mathfunc::max {*}$pmos_lefts]
rect m1 $rail_left [expr {$ring_y - 0.115}] $rail_right [expr {$ring_y + 0.115}]
foreach {left right} $pmos_lefts {
    if {$right < $rail_right} {spot vdd [expr {$right + $lower_gap / 2.0}] $ring_y}
}

# each substrate ring of the lower row tied to vss in the gap at its left
foreach ring $rings {
    lassign $ring left bottom
    set y [expr {$bottom + 0.265}]
    rect m1 [expr {$left - 0.91}] [expr {$y - 0.115}] [expr {$left + 0.6}] [expr {$y + 0.115}]
    spot vss [expr {$left - 0.75}] $y
}

# stubs of both rows down and up to the channel
channel -0.3
port_labels {lo_p lo_n tm step pd ibias clk_p clk_n vdd vss}

file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt

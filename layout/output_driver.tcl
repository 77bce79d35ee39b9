# output driver: the tails in three common-centroid rows, the pair in one interdigitated row,
# the degeneration resistor between the two source trunks and the loads under the vdd rail

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

set top output_driver
set output build/layout/output_driver.gds
set nmos sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set gap 1.0

# electromigration limits, from the SKY130 standard-cell technology LEF (sky130_fd_sc_hd), the met1 to
# met4 and via to via3 layer sections: DC average at Tj 90 C of 2.8 mA/um on met1 and met2, 6.8 mA/um on
# met3 and met4, 0.29 mA a via1 cut and 0.48 mA a via2 or via3 cut. A side carries 8.8 mA at fast_hot and
# vss and vdd twice that, so the trunks and rails below stay under half the met3 limit.
set strap_tail 2.0
set strap_pair 1.5
set trunk 3.0
set rail 6.0
set side 4.0

# sizes
set tail {finger 4 l 0.5 nf 29}
set tail_dummy {finger 4 l 0.5 nf 2}
set diode {finger 4 l 0.5 nf 1}
set pair {finger 5 l 0.15 nf 10}
set pair_dummy {finger 5 l 0.15 nf 2}

# placement, a for the positive side and b for the negative side
set tail_rows {
    {d a b b a d}
    {d b a a b d m}
    {d a b b a d}
}
set pair_row {d a b b a a b b a d}

load $top -silent

proc cell_of {generator size} {
    dict with size {}
    return [string map {. p} "walkphase_${generator}_${finger}_${l}_${nf}"]
}

proc half_size {generator size} {
    dict with size {}
    set bbox [device_cell [cell_of $generator $size] $generator [list w $finger l $l nf $nf viagb 100]]
    return [list [expr {[lindex $bbox 2] * $::grid}] [expr {[lindex $bbox 3] * $::grid}]]
}

# vias may not stack here, so via2 keeps clear of every metal4 strap, where via3 lands
set straps {}
proc clear_of_straps {x half} {
    foreach strap $::straps {
        lassign $strap sx width
        if {abs($x - $sx) < $width / 2.0 + $half + 0.3} {return 0}
    }
    return 1
}

proc strap {x width y0 y1} {
    rect m4 [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc land {x width y0 y1} {
    rect via3 [expr {$x - $width / 2.0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x + $width / 2.0 - 0.1}] [expr {$y1 - 0.1}]
}

# a via1 run one cut high, cut to a whole number of cuts so that its ends keep their enclosure
proc via1_run {x0 x1 y} {
    set cuts [expr {int(($x1 - $x0 - 0.02) / 0.32)}]
    set length [expr {0.32 * $cuts + 0.02}]
    set xc [expr {($x0 + $x1) / 2.0}]
    rect via1 [expr {$xc - $length / 2.0}] [expr {$y - 0.13}] [expr {$xc + $length / 2.0}] [expr {$y + 0.13}]
}

# via2 in columns across a band, skipping the straps
proc via2_band {x0 x1 y0 y1 {step 0.8}} {
    for {set x [expr {$x0 + 0.3}]} {$x < $x1 - 0.3} {set x [expr {$x + $step}]} {
        if {[clear_of_straps $x 0.2]} {rect via2 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1}
    }
}

# a transistor piece centred at xc yc; drain on odd strips, source on even strips, each on its own
# metal2 band, and the bands named in plates are lifted to a metal3 plate
set gate_spots {}
proc piece {generator size xc yc gate drain source plates} {
    dict with size {}
    place [cell_of $generator $size] $xc $yc
    if {$l < 0.26} {set pitch 0.48} else {set pitch [expr {$l + 0.29}]}
    set half_strip [expr {$finger / 2.0}]
    set strip_y [expr {$half_strip + 0.32}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    if {$nf == 1} {set column 0.0} else {set column -0.72}

    # gate straps
    foreach pads [gate_pads $nf $pitch $alternate] sign {1 -1} {
        if {$pads eq ""} continue
        set y [expr {$yc + $sign * $strip_y}]
        gate_strap $xc $y $pads $column
        if {$gate ne ""} {
            spot $gate [expr {$xc + $column}] $y
            lappend ::gate_spots [list $gate [expr {$xc + $column}] $y]
        }
    }
    if {$nf == 1} {
        # the lone bottom contact is below the metal1 minimum area
        square m1 $xc [expr {$yc - $strip_y}] 0.32
    }

    set b0 0.25
    set b1 [expr {$half_strip - 0.25}]
    set bands [dict create]
    foreach net [list $source $drain] sign {-1 1} parity {0 1} {
        if {$net eq ""} continue
        set y0 [expr {$yc + $sign * $b0}]
        set y1 [expr {$yc + $sign * $b1}]
        set xs {}
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set sx [expr {$xc + ($k - $nf / 2.0) * $pitch}]
            rect via1 [expr {$sx - 0.13}] $y0 [expr {$sx + 0.13}] $y1
            lappend xs $sx
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        rect m2 $x0 $y0 $x1 $y1
        if {[lsearch $plates $net] >= 0} {
            rect m3 $x0 $y0 $x1 $y1
            for {set k [expr {$parity + 1}]} {$k < $nf} {incr k 2} {
                set sx [expr {$xc + ($k - $nf / 2.0) * $pitch}]
                if {[clear_of_straps $sx 0.14]} {
                    rect via2 [expr {$sx - 0.14}] [expr {min($y0, $y1) + 0.1}] [expr {$sx + 0.14}] [expr {max($y0, $y1) - 0.1}]
                }
            }
        }
        dict set bands $net [list $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]]
    }
    return $bands
}

# a dummy: gate, strips and ring on one metal2 plate
proc dummy {generator size xc yc} {
    dict with size {}
    place [cell_of $generator $size] $xc $yc
    if {$l < 0.26} {set pitch 0.48} else {set pitch [expr {$l + 0.29}]}
    set half_strip [expr {$finger / 2.0}]
    set strip_y [expr {$half_strip + 0.32}]
    set alternate [expr {$l < 0.26}]
    set ring_y [expr {$yc - $half_strip - 0.785}]
    set span [expr {$nf / 2.0 * $pitch + 0.13}]
    foreach sign {1 -1} {
        if {$sign < 0 && !$alternate} continue
        set y [expr {$yc + $sign * $strip_y}]
        rect m1 [expr {$xc - $span}] [expr {$y - 0.16}] [expr {$xc + $span}] [expr {$y + 0.16}]
        rect via1 [expr {$xc - 0.13}] [expr {$y - 0.13}] [expr {$xc + 0.13}] [expr {$y + 0.13}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$xc + ($k - $nf / 2.0) * $pitch}]
        rect via1 [expr {$sx - 0.13}] [expr {$yc - 1.45}] [expr {$sx + 0.13}] [expr {$yc + 1.45}]
    }
    via1_run [expr {$xc - $span + 0.13}] [expr {$xc + $span - 0.13}] $ring_y
    rect m2 [expr {$xc - $span}] [expr {$ring_y - 0.15}] [expr {$xc + $span}] [expr {$yc + $strip_y + 0.16}]
}

# horizontal positions of a row, centred on zero
proc row_places {items sizes} {
    set widths {}
    foreach item $items {lappend widths [expr {2 * [dict get $sizes $item]}]}
    set total [expr {([llength $items] - 1) * $::gap}]
    foreach w $widths {set total [expr {$total + $w}]}
    set x [expr {-$total / 2.0}]
    set places {}
    foreach w $widths {
        lappend places [expr {$x + $w / 2.0}]
        set x [expr {$x + $w + $::gap}]
    }
    return $places
}

# sizes of the cells
lassign [half_size $nmos $tail] tail_half tail_height
lassign [half_size $nmos $tail_dummy] tail_dummy_half
lassign [half_size $nmos $diode] diode_half
lassign [half_size $lvt $pair] pair_half pair_height
lassign [half_size $lvt $pair_dummy] pair_dummy_half
set tail_sizes [dict create a $tail_half b $tail_half d $tail_dummy_half m $diode_half]
set pair_sizes [dict create a $pair_half b $pair_half d $pair_dummy_half]

set r1 walkphase_res_high_po_48_0p98
set r1_box [device_cell $r1 sky130_fd_pr__res_high_po_1p41 {w 48 l 0.98 viagb 100}]
set r1_half [expr {[lindex $r1_box 2] * $grid}]
set r1_height [expr {[lindex $r1_box 3] * $grid}]
set load walkphase_res_high_po_12_0p68
set load_box [device_cell $load sky130_fd_pr__res_high_po_1p41 {w 12 l 0.68 viagb 100}]
set load_half [expr {[lindex $load_box 2] * $grid}]
set load_height [expr {[lindex $load_box 3] * $grid}]

# tail rows keep row 2 centred without the diode at its right end
set tail_x {}
foreach items $tail_rows {
    set core [lsearch -all -inline -not $items m]
    set places [row_places $core $tail_sizes]
    if {[llength $core] < [llength $items]} {
        lappend places [expr {[lindex $places end] + $tail_dummy_half + $gap + $diode_half}]
    }
    lappend tail_x $places
}
set pair_x [row_places $pair_row $pair_sizes]

# vertical plan, from the vss rail up
set row_pitch [expr {2 * $tail_height + 1.1}]
set tail_y {}
set y [expr {$rail + 1.0 + $tail_height + 2 * $row_pitch}]
foreach items $tail_rows {
    lappend tail_y $y
    set y [expr {$y - $row_pitch}]
}
set ibias_line [expr {[lindex $tail_y 0] + 3.1}]
set r1_bottom [expr {$ibias_line + 0.8}]
set r1_y [expr {$r1_bottom + $r1_height}]
set r1_pad [expr {$r1_height - 1.855}]
set r1_top [expr {$r1_y + $r1_height}]
set lower_lines [list [expr {$r1_top + 0.6}] [expr {$r1_top + 1.4}]]
set pair_y [expr {$r1_top + 2.0 + $pair_height}]
set upper_lines [list [expr {$pair_y + $pair_height + 0.6}] [expr {$pair_y + $pair_height + 1.4}]]
set out_n_y [expr {[lindex $upper_lines 1] + 0.9 + $trunk / 2.0}]
set out_p_y [expr {$out_n_y + $trunk + 0.6}]
set load_bottom [expr {$out_p_y + $trunk / 2.0 + 0.8}]
set load_y [expr {$load_bottom + $load_height}]
set load_pad [expr {$load_height - 1.855}]
set load_top [expr {$load_y + $load_height}]
set vdd_y [expr {$load_top + 0.6 + $rail / 2.0}]

# straps: two in each tail column, one a side, and one up and one down from each pair piece;
# a falling src_n strap from the pair must clear every rising src_p strap from the tails
proc tail_straps_at {quarter} {
    set result [dict create]
    foreach places $::tail_x items $::tail_rows {
        foreach x $places item $items {
            if {$item in {a b}} {
                dict set result [format %.3f $x] [list [expr {$x - $quarter}] [expr {$x + $quarter}]]
            }
        }
    }
    return $result
}
proc straps_clear {candidate} {
    foreach x $::pair_x item $::pair_row {
        if {$item ne "b"} continue
        dict for {column xs} $candidate {
            if {abs($x - [lindex $xs 0]) < ($::strap_pair + $::strap_tail) / 2.0 + 0.3} {return 0}
        }
    }
    return 1
}
set tail_straps ""
foreach quarter {6.0 5.5 6.5 5.0 7.0 4.5 7.5 4.0 8.0} {
    set candidate [tail_straps_at $quarter]
    if {[straps_clear $candidate]} {
        set tail_straps $candidate
        break
    }
}
if {$tail_straps eq ""} {error "no tail strap position clears the pair straps"}
dict for {column xs} $tail_straps {
    foreach x $xs {lappend straps [list $x $strap_tail]}
}
foreach x $pair_x item $pair_row {
    if {$item ne "d"} {lappend straps [list $x $strap_pair]}
}

# extent of the core and of the side trunks
set core 0.0
foreach places $tail_x items $tail_rows {
    set core [expr {max($core, [lindex $places end] + [dict get $tail_sizes [lindex $items end]])}]
}
set core [expr {max($core, [lindex $pair_x end] + $pair_dummy_half + 2.0, $r1_half, 2 * $load_half + $gap)}]
set riser_x [expr {-$core - 1.2}]
set side_inner [expr {$core + 2.6}]
set side_outer [expr {$side_inner + $side}]
set span [expr {$core + 1.8}]

# tail rows
set ibias_lines {}
foreach places $tail_x items $tail_rows yc $tail_y {
    foreach x $places item $items {
        switch $item {
            a {set bands [piece $nmos $tail $x $yc ibias src_p vss src_p]}
            b {set bands [piece $nmos $tail $x $yc ibias src_n vss src_n]}
            d {dummy $nmos $tail_dummy $x $yc}
            m {
                piece $nmos $diode $x $yc ibias "" vss {}
                # gate tied to the drain strip beside it
                rect m1 [expr {$x + 0.28}] [expr {$yc + 1.9}] [expr {$x + 0.51}] [expr {$yc + 2.48}]
                rect m1 [expr {$x - 0.16}] [expr {$yc + 2.16}] [expr {$x + 0.51}] [expr {$yc + 2.48}]
            }
        }
        if {$item in {a b}} {
            set net [expr {$item eq "a" ? "src_p" : "src_n"}]
            lassign [dict get $bands $net] x0 y0 x1 y1
            set sx [lindex [dict get $tail_straps [format %.3f $x]] [expr {$item eq "a" ? 0 : 1}]]
            land $sx $strap_tail $y0 $y1
        }
        if {$item ne "d"} {
            # ring tie into the vss band
            set ring_y [expr {$yc - 2.785}]
            set half [dict get $tail_sizes $item]
            via1_run [expr {$x - $half + 0.6}] [expr {$x + $half - 0.6}] $ring_y
        }
    }

    # vss band along the row, from the rings to the source bands, out to both side trunks
    rect m2 [expr {-$side_outer}] [expr {$yc - 2.935}] $side_outer [expr {$yc - 0.25}]
    foreach sign {-1 1} {
        rect via2 [expr {$sign * ($side_inner + 0.3)}] [expr {$yc - 2.8}] [expr {$sign * ($side_outer - 0.3)}] [expr {$yc - 0.4}]
    }
    lappend ibias_lines [expr {$yc + 3.1}]
}

# ibias lines, one above each tail row, joined by a riser at the left
foreach places $tail_x yc $tail_y line $ibias_lines {
    set right $riser_x
    foreach spot $gate_spots {
        lassign $spot net x y
        if {$net ne "ibias" || abs($y - $yc - 2.32) > 0.01} continue
        rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$line + 0.2}]
        square via2 $x $line 0.28
        set right [expr {max($right, $x)}]
    }
    rect m2 [expr {$riser_x - 0.3}] [expr {$line - 0.2}] [expr {$right + 0.3}] [expr {$line + 0.2}]
    square via2 $riser_x $line 0.28
}
rect m3 [expr {$riser_x - 0.2}] [expr {[lindex $ibias_lines end] - 0.2}] [expr {$riser_x + 0.2}] [expr {[lindex $ibias_lines 0] + 0.2}]

# degeneration resistor, its ends under the two source trunks
place $r1 0 $r1_y
foreach net {src_p src_n} sign {1 -1} {
    set pad [expr {$r1_y + $sign * $r1_pad}]
    set inner [expr {$r1_y + $sign * 0.4}]
    set outer [expr {$r1_y + $sign * ($trunk + 0.4)}]
    rect m3 [expr {-$span}] $inner $span $outer
    set x0 [expr {-$r1_half + 1.1}]
    set x1 [expr {$r1_half - 1.1}]
    rect m2 $x0 [expr {$pad - 0.9}] $x1 [expr {$pad + 0.9}]
    rect via1 $x0 [expr {$pad - 0.45 * $sign - 0.35}] $x1 [expr {$pad - 0.45 * $sign + 0.35}]
    if {$sign > 0} {
        via2_band $x0 $x1 [expr {$pad + 0.15}] [expr {$pad + 0.85}]
    } else {
        via2_band $x0 $x1 [expr {$pad - 0.85}] [expr {$pad - 0.15}]
    }
    dict set trunks $net [list [expr {min($inner, $outer)}] [expr {max($inner, $outer)}]]
}

# tail straps up to the source trunks
foreach places $tail_x items $tail_rows yc $tail_y {
    foreach x $places item $items {
        if {$item ni {a b}} continue
        set net [expr {$item eq "a" ? "src_p" : "src_n"}]
        set sx [lindex [dict get $tail_straps [format %.3f $x]] [expr {$item eq "a" ? 0 : 1}]]
        lassign [dict get $trunks $net] t0 t1
        strap $sx $strap_tail [expr {$yc + 0.25}] $t1
        land $sx $strap_tail $t0 $t1
    }
}

# pair row
foreach x $pair_x item $pair_row {
    switch $item {
        a {set bands [piece $lvt $pair $x $pair_y in_p out_n src_p {out_n src_p}]}
        b {set bands [piece $lvt $pair $x $pair_y in_n out_p src_n {out_p src_n}]}
        d {dummy $lvt $pair_dummy $x $pair_y}
    }
    if {$item eq "d"} continue
    if {$item eq "a"} {lassign {out_n src_p} drain source} else {lassign {out_p src_n} drain source}
    lassign [dict get $bands $source] x0 y0 x1 y1
    lassign [dict get $trunks $source] t0 t1
    strap $x $strap_pair $t0 $y1
    land $x $strap_pair $y0 $y1
    land $x $strap_pair $t0 $t1
    lassign [dict get $bands $drain] x0 y0 x1 y1
    dict set pair_drains $x [list $drain $y0 $y1]
}

# pair gate lines, below and above the row, joined by a riser at each end
set pair_left [expr {[lindex $pair_x 0] - $pair_dummy_half - 1.2}]
set pair_right [expr {[lindex $pair_x end] + $pair_dummy_half + 1.2}]
foreach net {in_p in_n} index {0 1} riser [list $pair_left $pair_right] {
    foreach lines [list $lower_lines $upper_lines] sign {-1 1} {
        set line [lindex $lines $index]
        foreach spot $gate_spots {
            lassign $spot spot_net x y
            if {$spot_net ne $net || ($y - $pair_y) * $sign < 0 || abs($y - $pair_y) > 4} continue
            rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$line + $sign * 0.2}]
            square via2 $x $line 0.28
        }
        rect m2 [expr {$pair_left - 0.3}] [expr {$line - 0.2}] [expr {$pair_right + 0.3}] [expr {$line + 0.2}]
        square via2 $riser $line 0.28
    }
    rect m3 [expr {$riser - 0.2}] [expr {[lindex $lower_lines $index] - 0.2}] \
        [expr {$riser + 0.2}] [expr {[lindex $upper_lines $index] + 0.2}]
}

# output trunks, with the pair drains strapped up to them
foreach net {out_n out_p} y [list $out_n_y $out_p_y] {
    rect m3 [expr {-$span}] [expr {$y - $trunk / 2.0}] $span [expr {$y + $trunk / 2.0}]
    dict set trunks $net [list [expr {$y - $trunk / 2.0}] [expr {$y + $trunk / 2.0}]]
}
dict for {x drain} $pair_drains {
    lassign $drain net y0 y1
    lassign [dict get $trunks $net] t0 t1
    strap $x $strap_pair $y0 $t1
    land $x $strap_pair $y0 $y1
    land $x $strap_pair $t0 $t1
}

# load resistors, mirrored about the centre, each end out on a wide metal2 sheet
set vdd_bottom [expr {$vdd_y - $rail / 2.0}]
rect m3 [expr {-$span}] $vdd_bottom $span [expr {$vdd_y + $rail / 2.0}]
foreach net {out_p out_n} sign {-1 1} {
    set x [expr {$sign * ($load_half + $gap / 2.0)}]
    place $load $x $load_y
    set x0 [expr {$x - $load_half + 1.1}]
    set x1 [expr {$x + $load_half - 1.1}]
    set top_pad [expr {$load_y + $load_pad}]
    set bottom_pad [expr {$load_y - $load_pad}]
    rect via1 $x0 [expr {$top_pad - 0.6}] $x1 [expr {$top_pad + 0.6}]
    rect m2 $x0 [expr {$top_pad - 0.9}] $x1 [expr {$vdd_y + 1.5}]
    via2_band $x0 $x1 [expr {$vdd_bottom + 0.3}] [expr {$vdd_y + 1.3}]
    lassign [dict get $trunks $net] t0 t1
    rect via1 $x0 [expr {$bottom_pad - 0.6}] $x1 [expr {$bottom_pad + 0.6}]
    rect m2 $x0 [expr {$t0 + 0.2}] $x1 [expr {$bottom_pad + 0.9}]
    via2_band $x0 $x1 [expr {$t0 + 0.4}] [expr {$t1 - 0.4}]
}

# substrate rails along the rings of the pair, the degeneration resistor and the loads, out to the side trunks
foreach ring [list [expr {$pair_y - 2.5 - 0.785}] [expr {$r1_bottom + 0.265}] [expr {$load_bottom + 0.265}]] {
    rect m1 [expr {-$side_outer + 0.2}] [expr {$ring - 0.115}] [expr {$side_outer - 0.2}] [expr {$ring + 0.115}]
    foreach sign {-1 1} {
        rect m2 [expr {$sign * ($side_inner + 0.3)}] [expr {$ring - 0.2}] [expr {$sign * ($side_outer - 0.3)}] [expr {$ring + 0.2}]
        foreach offset {0.6 1.6 2.6 3.4} {spot vss [expr {$sign * ($side_inner + $offset)}] $ring}
    }
}

# side trunks and the vss rail
set side_top [expr {$load_bottom + 1.0}]
foreach sign {-1 1} {
    rect m3 [expr {$sign * $side_inner}] 0 [expr {$sign * $side_outer}] $side_top
}
rect m3 [expr {-$side_outer}] 0 $side_outer $rail

# ports
proc port_label {net layer x y index} {
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $net c $layer
    port make $index
}
port_label in_p m2 [expr {$pair_left - 0.1}] [lindex $lower_lines 0] 1
port_label in_n m2 [expr {$pair_left - 0.1}] [lindex $lower_lines 1] 2
port_label ibias m2 [expr {$riser_x - 0.1}] [lindex $ibias_lines 0] 3
port_label out_p m3 [expr {-$span + 0.5}] $out_p_y 4
port_label out_n m3 [expr {-$span + 0.5}] $out_n_y 5
port_label vdd m3 [expr {-$span + 0.5}] $vdd_y 6
port_label vss m3 [expr {-$side_outer + 0.5}] [expr {$rail / 2.0}] 7

file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt

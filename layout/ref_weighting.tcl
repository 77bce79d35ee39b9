# reference weighting: each dac's weighting fingers as a point-symmetric array over its branch switches
# and their steering, the common-mode complement, then the master reference and its bias copies, every row over its own channel

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

# half-grid values round up alike: fingers of 0.565 and 0.625 put contact edges on the half grid, where
# rounding noise can leave a via 5 nm under its least size, and such a via writes no cut
proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid + 1e-6) * $grid}]]
}

set top ref_weighting
set output build/layout/ref_weighting.gds
set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set gap 1.0
set well_gap 1.5
set finger_w 0.75

load $top -silent

foreach net {vdd vss} {dict set track_width $net 1.0}

# weighting branches of one dac as {name length drain fingers}; the diode's 54 fingers are shared
# between the two arrays, 27 in each
proc branches {dac} {
    set list [list diode 0.5 weight_bias 27 always 0.5 ref_${dac}_always 54]
    foreach {name length fingers} {
        bit0 1.01 1  bit1 0.83 2  bit2 0.625 4  bit3 0.52 10
        pair01 1.03 1  pair02 0.565 1  pair03 0.565 2  pair12 0.565 2  pair13 0.565 4  pair23 0.51 7
    } {
        lappend list $name $length ref_${dac}_$name $fingers
    }
    return $list
}

# branch switches of one dac as {gate drain source w nf}
proc switches {dac select} {
    set list [list vss ref_$dac ref_${dac}_always 48 6]
    foreach {bit w nf} {0 2 1  1 2 1  2 3 1  3 8 2} {
        lappend list ${select}$bit ref_$dac ref_${dac}_bit$bit $w $nf
    }
    foreach {pair w} {01 2  02 2  03 2  12 2  13 3  23 6} {
        foreach bit [split $pair ""] {
            lappend list ${select}$bit ref_$dac ref_${dac}_pair$pair $w 1
        }
    }
    return $list
}

# half width and half height of a transistor cell, named as mos names it
proc mos_half {generator w l nf pmos} {
    set finger [expr {$w / double($nf)}]
    set cell [string map {. p} "walkphase_${generator}_${finger}_${l}_${nf}"]
    set list [list w $finger l $l nf $nf]
    if {$pmos} {lappend list viagt 100} else {lappend list viagb 100}
    set bbox [device_cell $cell $generator $list]
    return [list [expr {[lindex $bbox 2] * $::grid}] [expr {[lindex $bbox 3] * $::grid}]]
}

proc res_half {w l} {
    set cell [string map {. p} "walkphase_res_high_po_${w}_${l}"]
    set bbox [device_cell $cell sky130_fd_pr__res_high_po_1p41 [list w $w l $l viagb 100]]
    return [list [expr {[lindex $bbox 2] * $::grid}] [expr {[lindex $bbox 3] * $::grid}]]
}

# the generator grows the gate by l/2 each way on the 5 nm grid, which draws 0.565 and 0.625 as 0.57
# and 0.63; such a finger is drawn 5 nm short and its gate widened on the drain side instead
proc finger_cell {length} {
    set cell [string map {. p} "walkphase_${::pmos}_${::finger_w}_${length}_1"]
    set half [expr {round($length / 2.0 / $::grid) * $::grid}]
    if {abs(2 * $half - $length) < 1e-6 || [lsearch [cellname list allcells] $cell] >= 0} return
    set short [expr {$length - $::grid}]
    load $cell -silent
    box values 0 0 0 0
    sky130::${::pmos}_draw [dict merge [sky130::${::pmos}_defaults] \
        [list w $::finger_w l $short nf 1 viagt 100]]
    set edge [expr {$short / 2.0}]
    set strip [expr {$::finger_w / 2.0}]
    box values -10000 -10000 10000 10000
    select clear
    select area poly
    lassign [select bbox] - poly_bottom - poly_top
    box values [on_grid $edge]um [expr {$poly_bottom * $::grid}]um [on_grid [expr {$edge + $::grid}]]um \
        [expr {$poly_top * $::grid}]um
    paint poly
    box values [on_grid $edge]um [on_grid -$strip]um [on_grid [expr {$edge + $::grid}]]um [on_grid $strip]um
    paint pfet
    select clear
    load $::top -silent
}

# mos without the nwell ring spot, whose stub would cross the source stub of a single-finger device;
# the rings of a pmos row are joined by a metal1 rail instead
set mos_body [info body mos]
set ring_start [string first "# an nwell ring" $mos_body]
set ring_end [string first "return" $mos_body $ring_start]
proc railed_mos {generator left bottom w l nf pmos {net_gate ""} {net_drain ""} {net_source ""} {net_body ""}} \
    "[string range $mos_body 0 [expr {$ring_start - 1}]][string range $mos_body $ring_end end]"

# point-symmetric placement of finger groups over rows x columns slots, nearest the centre first: the odd
# finger of each odd group takes the centre or one of a mirrored pair of slots beside it, and each further
# mirrored pair goes to the group with the largest share of its fingers still to place
proc centroid_array {groups rows columns} {
    set count [expr {$rows * $columns}]
    set total 0
    foreach {group fingers} $groups {incr total $fingers}
    if {$total != $count} {error "$total fingers for $count slots"}
    set slots {}
    for {set index 0} {$index < $count} {incr index} {
        set dr [expr {$index / $columns - ($rows - 1) / 2.0}]
        set dc [expr {$index % $columns - ($columns - 1) / 2.0}]
        lappend slots [list $index [expr {$dr * $dr * 9 + $dc * $dc}]]
    }
    set order {}
    foreach slot [lsort -real -index 1 [lsort -integer -index 0 $slots]] {lappend order [lindex $slot 0]}
    set placement [lrepeat $count ""]
    set left [dict create]
    set singles {}
    foreach {group fingers} $groups {
        dict set left $group $fingers
        if {$fingers % 2} {
            lappend singles $group
            dict incr left $group -1
        }
    }
    foreach index $order {
        set mirror [expr {$count - 1 - $index}]
        if {![llength $singles]} break
        if {[lindex $placement $index] ne ""} continue
        lset placement $index [lindex $singles 0]
        set singles [lrange $singles 1 end]
        if {$mirror != $index} {
            lset placement $mirror [lindex $singles 0]
            set singles [lrange $singles 1 end]
        }
    }
    foreach index $order {
        set mirror [expr {$count - 1 - $index}]
        if {[lindex $placement $index] ne ""} continue
        set best ""
        set share -1.0
        foreach {group fingers} $groups {
            set remaining [dict get $left $group]
            if {$remaining > 0 && double($remaining) / $fingers > $share} {
                set best $group
                set share [expr {double($remaining) / $fingers}]
            }
        }
        if {$best eq ""} {error "array slots left over"}
        lset placement $index $best
        lset placement $mirror $best
        dict incr left $best -2
    }
    return $placement
}

# each row is routed into its own channel, and the channels are joined by risers on the left
set joins [dict create]
proc route_channel {nets channel_top} {
    global stubs tracks extent joins track_width
    set tracks [dict create]
    foreach net $nets {
        dict set tracks $net 0
        if {![dict exists $track_width $net]} {dict set track_width $net 0.4}
    }
    set bottom [route $channel_top]
    foreach net $nets {
        dict lappend joins $net [list [dict get $tracks $net] \
            [expr {[tcl::mathfunc::min {*}[dict get $extent $net]] - 0.3}]]
    }
    set stubs {}
    return $bottom
}

proc stub_nets {} {
    set nets {}
    foreach stub $::stubs {lappend nets [lindex $stub 0]}
    return [lsort -unique $nets]
}

# a row of items {kind generator w l nf gate drain source} or {res w l top_net bottom_net}, each at the
# x centre given or else after the one before; pmos rows hang from the row top with a vdd rail along
# their rings, the others stand on the row bottom with a vss rail
proc draw_row {items kind row_top} {
    set halves {}
    set height 0.0
    foreach item $items {
        lassign $item - type w l nf
        if {$type eq "res"} {
            set half [res_half $w $l]
        } else {
            set half [mos_half $type $w $l $nf [expr {$kind eq "pmos"}]]
        }
        lappend halves $half
        set height [expr {max($height, 2 * [lindex $half 1])}]
    }
    set spacing [expr {$kind eq "pmos" ? $::well_gap : $::gap}]
    set row_bottom [expr {$row_top - $height}]
    set x 0.0
    set edges {}
    foreach item $items half $halves {
        lassign $item center type w l nf gate drain source
        lassign $half half_width half_height
        if {$center eq ""} {set left $x} else {set left [expr {$center - $half_width}]}
        if {$kind eq "pmos"} {
            set bottom [expr {$row_top - 2 * $half_height}]
        } else {
            set bottom $row_bottom
        }
        if {$type eq "res"} {
            lassign [resistor $left $bottom $w $l] xc right top_y bottom_y
            end_spot $nf $xc [expr {$xc - 0.72}] $top_y
            end_spot $gate $xc [expr {$xc + 0.72}] $bottom_y
        } elseif {$kind eq "pmos"} {
            set right [railed_mos $type $left $bottom $w $l $nf 1 $gate $drain $source vdd]
        } else {
            set right [mos $type $left $bottom $w $l $nf 0 $gate $drain $source]
        }
        lappend edges $left $right
        set x [expr {$right + $spacing}]
    }

    # rail along the rings, tied in every gap
    set first [lindex $edges 0]
    set last [lindex $edges end]
    if {$kind eq "pmos"} {
        set rail_y [expr {$row_top - 0.265}]
        set net vdd
    } else {
        set rail_y [expr {$row_bottom + 0.21}]
        set net vss
    }
    rect m1 $first [expr {$rail_y - 0.115}] $last [expr {$rail_y + 0.115}]
    foreach {right left} [lrange $edges 1 end-1] {
        spot $net [expr {($right + $left) / 2.0}] $rail_y
    }
    return [route_channel [stub_nets] [expr {$row_bottom - 1.0}]]
}

# a weighting array: rows of fingers at one pitch, a dummy at each end of every row and any spare slot
proc weighting_array {groups rows row_top} {
    set lengths [dict create dummy 0.5]
    set drains [dict create dummy vdd]
    set counts {}
    foreach {name length drain fingers} $groups {
        dict set lengths $name $length
        dict set drains $name $drain
        lappend counts $name $fingers
    }
    set total 0
    foreach {name fingers} $counts {incr total $fingers}
    set columns [expr {($total + $rows - 1) / $rows}]
    if {$rows * $columns > $total} {lappend counts dummy [expr {$rows * $columns - $total}]}
    set widest 0.0
    dict for {name length} $lengths {
        finger_cell $length
        set widest [expr {max($widest, [lindex [mos_half $::pmos $::finger_w $length 1 1] 0])}]
    }
    set pitch [expr {2 * $widest + $::well_gap}]
    set placement [centroid_array $counts $rows $columns]
    for {set row 0} {$row < $rows} {incr row} {
        set line [concat dummy [lrange $placement [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]] dummy]
        set items {}
        set index 0
        foreach name $line {
            set drain [dict get $drains $name]
            set gate [expr {$name eq "dummy" ? "vdd" : "weight_bias"}]
            lappend items [list [expr {($index + 0.5) * $pitch}] $::pmos $::finger_w [dict get $lengths $name] 1 \
                $gate $drain vdd]
            incr index
        }
        set row_top [expr {[draw_row $items pmos $row_top] - 1.0}]
    }
    return $row_top
}

proc switch_row {dac select row_top} {
    set items {}
    foreach {gate drain source w nf} [switches $dac $select] {
        lappend items [list "" $::pmos $w 0.15 $nf $gate $drain $source]
    }
    return [expr {[draw_row $items pmos $row_top] - 1.0}]
}

# each branch's steering pmos beside its select inverters, the pairs' two in series, then the off
# diode and the inverters' nmos
proc steer_rows {dac select row_top} {
    set off ref_${dac}_off
    set items {}
    foreach bit {0 1 2 3} {
        lappend items [list "" $::pmos 2 0.15 1 ${select}${bit}_b ref_${dac}_bit$bit $off]
    }
    foreach pair {01 02 03 12 13 23} {
        lassign [split $pair ""] first second
        set middle ref_${dac}_pair${pair}_off
        lappend items [list "" $::pmos 2 0.15 1 ${select}${first}_b ref_${dac}_pair$pair $middle]
        lappend items [list "" $::pmos 2 0.15 1 ${select}${second}_b $middle $off]
    }
    foreach bit {0 1 2 3} {
        lappend items [list "" $::pmos 0.84 0.15 1 ${select}$bit ${select}${bit}_b vdd]
    }
    set row_top [expr {[draw_row $items pmos $row_top] - 1.0}]
    set items [list [list "" $::nmos 4 1 1 $off $off vss]]
    foreach bit {0 1 2 3} {
        lappend items [list "" $::nmos 0.42 0.15 1 ${select}$bit ${select}${bit}_b vss]
    }
    return [expr {[draw_row $items nmos $row_top] - 1.0}]
}

# i array, its switches and steering, then q
set y 0.0
set y [weighting_array [branches i] 5 $y]
set y [switch_row i ci $y]
set y [steer_rows i ci $y]
set y [weighting_array [branches q] 5 $y]
set y [switch_row q cq $y]
set y [steer_rows q cq $y]

# common-mode complement, its fingers in one row and its switches under them
set y [weighting_array {
    cm0 1.03 cm_bit0 1  cm1 1.03 cm_bit1 3  cm2 0.565 cm_bit2 5  cm01 0.565 cm_pair01 1
    cm02 0.565 cm_pair02 2  cm12 0.565 cm_pair12 4  base 0.565 cm_ref 1
} 1 $y]
set items {}
foreach {gate drain source} {
    fold0_n cm_ref cm_bit0  fold1_n cm_ref cm_bit1  fold2_n cm_ref cm_bit2
    fold0_n cm_pair01_mid cm_pair01  fold1_n cm_ref cm_pair01_mid
    fold0_n cm_pair02_mid cm_pair02  fold2_n cm_ref cm_pair02_mid
    fold1_n cm_pair12_mid cm_pair12  fold2_n cm_ref cm_pair12_mid
} {
    lappend items [list "" $pmos 2 0.15 1 $gate $drain $source]
}
set y [expr {[draw_row $items pmos $y] - 1.0}]
set items {}
foreach {gate drain} {
    fold0 cm_bit0  fold1 cm_bit1  fold2 cm_bit2  fold0 cm_pair01  fold1 cm_pair01
    fold0 cm_pair02  fold2 cm_pair02  fold1 cm_pair12  fold2 cm_pair12
} {
    lappend items [list "" $pmos 2 0.15 1 $gate $drain cm_off]
}
foreach bit {0 1 2} {
    lappend items [list "" $pmos 0.84 0.15 1 fold${bit}_n fold$bit vdd]
}
set y [expr {[draw_row $items pmos $y] - 1.0}]
set items [list [list "" $nmos 4 1 1 cm_off cm_off vss]]
foreach bit {0 1 2} {
    lappend items [list "" $nmos 0.42 0.15 1 fold${bit}_n fold$bit vss]
}
set y [expr {[draw_row $items nmos $y] - 1.0}]

# master reference pmos, the core mirror split A B B A, its bias copies and the power-down pull-ups
set items [list \
    [list "" $plvt 40 1 4 vbp_core vbp_core vdd] [list "" $plvt 40 1 4 vbp_core core_gate vdd] \
    [list "" $plvt 40 1 4 vbp_core core_gate vdd] [list "" $plvt 40 1 4 vbp_core vbp_core vdd] \
    [list "" $plvt 36 1 4 vbp_core vbn vdd] [list "" $pmos 40 1 4 vbp vbp vdd] \
    [list "" $pmos 40 1 4 vbp ibias_lo vdd] [list "" $pmos 40 1 4 vbp ibias_div vdd] \
    [list "" $pmos 40 1 4 vbp ibias_drv vdd] \
    [list "" $pmos 0.42 4 1 vss start start_supply] \
    [list "" $pmos 1 0.15 1 pd pd_n vdd] [list "" $pmos 1 0.15 1 pd_n vbp_core vdd] \
    [list "" $pmos 1 0.15 1 pd start_supply vdd] [list "" $pmos 1 0.15 1 pd_n vbp vdd] \
    [list "" $pmos 1 0.15 1 pd_n weight_bias vdd]]
set y [expr {[draw_row $items pmos $y] - 1.0}]

# master reference nmos, the core pair split A B B A beside its resistor between dummies, the bias
# diodes, the common-mode sink and every power-down pull-down
set items [list \
    [list "" $nlvt 10 1 2 core_source core_gate vss] [list "" $nlvt 10 1 2 core_gate vbp_core core_source] \
    [list "" $nlvt 10 1 2 core_gate vbp_core core_source] [list "" $nlvt 10 1 2 core_source core_gate vss] \
    [list "" res 1 20 vss vss] [list "" res 1 20 vss core_source] [list "" res 1 20 vss vss] \
    [list "" $nmos 1 1 1 core_gate start vss] [list "" $nmos 1 1 1 start vbp_core vss] \
    [list "" $nmos 4 1 1 vbn vbn vss] [list "" $nmos 4 1 1 vbn vbp vss] [list "" $nmos 20 1 4 vbn weight_bias vss] \
    [list "" $nmos 40 1 8 cm_ref cm_ref vss] [list "" $nmos 155 1 31 cm_ref dump vss] \
    [list "" $nmos 0.5 0.15 1 pd pd_n vss] [list "" $nmos 0.5 0.15 1 pd core_gate vss] \
    [list "" $nmos 0.5 0.15 1 pd start vss] [list "" $nmos 0.5 0.15 1 pd vbn vss] \
    [list "" $nmos 0.5 0.15 1 pd cm_ref vss] [list "" $nmos 1 0.15 1 pd ibias_lo vss] \
    [list "" $nmos 1 0.15 1 pd ibias_div vss] [list "" $nmos 4 0.15 1 pd ibias_drv vss] \
    [list "" $nmos 2 0.15 1 pd ref_i vss] [list "" $nmos 2 0.15 1 pd ref_q vss]]
set y [draw_row $items nmos $y]

# risers, metal3 up the left side with metal2 out from each track
set riser_x [risers $joins]

# ports at the left edge, each on metal2 out from the lowest track of its net
set edge [expr {$riser_x - 0.2}]
set index 1
foreach net {ci3 ci2 ci1 ci0 cq3 cq2 cq1 cq0 fold2_n fold1_n fold0_n pd ref_i ref_q ibias_lo ibias_div ibias_drv
             dump vdd vss} {
    lassign [lindex [dict get $joins $net] end] ty left
    rect m2 $edge [expr {$ty - 0.2}] $left [expr {$ty + 0.2}]
    rect m2 $edge [expr {$ty - 0.1}] [expr {$edge + 0.2}] [expr {$ty + 0.1}]
    label $net c m2
    port make $index
    incr index
}

file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt

# current dac, a common-centroid array of units in a ring of dummies, with the switches below

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

# sizes
set unit_w 5
set unit_l 1
set dummies 1
set switch_l 0.15
set switch_w {h 0.75 0 1.5 1 3 2 6 3 12}
set switch_nf {h 1 0 1 1 1 2 2 3 4}

# placement map, r for the reference diode and h for the half-LSB unit
set columns 13
set placement {
    3 r 2 3 0 3 r 1 3 2 3 r 2
    1 3 r 3 2 3 h 3 2 3 r 3 1
    2 r 3 2 3 1 r 3 0 3 2 r 3
}
set units {r 8 h 1 0 2 1 4 2 8 3 16}

set top dac
set output build/layout/dac.gds
set gap 1.0
set unit sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt

load $top -silent

set nodes {r ref h node_h 0 node0 1 node1 2 node2 3 node3}
foreach net {vss ref node_h node0 node1 node2 node3 tail_p tail_n dump ph nh} {
    dict set track_width $net [expr {$net eq "vss" ? 1.0 : 0.4}]
}
foreach group {0 1 2 3} {
    foreach side {p n d} {dict set track_width $side$group 0.4}
}

# every group must have its own count and its centroid on the centre unit
set rows [expr {[llength $placement] / $columns}]
if {$rows * $columns != [llength $placement]} {error "placement is not $columns columns wide"}
set sums [dict create]
foreach {group count} $units {dict set sums $group {0 0 0}}
for {set index 0} {$index < [llength $placement]} {incr index} {
    set group [lindex $placement $index]
    if {![dict exists $sums $group]} {error "unknown group $group in the placement"}
    lassign [dict get $sums $group] count row_sum column_sum
    dict set sums $group [list [incr count] [expr {$row_sum + $index / $columns}] \
        [expr {$column_sum + $index % $columns}]]
}
foreach {group count} $units {
    lassign [dict get $sums $group] placed row_sum column_sum
    if {$placed != $count} {error "group $group has $placed units, not $count"}
    if {2 * $row_sum != $count * ($rows - 1) || 2 * $column_sum != $count * ($columns - 1)} {
        error "group $group is off the centre"
    }
}

# unit grid with the dummy ring, top row first
set grid_rows {}
set dummy_row [lrepeat [expr {$columns + 2 * $dummies}] vss]
for {set k 0} {$k < $dummies} {incr k} {lappend grid_rows $dummy_row}
for {set row 0} {$row < $rows} {incr row} {
    set line [lrepeat $dummies vss]
    foreach group [lrange $placement [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]] {
        lappend line [dict get $nodes $group]
    }
    lappend grid_rows [concat $line [lrepeat $dummies vss]]
}
for {set k 0} {$k < $dummies} {incr k} {lappend grid_rows $dummy_row}

# every row has the same pitch, set by the row with most tracks
proc channel_nets {line} {
    set drains [lsort -unique [lsearch -all -inline -not $line vss]]
    if {$drains eq ""} {return {vss}}
    return [concat vss ref [lsearch -all -inline -not $drains ref]]
}
proc channel_height {nets} {
    set height 0.0
    foreach net $nets {set height [expr {$height + 0.4 + [dict get $::track_width $net]}]}
    return $height
}
proc cell_size {generator w l nf} {
    set finger [expr {$w / double($nf)}]
    set cell [string map {. p} "walkphase_${generator}_${finger}_${l}_${nf}"]
    set bbox [device_cell $cell $generator [list w $finger l $l nf $nf viagb 100]]
    return [list [expr {2 * [lindex $bbox 2] * $::grid}] [expr {2 * [lindex $bbox 3] * $::grid}]]
}
lassign [cell_size $unit $unit_w $unit_l 1] unit_width unit_height
set deepest 0.0
foreach line $grid_rows {set deepest [expr {max($deepest, [channel_height [channel_nets $line]])}]}
set pitch_x [expr {$unit_width + $gap}]
set pitch_y [expr {$unit_height + 1.0 + $deepest + 0.6}]

# each row is routed into its own channel, and the channels are joined by risers on the left
set joins [dict create]
proc route_channel {nets channel_top} {
    global stubs tracks extent joins
    set tracks [dict create]
    foreach net $nets {dict set tracks $net 0}
    set bottom [route $channel_top]
    foreach net $nets {
        dict lappend joins $net [list [dict get $tracks $net] \
            [expr {[tcl::mathfunc::min {*}[dict get $extent $net]] - 0.3}]]
    }
    set stubs {}
    return $bottom
}

proc rail {left right bottom gaps} {
    rect m1 $left [expr {$bottom + 0.095}] $right [expr {$bottom + 0.325}]
    foreach x $gaps {spot vss $x [expr {$bottom + 0.21}]}
}

# unit rows, the dummies wholly on vss so they draw nothing and leave ref unloaded
set bottom 0.0
foreach line $grid_rows {
    set gaps {}
    set x 0.0
    foreach net $line {
        if {$net eq "vss"} {
            set right [mos $unit $x $bottom $unit_w $unit_l 1 0 vss vss vss]
        } else {
            set right [mos $unit $x $bottom $unit_w $unit_l 1 0 ref $net vss]
        }
        lappend gaps [expr {$right + $gap / 2.0}]
        set x [expr {$x + $pitch_x}]
    }
    rail 0.0 $right $bottom [lrange $gaps 0 end-1]
    route_channel [channel_nets $line] [expr {$bottom - 1.0}]
    set bottom [expr {$bottom - $pitch_y}]
}

# steering switches, one group after another, top-aligned with the unit rows
set height 0.0
foreach group {h 0 1 2 3} {
    lassign [cell_size $lvt [dict get $switch_w $group] $switch_l [dict get $switch_nf $group]] width size
    set height [expr {max($height, $size)}]
}
set bottom [expr {$bottom + $unit_height - $height}]
set gaps {}
set x 0.0
foreach group {h 0 1 2 3} {
    set node [dict get $nodes $group]
    set w [dict get $switch_w $group]
    set nf [dict get $switch_nf $group]
    if {$group eq "h"} {
        set sides {ph tail_p nh tail_n}
    } else {
        set sides [list p$group tail_p n$group tail_n d$group dump]
    }
    foreach {gate drain} $sides {
        set right [mos $lvt $x $bottom $w $switch_l $nf 0 $gate $drain $node]
        lappend gaps [expr {$right + $gap / 2.0}]
        set x [expr {$right + $gap}]
    }
}
rail 0.0 $right $bottom [lrange $gaps 0 end-1]
route_channel {vss node_h node0 node1 node2 node3 tail_p tail_n dump ph nh p0 n0 d0 p1 n1 d1 p2 n2 d2 p3 n3 d3} \
    [expr {$bottom - 1.0}]

# risers, metal3 up the left side with metal2 out from each track
risers $joins

# ports on the lowest track of each net
set index 1
foreach net {ph nh p0 n0 d0 p1 n1 d1 p2 n2 d2 p3 n3 d3 ref tail_p tail_n dump vss} {
    lassign [lindex [dict get $joins $net] end] y left
    set x [expr {$left + 0.2}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c m2
    port make $index
    incr index
}

file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt

# current dac, one row of units in common centroid over one routing channel

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

# sizes
set unit_w 5
set unit_l 1
set dummies 2
set switch_l 0.15
set switch_w {h 0.75 0 1.5 1 3 2 6 3 12}
set switch_nf {h 1 0 1 1 1 2 2 3 4}

set top dac
set output build/layout/dac.gds
set gap 1.0
set unit sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt

load $top -silent

set groups {h 0 1 2 3}
set nodes {h node_h 0 node0 1 node1 2 node2 3 node3}
set tracks [dict create]
foreach net {vss ref node_h node0 node1 node2 node3 tail_p tail_n dump ph nh} {
    dict set tracks $net 0
}
foreach group {0 1 2 3} {
    foreach side {p n d} {dict set tracks $side$group 0}
}
foreach net [dict keys $tracks] {
    dict set track_width $net [expr {$net eq "vss" ? 1.0 : 0.4}]
}

set gaps {}
proc next {right} {
    lappend ::gaps [expr {$right + $::gap / 2.0}]
    return [expr {$right + $::gap}]
}

# unit order, each group's pairs spread evenly out from the centre unit of node_h
set pairs {}
foreach {net count} {node0 1 node1 2 node2 4 node3 8 ref 4} {
    for {set k 0} {$k < $count} {incr k} {
        lappend pairs [list [expr {($k + 0.5) / $count}] $net]
    }
}
set half {}
foreach pair [lsort -real -index 0 $pairs] {lappend half [lindex $pair 1]}
set order [concat [lrepeat $dummies vss] [lreverse $half] node_h $half [lrepeat $dummies vss]]

# unit row
set x 0.0
set rail_start $x
foreach net $order {
    if {$net eq "vss"} {
        set x [next [mos $unit $x 0 $unit_w $unit_l 1 0 vss vss vss]]
    } elseif {$net eq "ref"} {
        set x [next [mos $unit $x 0 $unit_w $unit_l 1 0 ref ref vss]]
    } else {
        set x [next [mos $unit $x 0 $unit_w $unit_l 1 0 ref $net vss]]
    }
}

# steering switches, one group after another
set x [expr {$x + 1.0}]
foreach group $groups {
    set node [dict get $nodes $group]
    set w [dict get $switch_w $group]
    set nf [dict get $switch_nf $group]
    if {$group eq "h"} {
        set sides {ph tail_p nh tail_n}
    } else {
        set sides [list p$group tail_p n$group tail_n d$group dump]
    }
    foreach {gate drain} $sides {
        set x [next [mos $lvt $x 0 $w $switch_l $nf 0 $gate $drain $node]]
    }
}
set rail_end [expr {$x - $gap}]

# substrate rail along the rings, tied down in every gap
rect m1 $rail_start 0.095 $rail_end 0.325
foreach rx [lrange $gaps 0 end-1] {
    spot vss $rx 0.21
}

route -1.0
port_labels {ph nh p0 n0 d0 p1 n1 d1 p2 n2 d2 p3 n3 d3 ref tail_p tail_n dump vss}

file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt

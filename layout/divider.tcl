# divider: two latch rows mirrored about the clock axis, each over its own half of one channel

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

set output build/layout/divider.gds
set gap 1.0
set lvt sky130_fd_pr__nfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8

# total W, L and fingers of each schematic device
set sizes {
    XM01 {w 4 l 0.5 nf 1}
    XM11 {w 16 l 0.15 nf 4}  XM12 {w 16 l 0.15 nf 4}
    XM13 {w 16 l 0.15 nf 4}  XM14 {w 16 l 0.15 nf 4}
    XM15 {w 32 l 0.15 nf 4}  XM16 {w 32 l 0.15 nf 4}
    XM17 {w 160 l 0.5 nf 40}
    XM21 {w 16 l 0.15 nf 4}  XM22 {w 16 l 0.15 nf 4}
    XM23 {w 16 l 0.15 nf 4}  XM24 {w 16 l 0.15 nf 4}
    XM25 {w 32 l 0.15 nf 4}  XM26 {w 32 l 0.15 nf 4}
    XM27 {w 160 l 0.5 nf 40}
}
set load_size {w 6 l 4.44}
set pair_pieces 2
set tail_pieces 8

# gate, drain and source of each device, and top and bottom end of each load
set nets {
    XM01 {ibias ibias vss}
    XM11 {q_n i_n l1_track}  XM12 {q_p i_p l1_track}
    XM13 {i_p i_n l1_hold}   XM14 {i_n i_p l1_hold}
    XM15 {clk_p l1_track l1_tail}  XM16 {clk_n l1_hold l1_tail}
    XM17 {ibias l1_tail vss}
    XR11 {vdd i_p}  XR12 {vdd i_n}
    XM21 {i_p q_n l2_track}  XM22 {i_n q_p l2_track}
    XM23 {q_p q_n l2_hold}   XM24 {q_n q_p l2_hold}
    XM25 {clk_n l2_track l2_tail}  XM26 {clk_p l2_hold l2_tail}
    XM27 {ibias l2_tail vss}
    XR21 {vdd q_p}  XR22 {vdd q_n}
}

# rows from the left; latch 2 puts its clk_p device where latch 1 has its own, so each clock
# line lands on the same places in both rows. The diode's place in latch 2 holds a dummy.
# The tail's pieces all lie beyond the right load, so that the outputs' tracks end there and
# the output capacitors sit in the channel under the tail.
proc latch_row {tail r_left track_a track_b clock_a clock_b hold_a hold_b r_right first} {
    set tails [lrepeat $::tail_pieces $tail]
    return [concat $first $r_left dummy_pair \
        $track_a $track_b $track_b $track_a $clock_a $clock_b $clock_b $clock_a \
        $hold_a $hold_b $hold_b $hold_a dummy_pair $r_right dummy_tail $tails dummy_tail]
}
set rows [dict create \
    divider_latch1 [latch_row XM17 XR11 XM11 XM12 XM15 XM16 XM13 XM14 XR12 XM01] \
    divider_latch2 [latch_row XM27 XR21 XM21 XM22 XM26 XM25 XM23 XM24 XR22 dummy_diode]]

# channel tracks from the row towards the axis, with widths for the DC of each latch
# (the output driver's script gives the kit's electromigration figures). Every coupling into the
# clocks or ibias skews the quadrature, so vdd lies between the outputs and the clocks, ibias is
# kept beside vss, and a vss shield on the axis gives clk_p the neighbour that vdd gives clk_n.
# clk_p lies 2 um below clk_n: at the least spacing the two tracks coupled 22 fF, which counts
# twice against the clock's differential edge and slowed it, so each offset of the clock path
# gave more skew than on the schematic
#
# The output tracks sit 1.2 um from their neighbours, vdd included, so that their wiring is a
# small part of the output pole and the drawn capacitors below set it.
set track_space {clk_p 2.0 i_p 1.2 i_n 1.2 q_p 1.2 q_n 1.2 vdd 1.2}
set channel_order {
    divider_latch1 {ibias 0.4 vss 1.4 l1_tail 1.0 l1_track 0.8 l1_hold 0.8
        q_n 0.4 q_p 0.4 i_n 0.5 i_p 0.5 vdd 1.4 clk_n 0.4 clk_p 0.4}
    divider_latch2 {ibias 0.4 vss 1.4 l2_tail 1.0 l2_track 0.8 l2_hold 0.8
        i_p 0.4 i_n 0.4 q_n 0.5 q_p 0.5 vdd 1.4 clk_n 0.4 clk_p 0.4}
}

# nets joined across the axis by risers left of the rows, with a supply riser beside every signal
# riser, because the clk_n riser beside the ibias riser coupled 3 fF and skewed the quadrature
set shared {clk_p clk_n ibias i_p i_n q_p q_n vdd vss}
set risers {vss clk_p vdd clk_n vss ibias vdd i_p vdd i_n vdd q_p vdd q_n vdd}
set outputs {i_p i_n q_p q_n}
set clocks {clk_p clk_n}
set riser_pitch 0.8

# each latch's own outputs and the MIM of each half of its crossed pair
set own_outputs {divider_latch1 {i_p i_n} divider_latch2 {q_p q_n}}
set mim_size 2
set riser_start -1.2

set gaps {}
proc next {right} {
    lappend ::gaps [expr {$right + $::gap / 2.0}]
    return [expr {$right + $::gap}]
}

proc size_of {device} {
    dict with ::sizes $device {}
    if {$device in {XM17 XM27}} {set pieces $::tail_pieces} elseif {$device eq "XM01"} {set pieces 1} else {set pieces $::pair_pieces}
    return [list [expr {$w / double($pieces)}] $l [expr {$nf / $pieces}]]
}

proc draw_latch {cell} {
    global stubs tracks track_width extent gaps top
    set top $cell
    set stubs {}
    set gaps {}
    set tracks [dict create]
    set track_width [dict create]
    load $cell -silent

    set x 0.0
    foreach item [dict get $::rows $cell] {
        switch -glob $item {
            XR* {
                lassign [dict get $::nets $item] upper lower
                dict with ::load_size {}
                lassign [resistor $x 0 $w $l] xc right top_y bottom_y
                end_spot $upper $xc [expr {$xc - 0.8}] $top_y
                end_spot $lower $xc [expr {$xc + 0.8}] $bottom_y
                set x [next $right]
            }
            XM* {
                lassign [size_of $item] w l nf
                set generator [expr {$l < 0.26 ? $::lvt : $::nmos}]
                set x [next [mos $generator $x 0 $w $l $nf 0 {*}[dict get $::nets $item]]]
            }
            dummy_pair {
                lassign [size_of XM11] w l nf
                set x [next [mos $::lvt $x 0 [expr {2 * $w / $nf}] $l 2 0 vss vss vss]]
            }
            dummy_tail {
                lassign [size_of XM17] w l nf
                set x [next [mos $::nmos $x 0 [expr {2 * $w / $nf}] $l 2 0 vss vss vss]]
            }
            dummy_diode {
                lassign [size_of XM01] w l nf
                set x [next [mos $::nmos $x 0 $w $l $nf 0 vss vss vss]]
            }
        }
    }
    set row_end [expr {$x - $::gap}]

    # substrate rail along the rings, tied down in every gap
    rect m1 0.0 0.095 $row_end 0.325
    foreach rx [lrange $gaps 0 end-1] {spot vss $rx 0.21}

    # riser columns, one for each net joined across the axis. An output's riser starts at its
    # own track rather than at the row, to keep it short beside its vdd risers.
    set column $::riser_start
    set columns [dict create]
    foreach net $::risers {
        if {$net in $::outputs} {
            dict set columns $net $column
        } else {
            lappend stubs [list $net $column 0.0]
            rect m3 [expr {$column - 0.2}] -0.2 [expr {$column + 0.2}] 0.2
        }
        set column [expr {$column - $::riser_pitch}]
    }

    foreach {net width} [dict get $::channel_order $cell] {
        dict set tracks $net 0
        dict set track_width $net $width
    }
    set bottom [route -1.0]

    # the clocks' tracks span the same length and end at the last clock device: a clock track
    # run on to the row's end added wire capacitance that slows the clock edge. Every output
    # track starts beyond the farthest output riser, because a q track 3.2 um longer than its
    # i track skewed the quadrature by 0.1 deg. Each pair's tracks end together at the pair's
    # last landing, to keep their wiring a small part of the output pole.
    set left [expr {$column - 0.3}]
    set clock_end [tcl::mathfunc::max {*}[concat {*}[lmap net $::clocks {dict get $extent $net}]]]
    foreach net $::clocks {
        set ty [dict get $tracks $net]
        set half [expr {[dict get $track_width $net] / 2.0}]
        rect m2 $left [expr {$ty - $half}] [expr {$clock_end + 0.3}] [expr {$ty + $half}]
    }
    set pair_end [dict create]
    set start [expr {[tcl::mathfunc::min {*}[dict values $columns]] - 0.3}]
    foreach pair {{i_p i_n} {q_p q_n}} {
        set end [tcl::mathfunc::max {*}[concat {*}[lmap net $pair {dict get $extent $net}]]]
        foreach net $pair {
            dict set pair_end $net $end
            set ty [dict get $tracks $net]
            set half [expr {[dict get $track_width $net] / 2.0}]
            rect m2 $start [expr {$ty - $half}] [expr {$end + 0.3}] [expr {$ty + $half}]
            set column [dict get $columns $net]
            square via2 $column $ty 0.28
            rect m3 [expr {$column - 0.2}] [expr {$ty + 0.2}] [expr {$column + 0.2}] $bottom
        }
    }

    output_capacitors $cell [dict get $pair_end [lindex [dict get $::own_outputs $cell] 0]]

    # a second via2 cut where a stub meets a wide track
    foreach stub $stubs {
        lassign $stub net sx sy
        set width [dict get $track_width $net]
        if {$width < 1.0} continue
        set ty [dict get $tracks $net]
        rect via2 [expr {$sx - 0.14}] [expr {$ty - 0.14}] [expr {$sx + 0.14}] [expr {$ty + $width / 2.0 - 0.09}]
    }

    return [list $bottom $row_end]
}

# two MIMs across the latch's own outputs beyond the row's end, each output on the top
# plate of one and the bottom plate of the other, so both outputs carry the same bottom plate
proc output_capacitors {cell output_end} {
    global tracks
    lassign [dict get $::own_outputs $cell] net_a net_b
    set name [string map {. p} "walkphase_cap_mim_m3_1_$::mim_size"]
    set bbox [device_cell $name sky130_fd_pr__cap_mim_m3_1 [list w $::mim_size l $::mim_size]]
    set half [expr {[lindex $bbox 2] * $::grid}]
    set y_a [dict get $tracks $net_a]
    set y_b [dict get $tracks $net_b]
    set cap_y [expr {($y_a + $y_b) / 2.0}]

    # plate contacts on metal4 about the cell's centre: the top plate left of it, the
    # bottom plate's strip at its right edge
    set top_plate -0.73
    set bottom_plate [expr {$half - 0.26}]

    # taps clear of the plates by the kit's 1.34 um from a MIM to other metal3
    set clear 1.8
    set tap_a [expr {$output_end + 1.5}]
    set x_first [expr {$tap_a + $clear + $half}]
    set tap_b [expr {$x_first + $half + $clear}]
    set x_second [expr {$tap_b + $clear + $half}]
    set tap_end [expr {$x_second + $half + $clear}]
    place $name $x_first $cap_y
    place $name $x_second $cap_y

    rect m4 $tap_a [expr {$cap_y - 0.25}] [expr {$x_first + $top_plate}] [expr {$cap_y + 0.25}]
    rect m4 [expr {$x_first + $bottom_plate}] [expr {$cap_y - 0.25}] [expr {$x_second + $top_plate}] [expr {$cap_y + 0.25}]
    rect m4 [expr {$x_second + $bottom_plate}] [expr {$cap_y - 0.25}] $tap_end [expr {$cap_y + 0.25}]

    # down from each tap to its output's track, which runs on under the capacitors
    foreach net [list $net_a $net_b $net_a] tap [list $tap_a $tap_b $tap_end] {
        set ty [dict get $tracks $net]
        square m3 $tap $cap_y 0.5
        square via3 $tap $cap_y 0.4
        rect m3 [expr {$tap - 0.2}] $cap_y [expr {$tap + 0.2}] $ty
        square m3 $tap $ty 0.4
        square via2 $tap $ty 0.28
    }
    foreach net [list $net_a $net_b] end [list $tap_end $tap_b] {
        set ty [dict get $tracks $net]
        rect m2 $output_end [expr {$ty - 0.2}] [expr {$end + 0.3}] [expr {$ty + 0.2}]
    }
}

set bounds [dict create]
foreach cell [dict keys $rows] {
    dict set bounds $cell [draw_latch $cell]
}

# latch 1 above the axis, latch 2 flipped below it
set top divider
load $top -silent
set axis_gap 0.5
lassign [dict get $bounds divider_latch1] bottom1
place divider_latch1 0 [expr {$axis_gap - $bottom1}]
load divider_latch2 -silent
select top cell
set height2 [expr {[lindex [box values] 3] * $grid}]
load $top -silent
place divider_latch2 0 [expr {-$axis_gap - $height2}]
upsidedown
lassign [dict get $bounds divider_latch2] bottom2
set base1 [expr {$axis_gap - $bottom1}]
set base2 [expr {$bottom2 - $axis_gap}]

# risers across the channel, and the ports on them at the axis
set column $riser_start
set labelled {}
foreach net $risers {
    if {$net in $outputs} {
        rect m3 [expr {$column - 0.2}] -0.6 [expr {$column + 0.2}] 0.6
    } else {
        rect m3 [expr {$column - 0.2}] $base2 [expr {$column + 0.2}] $base1
    }
    if {$net ni $labelled} {
        box values [on_grid [expr {$column - 0.1}]]um -0.1um [on_grid [expr {$column + 0.1}]]um 0.1um
        label $net c m3
        port make [expr {[lsearch $shared $net] + 1}]
        lappend labelled $net
    }
    set column [expr {$column - $riser_pitch}]
}

# vss shield on the axis, between the two clk_p tracks
set shield_x [expr {$riser_start - [lsearch $risers vss] * $riser_pitch}]
rect m2 [expr {$shield_x - 0.2}] -0.2 [expr {[lindex [dict get $bounds divider_latch1] 1] + 0.5}] 0.2
square via2 $shield_x 0.0 0.28

file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt

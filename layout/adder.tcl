# vector-sum adder, one row of devices over one routing channel

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

set top adder
set output build/layout/adder.gds
set gap 1.0
set lvt sky130_fd_pr__nfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8

load $top -silent

# every gap along the rail can take a tie to vss
set gaps {}
proc next {right} {
    lappend ::gaps [expr {$right + $::gap / 2.0}]
    return [expr {$right + $::gap}]
}

# track order, top to bottom
foreach {net width} {
    vss 1.0 out_p 0.4 out_n 0.4 tail_ip 0.4 tail_in 0.4 tail_qp 0.4 tail_qn 0.4
    i_p 0.4 i_n 0.4 q_p 0.4 q_n 0.4 dump 0.4 vb 0.4 sh_p 0.4 sh_n 0.4
    vu7 0.4 tm 0.4 tm_b 0.4 pd 0.4 pd_b 0.4 vdd 1.0
} {
    dict set tracks $net 0
    dict set track_width $net $width
}

# power-down and test-mode inverters, transmission gate
set x 0.0
set x [expr {[mos $pmos $x 0 1 0.15 1 1 pd pd_b vdd vdd] + 1.5}]
set x [expr {[mos $pmos $x 0 1 0.15 1 1 tm tm_b vdd vdd] + 1.5}]
set x [expr {[mos $pmos $x 0 80 0.15 16 1 tm_b sh_n sh_p vdd] + 2.0}]
set rail_start $x
set x [next [mos $nmos $x 0 0.5 0.15 1 0 pd pd_b vss]]
set x [next [mos $nmos $x 0 0.5 0.15 1 0 tm tm_b vss]]
set x [next [mos $lvt $x 0 20 0.15 4 0 tm sh_p sh_n]]

# test-mode shunts and load resistors
proc shunt_or_load {x w l net_top net_bottom offset} {
    lassign [resistor $x 0 $w $l] xc right top_y bottom_y
    end_spot $net_top $xc [expr {$xc - $offset}] $top_y
    end_spot $net_bottom $xc [expr {$xc + $offset}] $bottom_y
    return [next $right]
}
set x [shunt_or_load $x 6 1 out_p sh_p 1.0]
set x [shunt_or_load $x 6 1 sh_n out_n 1.0]
set x [shunt_or_load $x 2 1.7 vdd out_p 0.5]

# i quad, each switch in two halves mirrored about the centre
foreach {gate drain tail} {
    i_p out_p tail_ip  i_n out_p tail_in  i_p out_n tail_in  i_n out_n tail_ip
    i_n out_n tail_ip  i_p out_n tail_in  i_n out_p tail_in  i_p out_p tail_ip
} {
    set x [next [mos $lvt $x 0 5 0.15 2 0 $gate $drain $tail]]
}

# dump split pair
set x [next [mos $nmos $x 0 40 0.5 8 0 vb out_p dump]]
set x [next [mos $nmos $x 0 40 0.5 8 0 vb out_n dump]]

# q quad
foreach {gate drain tail} {
    q_p out_p tail_qp  q_n out_p tail_qn  q_p out_n tail_qn  q_n out_n tail_qp
    q_n out_n tail_qp  q_p out_n tail_qn  q_n out_p tail_qn  q_p out_p tail_qp
} {
    set x [next [mos $lvt $x 0 5 0.15 2 0 $gate $drain $tail]]
}

set x [shunt_or_load $x 2 1.7 vdd out_n 0.5]

# cascode bias string, folded so that neighbours share an end
set previous ""
set string_x {}
for {set k 1} {$k <= 10} {incr k} {
    lassign [resistor $x 0 1 10] xc right top_y bottom_y
    lappend string_x $xc
    if {$previous ne ""} {
        lassign $previous px ptop pbottom
        if {$k % 2 == 0} {set y $pbottom} else {set y $ptop}
        rect m1 $px [expr {$y - 0.3}] $xc [expr {$y + 0.3}]
        if {$k == 4} {
            set vb_x [expr {($px + $xc) / 2.0}]
            spot vb $vb_x $y
        }
    }
    set previous [list $xc $top_y $bottom_y]
    set x [next $right]
}
end_spot vdd [lindex $string_x 0] [expr {[lindex $string_x 0] - 0.72}] $top_y
end_spot vu7 $xc [expr {$xc + 0.72}] $top_y

# ladder foot switch, off in power-down
set x [next [mos $nmos $x 0 10 0.15 4 0 pd_b vu7 vss]]
set rail_end [expr {$x - $gap}]

# substrate rail along the rings, tied down in every gap
rect m1 $rail_start 0.095 $rail_end 0.325
foreach rx [lrange $gaps 0 end-1] {
    if {abs($rx - $vb_x) > 0.1} {spot vss $rx 0.21}
}

# vb decoupling, both plates out on metal4 to taps clear of the cap
set cap walkphase_cap_mim_m3_1_10_10
set bbox [device_cell $cap sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}]
set half_height [expr {[lindex $bbox 3] * $grid}]
set cap_x [expr {$x + 8.5}]
set cap_y $half_height
place $cap $cap_x $cap_y
foreach net {vb vss} from {-2.0 5.5} tap {-7.6 7.45} {
    set tap_x [expr {$cap_x + $tap}]
    rect m4 $tap_x [expr {$cap_y - 0.5}] [expr {$cap_x + $from}] [expr {$cap_y + 0.5}]
    square m3 $tap_x $cap_y 0.5
    square via3 $tap_x $cap_y 0.4
    lappend stubs [list $net $tap_x $cap_y]
}

route -1.0
port_labels {i_p i_n q_p q_n tail_ip tail_in tail_qp tail_qn dump tm pd out_p out_n vdd vss}

file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt

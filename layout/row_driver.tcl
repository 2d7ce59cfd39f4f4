source [file join [file dirname [info script]] common.tcl]

# Height u in a slice, measured from its VSS rail: slices 0 and 2 stand on their VSS rail, 1 and
# 3 hang from it, and the address slice (4) stands on the VSS rail at y = 44.
proc row_y {slice u} {
    if {$slice == 4} {
        return [expr {44.0 + $u}]
    }
    if {$slice % 2 == 0} {
        return [expr {11.0 * $slice + $u}]
    }
    return [expr {11.0 * ($slice + 1) - $u}]
}

# Pad direction in y of a device whose pad faces larger u
proc row_toward {slice} {
    return [expr {$slice % 2 == 0 ? "up" : "down"}]
}

proc row_away {slice} {
    return [expr {$slice % 2 == 0 ? "down" : "up"}]
}

# Strip of a device run in first metal from its far diffusion edge to a rail at height u
proc row_to_rail {slice device side u} {
    set x [dict get $device $side]
    rect m1 [expr {$x - 0.115}] [dict get $device far] [expr {$x + 0.115}] [row_y $slice $u]
}

# Gate pads of an n and a p device joined in first metal; returns the gate x. The join is as
# wide as a via pad, which leaves no notch where a jog's via sits close to a gate pad.
proc row_gate_join {nmos pmos} {
    set x [dict get $nmos gate]
    set y1 [dict get $nmos pad]
    set y2 [dict get $pmos pad]
    rect m1 [expr {$x - 0.18}] [expr {min($y1, $y2) - 0.115}] [expr {$x + 0.18}] [expr {max($y1, $y2) + 0.115}]
    return $x
}

# Second-metal jog from (x, y) to a third-metal track at x_track
proc row_jog {x y x_track} {
    via via1 $x $y
    wire m2 0.3 $x $y $x_track $y over
    via via2 $x_track $y
}

load row_driver
box values 0 0 0 0

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# HEIGHTS IN A SLICE, FROM ITS VSS RAIL
set u_n 4.75          ;# pad-side edge of the n diffusion
set u_p 6.3           ;# pad-side edge of the p diffusion
set u_well 5.6        ;# n-well edge
set u_wl 5.5          ;# word line and gate jogs
set u_nlane 3.75      ;# row_b over the NAND n devices
set u_plane 7.3       ;# row_b over the NAND p devices
set u_nwl 2.75        ;# WL over the driver n device
set u_pwl 9.3         ;# WL over the driver p fingers

# COLUMNS
set x_vss 0.5         ;# supply straps
set x_vdd 1.5
set col_a4 3.8
set col_a5 6.2
set col_en 8.6
set track(A4) 3.0
set track(a4_b) 4.6
set track(A5) 5.4
set track(a5_b) 7.0
set track(EN) 7.8
set x_link 9.6
set x_driver 10.6
set finger_pitch 1.2
set x_right 16.3
set x_edge 17.0
set y_top 52.0

# ADDRESS INVERTERS, ABOVE THE ROWS
# n devices of w=1 under p devices of w=4 in the address slice's own heights
foreach name {A4 A5 EN} {
    set track_high($name) $y_top
    set track_low($name) $y_top
}
foreach {bit col} [list 4 $col_a4 5 $col_a5] {
    set n [gate_mos $nfet XA${bit}BN $col [row_y 4 1.75] 1 0.15 up]
    set p [gate_mos $pfet XA${bit}BP $col [row_y 4 2.9] 4 0.25 down]
    row_to_rail 4 $n left 0
    row_to_rail 4 $p left 7.75
    set x [row_gate_join $n $p]
    row_jog $x [row_y 4 2.3] $track(A$bit)
    set out $track(a${bit}_b)
    foreach device [list $n $p] u {1.25 4.9} {
        via via1 [dict get $device right] [row_y 4 $u]
        wire m2 0.3 [dict get $device right] [row_y 4 $u] $out [row_y 4 $u] over
        via via2 $out [row_y 4 $u]
    }
    set track_high(a${bit}_b) [row_y 4 4.9]
    set track_low(a${bit}_b) [row_y 4 4.9]
}

# WORD-LINE SLICES
# Each slice is a NAND3 of EN and the row's address polarities into an inverting driver. The
# NAND's n stack runs from VSS under the A4 column to row_b under the EN column, its series
# nodes bridged in first metal at the rail side.
for {set row 0} {$row < 4} {incr row} {
    set toward [row_toward $row]
    set away [row_away $row]
    set inputs [list [expr {$row & 1 ? "A4" : "a4_b"}] [expr {$row & 2 ? "A5" : "a5_b"}] EN]
    set columns [list $col_a4 $col_a5 $col_en]
    set names {3 2 1}

    # NAND3
    set nands {}
    set pands {}
    foreach col $columns index $names input $inputs {
        set n [gate_mos $nfet XROW${row}N$index $col [row_y $row $u_n] 2 0.15 $toward]
        set p [gate_mos $pfet XROW${row}P$index $col [row_y $row $u_p] 2 0.25 $away]
        lappend nands $n
        lappend pands $p
        set x [row_gate_join $n $p]
        row_jog $x [row_y $row $u_wl] $track($input)
        set track_low($input) [expr {min($track_low($input), [row_y $row $u_wl])}]
        row_to_rail $row $p left 11.0
        via via1 [dict get $p right] [row_y $row $u_plane]
    }
    row_to_rail $row [lindex $nands 0] left 0.0
    foreach a [lrange $nands 0 1] b [lrange $nands 1 2] {
        set x1 [expr {[dict get $a right] - 0.115}]
        set x2 [expr {[dict get $b left] + 0.115}]
        rect m1 $x1 [dict get $a far] $x2 [row_y $row [expr {$u_n - 1.7}]]
    }

    # row_b
    set n1 [lindex $nands 2]
    via via1 [dict get $n1 right] [row_y $row $u_nlane]
    wire m2 0.3 [dict get $n1 right] [row_y $row $u_nlane] $x_link [row_y $row $u_nlane] over
    wire m2 0.3 [dict get [lindex $pands 0] right] [row_y $row $u_plane] $x_link [row_y $row $u_plane] over
    wire m2 0.3 $x_link [row_y $row $u_nlane] $x_link [row_y $row $u_plane] over

    # DRIVER
    # The 20 um p device is five fingers of 4 um, as wide as a finger can be at the 11 um pitch.
    set fingers {}
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$x_driver + $k * $finger_pitch}]
        set p [gate_mos $pfet XWL${row}P$k $x [row_y $row $u_p] 4 0.25 $away]
        row_to_rail $row $p left 11.0
        via via1 [dict get $p right] [row_y $row $u_pwl]
        lappend fingers $p
    }
    set n [gate_mos $nfet XWL${row}N $x [row_y $row $u_n] 4 0.15 $toward]
    row_to_rail $row $n left 0.0
    via via1 [dict get $n right] [row_y $row $u_nwl]
    row_gate_join $n [lindex $fingers end]
    set pad [dict get [lindex $fingers 0] pad]
    rect m1 [expr {$x_link - 0.18}] [expr {$pad - 0.115}] [expr {[dict get [lindex $fingers end] gate] + 0.145}] [expr {$pad + 0.115}]
    via via1 $x_link $pad

    # WL
    wire m2 0.3 [dict get [lindex $fingers 0] right] [row_y $row $u_pwl] $x_right [row_y $row $u_pwl] over
    wire m2 0.3 [dict get $n right] [row_y $row $u_nwl] $x_right [row_y $row $u_nwl] over
    wire m2 0.3 $x_right [row_y $row $u_nwl] $x_right [row_y $row $u_pwl] over
    via via1 $x_right [row_y $row $u_wl]
    wire m1 0.3 $x_right [row_y $row $u_wl] $x_edge [row_y $row $u_wl]
    pin WL$row m1 [expr {$x_edge - 0.05}] [row_y $row $u_wl]
}

# ADDRESS TRACKS
foreach name {A4 a4_b A5 a5_b EN} {
    set x $track($name)
    if {$name in {A4 A5 EN}} {
        rect m3 [expr {$x - 0.15}] [expr {$track_low($name) - 0.15}] [expr {$x + 0.15}] $y_top
        pin $name m3 $x [expr {$y_top - 0.05}]
    } else {
        wire m3 0.3 $x $track_low($name) $x $track_high($name) over
    }
}

# RAILS, TAPS AND WELLS
# VSS on y = 0, 22 and 44 and VDD on 11, 33 and the top edge. The edge rails lie inside the
# block, so its lower-left corner is the origin. The top tap sits 0.05 um below its rail's
# centre, so the n-well encloses it by 0.18 um inside the top edge.
foreach {net y_rail y_tap} {VSS 0.25 0.25 VDD 11.0 11.0 VSS 22.0 22.0 VDD 33.0 33.0 VSS 44.0 44.0 VDD 51.75 51.7} {
    rect m1 0 [expr {$y_rail - 0.25}] $x_edge [expr {$y_rail + 0.25}]
    if {$net eq "VSS"} {
        tap_line p 2.4 16.6 $y_tap
        via via1 $x_vss $y_rail
    } else {
        tap_line n 3.0 16.2 $y_tap
        via via1 $x_vdd $y_rail
    }
}
rect m2 [expr {$x_vss - 0.3}] 0 [expr {$x_vss + 0.3}] 44.25
rect m2 [expr {$x_vdd - 0.3}] 10.75 [expr {$x_vdd + 0.3}] $y_top
foreach {low high} [list [row_y 0 $u_well] [row_y 1 $u_well] [row_y 2 $u_well] [row_y 3 $u_well] [row_y 4 2.4] $y_top] {
    rect nwell 2.6 $low 16.6 $high
}

# PORTS
pin VSS m1 [expr {$x_edge / 2.0}] 0.25
pin VDD m1 [expr {$x_edge / 2.0}] 51.75

write_cell row_driver

quit -noprompt

source [file join [file dirname [info script]] common.tcl]

# Via from metal "from" up to metal "to", kept apart from the common via: the latch's wires sit
# at a 0.23 um width and pitch too tight for the kit's via pads, so the pads are stretched along
# the wires instead. Metal1 runs along dir (v or h), metal2 along its track unless it carries a
# via2, metal3 along its trunk.
proc sense_latch_via {from to x y {dir v}} {
    if {$from == 1} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        if {$dir eq "v"} {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        } else {
            rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        }
        if {$to == 2} {
            rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        } else {
            rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
        }
    }
    if {$to == 3} {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        if {$from == 2} {
            rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
        }
        rect m3 [expr {$x - 0.17}] [expr {$y - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.19}]
    }
}

load sense_latch
drc off
box 0 0 0 0

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set common {nf 1 guard 0 full_metal 1}
set top {topc 1 botc 0}
set bottom {topc 0 botc 1}

# ROWS, BOTTOM TO TOP
set y_tail 0.0
set y_pair_low 6.4
set y_pair_high 11.4
set y_cross 15.2
set y_pmos 20.2
set y_sr_p 23.3
set y_sr_n 26.6

# TAIL
device $nfet XMtail 0 $y_tail [list w 4 l 0.15 {*}$common {*}$top] origin

# INPUT PAIR
# Cross-quad of single fingers with a dummy at each row end. The drains face outwards
# and the sources (TAIL) face the middle column.
device $nlvt XDpair1 -2.4 $y_pair_low [list w 4 l 0.5 {*}$common {*}$bottom] origin
device $nlvt XMinn_b -0.8 $y_pair_low [list w 4 l 0.5 {*}$common {*}$bottom] origin
device $nlvt XMinp_b 0.8 $y_pair_low [list w 4 l 0.5 {*}$common {*}$bottom] origin
device $nlvt XDpair2 2.4 $y_pair_low [list w 4 l 0.5 {*}$common {*}$bottom] origin
device $nlvt XDpair3 -2.4 $y_pair_high [list w 4 l 0.5 {*}$common {*}$top] origin
device $nlvt XMinp_a -0.8 $y_pair_high [list w 4 l 0.5 {*}$common {*}$top] origin
device $nlvt XMinn_a 0.8 $y_pair_high [list w 4 l 0.5 {*}$common {*}$top] origin
device $nlvt XDpair4 2.4 $y_pair_high [list w 4 l 0.5 {*}$common {*}$top] origin

# CROSS-COUPLED PAIRS
device $nfet XMcnp -0.975 $y_cross [list w 2 l 0.15 {*}$common {*}$top] origin
device $nfet XMcnn 0.975 $y_cross [list w 2 l 0.15 {*}$common {*}$top] origin
device $pfet XMcpp -0.975 $y_pmos [list w 2 l 0.15 {*}$common {*}$bottom] origin
device $pfet XMcpn 0.975 $y_pmos [list w 2 l 0.15 {*}$common {*}$bottom] origin

# PRECHARGE
device $pfet XMprn -2.2 $y_pmos [list w 1 l 0.15 {*}$common {*}$bottom] origin
device $pfet XMprp 2.2 $y_pmos [list w 1 l 0.15 {*}$common {*}$bottom] origin
device $pfet XMprdn -3.4 $y_pmos [list w 1 l 0.15 {*}$common {*}$bottom] origin
device $pfet XMprdp 3.4 $y_pmos [list w 1 l 0.15 {*}$common {*}$bottom] origin

# NAND SR LATCH, SET HALF LEFT AND RESET HALF RIGHT
device $pfet XMsp2 -2.2 $y_sr_p [list w 1 l 0.15 {*}$common {*}$top] origin
device $pfet XMsp1 -1.0 $y_sr_p [list w 1 l 0.15 {*}$common {*}$top] origin
device $pfet XMrp1 1.0 $y_sr_p [list w 1 l 0.15 {*}$common {*}$top] origin
device $pfet XMrp2 2.2 $y_sr_p [list w 1 l 0.15 {*}$common {*}$top] origin
device $nfet XMsn2 -2.2 $y_sr_n [list w 1 l 0.15 {*}$common {*}$bottom] origin
device $nfet XMsn1 -1.0 $y_sr_n [list w 1 l 0.15 {*}$common {*}$bottom] origin
device $nfet XMrn1 1.0 $y_sr_n [list w 1 l 0.15 {*}$common {*}$bottom] origin
device $nfet XMrn2 2.2 $y_sr_n [list w 1 l 0.15 {*}$common {*}$bottom] origin

# OUTPUT BUFFER
device $pfet XMbp 3.4 $y_sr_p [list w 2 l 0.15 {*}$common {*}$top] origin
device $nfet XMbn 3.4 $y_sr_n [list w 1 l 0.15 {*}$common {*}$bottom] origin

# TAPS
tap_ring p -5.0 -2.8 5.0 28.0
tap_ring n -4.2 18.3 4.2 25.2 {w e}

# VSS
wire m1 0.23 -0.22 $y_tail -0.22 -2.8 over
foreach x {-2.42 2.42 3.18} {
    wire m1 0.23 $x $y_sr_n $x 28.0 over
}
foreach {x y_pad y_strip} [list -2.4 4.01 4.9 2.4 4.01 4.9 -2.4 13.79 12.9 2.4 13.79 12.9] {
    rect m1 [expr {$x - 0.51}] $y_pad [expr {$x + 0.51}] $y_strip
    rect m1 [expr {$x < 0 ? -5.0 : 5.0}] $y_pad [expr {$x < 0 ? $x - 0.51 : $x + 0.51}] $y_strip
}

# VDD
rect m1 -4.2 21.53 4.2 21.97
foreach x {-1.195 1.195 -2.42 2.42 -3.62 3.62} {
    wire m1 0.23 $x $y_pmos $x 21.7 over
}
foreach x {-2.42 -0.78 0.78 2.42 3.18} {
    wire m1 0.23 $x $y_sr_p $x 21.7 over
}

# TAIL
foreach x {-0.405 0.405} {
    wire m1 0.23 $x 8.3 $x 9.5 over
    sense_latch_via 1 2 $x 8.9
}
wire m2 0.26 -0.405 8.9 0.405 8.9 over
sense_latch_via 2 3 0.22 8.9
sense_latch_via 1 3 0.22 $y_tail
wire m3 0.34 0.22 $y_tail 0.22 8.9 over

# CLK
# Both CLK tracks reach as far right as left, so they cross and flank INP and INN alike.
sense_latch_via 1 2 0 2.29 h
wire m2 0.26 3.3 2.29 -4.6 2.29 over
foreach x {-3.4 -2.2 2.2 3.4} {
    sense_latch_via 1 2 $x 19.365 h
}
wire m2 0.26 -4.6 19.365 4.6 19.365 over
sense_latch_via 2 3 -4.6 2.29
sense_latch_via 2 3 -4.6 19.365
wire m3 0.34 -4.6 2.29 -4.6 19.365 over

# INP AND INN
# Both inputs reach both rows of the quad through the same lengths of wire.
wire m1 0.23 0.8 4.125 0.8 3.5 over
sense_latch_via 1 2 0.8 3.5
wire m2 0.26 0.8 3.5 -2.8 3.5 over
sense_latch_via 2 3 -2.8 3.5
wire m1 0.23 -0.8 4.125 -0.8 2.9 over
sense_latch_via 1 2 -0.8 2.9
wire m2 0.26 -0.8 2.9 2.8 2.9 over
sense_latch_via 2 3 2.8 2.9
foreach {x x_side} {-0.8 -2.8 0.8 2.8} {
    sense_latch_via 1 2 $x 13.69 h
    wire m2 0.26 $x 13.69 $x_side 13.69 over
    sense_latch_via 2 3 $x_side 13.69
    wire m3 0.34 $x_side 2.9 $x_side 13.69 over
}

# DIP AND DIN
sense_latch_via 1 2 1.195 7.2
wire m2 0.26 1.195 7.2 -1.5 7.2 over
sense_latch_via 1 2 -1.195 5.6
wire m2 0.26 -1.195 5.6 1.5 5.6 over
foreach {sign} {-1 1} {
    set x_strip [expr {$sign * 1.195}]
    set x_trunk [expr {$sign * 1.5}]
    foreach y [list 11.4 14.7] {
        sense_latch_via 1 2 $x_strip $y
        wire m2 0.26 $x_strip $y $x_trunk $y over
    }
    set y_row_low [expr {$sign < 0 ? 7.2 : 5.6}]
    foreach y [list $y_row_low 11.4 14.7 20.0] {
        sense_latch_via 2 3 $x_trunk $y
    }
    wire m3 0.34 $x_trunk 5.6 $x_trunk 20.0 over
    set x_pre [expr {$sign * 3.18}]
    sense_latch_via 1 2 $x_pre 20.0
    wire m2 0.26 $x_pre 20.0 $x_trunk 20.0 over
}

# LATN AND LATP
# Each trunk runs from the NMOS drain through the PMOS drain to the SR latch input.
foreach {sign} {-1 1} {
    set x_trunk [expr {$sign * 0.755}]
    sense_latch_via 1 3 $x_trunk 15.7
    sense_latch_via 1 3 $x_trunk 20.45
    set x_pre [expr {$sign * 1.98}]
    sense_latch_via 1 2 $x_pre 20.45
    wire m2 0.26 $x_pre 20.45 $x_trunk 20.45 over
    set x_gate [expr {$sign * 1.0}]
    sense_latch_via 1 2 $x_gate 24.135 h
    sense_latch_via 2 3 $x_trunk 24.135
    wire m2 0.26 $x_gate 24.135 $x_trunk 24.135 over
    wire m3 0.34 $x_trunk 15.7 $x_trunk 24.135 over
}

# CROSS-COUPLED GATES
foreach {sign y_track} {-1 17.1 1 17.7} {
    set x_gate [expr {$sign * 0.975}]
    set x_other [expr {-$sign * 0.755}]
    wire m1 0.23 $x_gate 16.475 $x_gate 18.88 over
    sense_latch_via 1 2 $x_gate $y_track
    wire m2 0.26 $x_gate $y_track $x_other $y_track over
    sense_latch_via 2 3 $x_other $y_track
}

# SR LATCH GATES
foreach x {-2.2 -1.0 1.0 2.2} {
    wire m1 0.23 $x 24.135 $x 25.825 over
}
wire m1 0.23 3.4 24.62 3.4 25.825 over

# Q AND QB
foreach {sign y_track x_far} {-1 24.75 2.2 1 25.35 -2.2} {
    set x_bridge [expr {$sign * 1.6}]
    rect m1 [expr {$sign * 1.105}] [expr {$y_sr_p - 0.18}] [expr {$sign * 2.095}] [expr {$y_sr_p + 0.18}]
    rect m1 [expr {$sign * 1.105}] [expr {$y_sr_n - 0.18}] [expr {$sign * 2.095}] [expr {$y_sr_n + 0.18}]
    sense_latch_via 1 3 $x_bridge $y_sr_p
    sense_latch_via 2 3 $x_bridge $y_track
    sense_latch_via 2 3 $x_bridge $y_sr_n
    wire m3 0.34 $x_bridge $y_sr_p $x_bridge $y_sr_n over
    set x_drain [expr {$sign * 0.78}]
    sense_latch_via 1 2 $x_drain $y_sr_n
    wire m2 0.26 $x_bridge $y_sr_n $x_drain $y_sr_n over
    sense_latch_via 1 2 $x_far $y_track
    wire m2 0.26 $x_bridge $y_track $x_far $y_track over
}
sense_latch_via 1 2 3.4 25.35
wire m2 0.26 1.6 25.35 3.4 25.35 over

# DOUT
sense_latch_via 1 3 3.62 $y_sr_p
sense_latch_via 1 3 3.62 $y_sr_n
wire m3 0.34 3.62 $y_sr_p 3.62 $y_sr_n over

# PORTS
pin VDD m1 0 21.7
pin VSS m1 0 -2.8
pin CLK m3 -4.6 10.0
pin INP m3 -2.8 8.0
pin INN m3 2.8 8.0
pin DOUT m3 3.62 24.9

drc on
write_cell sense_latch

quit -noprompt

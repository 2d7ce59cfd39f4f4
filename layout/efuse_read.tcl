source [file join [file dirname [info script]] common.tcl]

# LEAF CELLS
# Each leaf comes from its own script's GDS (make layout). The kit's generators name a device cell
# from some of its parameters only, and two leaves can hold different cells of one name, so each
# leaf's subcells take the leaf's name as a prefix as they are read.
proc read_leaf {leaf} {
    set before [cellname list allcells]
    gds read [file join [env_or LAYOUT_OUT build/layout] $leaf.gds]
    foreach cell [cellname list allcells] {
        if {$cell ne $leaf && [lsearch -exact $before $cell] < 0} {
            cellname rename $cell ${leaf}__$cell
        }
    }
}

set leaves {bias_mirror ref_select preamp sense_latch read_control column_mux row_driver fuse_array}
foreach leaf $leaves {
    read_leaf $leaf
}

load efuse_read
drc off
box 0 0 0 0

# A leaf with its own origin at (x, y), mirrored left to right with flip h
proc place {leaf name x y {flip ""}} {
    set_box $x $y $x $y
    if {$flip eq "h"} {
        getcell $leaf h child 0 0 parent [snap_um $x]um [snap_um $y]um
    } else {
        getcell $leaf child 0 0 parent [snap_um $x]um [snap_um $y]um
    }
    identify $name
    select clear
}

# Via box of any size between x1 y1 and x2 y2; Magic fills it with as many cuts as fit
proc via_box {kind x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    sky130::${kind}_draw
}

# Vias from metal "from" up to metal "to", centred on a point, one cut a level
# Vias from metal "from" up to metal "to", centred on a point, one cut a level. A metal passed
# through gets a pad of its least area.
proc stack {from to x y} {
    set sizes {1 0.26 2 0.28 3 0.32 4 1.18}
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[dict get $sizes $level] / 2.0}]
        via_box via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level > $from} {
            rect m$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# PLACEMENT
# Array at the top with its FUSE pins on the top edge, the row driver on its left, the column
# mux below it, and the sense core below the mux. The mux's SNF pin sits straight above the
# bias mirror's SNF clamp. Units um, the macro's lower-left corner at 0 0.
set width 314.0
set height 297.0

lassign {118.0 92.64} bias_x bias_y
lassign {118.0 98.65} preamp_x preamp_y
lassign {118.0 145.3} latch_x latch_y
lassign {146.6 132.5} ref_x ref_y
lassign {12.0 100.0} control_x control_y
lassign {40.0 178.0} mux_x mux_y
lassign {40.0 233.0} array_x array_y
lassign {18.4 233.0} row_x row_y

place bias_mirror bias $bias_x $bias_y
place preamp preamp $preamp_x $preamp_y
place sense_latch latch $latch_x $latch_y h
place ref_select ref $ref_x $ref_y
place read_control control $control_x $control_y
place column_mux column $mux_x $mux_y
place fuse_array array $array_x $array_y
place row_driver row $row_x $row_y

# SUPPLY RINGS
# VSS outside, VDD inside, on metal5 above every signal
set vss_ring {0.0 3.0}
set vdd_ring {5.0 8.0}
proc ring {span} {
    global width height
    lassign $span a b
    rect m5 $a $a [expr {$width - $a}] $b
    rect m5 $a [expr {$height - $b}] [expr {$width - $a}] [expr {$height - $a}]
    rect m5 $a $a $b [expr {$height - $a}]
    rect m5 [expr {$width - $b}] $a [expr {$width - $a}] [expr {$height - $a}]
}
ring $vss_ring
ring $vdd_ring
set vss_left 1.5
set vdd_left 6.5
set vss_right [expr {$width - 1.5}]
set vdd_right [expr {$width - 6.5}]

# Each block's rail runs out on its own metal to a stack of vias under its ring
proc tap {layer x_from x_to y} {
    wire $layer 0.5 $x_from $y $x_to $y
    stack [string index $layer end] 5 $x_to $y
}
set row_bottom $row_y
tap m1 [expr {$control_x + 0.3}] $vss_left [expr {$control_y + 0.25}]
tap m1 [expr {$control_x + 0.3}] $vdd_left [expr {$control_y + 14.05}]
tap m1 [expr {$bias_x - 59.9}] $vss_left [expr {$bias_y - 80.44}]
tap m1 [expr {$bias_x - 59.9}] $vdd_left [expr {$bias_y + 0.6}]
tap m1 [expr {$preamp_x - 17.9}] $vdd_left [expr {$preamp_y + 40.26}]
tap m1 [expr {$latch_x - 5.0}] $vss_left [expr {$latch_y - 2.8}]
tap m1 [expr {$row_x + 0.3}] $vss_left [expr {$row_y + 0.25}]
tap m1 [expr {$row_x + 0.3}] $vdd_left [expr {$row_y + 51.75}]
tap m1 [expr {$ref_x + 62.88}] $vss_right [expr {$ref_y - 20.0}]
tap m1 [expr {$ref_x + 58.4}] $vdd_right [expr {$ref_y + 36.33}]
tap m2 [expr {$mux_x + 157.7}] $vdd_right [expr {$mux_y + 7.0}]
tap m2 [expr {$mux_x + 158.7}] $vss_right [expr {$mux_y + 42.0}]

# The preamp's VSS rail joins read_control's just below it
set y [expr {$preamp_y + 0.03}]
wire m1 0.5 [expr {$preamp_x - 18.9}] $y [expr {$control_x + 50.0}] $y over
wire m1 0.5 [expr {$control_x + 50.0}] $y [expr {$control_x + 50.0}] [expr {$control_y + 0.3}]

# The latch's VDD leaves upwards, because its VSS ring closes round it on metal1
set x [expr {$latch_x + 3.5}]
set y [expr {$mux_y - 2.0}]
stack 1 4 $x [expr {$latch_y + 21.7}]
wire m4 0.5 $x [expr {$latch_y + 21.7}] $x $y over
wire m4 0.5 $x $y $vdd_right $y over
stack 4 5 $vdd_right $y

# The array's VSS rail meets the row driver's at the same height
wire m1 0.4 [expr {$row_x + 16.8}] [expr {$row_y + 0.2}] [expr {$array_x - 2.3}] [expr {$row_y + 0.2}]

# WORD LINES AND BIT LINES
# Straight across the gaps on the pins' own metals
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$array_y + 5.5 + 11.0 * $row}]
    wire m1 0.3 [expr {$row_x + 16.7}] $y [expr {$array_x - 2.3}] $y
}
for {set column 0} {$column < 16} {incr column} {
    set x [expr {$array_x + 3.0 + 6.0 * $column}]
    wire m2 4.0 $x [expr {$mux_y + 51.5}] $x [expr {$array_y + 0.5}]
}

# FUSE PINS
# Each fuse track runs on up to the top edge, where the bench's fuse joins it
set fuse_offsets {4.5 3.0 1.5 0.0}
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 16} {incr column} {
        set x [expr {$array_x + 6.0 * $column + [lindex $fuse_offsets $row]}]
        wire m3 1.15 $x [expr {$array_y + 43.5}] $x $height
        pin FUSE[expr {16 * $row + $column}] m3 $x [expr {$height - 0.1}]
    }
}

# ADDRESS AND CONTROL PINS
# A4 and A5 straight up from the row driver, A0 to A3 straight right from the column mux,
# RDEN, CLK and the MARGIN bits straight down from read_control
foreach {name x} {A4 3.0 A5 5.4} {
    set x [expr {$row_x + $x}]
    wire m3 0.38 $x [expr {$row_y + 51.5}] $x $height
    pin $name m3 $x [expr {$height - 0.1}]
}
foreach {name y} {A0 28.5 A1 29.2 A2 29.9 A3 30.6} {
    set y [expr {$mux_y + $y}]
    wire m3 0.32 [expr {$mux_x + 158.5}] $y $width $y
    pin $name m3 [expr {$width - 0.1}] $y
}
foreach {name x} {RDEN 1.2 CLK 17.8 MARGIN0 26.4 MARGIN1 29.2} {
    set x [expr {$control_x + $x}]
    wire m3 0.38 $x 0 $x [expr {$control_y + 0.5}]
    pin $name m3 $x 0.1
}

# SENSE NODES
# SNF from the column mux and SNR from ref_select reach the clamps on routes of one layer
# (metal4, 2 um), one length and one count of cuts at each end, so their series resistance
# cancels. SNF drops straight down from the mux's SNF pin; SNR leaves ref_select's third metal
# SNR bus downwards, turns left to its clamp and drops, with its place on the bus chosen for the
# same length.
set clamp_y [expr {$bias_y - 30.0}]
set snf_x [expr {$bias_x - 30.0}]
set snr_x [expr {$bias_x + 30.0}]
set snf_top [expr {$mux_y + 4.0}]
set snr_pin_y [expr {$ref_y + 15.2}]
set snr_turn [expr {$snr_pin_y - 6.0}]
set route_length [expr {$snf_top - $clamp_y}]
set snr_pin_x [expr {$snr_x + $route_length - ($snr_pin_y - $clamp_y)}]

proc cut_column {kind x y} {
    via_box $kind [expr {$x - 0.16}] [expr {$y - 2.0}] [expr {$x + 0.16}] [expr {$y + 2.0}]
}
proc cut_row {kind x y} {
    via_box $kind [expr {$x - 2.0}] [expr {$y - 0.16}] [expr {$x + 2.0}] [expr {$y + 0.16}]
}
cut_column via3 $snf_x $clamp_y
cut_column via3 $snr_x $clamp_y
cut_row via3 $snf_x $snf_top
cut_row via3 $snr_pin_x $snr_pin_y
wire m4 2.0 $snf_x $snf_top $snf_x $clamp_y over
wire m4 2.0 $snr_pin_x $snr_pin_y $snr_pin_x $snr_turn over
wire m4 2.0 $snr_pin_x $snr_turn $snr_x $snr_turn over
wire m4 2.0 $snr_x $snr_turn $snr_x $clamp_y over

# Preamp inputs, branches that carry no current
set inp_y [expr {$preamp_y + 33.28}]
set inn_y [expr {$preamp_y + 23.89}]
wire m4 0.5 $snf_x $inp_y [expr {$preamp_x - 18.5}] $inp_y
stack 2 4 [expr {$preamp_x - 18.5}] $inp_y
wire m4 0.5 $snr_x $inn_y [expr {$preamp_x + 18.5}] $inn_y
stack 2 4 [expr {$preamp_x + 18.5}] $inn_y

# PREAMP, LATCH AND BIAS
# The latch is mirrored, so each preamp output rises straight into its latch input
foreach {out_x out_y in_x} {2.7 24.0 -2.8 -2.7 28.0 2.8} {
    set x [expr {$preamp_x + ($out_x + (-$in_x)) / 2.0}]
    stack 3 4 [expr {$preamp_x + $out_x}] [expr {$preamp_y + $out_y}]
    stack 3 4 [expr {$latch_x - $in_x}] [expr {$latch_y + 8.0}]
    wire m4 0.6 $x [expr {$preamp_y + $out_y - 0.3}] $x [expr {$latch_y + 8.3}]
}
set vbp_y [expr {$preamp_y + 39.48}]
stack 3 4 $bias_x [expr {$bias_y - 1.5}]
wire m4 0.4 $bias_x [expr {$bias_y - 1.5}] $bias_x $vbp_y over
stack 2 4 $bias_x $vbp_y

# Metal4 drop from a metal5 track at y_track to a metal3 pin at (x, y)
proc drop {x y_track y} {
    stack 4 5 $x $y_track
    wire m4 0.4 $x $y_track $x $y over
    stack 3 4 $x $y
}

# Horizontal metal5 track
proc track {y x1 x2} {
    wire m5 1.6 $x1 $y $x2 $y over
}

# READ CONTROL OUTPUTS
set control_top [expr {$control_y + 13.0}]
set en_trunk [expr {$control_x + 14.2}]

# EN: a trunk up the left side to the row driver, with tracks to the bias mirror, the preamp
# and the column mux
set en_track [expr {$bias_y + 3.4}]
stack 3 4 [expr {$control_x + 8.8}] $control_top
wire m4 0.4 [expr {$control_x + 8.8}] $control_top $en_trunk $control_top over
wire m4 0.4 $en_trunk $en_track $en_trunk [expr {$row_y + 7.0}] over
stack 3 4 [expr {$row_x + 7.8}] [expr {$row_y + 7.0}]
wire m4 0.4 $en_trunk [expr {$row_y + 7.0}] [expr {$row_x + 7.8}] [expr {$row_y + 7.0}] over
stack 4 5 $en_trunk $en_track
track $en_track $en_trunk [expr {$preamp_x + 20.89}]
drop [expr {$bias_x - 13.5}] $en_track [expr {$bias_y - 13.5}]
drop [expr {$preamp_x + 20.89}] $en_track [expr {$preamp_y + 4.0}]
set mux_en_y [expr {$mux_y + 27.8}]
stack 4 5 $en_trunk $mux_en_y
track $mux_en_y $en_trunk [expr {$mux_x + 155.0}]
drop [expr {$mux_x + 155.0}] $mux_en_y $mux_en_y

# ENB to the bias mirror
set enb_track [expr {$bias_y - 2.6}]
set x [expr {$control_x + 16.8}]
stack 3 4 $x [expr {$control_y + 3.0}]
wire m4 0.4 $x [expr {$control_y + 3.0}] $x $enb_track over
stack 4 5 $x $enb_track
track $enb_track $x [expr {$bias_x - 15.0}]
drop [expr {$bias_x - 15.0}] $enb_track [expr {$bias_y - 14.5}]

# SEL_HI to the bias mirror's centring sink, and each select to its ref_select tap
set sel_hi_bias_track [expr {$bias_y - 6.6}]
set x [expr {$control_x + 44.6}]
stack 3 4 $x [expr {$control_y + 3.0}]
wire m4 0.4 $x [expr {$control_y + 3.0}] $x $sel_hi_bias_track over
stack 4 5 $x $sel_hi_bias_track
track $sel_hi_bias_track $x [expr {$bias_x + 45.0}]
drop [expr {$bias_x + 45.0}] $sel_hi_bias_track [expr {$bias_y - 15.5}]

set sel_track [expr {$ref_y + 27.5}]
foreach {control_pin ref_pin ref_pin_y} {37.8 6.0 19.4 56.0 27.0 20.2 44.6 48.0 21.0} {
    set x [expr {$control_x + $control_pin}]
    stack 3 4 $x $control_top
    wire m4 0.4 $x $control_top $x $sel_track over
    stack 4 5 $x $sel_track
    set ref_pin_x [expr {$ref_x + $ref_pin}]
    track $sel_track $x $ref_pin_x
    stack 4 5 $ref_pin_x $sel_track
    wire m4 0.4 $ref_pin_x $sel_track $ref_pin_x [expr {$ref_y + $ref_pin_y}] over
    stack 2 4 $ref_pin_x [expr {$ref_y + $ref_pin_y}]
    set sel_track [expr {$sel_track + 3.2}]
}

# CLKI to the latch clock
set clk_track [expr {$latch_y + 10.7}]
set x [expr {$control_x + 25.4}]
stack 3 4 $x $control_top
wire m4 0.4 $x $control_top $x $clk_track over
stack 4 5 $x $clk_track
track $clk_track $x [expr {$latch_x + 4.6}]
drop [expr {$latch_x + 4.6}] $clk_track [expr {$latch_y + 10.0}]

# OUTPUTS TO THE BOTTOM EDGE
stack 3 4 [expr {$latch_x - 3.62}] [expr {$latch_y + 25.0}]
wire m4 0.4 [expr {$latch_x - 3.62}] [expr {$latch_y + 25.0}] [expr {$latch_x - 3.62}] 0
pin DOUT m4 [expr {$latch_x - 3.62}] 0.1
stack 3 4 [expr {$bias_x - 12.0}] [expr {$bias_y - 25.0}]
wire m4 0.4 [expr {$bias_x - 12.0}] [expr {$bias_y - 25.0}] [expr {$bias_x - 12.0}] 0
pin IBIAS m4 [expr {$bias_x - 12.0}] 0.1

# SUPPLY PINS
# VSS on its ring at the left edge, VDD on a metal4 stub from its ring to the same edge
pin VSS m5 0.5 [expr {$height / 2.0}]
port use ground
set y [expr {$height / 2.0}]
via_box via4 [expr {$vdd_left - 0.59}] [expr {$y - 1.3}] [expr {$vdd_left + 0.59}] [expr {$y + 1.3}]
wire m4 3.0 0 $y $vdd_left $y
pin VDD m4 0.1 $y
port use power

drc on
write_cell efuse_read
lef write [file join [env_or LAYOUT_OUT build/layout] efuse_read.lef] -hide

quit -noprompt

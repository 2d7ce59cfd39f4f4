source [file join [file dirname [info script]] common.tcl]

# Substrate tap line at height y with its contacts, li, and first metal from m1_bottom to m1_top
proc fuse_array_tap {x1 x2 y m1_bottom m1_top} {
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect psd $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect psc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.145}] $m1_bottom [expr {$x2 + 0.145}] $m1_top
}

# Word line poly contacted to the first-metal word line, a row of cuts from x1 to x2
proc fuse_array_poly_contact {x1 x2 y} {
    rect poly [expr {$x1 - 0.1}] [expr {$y - 0.25}] [expr {$x2 + 0.1}] [expr {$y + 0.25}]
    rect pc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

load fuse_array
box values 0 0 0 0

set rows 4
set columns 16
set column_pitch 6.0
set row_pitch 11.0
set nfet sky130_fd_pr__nfet_01v8
set access {w 8 l 0.15 nf 4 guard 0 full_metal 1 viagate 0}
set strip_pitch 0.48

# ROW GEOMETRY, FROM THE ROW'S LOWER EDGE
# The kit's strips end 4.0 um from the device centre and its gate heads 4.46 um.
set tap_y 0.3
set strap_bottom 0.59
set strap_top 1.35
set centre 5.5
set poly_bottom [expr {$centre + 4.13}]
set poly_top [expr {$centre + 4.63}]
set wl_bottom [expr {$centre + 4.15}]
set wl_top [expr {$centre + 4.65}]
set ladder_top 9.45
set top_edge [expr {$rows * $row_pitch}]

# COLUMN GEOMETRY, FROM THE COLUMN'S LEFT EDGE
# Each row's fuse node climbs a via ladder on the column's left edge, between two bit lines,
# and steps right on metal3 to its own track, so no track crosses another.
set ladder_half 0.4
set track_width 1.15
set track_x {4.5 3.0 1.5 0.0}
set bit_line_left 0.7
set bit_line_right 5.3

# EDGES
set left_edge -2.6
set strap_left -1.9
set strap_right [expr {$columns * $column_pitch + 0.9}]
set spine_left [expr {$strap_right + 0.4}]
set right_edge [expr {$spine_left + 0.6}]

# ACCESS DEVICES
# One generator cell, placed again at the centre of every other cell
device $nfet XACC0 3.0 $centre $access origin
set access_def [instance list celldef XACC0]
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set bit [expr {$columns * $row + $column}]
        if {$bit == 0} {
            continue
        }
        set x [expr {$column * $column_pitch + 3.0}]
        set y [expr {$row * $row_pitch + $centre}]
        set_box $x $y $x $y
        getcell $access_def child 0 0 parent [snap_um $x]um [snap_um $y]um
        identify XACC$bit
        select clear
    }
}

# CELL WIRING
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$row * $row_pitch}]
    set yc [expr {$y0 + $centre}]
    set track [lindex $track_x $row]
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$column * $column_pitch}]
        set xc [expr {$x0 + 3.0}]

        # drains up to the bit line
        foreach strip {-1 1} {
            set x [expr {$xc + $strip * $strip_pitch}]
            rect via1 [expr {$x - 0.13}] [expr {$yc - 3.8}] [expr {$x + 0.13}] [expr {$yc + 3.8}]
            rect m1 [expr {$x - 0.18}] [expr {$yc - 3.8}] [expr {$x + 0.18}] [expr {$yc + 3.8}]
        }

        # sources down to the strap
        foreach strip {-2 0 2} {
            set x [expr {$xc + $strip * $strip_pitch}]
            rect m1 [expr {$x - 0.115}] [expr {$y0 + $strap_bottom}] [expr {$x + 0.115}] [expr {$yc - 3.9}]
        }
        rect m1 [expr {$x0 - $ladder_half}] [expr {$y0 + $strap_bottom}] \
            [expr {$xc + 2 * $strip_pitch + 0.115}] [expr {$y0 + $strap_top}]

        # via ladder up to metal3
        # The ladder's metal2 runs the whole row, so that fuse nodes fill the gap between two
        # bit lines and keep a switching neighbour off a floating one.
        set ladder_bottom [expr {$y0 + $strap_bottom}]
        set ladder_end [expr {$y0 + $ladder_top}]
        rect m1 [expr {$x0 - $ladder_half}] $ladder_bottom [expr {$x0 + $ladder_half}] $ladder_end
        rect m2 [expr {$x0 - $ladder_half}] [expr {$y0 + 0.075}] \
            [expr {$x0 + $ladder_half}] [expr {$y0 + $row_pitch - 0.075}]
        rect via1 [expr {$x0 - 0.3}] [expr {$ladder_bottom + 0.1}] [expr {$x0 + 0.3}] [expr {$ladder_end - 0.1}]
        rect via2 [expr {$x0 - 0.34}] [expr {$ladder_bottom + 0.1}] [expr {$x0 + 0.34}] [expr {$ladder_end - 0.1}]
        set half [expr {$track_width / 2.0}]
        rect m3 [expr {$x0 - $half}] $ladder_bottom [expr {$x0 + $half}] $ladder_end

        # step to the track and up to the top edge
        set x_track [expr {$x0 + $track}]
        rect m3 [expr {$x0 - $half}] [expr {$ladder_end - $track_width}] [expr {$x_track + $half}] $ladder_end
        rect m3 [expr {$x_track - $half}] [expr {$ladder_end - $track_width}] [expr {$x_track + $half}] $top_edge
    }

    # word line: poly bar over the gate heads, first metal over it, joined at both ends
    rect poly [expr {$strap_left - 0.1}] [expr {$y0 + $poly_bottom}] \
        [expr {$strap_right + 0.1}] [expr {$y0 + $poly_top}]
    set y_contact [expr {($y0 + $poly_bottom + $y0 + $poly_top) / 2.0}]
    fuse_array_poly_contact $strap_left [expr {$strap_left + 1.0}] $y_contact
    fuse_array_poly_contact [expr {$strap_right - 1.0}] $strap_right $y_contact
    rect m1 $left_edge [expr {$y0 + $wl_bottom}] [expr {$strap_right + 0.1}] [expr {$y0 + $wl_top}]

    # down to the pin height on the left edge
    rect m1 $left_edge [expr {$yc - 0.25}] [expr {$left_edge + 0.5}] [expr {$y0 + $wl_top}]
}

# BIT LINES
# Widened to 4.6 um so that the farthest row's drains are under 2 Ohm from the bottom pin.
for {set column 0} {$column < $columns} {incr column} {
    set x0 [expr {$column * $column_pitch}]
    rect m2 [expr {$x0 + $bit_line_left}] 0 [expr {$x0 + $bit_line_right}] \
        [expr {($rows - 1) * $row_pitch + $centre + 4.0}]
}

# SUBSTRATE TAPS AND VSS
# A tap line under every row, the lowest one the VSS rail on the bottom edge, all joined by a
# first-metal spine on the right edge
set tap_left [expr {$left_edge + 0.2}]
set tap_right [expr {$spine_left + 0.1}]
fuse_array_tap $tap_left $tap_right $tap_y 0 [expr {$tap_y + 0.145}]
for {set row 1} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch + $tap_y}]
    fuse_array_tap $tap_left $tap_right $y [expr {$y - 0.145}] [expr {$y + 0.145}]
}
set y [expr {$top_edge - $tap_y}]
fuse_array_tap $tap_left $tap_right $y [expr {$y - 0.145}] $top_edge
rect m1 $spine_left 0 $right_edge $top_edge

# PINS
pin VSS m1 [expr {$column_pitch * $columns / 2.0}] 0.05
for {set column 0} {$column < $columns} {incr column} {
    pin BL$column m2 [expr {$column * $column_pitch + 3.0}] 0.05
}
for {set row 0} {$row < $rows} {incr row} {
    pin WL$row m1 [expr {$left_edge + 0.05}] [expr {$row * $row_pitch + $centre}]
}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $column_pitch + [lindex $track_x $row]}]
        pin FUSE[expr {$columns * $row + $column}] m3 $x [expr {$top_edge - 0.05}]
    }
}

write_cell fuse_array

quit -noprompt

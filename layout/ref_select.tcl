source [file join [file dirname [info script]] common.tcl]

# Switch of nf fingers of 8 um with its own guard ring, centred on (x, y). At l = 0.15 the kit
# alternates the gate contacts between the ends, so both pad rows are joined by first metal
# round the left side. Returns the pad offset.
proc ref_select_switch {model name x y nf} {
    set pitch 0.48
    if {[string match *pfet* $model]} {
        set pad 4.32
        set guard {viagt 100}
    } else {
        set pad 4.275
        set guard {viagb 100}
    }
    device $model $name $x $y [list w 8 l 0.15 nf $nf guard 1 {*}$guard] origin
    set first [expr {$x - $nf * $pitch / 2.0}]

    # gate pads, odd fingers at the bottom
    set side [expr {$first - 0.55}]
    set ends [list [expr {$x + 0.145}] [expr {$x + 0.145}]]
    for {set finger 0} {$finger < $nf} {incr finger} {
        set row [expr {$finger % 2}]
        set end [expr {$first + ($finger + 0.5) * $pitch + 0.145}]
        lset ends $row [expr {max([lindex $ends $row], $end)}]
    }
    foreach row {0 1} sign {-1 1} {
        set level [expr {$y + $sign * $pad}]
        rect m1 [expr {$side - 0.1}] [expr {$level - 0.115}] [lindex $ends $row] [expr {$level + 0.115}]
    }
    rect m1 [expr {$side - 0.1}] [expr {$y - $pad - 0.115}] [expr {$side + 0.1}] [expr {$y + $pad + 0.115}]
    return $pad
}

# PMOS strips: even strips to the gap on the left on a second metal strap above the centre,
# odd strips to the gap on the right on one below it
proc ref_select_straps {x y nf gap_left gap_right} {
    set pitch 0.48
    set first [expr {$x - $nf * $pitch / 2.0}]
    set high [expr {$y + 1.5}]
    set low [expr {$y - 1.5}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        via via1 [expr {$first + $strip * $pitch}] [expr {$strip % 2 ? $low : $high}]
    }
    wire m2 0.3 $gap_left $high [expr {$first + $nf * $pitch}] $high
    wire m2 0.3 [expr {$first + $pitch}] $low $gap_right $low
}

# NMOS strips: a column of via1 cuts on every strip, the even strips' columns in one half of
# the device (top or bottom) and the odd strips' in the other, under the plates of their nets.
# The columns are those of the column mux's common TG, so both branches see the same strips.
proc ref_select_columns {x y nf even_half} {
    set pitch 0.48
    set first [expr {$x - $nf * $pitch / 2.0}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set half [expr {$strip % 2 == 0 ? $even_half : ($even_half eq "top" ? "bottom" : "top")}]
        set sign [expr {$half eq "top" ? 1 : -1}]
        set strip_x [expr {$first + $strip * $pitch}]
        set near [expr {$y + $sign * 0.8}]
        set far [expr {$y + $sign * 3.5}]
        rect via1 [expr {$strip_x - 0.13}] $near [expr {$strip_x + 0.13}] $far
        rect m1 [expr {$strip_x - 0.13}] [expr {min($near, $far) - 0.06}] \
            [expr {$strip_x + 0.13}] [expr {max($near, $far) + 0.06}]
    }
}

load ref_select
box values 0 0 0 0

# Fixed sizes, equal to ip/ref_select.spice: switches of 8 um fingers, nf 4 (n) and 2 (p)
set inverter_n {w 0.5 l 0.15 nf 1 guard 1 viagb 100}
set inverter_p {w 1.5 l 0.25 nf 1 guard 1 viagt 100}

# Each tap is split into series segments of one unit (w 2, l 20.17) and the
# 500 Ohm tap into two segments of w 4, l 20.46, so the summed lengths stay
# within 0.03% of the schematic.
set unit {w 2 l 20.17 nx 1 guard 0}
set unit_lo {w 4 l 20.46 nx 1 guard 0}

# ROWS AND TRACKS
set pitch 4.2
set group [expr {5 * $pitch}]
set x_first 3.0
set vss_rail 0.0
set y_n [expr {$vss_rail + 4.785}]        ;# 8 um nfet centre
set y_ns [expr {$vss_rail + 1.035}]       ;# w 0.5 nfet centre
set vdd_rail 36.33
set y_p [expr {$vdd_rail - 4.83}]         ;# 8 um pfet centre
set y_ps [expr {$vdd_rail - 1.58}]        ;# w 1.5 pfet centre
set top_near [expr {$y_n + 0.6}]          ;# NMOS plates
set top_far [expr {$y_n + 3.7}]
set bottom_near [expr {$y_n - 0.6}]
set bottom_far [expr {$y_n - 3.7}]
set track_snr 18.6
set snr_bottom 12.8                       ;# SNR bus on m3
set snr_top 17.6
set y_r -18.5
set run_bottom [expr {$y_r + 10.2}]       ;# tap_3 runs on m3 to the resistors
set run_top [expr {$y_r + 14.2}]
set track_pitch 0.8
set track_vddg [expr {$track_snr + 4 * $track_pitch}]
set track_vssg [expr {$track_snr + 5 * $track_pitch}]
set x_last [expr {$x_first + 2 * $group + 3 * $pitch}]
set x_vdd_tie 0.3
set x_vss_tie [expr {$x_last + 3.3}]
set taps {lo nom hi}
set selects {SEL_LO SEL_NOM SEL_HI}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# SWITCH AND INVERTER DEVICES
# Columns of a tap: select TG, column TG, access NMOS, select inverter.
# The chain nodes cross the gaps between columns on m2 at the NMOS and go up to the PMOS on m1.
foreach tap $taps select $selects index {0 1 2} {
    set x0 [expr {$x_first + $index * $group}]
    set column {}
    for {set k 0} {$k < 4} {incr k} {
        lappend column [expr {$x0 + $k * $pitch}]
    }
    set gap {}
    for {set k 0} {$k < 5} {incr k} {
        lappend gap [expr {$x0 + ($k - 0.5) * $pitch}]
    }
    lassign $column x_ts x_tc x_acc x_inv
    set track_sel [expr {$track_snr + (1 + $index) * $track_pitch}]
    set track_selb [expr {$track_snr + (6 + $index) * $track_pitch}]
    set name [string toupper $tap]

    set pad_n [ref_select_switch $nfet XTS${name}N $x_ts $y_n 4]
    ref_select_switch $nfet XTC${name}N $x_tc $y_n 4
    ref_select_switch $nfet XACC$name $x_acc $y_n 4
    set pad_p [ref_select_switch $pfet XTS${name}P $x_ts $y_p 2]
    ref_select_switch $pfet XTC${name}P $x_tc $y_p 2
    ref_select_straps $x_ts $y_p 2 [lindex $gap 0] [lindex $gap 1]
    ref_select_straps $x_tc $y_p 2 [lindex $gap 1] [lindex $gap 2]
    device $nfet XSEL${name}BN $x_inv $y_ns $inverter_n origin
    device $pfet XSEL${name}BP $x_inv $y_ps $inverter_p origin

    # NMOS chain on second metal plates, alternately over the top and bottom halves, so that
    # each series node crosses its gap as one plate without vias
    ref_select_columns $x_ts $y_n 4 top
    ref_select_columns $x_tc $y_n 4 bottom
    ref_select_columns $x_acc $y_n 4 top
    rect m2 [expr {$x_ts - 2.5}] $top_near [expr {$x_ts + 1.14}] $top_far
    rect m2 [expr {$x_ts - 0.66}] $bottom_far [expr {$x_tc + 1.14}] $bottom_near
    rect m2 [expr {$x_tc - 0.66}] $top_near [expr {$x_acc + 1.14}] $top_far
    rect m2 [expr {$x_acc - 0.66}] $bottom_far [expr {$x_acc + 3.0}] $bottom_near

    # SNR from its bus (m3) onto the select TG's plate
    via_area via2 [expr {$x_ts - 2.4}] [expr {$top_near + 0.1}] \
        [expr {$x_ts + 1.08}] [expr {$top_far - 0.1}]
    rect m3 [expr {$x_ts - 2.5}] [expr {$top_near - 0.05}] [expr {$x_ts + 1.2}] $snr_bottom

    # tap_3 down to the resistor array on m3
    via_area via2 [expr {$x_acc - 0.6}] [expr {$bottom_far + 0.1}] \
        [expr {$x_acc + 2.94}] [expr {$bottom_near - 0.1}]
    rect m3 [expr {$x_acc - 0.66}] $run_bottom [expr {$x_acc + 3.0}] [expr {$bottom_near + 0.04}]
    set drop($tap) [list [expr {$x_acc - 0.66}] [expr {$x_acc + 3.0}]]

    # PMOS of the select and column TGs joined on m1 in the gaps (SNR, tap_1, tap_2)
    foreach k {0 1 2} bottom [list [expr {$y_n + 1.5}] [expr {$y_n - 1.5}] [expr {$y_n + 1.5}]] \
            top [list [expr {$y_p + 1.5}] [expr {$y_p + 1.5}] [expr {$y_p - 1.5}]] {
        set x [lindex $gap $k]
        wire m1 0.3 $x [expr {$bottom - 0.15}] $x [expr {$top + 0.15}]
        via via1 $x $bottom
        via via1 $x $top
    }
    via via1 [lindex $gap 1] [expr {$y_p - 1.5}]

    # inverter supplies and output
    wire m1 0.3 [lindex $gap 3] $y_ns [expr {$x_inv - 0.105}] $y_ns
    wire m1 0.3 [expr {$x_inv + 0.105}] $y_ns [lindex $gap 4] $y_ns
    wire m1 0.3 [lindex $gap 3] $y_ps [expr {$x_inv - 0.155}] $y_ps
    wire m1 0.3 [expr {$x_inv + 0.155}] $y_ps [lindex $gap 4] $y_ps
    set x [lindex $gap 3]
    wire m1 0.3 $x $vss_rail $x [expr {$y_ns + 0.15}]
    wire m1 0.3 $x [expr {$y_ps - 0.15}] $x $vdd_rail
    set x [lindex $gap 4]
    wire m1 0.3 $x [expr {$y_ns - 0.15}] $x [expr {$y_ps + 0.15}]
    via via1 $x $track_selb
    wire m2 0.3 $x_ts $track_selb $x $track_selb

    # gates
    wire m1 0.29 $x_ts [expr {$y_n + $pad_n - 0.115}] $x_ts $track_sel
    via via1 $x_ts $track_sel
    wire m1 0.29 $x_inv [expr {$y_ns + 0.41}] $x_inv [expr {$y_ps - 0.955}]
    via via1 $x_inv $track_sel
    wire m2 0.3 $x_ts $track_sel $x_inv $track_sel
    pin $select m2 [expr {($x_ts + $x_inv) / 2.0}] $track_sel
    wire m1 0.29 $x_ts [expr {$y_p - $pad_p + 0.115}] $x_ts $track_selb
    via via1 $x_ts $track_selb
    foreach x [list $x_tc $x_acc] {
        wire m1 0.29 $x [expr {$y_n + $pad_n - 0.115}] $x $track_vddg
        via via1 $x $track_vddg
    }
    wire m1 0.29 $x_tc [expr {$y_p - $pad_p + 0.115}] $x_tc $track_vssg
    via via1 $x_tc $track_vssg

    # The unused inverter gate pads are widened to the m1 minimum area.
    rect m1 [expr {$x_inv - 0.2}] [expr {$y_ns - 0.64}] [expr {$x_inv + 0.2}] [expr {$y_ns - 0.41}]
    rect m1 [expr {$x_inv - 0.2}] [expr {$y_ps + 0.955}] [expr {$x_inv + 0.2}] [expr {$y_ps + 1.185}]
}

# SUPPLIES AND SHARED TRACKS
wire m1 0.3 0.15 $vss_rail [expr {$x_vss_tie + 0.15}] $vss_rail
wire m1 0.3 0.15 $vdd_rail [expr {$x_last + 1.0}] $vdd_rail
wire m1 0.3 $x_vdd_tie $track_vddg $x_vdd_tie $vdd_rail
via via1 $x_vdd_tie $track_vddg
wire m2 0.3 $x_vdd_tie $track_vddg [expr {$x_first + 2 * $group + 2 * $pitch}] $track_vddg
wire m1 0.3 $x_vss_tie $vss_rail $x_vss_tie $track_vssg
via via1 $x_vss_tie $track_vssg
wire m2 0.3 [expr {$x_first + $pitch}] $track_vssg $x_vss_tie $track_vssg
rect nwell [expr {$x_first - 1.6}] [expr {$y_p - 5.5}] [expr {$x_last + 1.6}] [expr {$vdd_rail + 0.6}]
pin VDD m1 [expr {$x_first + 1.5 * $pitch}] $vdd_rail
pin VSS m1 [expr {$x_first + 1.5 * $pitch}] $vss_rail

# SNR bus over the three select TGs, its pin on a second metal pad. The pad's via arrays stand
# clear of the label, which Magic would otherwise move up to the third metal.
set x_snr [expr {$x_first + $group}]
rect m3 [expr {$x_first - 2.5}] $snr_bottom [expr {$x_first + 2 * $group + 1.2}] $snr_top
rect m2 [expr {$x_snr - 1.6}] [expr {$track_snr - 1.2}] [expr {$x_snr + 1.6}] [expr {$track_snr + 1.0}]
foreach side {-1 1} {
    via_area via2 [expr {$x_snr + $side * 0.25}] [expr {$track_snr - 1.1}] \
        [expr {$x_snr + $side * 1.5}] [expr {$track_snr + 0.9}]
}
rect m3 [expr {$x_snr - 1.6}] $snr_top [expr {$x_snr + 1.6}] [expr {$track_snr + 1.0}]
pin SNR m2 $x_snr $track_snr

# RESISTOR ARRAY
# Common centroid: every tap is symmetric about the array centre, with a
# dummy at each end.
set order {D H N H L H N H H N H L H N H D}
set spacing 0.8
set ring_left -2.5
set ring_right [expr {$x_vss_tie + 2.0}]
set array_centre [expr {($ring_left + $ring_right) / 2.0}]
array set chain {H {} N {} L {} D {}}
set units {}
foreach kind $order index [lsearch -all $order *] {
    lappend chain($kind) $index
    lappend units [expr {$kind eq "L" ? $unit_lo : $unit}]
}
set seg_x [dict get [resistor_row XR $units $array_centre $y_r $spacing] x]

# ring of the array, tied to the nfet row's VSS rail
set ring_top [expr {$y_r + 17.0}]
set ring_bottom [expr {$y_r - 15.3}]
tap_ring p $ring_left $ring_bottom $ring_right $ring_top
foreach x [list 1.0 $array_centre [expr {$ring_right - 3.0}]] {
    wire m1 1.0 $x $ring_top $x $vss_rail
}

# segment ends: top pads end above y_r + 12.2, bottom pads below y_r - 12.2
set top_pad [expr {$y_r + 11.5}]
set bottom_pad [expr {$y_r - 11.5}]
set track(A) [expr {$y_r + 12.9}]
set track(B) [expr {$y_r + 13.7}]
set track(C) [expr {$y_r - 12.9}]
set track(D) [expr {$y_r - 13.7}]
set track(E) [expr {$y_r - 14.5}]

# Each chain starts at the top end of the segment nearest its access NMOS, alternates bottom
# and top links, and ends at the other end segment's top on the VSS ring. The H and N chains
# start from their right-hand end; a chain of an even count keeps its links either way round.
foreach kind {H N L} tap {hi nom lo} top_track {A B A} bottom_track {C D E} {
    set members [expr {$kind eq "L" ? $chain($kind) : [lreverse $chain($kind)]}]
    set count [llength $members]

    # tap_3 onto the first segment's top pad through stacked via arrays
    set first [lindex $seg_x [lindex $members 0]]
    set reach [expr {($kind eq "L" ? 2.0 : 1.0) - 0.2}]
    via_area via1 [expr {$first - $reach}] [expr {$y_r + 10.45}] [expr {$first + $reach}] [expr {$y_r + 12.0}]
    via_area via2 [expr {$first - $reach}] [expr {$y_r + 10.45}] [expr {$first + $reach}] [expr {$y_r + 12.0}]
    lassign $drop($tap) drop_left drop_right
    rect m3 [expr {min($drop_left, $first - $reach - 0.06)}] $run_bottom \
        [expr {max($drop_right, $first + $reach + 0.06)}] $run_top

    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [lindex $seg_x [lindex $members $k]]
        set xb [lindex $seg_x [lindex $members [expr {$k + 1}]]]
        if {$k % 2 == 0} {
            set y $track($bottom_track)
            set pad $bottom_pad
        } else {
            set y $track($top_track)
            set pad $top_pad
        }
        foreach x [list $xa $xb] {
            wire m1 0.5 $x $pad $x $y
            via via1 $x $y
        }
        wire m2 0.3 $xa $y $xb $y
    }
    set last [lindex $seg_x [lindex $members end]]
    wire m1 0.5 $last $top_pad $last $ring_top
}
foreach member $chain(D) {
    set x [lindex $seg_x $member]
    wire m1 0.5 $x $top_pad $x $ring_top
    wire m1 0.5 $x $bottom_pad $x $ring_bottom
}

write_cell ref_select

quit -noprompt

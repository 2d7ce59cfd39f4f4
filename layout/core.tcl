# COMMON

# Coordinates are in um. Magic stays in internal units, which the kit's drawing procs expect.
proc snap_um {value} {
    return [format "%.3f" [expr {round($value * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [snap_um $x1]um [snap_um $y1]um [snap_um $x2]um [snap_um $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    set_box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Horizontal or vertical wire of the given width between two points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    }
}

# Via centred on a point: via1 joins m1 to m2, via2 joins m2 to m3
proc via {kind x y} {
    switch $kind {
        via1 {set size 0.26}
        via2 {set size 0.28}
    }
    set half [expr {$size / 2.0}]
    set_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc via_stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

# One kit generator device with its lower-left corner at (x, y), or with its own origin there
# (anchor origin, the middle of the channel for a MOS); returns its bounding box in um
proc device {model name x y params {anchor corner}} {
    set_box $x $y $x $y
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    if {$anchor eq "origin"} {
        set def [instance list celldef $name]
        delete
        set_box $x $y $x $y
        getcell $def child 0 0 parent [snap_um $x]um [snap_um $y]um
        identify $name
        select cell $name
    }
    set bbox {}
    foreach value [box values] {
        lappend bbox [magic::i2u $value]
    }
    select clear
    return $bbox
}

# Tap ring on the centre line of a rectangle, with li, first metal and contacts on the sides
# listed (s n w e). An n ring also gets its n-well.
proc tap_ring {type x1 y1 x2 y2 {sides {s n w e}}} {
    set_box $x1 $y1 $x2 $y2
    if {$type eq "n"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    foreach side $sides {
        switch $side {
            s {lassign [list $x1 $y1 $x2 $y1] ax ay bx by}
            n {lassign [list $x1 $y2 $x2 $y2] ax ay bx by}
            w {lassign [list $x1 $y1 $x1 $y2] ax ay bx by}
            e {lassign [list $x2 $y1 $x2 $y2] ax ay bx by}
        }
        if {$ay == $by} {
            rect mcon [expr {$ax + 0.3}] [expr {$ay - 0.085}] [expr {$bx - 0.3}] [expr {$by + 0.085}]
        } else {
            rect mcon [expr {$ax - 0.085}] [expr {$ay + 0.3}] [expr {$bx + 0.085}] [expr {$by - 0.3}]
        }
        rect m1 [expr {$ax - 0.145}] [expr {$ay - 0.145}] [expr {$bx + 0.145}] [expr {$by + 0.145}]
    }
}

# Via3 centred on a point, third to fourth metal
proc via3 {x y} {
    set_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

proc pin {name layer x y} {
    set_box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}

proc write_cell {cell} {
    set folder [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
    file mkdir $folder
    select top cell
    gds write [file join $folder $cell.gds]
}

proc env_or {name default} {
    return [expr {[info exists ::env($name)] ? $::env($name) : $default}]
}

# SENSE_LATCH

# Wire with its ends run on by half its width, so that it covers the pads it ends on
proc sense_latch_wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        wire $layer $width [expr {min($x1, $x2) - $half}] $y1 [expr {max($x1, $x2) + $half}] $y2
    } else {
        wire $layer $width $x1 [expr {min($y1, $y2) - $half}] $x2 [expr {max($y1, $y2) + $half}]
    }
}

# Via from metal "from" up to metal "to". The latch's wires sit at a 0.23 um width and pitch
# too tight for the kit's via pads, so the pads are stretched along the wires instead: metal1
# along dir (v or h), metal2 along its track unless it carries a via2, metal3 along its trunk.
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

proc draw_sense_latch {} {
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
    sense_latch_wire m1 0.23 -0.22 $y_tail -0.22 -2.8
    foreach x {-2.42 2.42 3.18} {
        sense_latch_wire m1 0.23 $x $y_sr_n $x 28.0
    }
    foreach {x y_pad y_strip} [list -2.4 4.01 4.9 2.4 4.01 4.9 -2.4 13.79 12.9 2.4 13.79 12.9] {
        rect m1 [expr {$x - 0.51}] $y_pad [expr {$x + 0.51}] $y_strip
        rect m1 [expr {$x < 0 ? -5.0 : 5.0}] $y_pad [expr {$x < 0 ? $x - 0.51 : $x + 0.51}] $y_strip
    }

    # VDD
    rect m1 -4.2 21.53 4.2 21.97
    foreach x {-1.195 1.195 -2.42 2.42 -3.62 3.62} {
        sense_latch_wire m1 0.23 $x $y_pmos $x 21.7
    }
    foreach x {-2.42 -0.78 0.78 2.42 3.18} {
        sense_latch_wire m1 0.23 $x $y_sr_p $x 21.7
    }

    # TAIL
    foreach x {-0.405 0.405} {
        sense_latch_wire m1 0.23 $x 8.3 $x 9.5
        sense_latch_via 1 2 $x 8.9
    }
    sense_latch_wire m2 0.26 -0.405 8.9 0.405 8.9
    sense_latch_via 2 3 0.22 8.9
    sense_latch_via 1 3 0.22 $y_tail
    sense_latch_wire m3 0.34 0.22 $y_tail 0.22 8.9

    # CLK
    # Both CLK tracks reach as far right as left, so they cross and flank INP and INN alike.
    sense_latch_via 1 2 0 2.29 h
    sense_latch_wire m2 0.26 3.3 2.29 -4.6 2.29
    foreach x {-3.4 -2.2 2.2 3.4} {
        sense_latch_via 1 2 $x 19.365 h
    }
    sense_latch_wire m2 0.26 -4.6 19.365 4.6 19.365
    sense_latch_via 2 3 -4.6 2.29
    sense_latch_via 2 3 -4.6 19.365
    sense_latch_wire m3 0.34 -4.6 2.29 -4.6 19.365

    # INP AND INN
    # Both inputs reach both rows of the quad through the same lengths of wire.
    sense_latch_wire m1 0.23 0.8 4.125 0.8 3.5
    sense_latch_via 1 2 0.8 3.5
    sense_latch_wire m2 0.26 0.8 3.5 -2.8 3.5
    sense_latch_via 2 3 -2.8 3.5
    sense_latch_wire m1 0.23 -0.8 4.125 -0.8 2.9
    sense_latch_via 1 2 -0.8 2.9
    sense_latch_wire m2 0.26 -0.8 2.9 2.8 2.9
    sense_latch_via 2 3 2.8 2.9
    foreach {x x_side} {-0.8 -2.8 0.8 2.8} {
        sense_latch_via 1 2 $x 13.69 h
        sense_latch_wire m2 0.26 $x 13.69 $x_side 13.69
        sense_latch_via 2 3 $x_side 13.69
        sense_latch_wire m3 0.34 $x_side 2.9 $x_side 13.69
    }

    # DIP AND DIN
    sense_latch_via 1 2 1.195 7.2
    sense_latch_wire m2 0.26 1.195 7.2 -1.5 7.2
    sense_latch_via 1 2 -1.195 5.6
    sense_latch_wire m2 0.26 -1.195 5.6 1.5 5.6
    foreach {sign} {-1 1} {
        set x_strip [expr {$sign * 1.195}]
        set x_trunk [expr {$sign * 1.5}]
        foreach y [list 11.4 14.7] {
            sense_latch_via 1 2 $x_strip $y
            sense_latch_wire m2 0.26 $x_strip $y $x_trunk $y
        }
        set y_row_low [expr {$sign < 0 ? 7.2 : 5.6}]
        foreach y [list $y_row_low 11.4 14.7 20.0] {
            sense_latch_via 2 3 $x_trunk $y
        }
        sense_latch_wire m3 0.34 $x_trunk 5.6 $x_trunk 20.0
        set x_pre [expr {$sign * 3.18}]
        sense_latch_via 1 2 $x_pre 20.0
        sense_latch_wire m2 0.26 $x_pre 20.0 $x_trunk 20.0
    }

    # LATN AND LATP
    # Each trunk runs from the NMOS drain through the PMOS drain to the SR latch input.
    foreach {sign} {-1 1} {
        set x_trunk [expr {$sign * 0.755}]
        sense_latch_via 1 3 $x_trunk 15.7
        sense_latch_via 1 3 $x_trunk 20.45
        set x_pre [expr {$sign * 1.98}]
        sense_latch_via 1 2 $x_pre 20.45
        sense_latch_wire m2 0.26 $x_pre 20.45 $x_trunk 20.45
        set x_gate [expr {$sign * 1.0}]
        sense_latch_via 1 2 $x_gate 24.135 h
        sense_latch_via 2 3 $x_trunk 24.135
        sense_latch_wire m2 0.26 $x_gate 24.135 $x_trunk 24.135
        sense_latch_wire m3 0.34 $x_trunk 15.7 $x_trunk 24.135
    }

    # CROSS-COUPLED GATES
    foreach {sign y_track} {-1 17.1 1 17.7} {
        set x_gate [expr {$sign * 0.975}]
        set x_other [expr {-$sign * 0.755}]
        sense_latch_wire m1 0.23 $x_gate 16.475 $x_gate 18.88
        sense_latch_via 1 2 $x_gate $y_track
        sense_latch_wire m2 0.26 $x_gate $y_track $x_other $y_track
        sense_latch_via 2 3 $x_other $y_track
    }

    # SR LATCH GATES
    foreach x {-2.2 -1.0 1.0 2.2} {
        sense_latch_wire m1 0.23 $x 24.135 $x 25.825
    }
    sense_latch_wire m1 0.23 3.4 24.62 3.4 25.825

    # Q AND QB
    foreach {sign y_track x_far} {-1 24.75 2.2 1 25.35 -2.2} {
        set x_bridge [expr {$sign * 1.6}]
        rect m1 [expr {$sign * 1.105}] [expr {$y_sr_p - 0.18}] [expr {$sign * 2.095}] [expr {$y_sr_p + 0.18}]
        rect m1 [expr {$sign * 1.105}] [expr {$y_sr_n - 0.18}] [expr {$sign * 2.095}] [expr {$y_sr_n + 0.18}]
        sense_latch_via 1 3 $x_bridge $y_sr_p
        sense_latch_via 2 3 $x_bridge $y_track
        sense_latch_via 2 3 $x_bridge $y_sr_n
        sense_latch_wire m3 0.34 $x_bridge $y_sr_p $x_bridge $y_sr_n
        set x_drain [expr {$sign * 0.78}]
        sense_latch_via 1 2 $x_drain $y_sr_n
        sense_latch_wire m2 0.26 $x_bridge $y_sr_n $x_drain $y_sr_n
        sense_latch_via 1 2 $x_far $y_track
        sense_latch_wire m2 0.26 $x_bridge $y_track $x_far $y_track
    }
    sense_latch_via 1 2 3.4 25.35
    sense_latch_wire m2 0.26 1.6 25.35 3.4 25.35

    # DOUT
    sense_latch_via 1 3 3.62 $y_sr_p
    sense_latch_via 1 3 3.62 $y_sr_n
    sense_latch_wire m3 0.34 3.62 $y_sr_p 3.62 $y_sr_n

    # PORTS
    pin VDD m1 0 21.7
    pin VSS m1 0 -2.8
    pin CLK m3 -4.6 10.0
    pin INP m3 -2.8 8.0
    pin INN m3 2.8 8.0
    pin DOUT m3 3.62 24.9

    drc on
    write_cell sense_latch
}

# REF_SELECT

# Switch of nf fingers of 8 um with its own guard ring, centred on (x, y). At l = 0.15 the kit
# alternates the gate contacts between the ends, so both pad rows are joined by first metal
# round the left side. Even strips go to the gap on the left on a second metal strap above
# the centre, odd strips to the gap on the right on one below it. Returns the pad offset.
proc ref_select_switch {model name x y nf gap_left gap_right} {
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

    # source and drain straps
    set high [expr {$y + 1.5}]
    set low [expr {$y - 1.5}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        via via1 [expr {$first + $strip * $pitch}] [expr {$strip % 2 ? $low : $high}]
    }
    wire m2 0.3 $gap_left $high [expr {$first + $nf * $pitch}] $high
    wire m2 0.3 [expr {$first + $pitch}] $low $gap_right $low
    return $pad
}

proc draw_ref_select {} {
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
    set track_snr 18.6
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
    # Gaps between columns carry the chain nodes on m1.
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

        set pad_n [ref_select_switch $nfet XTS${name}N $x_ts $y_n 4 [lindex $gap 0] [lindex $gap 1]]
        ref_select_switch $nfet XTC${name}N $x_tc $y_n 4 [lindex $gap 1] [lindex $gap 2]
        ref_select_switch $nfet XACC$name $x_acc $y_n 4 [lindex $gap 2] [lindex $gap 3]
        set pad_p [ref_select_switch $pfet XTS${name}P $x_ts $y_p 2 [lindex $gap 0] [lindex $gap 1]]
        ref_select_switch $pfet XTC${name}P $x_tc $y_p 2 [lindex $gap 1] [lindex $gap 2]
        device $nfet XSEL${name}BN $x_inv $y_ns $inverter_n origin
        device $pfet XSEL${name}BP $x_inv $y_ps $inverter_p origin

        # SNR, tap_1 and tap_2 join the nfet and pfet rows
        foreach k {0 1 2} {
            set bottom [expr {$k == 0 ? $y_n + 1.5 : $y_n - 1.5}]
            set top [expr {$k == 2 ? $y_p - 1.5 : $y_p + 1.5}]
            wire m1 0.3 [lindex $gap $k] [expr {$bottom - 0.15}] [lindex $gap $k] [expr {$top + 0.15}]
            via via1 [lindex $gap $k] $bottom
            via via1 [lindex $gap $k] $top
            if {$k == 1} {
                via via1 [lindex $gap $k] [expr {$y_n + 1.5}]
                via via1 [lindex $gap $k] [expr {$y_p - 1.5}]
            }
            if {$k == 2} {
                via via1 [lindex $gap $k] [expr {$y_n + 1.5}]
            }
        }
        via via1 [lindex $gap 0] $track_snr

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

        # tap_3 drops to the resistor array on m3
        set drop($tap) [lindex $gap 3]
        via via2 [lindex $gap 3] [expr {$y_n - 1.5}]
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
    wire m2 0.3 [expr {$x_first - 0.5 * $pitch}] $track_snr \
        [expr {$x_first + 2 * $group - 0.5 * $pitch}] $track_snr
    rect nwell [expr {$x_first - 1.6}] [expr {$y_p - 5.5}] [expr {$x_last + 1.6}] [expr {$vdd_rail + 0.6}]
    pin VDD m1 [expr {$x_first + 1.5 * $pitch}] $vdd_rail
    pin VSS m1 [expr {$x_first + 1.5 * $pitch}] $vss_rail
    pin SNR m2 [expr {$x_first + $group}] $track_snr

    # RESISTOR ARRAY
    # Common centroid: every tap is symmetric about the array centre, with a
    # dummy at each end.
    set order {D H N H L H N H H N H L H N H D}
    set spacing 0.8
    set ring_left -2.5
    set ring_right [expr {$x_vss_tie + 2.0}]
    set array_centre [expr {($ring_left + $ring_right) / 2.0}]
    set y_r -18.5
    set width_total 0.0
    foreach kind $order {
        set width_total [expr {$width_total + ($kind eq "L" ? 4.0 : 2.0) + $spacing}]
    }
    set width_total [expr {$width_total - $spacing}]
    set left [expr {$array_centre - $width_total / 2.0}]
    set seg_x {}
    array set chain {H {} N {} L {} D {}}
    set index 0
    foreach kind $order {
        set w [expr {$kind eq "L" ? 4.0 : 2.0}]
        set x [expr {$left + $w / 2.0}]
        lappend seg_x $x
        lappend chain($kind) $index
        device sky130_fd_pr__res_generic_po XR$index $x $y_r [expr {$kind eq "L" ? $unit_lo : $unit}] origin
        set left [expr {$left + $w + $spacing}]
        incr index
    }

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
    set track(lo) [expr {$y_r + 14.5}]
    set track(nom) [expr {$y_r + 15.3}]
    set track(hi) [expr {$y_r + 16.1}]
    set track(C) [expr {$y_r - 12.9}]
    set track(D) [expr {$y_r - 13.7}]
    set track(E) [expr {$y_r - 14.5}]

    # Chains start at the first segment's top end, alternate bottom and top
    # links, and end at the last segment's top end on the VSS ring.
    foreach kind {H N L} tap {hi nom lo} top_track {A B A} bottom_track {C D E} {
        set members $chain($kind)
        set count [llength $members]
        set first [lindex $seg_x [lindex $members 0]]
        wire m1 0.5 $first $top_pad $first $track($tap)
        via via1 $first $track($tap)
        wire m2 0.3 $first $track($tap) $drop($tap) $track($tap)
        via via2 $drop($tap) $track($tap)
        wire m3 0.4 $drop($tap) $track($tap) $drop($tap) [expr {$y_n - 1.5}]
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
}

# PREAMP

# Finger geometry of the kit's MOS generator, measured from its bounding box
proc preamp_finger {type} {
    if {$type eq "p"} {
        return {edge 0.18 inset 0.5 pad 0.18}
    }
    return {edge 0 inset 0.44 pad 0.165}
}

# Order of two matched devices of n fingers each in one diffusion. With n a multiple of four
# the row is (ABBA) in pairs that share a drain and begins and ends on the source. Otherwise it
# begins and ends on a drain: A BB AA .. A for even n (also common-centroid), A BB AA B for odd n.
proc preamp_interleave {n drain_a drain_b source} {
    set diffs {}
    set gates {}
    if {$n % 4 == 0} {
        for {set pair 0} {$pair < $n} {incr pair} {
            set side [expr {($pair % 4 == 0 || $pair % 4 == 3) ? "A" : "B"}]
            lappend gates $side $side
            lappend diffs $source [expr {$side eq "A" ? $drain_a : $drain_b}]
        }
        lappend diffs $source
    } else {
        lappend gates A
        for {set pair 0} {$pair < $n - 1} {incr pair} {
            set side [expr {$pair % 2 == 0 ? "B" : "A"}]
            lappend gates $side $side
        }
        lappend gates [expr {$n % 2 == 0 ? "A" : "B"}]
        lappend diffs $drain_a
        for {set finger 0} {$finger < 2 * $n} {incr finger 2} {
            set next [lindex $gates [expr {$finger + 1}]]
            lappend diffs $source [expr {$next eq "A" ? $drain_a : $drain_b}]
        }
    }
    return [list $diffs $gates]
}

# One matched row: dummy, the fingers of one generator call, dummy. Returns the row's geometry:
# x of every diffusion strip and gate, the span of the strips, the gate pad rows, the dummies.
proc preamp_row {name model type wf l nf y params} {
    set gap [expr {$type eq "p" ? 0.3 : 0.7}]
    set common [list w $wf l $l guard 0 full_metal 1 {*}$params]
    set geometry [preamp_finger $type]
    set edge [dict get $geometry edge]
    set pitch [expr {$l + 0.29}]

    # centred on x = 0
    set dummy_width [expr {2 * $edge + $l + 0.58}]
    set main_width [expr {2 * $edge + $nf * $l + ($nf + 1) * 0.29}]
    set x [expr {-($main_width / 2.0 + $gap + $dummy_width)}]

    set left [device $model ${name}_dl $x $y [list nf 1 {*}$common]]
    set main [device $model ${name} [expr {[lindex $left 2] + $gap}] $y [list nf $nf {*}$common]]
    set right [device $model ${name}_dr [expr {[lindex $main 2] + $gap}] $y [list nf 1 {*}$common]]

    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {[lindex $main 0] + $edge + 0.145 + $k * $pitch}]
    }
    set gate_x {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gate_x [expr {[lindex $main 0] + $edge + 0.29 + $l / 2.0 + $k * $pitch}]
    }
    set top [lindex $main 3]
    set strip_top [expr {$top - [dict get $geometry inset]}]
    set row [dict create strips $strips gates $gate_x \
        strip_top $strip_top strip_bottom [expr {$strip_top - $wf}] \
        pad_top [expr {$top - [dict get $geometry pad]}] \
        pad_bottom [expr {[lindex $main 1] + [dict get $geometry pad]}] \
        x1 [lindex $left 0] y1 $y x2 [lindex $right 2] y2 $top dummies {}]

    # Dummies: gate, source and drain joined in first metal
    foreach dummy [list $left $right] {
        set a [expr {[lindex $dummy 0] + $edge + 0.145}]
        set b [expr {$a + $pitch}]
        rect m1 [expr {$a - 0.115}] [expr {$strip_top - 0.3}] [expr {$b + 0.115}] [expr {[dict get $row pad_top] + 0.115}]
        if {![dict exists $params botc] || [dict get $params botc]} {
            rect m1 [expr {$a - 0.115}] [expr {[dict get $row pad_bottom] - 0.115}] [expr {$b + 0.115}] [expr {$strip_top - $wf + 0.3}]
        }
        dict lappend row dummies $a $b
    }
    return $row
}

# Via1 on every strip of one net at height y
proc preamp_taps {row diffs net y} {
    set found {}
    foreach x [dict get $row strips] diff $diffs {
        if {$diff eq $net} {
            via via1 $x $y
            lappend found $x
        }
    }
    return $found
}

# Via1 on the gate pads of the fingers labelled side, in the top or bottom pad row
proc preamp_gate_taps {row gates side edge} {
    set found {}
    foreach x [dict get $row gates] gate $gates {
        if {$gate eq $side} {
            via via1 $x [dict get $row $edge]
            lappend found $x
        }
    }
    return $found
}

# Heights of n tracks spread over the strips of a row, from the top down
proc preamp_tracks {row n} {
    set top [dict get $row strip_top]
    set span [expr {$top - [dict get $row strip_bottom]}]
    set heights {}
    for {set k 0} {$k < $n} {incr k} {
        lappend heights [expr {$top - ($k + 0.5) * $span / $n}]
    }
    return $heights
}

proc draw_preamp {} {
    # SIZES
    set pair_w [env_or PAIR_W 70]
    set pair_l [env_or PAIR_L 1.5]
    set mirror_l [env_or MIRROR_L 1]
    # pair fingers near 10 um, a multiple of four per side so that the ABBA row is a palindrome
    set pair_nf [expr {4 * max(1, round($pair_w / 40.0))}]
    set size [dict create \
        pair   [list w $pair_w l $pair_l nf $pair_nf] \
        tail   [list w 48 l $mirror_l nf 12] \
        sbias  [list w 8 l $mirror_l nf 2] \
        load   [list w 4 l 1 nf 1] \
        cross  [list w 2 l 1 nf 1] \
        sink   [list w 10.5 l 4 nf 3] \
        sdiode [list w 4 l 4 nf 1] \
        soff   [list w 0.5 l 0.15 nf 1] \
        enbn   [list w 0.5 l 0.15 nf 1] \
        enbp   [list w 1.5 l 0.25 nf 1]]
    foreach {key parameters} $size {
        dict with parameters {
            set ${key}_wf [expr {double($w) / $nf}]
            set ${key}_l $l
            set ${key}_nf $nf
        }
    }

    load preamp
    box values 0 0 0 0
    set margin 0.6       ;# device box to tap ring centre line
    set track 0.46       ;# second metal track width
    set trunk 0.4        ;# third metal trunk width
    set half_tail 0.9    ;# tail trunks either side of the centre line
    set half_out 2.7     ;# OUTN left and OUTP right of the centre line

    # MISC ROW: SINK BIAS DIODE, SINK SWITCH, ENABLE INVERTER NMOS
    set y [expr {$margin}]
    set single {guard 0 full_metal 1 topc 1 botc 0}
    set x -8.0           ;# left of the centre, under the sink row
    set diode_box [device sky130_fd_pr__nfet_01v8 XMsdiode $x $y [list w $sdiode_wf l $sdiode_l nf 1 {*}$single]]
    set x [expr {[lindex $diode_box 2] + 1.0}]
    set soff_box [device sky130_fd_pr__nfet_01v8 XMsoff $x $y [list w $soff_wf l $soff_l nf 1 {*}$single]]
    set x [expr {[lindex $soff_box 2] + 1.0}]
    set enbn_box [device sky130_fd_pr__nfet_01v8 XMenbn $x $y [list w $enbn_wf l $enbn_l nf 1 {*}$single]]
    set misc_top [lindex $diode_box 3]
    set misc_left [lindex $diode_box 0]
    set misc_right [lindex $enbn_box 2]

    set strip_of {}
    foreach {key box l} [list diode $diode_box $sdiode_l soff $soff_box $soff_l enbn $enbn_box $enbn_l] {
        set a [expr {[lindex $box 0] + 0.145}]
        dict set strip_of $key [list $a [expr {$a + $l + 0.29}] [expr {[lindex $box 0] + 0.29 + $l / 2.0}] \
            [expr {[lindex $box 3] - 0.165}] [expr {[lindex $box 3] - 0.44}]]
    }
    lassign [dict get $strip_of soff] soff_d soff_s soff_g soff_pad soff_strip_top
    lassign [dict get $strip_of enbn] enbn_s enbn_d enbn_g enbn_pad enbn_strip_top
    lassign [dict get $strip_of diode] diode_d diode_s diode_g diode_pad diode_strip_top
    set level_vbns [expr {$soff_strip_top - $soff_wf / 2.0}]
    set level_en [expr {$soff_pad + 0.6}]
    set level_enb [expr {$soff_pad + 1.3}]

    # Diode: drain to gate in first metal, sources down to the ring
    rect m1 [expr {$diode_d - 0.115}] [expr {$diode_strip_top - 0.3}] [expr {$diode_d + 0.115}] [expr {$diode_pad + 0.115}]
    rect m1 [expr {$diode_d - 0.115}] [expr {$diode_pad - 0.115}] [expr {$diode_g}] [expr {$diode_pad + 0.115}]
    foreach x [list $diode_s $soff_s $enbn_s] {
        rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [expr {$level_vbns}]
    }
    via via1 $diode_d $level_vbns
    via via1 $soff_d $level_vbns
    via via1 $enbn_d $level_vbns
    via via1 $soff_g $soff_pad
    via via1 $enbn_g $enbn_pad
    wire m2 0.3 $soff_g $soff_pad $soff_g $level_enb
    wire m2 0.3 $enbn_g $enbn_pad $enbn_g $level_en
    set misc_ring [list [expr {$misc_left - $margin}] 0 [expr {$misc_right + $margin}] [expr {max($misc_top, $level_enb + 0.3) + $margin}]]

    # SINK ROW
    lassign [preamp_interleave $sink_nf OUTP OUTN VSS] sink_diffs sink_sides
    set y [expr {[lindex $misc_ring 3] + $margin}]
    set sink [preamp_row XMsink sky130_fd_pr__nfet_01v8 n $sink_wf $sink_l [expr {2 * $sink_nf}] $y {}]
    lassign [preamp_tracks $sink 3] sink_outn sink_vss sink_outp
    set sink_gates [string map {A G B G} $sink_sides]
    preamp_gate_taps $sink $sink_gates G pad_top
    preamp_taps $sink $sink_diffs OUTN $sink_outn
    preamp_taps $sink $sink_diffs OUTP $sink_outp
    preamp_taps $sink $sink_diffs VSS $sink_vss
    foreach x [dict get $sink dummies] {via via1 $x $sink_vss}
    set sink_ring [list [expr {[dict get $sink x1] - $margin}] [lindex $misc_ring 3] [expr {[dict get $sink x2] + $margin}] [expr {[dict get $sink y2] + $margin}]]

    # LOAD ROW
    lassign [preamp_interleave $load_nf OUTN OUTP VSS] load_diffs load_sides
    set y [expr {[lindex $sink_ring 3] + $margin}]
    set load [preamp_row XMload sky130_fd_pr__nfet_01v8_lvt n $load_wf $load_l [expr {2 * $load_nf}] $y {}]
    lassign [preamp_tracks $load 3] load_outn load_vss load_outp
    preamp_gate_taps $load $load_sides A pad_top
    preamp_gate_taps $load $load_sides B pad_bottom
    preamp_taps $load $load_diffs OUTN $load_outn
    preamp_taps $load $load_diffs OUTP $load_outp
    preamp_taps $load $load_diffs VSS $load_vss
    foreach x [dict get $load dummies] {via via1 $x $load_vss}
    set load_ring [list [expr {[dict get $load x1] - $margin}] [lindex $sink_ring 3] [expr {[dict get $load x2] + $margin}] [expr {[dict get $load y2] + $margin}]]

    # CROSS-COUPLED ROW
    # Over the load row in its drain order. The OUTP gate line runs on the top pads and the OUTN
    # line on the bottom pads, each across the whole row, so the two are equally long.
    lassign [preamp_interleave $cross_nf OUTN OUTP VSS] cross_diffs cross_sides
    set y [expr {[lindex $load_ring 3] + $margin}]
    set cross [preamp_row XMcross sky130_fd_pr__nfet_01v8_lvt n $cross_wf $cross_l [expr {2 * $cross_nf}] $y {}]
    lassign [preamp_tracks $cross 3] cross_outn cross_vss cross_outp
    preamp_gate_taps $cross $cross_sides A pad_top
    preamp_gate_taps $cross $cross_sides B pad_bottom
    preamp_taps $cross $cross_diffs OUTN $cross_outn
    preamp_taps $cross $cross_diffs OUTP $cross_outp
    preamp_taps $cross $cross_diffs VSS $cross_vss
    foreach x [dict get $cross dummies] {via via1 $x $cross_vss}
    set cross_ring [list [expr {[dict get $cross x1] - $margin}] [lindex $load_ring 3] [expr {[dict get $cross x2] + $margin}] [expr {[dict get $cross y2] + $margin}]]

    # INPUT PAIR ROW
    lassign [preamp_interleave $pair_nf OUTN OUTP TAIL] pair_diffs pair_sides
    set bottom [expr {[lindex $cross_ring 3] + 1.6}]
    set y [expr {$bottom + $margin}]
    set pair [preamp_row XMin sky130_fd_pr__pfet_01v8_lvt p $pair_wf $pair_l [expr {2 * $pair_nf}] $y {}]
    lassign [preamp_tracks $pair 3] pair_outn pair_tail pair_outp
    set inp_x [preamp_gate_taps $pair $pair_sides A pad_top]
    set inn_x [preamp_gate_taps $pair $pair_sides B pad_bottom]
    set pair_ring [list [expr {[dict get $pair x1] - $margin}] $bottom [expr {[dict get $pair x2] + $margin}] [expr {[dict get $pair y2] + $margin}]]
    preamp_taps $pair $pair_diffs OUTN $pair_outn
    preamp_taps $pair $pair_diffs OUTP $pair_outp
    set tail_x [preamp_taps $pair $pair_diffs TAIL $pair_tail]

    # MIRROR ROW: 12 TAIL AND 2 SINK BIAS UNITS, PAIRS SHARING A DRAIN
    set units [expr {($tail_nf + $sbias_nf) / 2}]
    set mirror_diffs {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set centre [expr {abs($unit - ($units - 1) / 2.0) < $sbias_nf / 4.0}]
        lappend mirror_diffs VDD [expr {$centre ? "VBNS" : "TAIL"}]
    }
    lappend mirror_diffs VDD
    set y [expr {[lindex $pair_ring 3] + $margin}]
    set mirror [preamp_row XMmirror sky130_fd_pr__pfet_01v8 p $tail_wf $mirror_l [expr {2 * $units}] $y {}]
    lassign [preamp_tracks $mirror 3] mirror_vdd mirror_vbns mirror_tail
    set vbp_x [preamp_gate_taps $mirror [lrepeat [expr {2 * $units}] G] G pad_top]
    preamp_taps $mirror $mirror_diffs TAIL $mirror_tail
    set vbns_x [preamp_taps $mirror $mirror_diffs VBNS $mirror_vbns]
    preamp_taps $mirror $mirror_diffs VDD $mirror_vdd
    foreach x [dict get $mirror dummies] {via via1 $x $mirror_vdd}

    # Enable inverter PMOS beside the mirror
    set x [expr {[dict get $mirror x2] + 0.6}]
    set enbp_box [device sky130_fd_pr__pfet_01v8 XMenbp $x $y [list w $enbp_wf l $enbp_l nf 1 guard 0 full_metal 1 botc 0]]
    set enbp_d [expr {[lindex $enbp_box 0] + 0.18 + 0.145}]
    set enbp_s [expr {$enbp_d + $enbp_l + 0.29}]
    set enbp_g [expr {[lindex $enbp_box 0] + 0.18 + 0.29 + $enbp_l / 2.0}]
    set enbp_pad [expr {[lindex $enbp_box 3] - 0.18}]
    set enbp_level [expr {[lindex $enbp_box 3] - 0.5 - $enbp_wf / 2.0}]
    set mirror_ring [list [expr {[dict get $mirror x1] - $margin}] [lindex $pair_ring 3] [expr {[lindex $enbp_box 2] + $margin}] [expr {max([dict get $mirror y2], [lindex $enbp_box 3]) + $margin}]]
    via via1 $enbp_d $enbp_level
    via via1 $enbp_g $enbp_pad

    # TAP RINGS AND WELL
    # Rings of one stack share their sides and get one width: where a side ended on the middle of
    # another ring's side, the kit's ring contacts would stand 0.13 um apart (licon.2).
    foreach stack {{misc_ring sink_ring load_ring cross_ring} {pair_ring mirror_ring}} {
        set left [tcl::mathfunc::min {*}[lmap name $stack {lindex [set $name] 0}]]
        set right [tcl::mathfunc::max {*}[lmap name $stack {lindex [set $name] 2}]]
        foreach name $stack {
            set $name [lreplace [set $name] 0 0 $left]
            set $name [lreplace [set $name] 2 2 $right]
        }
    }
    set rings [list $misc_ring $sink_ring $load_ring $cross_ring $pair_ring $mirror_ring]
    foreach ring [list $misc_ring $sink_ring $load_ring $cross_ring] {tap_ring p {*}$ring}
    foreach ring [list $pair_ring $mirror_ring] {tap_ring n {*}$ring}
    rect nwell [expr {min([lindex $pair_ring 0], [lindex $mirror_ring 0]) - 0.3}] [expr {[lindex $pair_ring 1] - 0.3}] \
        [expr {max([lindex $pair_ring 2], [lindex $mirror_ring 2]) + 0.3}] [expr {[lindex $mirror_ring 3] + 0.3}]
    set left [tcl::mathfunc::min {*}[lmap ring $rings {lindex $ring 0}]]
    set right [tcl::mathfunc::max {*}[lmap ring $rings {lindex $ring 2}]]
    wire m1 0.4 $enbp_s $enbp_level [lindex $mirror_ring 2] $enbp_level
    # The pair's dummies go to the ring, because its row carries no supply track.
    set middle [expr {([dict get $pair strip_top] + [dict get $pair strip_bottom]) / 2.0}]
    lassign [dict get $pair dummies] outer_left - - outer_right
    wire m1 0.4 [lindex $pair_ring 0] $middle $outer_left $middle
    wire m1 0.4 $outer_right $middle [lindex $pair_ring 2] $middle
    set x_vbns [expr {$left - 1.0}]
    set x_enb [expr {$right + 1.0}]
    set x_en [expr {$right + 2.0}]
    set edge_left [expr {$left - 2.0}]
    set edge_right [expr {$right + 3.0}]

    # SECOND METAL TRACKS
    # supplies, out to the ring sides
    foreach {row ring level} [list $sink $sink_ring $sink_vss $load $load_ring $load_vss $cross $cross_ring $cross_vss $mirror $mirror_ring $mirror_vdd] {
        wire m2 $track [lindex $ring 0] $level [lindex $ring 2] $level
        via via1 [lindex $ring 0] $level
        via via1 [lindex $ring 2] $level
    }
    # outputs, across each row and its trunks
    foreach {row outn outp} [list $sink $sink_outn $sink_outp $load $load_outn $load_outp $cross $cross_outn $cross_outp $pair $pair_outn $pair_outp] {
        foreach level [list $outn $outp] {
            wire m2 $track [dict get $row x1] $level [dict get $row x2] $level
        }
        via via2 [expr {-$half_out}] $outn
        via via2 $half_out $outp
    }
    foreach {edge level} [list pad_top OUTN pad_bottom OUTP] {
        wire m2 0.36 [dict get $load x1] [dict get $load $edge] [dict get $load x2] [dict get $load $edge]
    }
    via via2 [expr {-$half_out}] [dict get $load pad_top]
    via via2 $half_out [dict get $load pad_bottom]
    foreach edge {pad_top pad_bottom} {
        wire m2 0.36 [dict get $cross x1] [dict get $cross $edge] [dict get $cross x2] [dict get $cross $edge]
    }
    via via2 $half_out [dict get $cross pad_top]
    via via2 [expr {-$half_out}] [dict get $cross pad_bottom]
    # tail
    foreach {row level} [list $pair $pair_tail $mirror $mirror_tail] {
        wire m2 $track [dict get $row x1] $level [dict get $row x2] $level
        via via2 [expr {-$half_tail}] $level
        via via2 $half_tail $level
    }
    # inputs and VBP out to the block edges
    wire m2 0.36 $edge_left [dict get $pair pad_top] [dict get $pair x2] [dict get $pair pad_top]
    wire m2 0.36 [dict get $pair x1] [dict get $pair pad_bottom] $edge_right [dict get $pair pad_bottom]
    wire m2 0.36 $edge_left [dict get $mirror pad_top] [dict get $mirror x2] [dict get $mirror pad_top]
    # sink bias
    wire m2 $track $x_vbns $mirror_vbns [lindex $vbns_x end] $mirror_vbns
    wire m2 0.36 $x_vbns [dict get $sink pad_top] [dict get $sink x2] [dict get $sink pad_top]
    wire m2 0.3 $x_vbns $level_vbns $soff_d $level_vbns
    foreach level [list $mirror_vbns [dict get $sink pad_top] $level_vbns] {via via2 $x_vbns $level}
    # enables
    wire m2 0.3 $enbn_d $level_vbns $x_enb $level_vbns
    wire m2 0.3 $soff_g $level_enb $x_enb $level_enb
    wire m2 0.3 $enbn_g $level_en $x_en $level_en
    wire m2 $track $enbp_d $enbp_level $x_enb $enbp_level
    wire m2 0.36 $enbp_g $enbp_pad $x_en $enbp_pad
    foreach level [list $level_vbns $level_enb $enbp_level] {via via2 $x_enb $level}
    foreach level [list $level_en $enbp_pad] {via via2 $x_en $level}

    # THIRD METAL TRUNKS
    wire m3 $trunk [expr {-$half_out}] $pair_outn [expr {-$half_out}] $sink_outn
    wire m3 $trunk $half_out $pair_outp $half_out $sink_outp
    foreach x [list [expr {-$half_tail}] $half_tail] {
        wire m3 $trunk $x $mirror_tail $x $pair_tail
    }
    wire m3 $trunk $x_vbns $mirror_vbns $x_vbns $level_vbns
    wire m3 $trunk $x_enb $enbp_level $x_enb $level_vbns
    wire m3 $trunk $x_en $enbp_pad $x_en $level_en

    # PORTS
    pin VDD m1 0 [lindex $mirror_ring 3]
    pin VSS m1 0 0
    pin INP m2 $edge_left [dict get $pair pad_top]
    pin INN m2 $edge_right [dict get $pair pad_bottom]
    pin OUTP m3 $half_out $sink_outp
    pin OUTN m3 [expr {-$half_out}] $sink_outn
    pin VBP m2 $edge_left [dict get $mirror pad_top]
    pin EN m3 $x_en $level_en

    write_cell preamp
}

# BIAS_MIRROR

# Finger geometry of the kit's MOS generator with guard 0 and botc 0: bounding box edge to the
# first diffusion strip, top to the diffusion and to the gate pads
proc bias_mirror_finger {type} {
    if {$type eq "p"} {
        return {edge 0.325 inset 0.5 pad 0.18}
    }
    return {edge 0.145 inset 0.44 pad 0.165}
}

proc bias_mirror_call_width {type l nf} {
    return [expr {2 * [dict get [bias_mirror_finger $type] edge] + $nf * ($l + 0.29)}]
}

# One call of the generator with its top edge at ytop
proc bias_mirror_place {model name x ytop params} {
    set box [device $model $name $x $ytop $params]
    set shift [expr {[lindex $box 3] - $ytop}]
    if {abs($shift) > 0.001} {
        select cell $name
        move s [snap_um $shift]um
        select clear
        set box [lreplace $box 1 1 [expr {[lindex $box 1] - $shift}]]
        set box [lreplace $box 3 3 $ytop]
    }
    return $box
}

# Row of generator calls, top-aligned, left to right with the given gap. Each call is a dict of
# name model wf l nf strips gates (nets of its nf + 1 diffusion strips and nf gates) and dummy.
# The strip of the anchor {call strip x} lands on x.
proc bias_mirror_row {type ytop gap calls anchor} {
    set geometry [bias_mirror_finger $type]
    set edge [dict get $geometry edge]
    lassign $anchor anchor_call anchor_strip anchor_x

    # x of every call from the anchor
    set x 0.0
    set starts {}
    foreach call $calls {
        lappend starts $x
        set x [expr {$x + [bias_mirror_call_width $type [dict get $call l] [dict get $call nf]] + $gap}]
    }
    set offset 0.0
    if {$anchor ne ""} {
        set pitch [expr {[dict get [lindex $calls $anchor_call] l] + 0.29}]
        set offset [expr {$anchor_x - ([lindex $starts $anchor_call] + $edge + $anchor_strip * $pitch)}]
    }

    set items {}
    set x1 1e9
    set x2 -1e9
    set y1 1e9
    foreach call $calls start $starts {
        unset -nocomplain at
        dict with call {
            set params [list w $wf l $l nf $nf guard 0 full_metal 1 topc 1 botc 0]
            set x [expr {[info exists at] ? $at - $edge : $start + $offset}]
            set box [bias_mirror_place $model $name $x $ytop $params]
            set pitch [expr {$l + 0.29}]
            set first [expr {[lindex $box 0] + $edge}]
            set strip_list {}
            foreach net $strips k [lsearch -all $strips *] {
                lappend strip_list [list [expr {$first + $k * $pitch}] $net]
            }
            set gate_list {}
            foreach net $gates k [lsearch -all $gates *] {
                lappend gate_list [list [expr {$first + 0.145 + $l / 2.0 + $k * $pitch}] $net]
            }
            set diff_top [expr {$ytop - [dict get $geometry inset]}]
            lappend items [dict create name $name strips $strip_list gates $gate_list dummy $dummy \
                diff_top $diff_top diff_bottom [expr {$diff_top - $wf}] \
                pad_y [expr {$ytop - [dict get $geometry pad]}] box $box]
        }
        set x1 [expr {min($x1, [lindex $box 0])}]
        set x2 [expr {max($x2, [lindex $box 2])}]
        set y1 [expr {min($y1, [lindex $box 1])}]
    }
    return [dict create type $type items $items x1 $x1 x2 $x2 y1 $y1 y2 $ytop \
        diff_top [expr {$ytop - [dict get $geometry inset]}] pad_y [expr {$ytop - [dict get $geometry pad]}]]
}

# Calls of a matched row get a one-finger dummy of their own size at each end
proc bias_mirror_call {name model wf l nf strips gates {dummy 0}} {
    return [dict create name $name model $model wf $wf l $l nf $nf strips $strips gates $gates dummy $dummy]
}

# A call whose first strip is placed at x
proc bias_mirror_call_at {x name model wf l nf strips gates} {
    return [dict create name $name model $model wf $wf l $l nf $nf strips $strips gates $gates dummy 0 at $x]
}

proc bias_mirror_dummy {name model wf l supply} {
    return [bias_mirror_call $name $model $wf $l 1 [list $supply $supply] [list $supply] 1]
}

# Strip vias of one row onto its slots; supply and dummy strips are listed for the ring
proc bias_mirror_strip_vias {rowname supply} {
    upvar rows rows tracks tracks drops drops
    set row [dict get $rows $rowname]
    set slots [dict get $row slots]
    foreach item [dict get $row items] {
        if {[dict get $item dummy]} {
            set xs [lmap strip [dict get $item strips] {lindex $strip 0}]
            set gx [lindex [dict get $item gates] 0 0]
            rect m1 [expr {[lindex $xs 0] - 0.115}] [dict get $item diff_bottom] [expr {[lindex $xs end] + 0.115}] [expr {[dict get $item pad_y] + 0.115}]
            foreach x $xs {dict lappend drops $rowname [list $x [dict get $item diff_bottom]]}
            continue
        }
        foreach strip [dict get $item strips] {
            lassign $strip x net
            if {$net eq $supply} {
                dict lappend drops $rowname [list $x [dict get $item diff_bottom]]
                continue
            }
            set y [dict get $slots $net]
            if {$y - 0.13 < [dict get $item diff_bottom]} {
                rect m1 [expr {$x - 0.115}] [expr {$y - 0.13}] [expr {$x + 0.115}] [dict get $item diff_bottom]
            }
            via via1 $x $y
            dict lappend tracks "$rowname $net $y" $x
        }
    }
}

# Gate pads: a rail on the pad row (one gate net per stretch), or first-metal stubs up to channels
proc bias_mirror_gate_vias {rowname} {
    upvar rows rows tracks tracks
    set row [dict get $rows $rowname]
    set channels [expr {[dict exists $row channels] ? [dict get $row channels] : {}}]
    foreach item [dict get $row items] {
        if {[dict get $item dummy]} continue
        set pad_y [dict get $item pad_y]
        foreach gate [dict get $item gates] {
            lassign $gate x net
            if {[dict exists $channels $net]} {
                set y [dict get $channels $net]
                rect m1 [expr {$x - 0.115}] $pad_y [expr {$x + 0.115}] $y
                via via1 $x $y
            } else {
                set y $pad_y
                via via1 $x $y
            }
            dict lappend tracks "$rowname $net $y" $x
        }
    }
}

# Second metal of every track, from its first to its last tap
proc bias_mirror_draw_tracks {equal} {
    upvar tracks tracks
    set spans {}
    dict for {key xs} $tracks {
        dict set spans $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    # Tracks of a matched pair of nets get one span, so both carry the same metal
    foreach {rowname net_a net_b} $equal {
        set keys {}
        dict for {key span} $spans {
            if {[lindex $key 0] eq $rowname && [lindex $key 1] in [list $net_a $net_b]} {
                lappend keys $key
            }
        }
        set low [tcl::mathfunc::min {*}[lmap key $keys {lindex [dict get $spans $key] 0}]]
        set high [tcl::mathfunc::max {*}[lmap key $keys {lindex [dict get $spans $key] 1}]]
        foreach key $keys {dict set spans $key [list $low $high]}
    }
    dict for {key span} $spans {
        lassign $span low high
        set y [lindex $key 2]
        rect m2 [expr {$low - 0.13}] [expr {$y - 0.18}] [expr {$high + 0.13}] [expr {$y + 0.18}]
    }
}

# Third metal trunk of one net at x through the listed rows' tracks of that net, and to extra
# points {y via}: "stack" drops a via stack onto first metal there, "end" only reaches y.
proc bias_mirror_trunk {net x rownames {points {}}} {
    upvar tracks tracks trunks trunks
    set ys {}
    foreach key [dict keys $tracks] {
        lassign $key rowname track_net y
        if {$track_net eq $net && $rowname in $rownames} {
            dict lappend tracks $key $x
            via via2 $x $y
            lappend ys $y
        }
    }
    foreach {y kind} $points {
        if {$kind eq "stack"} {via_stack $x $y}
        lappend ys $y
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    foreach trunk $trunks {
        lassign $trunk other other_x other_low other_high
        if {abs($other_x - $x) < 1.0 && $other_low < $high + 0.5 && $other_high > $low - 0.5} {
            puts stderr "bias_mirror: trunk $net at $x meets trunk $other at $other_x"
        }
    }
    lappend trunks [list $net $x $low $high]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.165}] [expr {$x + 0.2}] [expr {$high + 0.165}]
    return [list $low $high]
}

proc bias_mirror_strip_x {row name index} {
    foreach item [dict get $row items] {
        if {[dict get $item name] eq $name} {
            return [lindex [dict get $item strips] $index 0]
        }
    }
    error "bias_mirror: no call $name"
}

proc bias_mirror_gate_x {row name index} {
    foreach item [dict get $row items] {
        if {[dict get $item name] eq $name} {
            return [lindex [dict get $item gates] $index 0]
        }
    }
    error "bias_mirror: no call $name"
}

# Slot heights from the top of the diffusion down
proc bias_mirror_slots {row nets} {
    set slots {}
    set y [expr {[dict get $row diff_top] - 0.3}]
    foreach net $nets {
        dict set slots $net $y
        set y [expr {$y - 0.56}]
    }
    return $slots
}

# Sequence of n A and n B from (ABBA) repeated
proc bias_mirror_abba {count} {
    set order {}
    for {set k 0} {$k < 2 * $count} {incr k} {
        lappend order [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}]
    }
    return $order
}

proc draw_bias_mirror {} {
    # SIZES
    set mirror_l [env_or MIRROR_L 1]
    set clamp_w [env_or CLAMP_W 96]
    set clamp_l [env_or CLAMP_L 0.35]
    set size [dict create \
        branch     [list w 160 l $mirror_l nf 40] \
        input      [list w 8 l $mirror_l nf 2] \
        nref_p     [list w 4 l $mirror_l nf 1] \
        clampb     [list w 20 l $mirror_l nf 5] \
        cas        [list w 2 l [expr {2.5 * $mirror_l}] nf 1] \
        clamp      [list w $clamp_w l $clamp_l nf [expr {int(round($clamp_w / 4.0))}]] \
        replica    [list w [expr {$clamp_w / 8.0}] l $clamp_l nf [expr {2 * max(1, int(floor($clamp_w / 64.0 + 0.5)))}]] \
        bleed      [list w 144 l 2 nf 18] \
        nref       [list w 8 l 2 nf 1] \
        cas_n      [list w 8 l 2 nf 1] \
        centre     [list w 20 l 2 nf 2] \
        centre_sw  [list w 2 l 0.15 nf 1] \
        bias_t     [list w 2 l 0.15 nf 1] \
        rep_n      [list w 8 l 0.15 nf 1] \
        rep_p      [list w 4 l 0.15 nf 1] \
        off        [list w 1 l 0.15 nf 1]]
    foreach {key parameters} $size {
        dict with parameters {
            set ${key}_wf [expr {double($w) / $nf}]
            set ${key}_l $l
            set ${key}_nf $nf
        }
    }
    set rclamp_w 2
    set rclamp_l 645.28     ;# 32 units
    set rclamp_unit 20.165  ;# unit length of the reference taps
    set rclamp_count [expr {int(round($rclamp_l / $rclamp_unit))}]
    set cclamp_w 64
    set cclamp_l 64
    set cclamp_split 2      ;# units a side
    set cascode_groups 4    ;# each cascode in this many diffusions
    set clamp_group 4       ;# clamp fingers a diffusion

    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    set margin 0.6

    load bias_mirror
    box values 0 0 0 0
    set rows {}
    set tracks {}
    set drops {}
    set trunks {}

    # MIRROR ROW: NMOS REFERENCE FEED, FUSE AND REFERENCE PAIRS ROUND THE INPUT, CLAMP BIAS
    set left [bias_mirror_abba [expr {$branch_nf / 4}]]
    set order [concat $left [lrepeat [expr {$input_nf / 2}] I] [lreverse $left]]
    set strips {VBN VDD}
    foreach side $order {
        lappend strips [dict get {A FUSE_S B REF_S I VBP_S} $side] VDD
    }
    for {set k 0} {$k < $clampb_nf} {incr k} {
        lappend strips [expr {$k % 2 == 0 ? "CLB_S" : "VDD"}]
    }
    set mirror_nf [expr {[llength $strips] - 1}]
    set input_strip [expr {2 + 2 * [llength $left] + 2 * ($input_nf / 4)}]
    set calls [list \
        [bias_mirror_dummy XMmirror_dl $pfet 4 $mirror_l VDD] \
        [bias_mirror_call XMmirror $pfet 4 $mirror_l $mirror_nf $strips [lrepeat $mirror_nf VBP]] \
        [bias_mirror_dummy XMmirror_dr $pfet 4 $mirror_l VDD]]
    set ytop 0.0
    set row [bias_mirror_row p $ytop 0.3 $calls [list 1 $input_strip 0]]
    dict set row slots [bias_mirror_slots $row {FUSE_S REF_S VBP_S VBN CLB_S}]
    dict set rows mirror $row
    set ring_top [expr {[dict get $row y1] - $margin}]

    # CASCODE ROW: GROUPS ROUND THE INPUT CASCODE, CLAMP BIAS CASCODE AT THE END
    set group_nf [expr {$branch_nf / $cascode_groups}]
    set left [bias_mirror_abba [expr {$cascode_groups / 2}]]
    set order [concat $left I [lreverse $left]]
    set calls [list [bias_mirror_dummy XMcascode_dl $pfet 4 $mirror_l VDD]]
    set count {A 0 B 0}
    foreach side $order {
        if {$side eq "I"} {
            set strips {}
            for {set k 0} {$k <= $input_nf} {incr k} {lappend strips [expr {$k % 2 ? "VBP" : "VBP_S"}]}
            lappend calls [bias_mirror_call XMinc $pfet 4 $mirror_l $input_nf $strips [lrepeat $input_nf VBPC]]
            set input_call [expr {[llength $calls] - 1}]
            continue
        }
        lassign [dict get {A {FUSE_S FUSE_D XMfusec} B {REF_S REF_D XMrefc}} $side] source drain name
        set strips {}
        for {set k 0} {$k <= $group_nf} {incr k} {lappend strips [expr {$k % 2 ? $drain : $source}]}
        lappend calls [bias_mirror_call ${name}_[dict get $count $side] $pfet 4 $mirror_l $group_nf $strips [lrepeat $group_nf VBPC]]
        dict incr count $side
    }
    set strips {}
    for {set k 0} {$k <= $clampb_nf} {incr k} {lappend strips [expr {$k % 2 ? "VCLAMP" : "CLB_S"}]}
    lappend calls [bias_mirror_call XMclampbc $pfet 4 $mirror_l $clampb_nf $strips [lrepeat $clampb_nf VBPC]]
    lappend calls [bias_mirror_dummy XMcascode_dr $pfet 4 $mirror_l VDD]
    set row [bias_mirror_row p [expr {$ring_top - $margin}] 0.3 $calls [list $input_call [expr {$input_nf / 2}] 0]]
    set slots [bias_mirror_slots $row {FUSE_S FUSE_D REF_S REF_D VBP_S VBP}]
    dict set slots CLB_S [dict get $slots VBP_S]
    dict set slots VCLAMP [dict get $slots VBP]
    dict set row slots $slots
    dict set rows cascode $row
    set ring_top [expr {[dict get $row y1] - $margin}]

    # PMOS SWITCHES, CASCODE BIAS DIODE AND REPLICA SELECT PMOS
    set channel_nets {VBPC ENB VSS EN}
    set top_margin [expr {1.2 - 0.18 + ([llength $channel_nets] - 1) * 0.56}]
    set calls [list \
        [bias_mirror_call_at 26 XMcas $pfet $cas_wf $cas_l 1 {VBPC VDD} {VBPC}] \
        [bias_mirror_call_at 31 XMbias_tp $pfet $bias_t_wf $bias_t_l 1 {VBP IBIAS} {ENB}] \
        [bias_mirror_call_at 33 XMrep_sp $pfet $rep_p_wf $rep_p_l 1 {REP_S REP_1} {VSS}] \
        [bias_mirror_call_at 35 XMrep_cp $pfet $rep_p_wf $rep_p_l 1 {REP_1 REP_2} {VSS}] \
        [bias_mirror_call_at 37 XMoff_vbp $pfet $off_wf $off_l 1 {VBP VDD} {EN}]]
    set row [bias_mirror_row p [expr {$ring_top - $top_margin}] 1.0 $calls {}]
    dict set row slots [bias_mirror_slots $row {VBPC VBP IBIAS REP_S REP_1 REP_2}]
    set channels {}
    foreach net $channel_nets k [lsearch -all $channel_nets *] {
        dict set channels $net [expr {[dict get $row pad_y] + 0.6 + $k * 0.56}]
    }
    dict set row channels $channels
    dict set row top_margin $top_margin
    dict set rows pmisc $row
    set ring_top [expr {[dict get $row y1] - $margin - 1.6}]

    # NMOS SWITCHES AND REPLICA STACK
    set channel_nets {ENB EN VDD}
    set top_margin [expr {1.2 - 0.165 + ([llength $channel_nets] - 1) * 0.56}]
    set calls [list \
        [bias_mirror_call_at -31.44 XMoff_snf $nfet $off_wf $off_l 1 {VSS SNF} {ENB}] \
        [bias_mirror_call_at -27 XMoff_vbn $nfet $off_wf $off_l 1 {VBN VSS} {ENB}] \
        [bias_mirror_call_at -25 XMbias_tn $nfet $bias_t_wf $bias_t_l 1 {VBP IBIAS} {EN}] \
        [bias_mirror_call_at -22 XMrep_sn $nfet $rep_n_wf $rep_n_l 1 {REP_S REP_1} {VDD}] \
        [bias_mirror_call_at -20 XMrep_cn $nfet $rep_n_wf $rep_n_l 1 {REP_1 REP_2} {VDD}] \
        [bias_mirror_call_at -18 XMrep_acc $nfet $rep_n_wf $rep_n_l 1 {REP_2 REP_3} {VDD}] \
        [bias_mirror_call_at -16 XMoff_clamp $nfet $off_wf $off_l 1 {VCLAMP VSS} {ENB}] \
        [bias_mirror_call_at 31 XMoff_snr $nfet $off_wf $off_l 1 {SNR VSS} {ENB}]]
    set row [bias_mirror_row n [expr {$ring_top - $top_margin}] 1.0 $calls {}]
    dict set row slots [bias_mirror_slots $row {SNF SNR VBN VBP IBIAS REP_S REP_1 REP_2 REP_3 VCLAMP}]
    set channels {}
    foreach net $channel_nets k [lsearch -all $channel_nets *] {
        dict set channels $net [expr {[dict get $row pad_y] + 0.6 + $k * 0.56}]
    }
    dict set row channels $channels
    dict set row top_margin $top_margin
    dict set rows nmisc $row
    set ring_top [expr {[dict get $row y1] - $margin}]

    # CLAMP ROW: CLAMPS IN DIFFUSIONS OF FOUR FINGERS ROUND THE REPLICA
    set groups [bias_mirror_abba [expr {$clamp_nf / $clamp_group}]]
    set half [expr {[llength $groups] / 2}]
    set order [concat [lrange $groups 0 [expr {$half - 1}]] R [lrange $groups $half end]]
    set calls [list [bias_mirror_dummy XMclamp_dl $nfet 4 $clamp_l VSS]]
    set count {A 0 B 0}
    foreach side $order {
        if {$side eq "R"} {
            set strips {}
            for {set k 0} {$k <= $replica_nf} {incr k} {lappend strips [expr {$k % 2 ? "VCLAMP" : "REP_S"}]}
            lappend calls [bias_mirror_call XMreplica $nfet $replica_wf $clamp_l $replica_nf $strips [lrepeat $replica_nf VCLAMP]]
            set replica_call [expr {[llength $calls] - 1}]
            continue
        }
        lassign [dict get {A {SNF FUSE_D XMclampf} B {SNR REF_D XMclampr}} $side] source drain name
        set strips {}
        for {set k 0} {$k <= $clamp_group} {incr k} {lappend strips [expr {$k % 2 ? $drain : $source}]}
        lappend calls [bias_mirror_call ${name}_[dict get $count $side] $nfet 4 $clamp_l $clamp_group $strips [lrepeat $clamp_group VCLAMP]]
        dict incr count $side
    }
    lappend calls [bias_mirror_dummy XMclamp_dr $nfet 4 $clamp_l VSS]
    set row [bias_mirror_row n [expr {$ring_top - $margin}] 0.7 $calls [list $replica_call [expr {$replica_nf / 2}] 0]]
    dict set row slots [bias_mirror_slots $row {SNF FUSE_D SNR REF_D VCLAMP REP_S}]
    dict set rows clamp $row
    set ring_top [expr {[dict get $row y1] - $margin}]

    # BLEED ROW: NMOS REFERENCE, BLEED PAIRS, CASCODE BIAS SINK; CENTRING UNIT AND ITS SWITCH
    set order [bias_mirror_abba [expr {$bleed_nf / 2}]]
    set strips [list VBN VSS]
    foreach side $order {
        lappend strips [dict get {A SNF B SNR} $side] VSS
    }
    lappend strips VBPC
    set main_nf [expr {[llength $strips] - 1}]
    set calls [list \
        [bias_mirror_dummy XMbleed_dl $nfet $bleed_wf $bleed_l VSS] \
        [bias_mirror_call XMbleed $nfet $bleed_wf $bleed_l $main_nf $strips [lrepeat $main_nf VBN]] \
        [bias_mirror_dummy XMbleed_dr $nfet $bleed_wf $bleed_l VSS] \
        [bias_mirror_call XMcentre $nfet $centre_wf $centre_l $centre_nf {VSS CENTRE_D VSS} {VBN VBN}] \
        [bias_mirror_call XMcentre_sw $nfet $centre_sw_wf $centre_sw_l 1 {CENTRE_D SNR} {SEL_HI}]]
    set row [bias_mirror_row n [expr {$ring_top - $margin}] 0.7 $calls [list 1 [expr {$main_nf / 2}] 0]]
    set slots [bias_mirror_slots $row {SNF SNR VBN CENTRE_D}]
    dict set slots VBPC [dict get $slots VBN]
    dict set row slots $slots
    dict set rows bleed $row
    set ring_top [expr {min([dict get $row y1], [dict get $slots CENTRE_D] - 0.3) - $margin}]

    # RCLAMP: UNIT SEGMENTS IN SERIES WITH A DUMMY AT EACH END
    set segments [expr {$rclamp_count + 2}]
    set pitch [expr {$rclamp_w + 0.21}]
    set x [expr {-($segments * $pitch - 0.21) / 2.0}]
    set box [device sky130_fd_pr__res_generic_po XRclamp $x 0 \
        [list w $rclamp_w l $rclamp_unit nx $segments snake 0 guard 0 full_metal 1]]
    set height [expr {[lindex $box 3] - [lindex $box 1]}]
    select cell XRclamp
    move s [snap_um [expr {[lindex $box 3] - $ring_top + $margin}]]um
    select clear
    set res_y1 [expr {$ring_top - $margin - $height}]
    set res_y2 [expr {$ring_top - $margin}]
    set res_x [lmap k [lsearch -all [lrepeat $segments x] x] {expr {[lindex $box 0] + $rclamp_w / 2.0 + $k * $pitch}}]
    set res_bottom [expr {$res_y1 + 1.07}]
    set res_top [expr {$res_y2 - 1.07}]
    set res_ring [list 0 [expr {$res_y1 - $margin}] 0 $ring_top]

    # TAP RINGS AND WELL
    set left 1e9
    set right -1e9
    foreach name {mirror cascode pmisc} {
        set left [expr {min($left, [dict get $rows $name x1] - $margin)}]
        set right [expr {max($right, [dict get $rows $name x2] + $margin)}]
    }
    set top [expr {[dict get $rows mirror y2] + $margin}]
    foreach name {mirror cascode pmisc} {
        set bottom [expr {[dict get $rows $name y1] - $margin}]
        dict set rows $name ring [list $left $bottom $right $top]
        set top $bottom
    }
    set n_left $left
    set n_right $right
    set left [expr {min([lindex $res_x 0] - $rclamp_w / 2.0, 1e9) - $margin}]
    set right [expr {[lindex $res_x end] + $rclamp_w / 2.0 + $margin}]
    foreach name {nmisc clamp bleed} {
        set left [expr {min($left, [dict get $rows $name x1] - $margin)}]
        set right [expr {max($right, [dict get $rows $name x2] + $margin)}]
    }
    set top [expr {[dict get $rows nmisc y2] + [dict get $rows nmisc top_margin]}]
    foreach name {nmisc clamp bleed} {
        set bottom [expr {[dict get $rows $name y1] - $margin}]
        if {$name eq "bleed"} {set bottom [lindex $res_ring 3]}
        dict set rows $name ring [list $left $bottom $right $top]
        set top $bottom
    }
    set res_ring [list $left [lindex $res_ring 1] $right [lindex $res_ring 3]]
    set p_left $left
    set p_right $right
    foreach name {mirror cascode pmisc} {tap_ring n {*}[dict get $rows $name ring]}
    foreach name {nmisc clamp bleed} {tap_ring p {*}[dict get $rows $name ring]}
    tap_ring p {*}$res_ring
    rect nwell [expr {$n_left - 0.3}] [expr {[lindex [dict get $rows pmisc ring] 1] - 0.3}] \
        [expr {$n_right + 0.3}] [expr {[lindex [dict get $rows mirror ring] 3] + 0.3}]

    # STRIPS, GATES AND SUPPLY DROPS
    foreach {name supply} {mirror VDD cascode VDD pmisc VDD nmisc VSS clamp VSS bleed VSS} {
        bias_mirror_strip_vias $name $supply
        bias_mirror_gate_vias $name
    }
    dict for {name points} $drops {
        set ring_bottom [lindex [dict get $rows $name ring] 1]
        foreach point $points {
            lassign $point x y
            rect m1 [expr {$x - 0.115}] $ring_bottom [expr {$x + 0.115}] $y
        }
    }

    # TRUNKS
    set mirror [dict get $rows mirror]
    set cascode [dict get $rows cascode]
    set clamp [dict get $rows clamp]
    set bleed [dict get $rows bleed]
    set upper {mirror cascode}
    set all {mirror cascode pmisc nmisc clamp bleed}
    foreach k [lsearch -all [lrepeat $cascode_groups x] x] {
        bias_mirror_trunk FUSE_S [bias_mirror_strip_x $cascode XMfusec_$k 2] $upper
        bias_mirror_trunk REF_S [bias_mirror_strip_x $cascode XMrefc_$k 2] $upper
    }
    set inner [expr {$cascode_groups / 2}]
    foreach k [list [expr {$inner - 1}] $inner] {
        bias_mirror_trunk FUSE_D [bias_mirror_strip_x $cascode XMfusec_$k [expr {$group_nf / 2}]] {cascode clamp}
        bias_mirror_trunk REF_D [bias_mirror_strip_x $cascode XMrefc_$k [expr {$group_nf / 2}]] {cascode clamp}
    }
    bias_mirror_trunk VBP_S [bias_mirror_strip_x $cascode XMinc $input_nf] $upper
    bias_mirror_trunk CLB_S [bias_mirror_strip_x $cascode XMclampbc 0] $upper
    set vbp [bias_mirror_trunk VBP 0 {mirror cascode pmisc nmisc}]
    set vbpc_x [bias_mirror_strip_x $bleed XMbleed $main_nf]
    set vbpc [bias_mirror_trunk VBPC $vbpc_x {cascode pmisc bleed}]
    set vbn_x [bias_mirror_strip_x $bleed XMbleed 0]
    bias_mirror_trunk VBN $vbn_x {mirror nmisc bleed}
    set vclamp_x [bias_mirror_strip_x $cascode XMclampbc 1]
    set vclamp [bias_mirror_trunk VCLAMP $vclamp_x {cascode nmisc clamp}]
    bias_mirror_trunk VCLAMP [bias_mirror_strip_x $clamp XMreplica [expr {$replica_nf / 2 + 1}]] {clamp}
    bias_mirror_trunk REP_S [bias_mirror_strip_x $clamp XMreplica 0] {clamp nmisc pmisc}
    bias_mirror_trunk REP_1 3.0 {nmisc pmisc}
    bias_mirror_trunk REP_2 4.5 {nmisc pmisc}
    bias_mirror_trunk REP_3 [lindex $res_x 1] {nmisc} [list $res_bottom stack]
    set ibias [bias_mirror_trunk IBIAS -12 {nmisc pmisc}]
    set en [bias_mirror_trunk EN -13.5 {nmisc pmisc}]
    set enb [bias_mirror_trunk ENB -15 {nmisc pmisc}]
    bias_mirror_trunk VDD 12 {nmisc} [list [lindex [dict get $rows pmisc ring] 1] stack]
    bias_mirror_trunk VSS 13.5 {pmisc} [list [lindex [dict get $rows nmisc ring] 3] stack]
    set snf [bias_mirror_trunk SNF -30 {nmisc clamp bleed}]
    set snr [bias_mirror_trunk SNR 30 {nmisc clamp bleed}]

    bias_mirror_draw_tracks {clamp SNF SNR clamp FUSE_D REF_D bleed SNF SNR}

    # RCLAMP WIRING
    # Segment 1 takes REP_3 at its foot, the segments then zigzag, and the last one ends on VSS.
    for {set k 1} {$k < $rclamp_count} {incr k} {
        set y [expr {$k % 2 ? $res_top : $res_bottom}]
        rect m1 [expr {[lindex $res_x $k] - 0.9}] [expr {$y - 0.4}] [expr {[lindex $res_x [expr {$k + 1}]] + 0.9}] [expr {$y + 0.4}]
    }
    set last [lindex $res_x $rclamp_count]
    set end_y [expr {$rclamp_count % 2 ? $res_top : $res_bottom}]
    set dummy_right [lindex $res_x end]
    rect m1 [expr {$last - 0.9}] [expr {$end_y - 0.4}] [expr {$dummy_right + 0.9}] [expr {$end_y + 0.4}]
    foreach x [list [lindex $res_x 0] $dummy_right] side [list [lindex $res_ring 0] [lindex $res_ring 2]] {
        foreach y [list $res_top $res_bottom] {
            rect m1 $side [expr {$y - 0.4}] $x [expr {$y + 0.4}]
        }
    }

    # CCLAMP: MIM UNITS RIGHT OF THE ROWS, TOP PLATE ON VCLAMP, BOTTOM PLATE ON VSS
    set unit_w [expr {double($cclamp_w) / $cclamp_split}]
    set unit_l [expr {double($cclamp_l) / $cclamp_split}]
    set cap_x [expr {max($n_right, $p_right) + 3.0}]
    set cap_top [expr {[dict get $rows mirror y2] + $margin}]
    # The generator centres the array on the point given.
    set box [device sky130_fd_pr__cap_mim_m3_1 XCclamp $cap_x 0 \
        [list w $unit_w l $unit_l nx $cclamp_split ny $cclamp_split wmax $unit_w lmax $unit_l]]
    set shift_x [expr {$cap_x - [lindex $box 0]}]
    set shift_y [expr {[lindex $box 3] - $cap_top}]
    select cell XCclamp
    move e [snap_um $shift_x]um
    move s [snap_um $shift_y]um
    select clear
    set cx [expr {($cap_x + [lindex $box 2] + $shift_x) / 2.0}]
    set cy [expr {$cap_top - ([lindex $box 3] - [lindex $box 1]) / 2.0}]
    # Generator geometry of two by two units of side u: column centres at -(u/2 + 2.26) and
    # u/2 + 0.8, row centres at -+(u/2 + 0.8), bottom plates out to u + 1.0 and bars to u + 1.6.
    set u $unit_w
    set stub_left [expr {$cx - $u / 2.0 - 2.26}]
    set stub_right [expr {$cx + $u / 2.0 + 0.8}]
    set bar_y [expr {$cy + $u + 2.5}]
    # top plates: the generator joins each column, a fourth metal bar above joins the columns
    foreach x [list $stub_left $stub_right] {
        rect m4 [expr {$x - 0.26}] [expr {$cy + $u + 1.0}] [expr {$x + 0.26}] [expr {$bar_y + 0.3}]
    }
    rect m4 [expr {$stub_left - 0.26}] [expr {$bar_y - 0.3}] [expr {$stub_right + 0.26}] [expr {$bar_y + 0.3}]
    set low [expr {max([lindex $vclamp 0], $cy + 2.0)}]
    set high [expr {min([lindex $vclamp 1], $cy + $u - 1.0)}]
    if {$low > $high} {error "bias_mirror: VCLAMP trunk misses the top plate"}
    set y [expr {($low + $high) / 2.0}]
    via3 $vclamp_x $y
    wire m4 0.8 $vclamp_x $y $stub_left $y
    # bottom plates: third metal under the lower units, out to the substrate ring
    set y [expr {$cy - $u - 1.3}]
    set plate_left [expr {$cx - $u - 2.46}]
    rect m3 $plate_left [expr {$y - 0.3}] [expr {$cx + $u + 2.46}] [expr {$y + 0.6}]
    wire m3 0.6 $p_right $y $plate_left $y
    via_stack $p_right $y

    # PORTS
    pin VDD m1 0 [lindex [dict get $rows mirror ring] 3]
    pin VSS m1 0 [lindex $res_ring 1]
    pin IBIAS m3 -12 [lindex $ibias 1]
    pin EN m3 -13.5 [lindex $en 1]
    pin ENB m3 -15 [lindex $enb 1]
    pin SEL_HI m2 [bias_mirror_gate_x $bleed XMcentre_sw 0] [dict get $bleed pad_y]
    pin SNF m3 -30 [lindex $snf 0]
    pin SNR m3 30 [lindex $snr 0]
    pin VBP m3 0 [lindex $vbp 1]
    pin VBPC m3 $vbpc_x [lindex $vbpc 1]

    write_cell bias_mirror
}

# MAIN
draw_sense_latch
draw_ref_select
draw_preamp
draw_bias_mirror
quit -noprompt

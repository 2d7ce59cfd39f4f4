# SHAPES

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

# Horizontal or vertical wire of the given width between two points. With ends "over" both ends
# run on by half the width, so that the wire covers the pads it ends on.
proc wire {layer width x1 y1 x2 y2 {ends flush}} {
    set half [expr {$width / 2.0}]
    if {$ends eq "over"} {
        if {$y1 == $y2} {
            lassign [list [expr {min($x1, $x2) - $half}] [expr {max($x1, $x2) + $half}]] x1 x2
        } else {
            lassign [list [expr {min($y1, $y2) - $half}] [expr {max($y1, $y2) + $half}]] y1 y2
        }
    }
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    }
}

# VIAS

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

# Via3 centred on a point, third to fourth metal
proc via3 {x y} {
    set_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# DEVICES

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

# Variables key_wf, key_l and key_nf in the caller for every {key {w .. l .. nf ..}} of sizes
proc finger_sizes {sizes} {
    foreach {key parameters} $sizes {
        dict with parameters {}
        uplevel 1 [list set ${key}_wf [expr {double($w) / $nf}]]
        uplevel 1 [list set ${key}_l $l]
        uplevel 1 [list set ${key}_nf $nf]
    }
}

# MATCHED ROWS

# Finger geometry of the kit's MOS generator with guard 0: bounding box edge to the centre of the
# first diffusion strip, top to the diffusion and to the gate pads
proc mos_finger {type} {
    if {$type eq "p"} {
        return {edge 0.325 inset 0.5 pad 0.18}
    }
    return {edge 0.145 inset 0.44 pad 0.165}
}

proc mos_width {type l nf} {
    return [expr {2 * [dict get [mos_finger $type] edge] + $nf * ($l + 0.29)}]
}

# One call of the generator with its top edge at ytop
proc mos_place {model name x ytop params} {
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

# Calls of a matched row get a one-finger dummy of their own size at each end
proc row_call {name model wf l nf strips gates {dummy 0}} {
    return [dict create name $name model $model wf $wf l $l nf $nf strips $strips gates $gates dummy $dummy]
}

# A call whose first strip is placed at x
proc row_call_at {x name model wf l nf strips gates} {
    return [dict create name $name model $model wf $wf l $l nf $nf strips $strips gates $gates dummy 0 at $x]
}

proc row_dummy {name model wf l supply} {
    return [row_call $name $model $wf $l 1 [list $supply $supply] [list $supply] 1]
}

# Row of generator calls, left to right with the given gap. Each call is a dict of name model wf
# l nf strips gates (nets of its nf + 1 diffusion strips and nf gates) and dummy. The strip of
# the anchor {call strip x} lands on x. With pads top the calls hang from y with their gate pads
# on top only, so calls of unequal widths share one pad row; with pads both they stand on y with
# the kit's pads at both ends.
proc matched_row {type y gap calls anchor {pads top}} {
    set geometry [mos_finger $type]
    set edge [dict get $geometry edge]
    lassign $anchor anchor_call anchor_strip anchor_x

    # x of every call from the anchor
    set x 0.0
    set starts {}
    foreach call $calls {
        lappend starts $x
        set x [expr {$x + [mos_width $type [dict get $call l] [dict get $call nf]] + $gap}]
    }
    set offset 0.0
    if {$anchor ne ""} {
        set pitch [expr {[dict get [lindex $calls $anchor_call] l] + 0.29}]
        set offset [expr {$anchor_x - ([lindex $starts $anchor_call] + $edge + $anchor_strip * $pitch)}]
    }

    set boxes {}
    foreach call $calls start $starts {
        unset -nocomplain at
        dict with call {
            set x [expr {[info exists at] ? $at - $edge : $start + $offset}]
            if {$pads eq "top"} {
                set box [mos_place $model $name $x $y [list w $wf l $l nf $nf guard 0 full_metal 1 topc 1 botc 0]]
            } else {
                set box [device $model $name $x $y [list nf $nf w $wf l $l guard 0 full_metal 1]]
            }
        }
        lappend boxes $box
    }
    set x1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
    set y2 [expr {$pads eq "top" ? $y : [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]}]
    set diff_top [expr {$y2 - [dict get $geometry inset]}]
    set pad_y [expr {$y2 - [dict get $geometry pad]}]

    # strips and gates of every call
    set items {}
    foreach call $calls box $boxes {
        dict with call {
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
            lappend items [dict create name $name strips $strip_list gates $gate_list dummy $dummy \
                diff_top $diff_top diff_bottom [expr {$diff_top - $wf}] pad_y $pad_y \
                pad_bottom [expr {[lindex $box 1] + [dict get $geometry pad]}] box $box]
        }
    }
    return [dict create type $type items $items x1 $x1 x2 $x2 y1 $y1 y2 $y2 diff_top $diff_top pad_y $pad_y]
}

proc row_item {row name} {
    foreach item [dict get $row items] {
        if {[dict get $item name] eq $name} {
            return $item
        }
    }
    error "no call $name in the row"
}

proc row_strip_x {row name index} {
    return [lindex [dict get [row_item $row $name] strips] $index 0]
}

proc row_gate_x {row name index} {
    return [lindex [dict get [row_item $row $name] gates] $index 0]
}

# Sequence of n A and n B from (ABBA) repeated
proc abba {count} {
    set order {}
    for {set k 0} {$k < 2 * $count} {incr k} {
        lappend order [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}]
    }
    return $order
}

# Sequence of count_a A among count_b B, the A spread evenly and mirrored about the middle, so
# both have their centroid there. An odd count_a puts one A in the middle, which is exact only
# when the total is odd.
proc spread {count_a count_b} {
    set total [expr {$count_a + $count_b}]
    set order [lrepeat $total B]
    for {set k 0} {$k < $count_a / 2} {incr k} {
        set position [expr {int(floor(($k + 0.5) * $total / $count_a))}]
        lset order $position A
        lset order [expr {$total - 1 - $position}] A
    }
    if {$count_a % 2} {
        lset order [expr {$total / 2}] A
    }
    return $order
}

# Strips of fingers with a common supply: {net count ...} in turn, each net between supply
# strips. Only the last net may have an odd count, because it ends the diffusion.
proc supply_strips {supply groups} {
    set strips [list $supply]
    foreach {net count} $groups {
        if {[lindex $strips end] ne $supply} {
            error "supply_strips: only the last net may have an odd count"
        }
        for {set k 0} {$k < $count} {incr k} {
            lappend strips [expr {$k % 2 ? $supply : $net}]
        }
    }
    return $strips
}

# RESISTOR ROWS

# Row of poly resistor units, one generator call each, spaced by the given gap and centred on
# x_centre, each with its middle on y. Units are parameter lists of the kit's res_generic_po.
# Returns the x of every unit's middle and the row's bottom and top.
proc resistor_row {prefix units x_centre y spacing} {
    set width_total 0.0
    foreach unit $units {
        set width_total [expr {$width_total + [dict get $unit w] + $spacing}]
    }
    set width_total [expr {$width_total - $spacing}]
    set left [expr {$x_centre - $width_total / 2.0}]
    set centres {}
    set boxes {}
    foreach unit $units index [lsearch -all $units *] {
        set w [dict get $unit w]
        set x [expr {$left + $w / 2.0}]
        lappend centres $x
        lappend boxes [device sky130_fd_pr__res_generic_po $prefix$index $x $y $unit origin]
        set left [expr {$left + $w + $spacing}]
    }
    return [dict create x $centres \
        y1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]] \
        y2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]]
}

# TAP RINGS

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

# PINS AND OUTPUT

proc pin {name layer x y} {
    set_box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}

proc write_cell {cell} {
    set folder [env_or LAYOUT_OUT build/layout]
    file mkdir $folder
    select top cell
    gds write [file join $folder $cell.gds]
}

proc env_or {name default} {
    return [expr {[info exists ::env($name)] ? $::env($name) : $default}]
}

# STATIC GATES OF THE LOGIC BLOCKS (row_driver, read_control)

# One-finger MOS with its gate on x, the pad-side edge of its diffusion on edge and its gate pad
# beyond that edge, up or down. Returns the x of its gate and strips and the y of its pad and of
# both diffusion edges.
proc gate_mos {model name x edge w l pads} {
    if {[string match *pfet* $model]} {
        lassign {0.5 0.32} inset reach
    } else {
        lassign {0.44 0.275} inset reach
    }
    set contacts [expr {$pads eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set box [device $model $name $x 0 [list w $w l $l nf 1 guard 0 full_metal 1 {*}$contacts] origin]
    if {$pads eq "up"} {
        set shift [expr {$edge - ([lindex $box 3] - $inset)}]
        set sign 1
    } else {
        set shift [expr {$edge - ([lindex $box 1] + $inset)}]
        set sign -1
    }
    select cell $name
    if {$shift > 0} {
        move n [snap_um $shift]um
    } elseif {$shift < 0} {
        move s [snap_um [expr {-$shift}]]um
    }
    select clear
    set offset [expr {$l / 2.0 + 0.145}]
    return [dict create gate $x left [expr {$x - $offset}] right [expr {$x + $offset}] \
        pad [expr {$edge + $sign * $reach}] near $edge far [expr {$edge - $sign * $w}]]
}

# Tap line of one contact's width along y from x1 to x2 (type p or n), under a supply rail
# that the caller draws in first metal. An n tap needs an n-well round it.
proc tap_line {type x1 x2 y} {
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$type eq "n" ? "nsd" : "psd"}]
    set_box $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    paint li
    set_box [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    paint $contact
    set_box $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    paint $diffusion
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# VIA ARRAYS (column_mux, ref_select)

# Via area (an array of cuts) with both metals run 0.06 um past it on every side
proc via_area {kind x1 y1 x2 y2} {
    switch $kind {
        via1 {set metals {m1 m2}}
        via2 {set metals {m2 m3}}
        via3 {set metals {m3 m4}}
    }
    rect $kind $x1 $y1 $x2 $y2
    foreach layer $metals {
        rect $layer [expr {min($x1, $x2) - 0.06}] [expr {min($y1, $y2) - 0.06}] \
            [expr {max($x1, $x2) + 0.06}] [expr {max($y1, $y2) + 0.06}]
    }
}

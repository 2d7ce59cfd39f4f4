source [file join [file dirname [info script]] common.tcl]

# Order of two matched devices of n fingers each in one diffusion. With n a multiple of four
# the row is (ABBA) in pairs that share a drain and begins and ends on the source. Otherwise it
# begins and ends on a drain: A BB AA .. A for even n (also common-centroid), A BB AA B for odd n.
proc preamp_interleave {n drain_a drain_b source} {
    set diffs {}
    set gates {}
    if {$n % 4 == 0} {
        foreach side [abba [expr {$n / 2}]] {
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

# Matched row of one generator call, its strips and fingers named by diffs and gates, with a
# dummy at each end, centred on x = 0 and standing on y. Returns the strips and gates as
# {x name}, the span of the strips, the gate pad rows and the dummies' strips.
proc preamp_row {name model type wf l y diffs gates} {
    set nf [llength $gates]
    set calls [list \
        [row_dummy ${name}_dl $model $wf $l -] \
        [row_call $name $model $wf $l $nf $diffs $gates] \
        [row_dummy ${name}_dr $model $wf $l -]]
    set matched [matched_row $type $y [expr {$type eq "p" ? 0.3 : 0.7}] $calls [list 1 [expr {$nf / 2}] 0] both]
    set main [row_item $matched $name]
    set strip_top [dict get $matched diff_top]
    set row [dict create strips [dict get $main strips] gates [dict get $main gates] \
        strip_top $strip_top strip_bottom [expr {$strip_top - $wf}] \
        pad_top [dict get $matched pad_y] pad_bottom [dict get $main pad_bottom] \
        x1 [dict get $matched x1] y1 [dict get $matched y1] x2 [dict get $matched x2] y2 [dict get $matched y2] dummies {}]

    # Dummies: gate, source and drain joined in first metal
    foreach dummy [list ${name}_dl ${name}_dr] {
        set a [row_strip_x $matched $dummy 0]
        set b [row_strip_x $matched $dummy 1]
        rect m1 [expr {$a - 0.115}] [expr {$strip_top - 0.3}] [expr {$b + 0.115}] [expr {[dict get $row pad_top] + 0.115}]
        rect m1 [expr {$a - 0.115}] [expr {[dict get $row pad_bottom] - 0.115}] [expr {$b + 0.115}] [expr {$strip_top - $wf + 0.3}]
        dict lappend row dummies $a $b
    }
    return $row
}

# Via1 on every strip of one net at height y
proc preamp_taps {row net y} {
    set found {}
    foreach strip [dict get $row strips] {
        lassign $strip x diff
        if {$diff eq $net} {
            via via1 $x $y
            lappend found $x
        }
    }
    return $found
}

# Via1 on the gate pads of the fingers labelled side, in the top or bottom pad row
proc preamp_gate_taps {row side edge} {
    set found {}
    foreach gate [dict get $row gates] {
        lassign $gate x label
        if {$label eq $side} {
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
finger_sizes $size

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
set sink_gates [string map {A G B G} $sink_sides]
set sink [preamp_row XMsink sky130_fd_pr__nfet_01v8 n $sink_wf $sink_l $y $sink_diffs $sink_gates]
lassign [preamp_tracks $sink 3] sink_outn sink_vss sink_outp
preamp_gate_taps $sink G pad_top
preamp_taps $sink OUTN $sink_outn
preamp_taps $sink OUTP $sink_outp
preamp_taps $sink VSS $sink_vss
foreach x [dict get $sink dummies] {via via1 $x $sink_vss}
set sink_ring [list [expr {[dict get $sink x1] - $margin}] [lindex $misc_ring 3] [expr {[dict get $sink x2] + $margin}] [expr {[dict get $sink y2] + $margin}]]

# LOAD ROW
lassign [preamp_interleave $load_nf OUTN OUTP VSS] load_diffs load_sides
set y [expr {[lindex $sink_ring 3] + $margin}]
set load [preamp_row XMload sky130_fd_pr__nfet_01v8_lvt n $load_wf $load_l $y $load_diffs $load_sides]
lassign [preamp_tracks $load 3] load_outn load_vss load_outp
preamp_gate_taps $load A pad_top
preamp_gate_taps $load B pad_bottom
preamp_taps $load OUTN $load_outn
preamp_taps $load OUTP $load_outp
preamp_taps $load VSS $load_vss
foreach x [dict get $load dummies] {via via1 $x $load_vss}
set load_ring [list [expr {[dict get $load x1] - $margin}] [lindex $sink_ring 3] [expr {[dict get $load x2] + $margin}] [expr {[dict get $load y2] + $margin}]]

# CROSS-COUPLED ROW
# Over the load row in its drain order. The OUTP gate line runs on the top pads and the OUTN
# line on the bottom pads, each across the whole row, so the two are equally long.
lassign [preamp_interleave $cross_nf OUTN OUTP VSS] cross_diffs cross_sides
set y [expr {[lindex $load_ring 3] + $margin}]
set cross [preamp_row XMcross sky130_fd_pr__nfet_01v8_lvt n $cross_wf $cross_l $y $cross_diffs $cross_sides]
lassign [preamp_tracks $cross 3] cross_outn cross_vss cross_outp
preamp_gate_taps $cross A pad_top
preamp_gate_taps $cross B pad_bottom
preamp_taps $cross OUTN $cross_outn
preamp_taps $cross OUTP $cross_outp
preamp_taps $cross VSS $cross_vss
foreach x [dict get $cross dummies] {via via1 $x $cross_vss}
set cross_ring [list [expr {[dict get $cross x1] - $margin}] [lindex $load_ring 3] [expr {[dict get $cross x2] + $margin}] [expr {[dict get $cross y2] + $margin}]]

# INPUT PAIR ROW
lassign [preamp_interleave $pair_nf OUTN OUTP TAIL] pair_diffs pair_sides
set bottom [expr {[lindex $cross_ring 3] + 1.6}]
set y [expr {$bottom + $margin}]
set pair [preamp_row XMin sky130_fd_pr__pfet_01v8_lvt p $pair_wf $pair_l $y $pair_diffs $pair_sides]
lassign [preamp_tracks $pair 3] pair_outn pair_tail pair_outp
set inp_x [preamp_gate_taps $pair A pad_top]
set inn_x [preamp_gate_taps $pair B pad_bottom]
set pair_ring [list [expr {[dict get $pair x1] - $margin}] $bottom [expr {[dict get $pair x2] + $margin}] [expr {[dict get $pair y2] + $margin}]]
preamp_taps $pair OUTN $pair_outn
preamp_taps $pair OUTP $pair_outp
set tail_x [preamp_taps $pair TAIL $pair_tail]

# MIRROR ROW: 12 TAIL AND 2 SINK BIAS UNITS, PAIRS SHARING A DRAIN
set units [expr {($tail_nf + $sbias_nf) / 2}]
set mirror_diffs {}
for {set unit 0} {$unit < $units} {incr unit} {
    set centre [expr {abs($unit - ($units - 1) / 2.0) < $sbias_nf / 4.0}]
    lappend mirror_diffs VDD [expr {$centre ? "VBNS" : "TAIL"}]
}
lappend mirror_diffs VDD
set y [expr {[lindex $pair_ring 3] + $margin}]
set mirror [preamp_row XMmirror sky130_fd_pr__pfet_01v8 p $tail_wf $mirror_l $y $mirror_diffs [lrepeat [expr {2 * $units}] G]]
lassign [preamp_tracks $mirror 3] mirror_vdd mirror_vbns mirror_tail
set vbp_x [preamp_gate_taps $mirror G pad_top]
preamp_taps $mirror TAIL $mirror_tail
set vbns_x [preamp_taps $mirror VBNS $mirror_vbns]
preamp_taps $mirror VDD $mirror_vdd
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

quit -noprompt

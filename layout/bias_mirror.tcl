source [file join [file dirname [info script]] common.tcl]

# Strip vias of one row onto its slots; supply and dummy strips are listed for the ring
proc strip_vias {rowname supply} {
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
proc gate_vias {rowname} {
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
proc draw_tracks {equal} {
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
proc draw_trunk {net x rownames {points {}}} {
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

# Slot heights from the top of the diffusion down
proc slot_heights {row nets} {
    set slots {}
    set y [expr {[dict get $row diff_top] - 0.3}]
    foreach net $nets {
        dict set slots $net $y
        set y [expr {$y - 0.56}]
    }
    return $slots
}

# SIZES
set tracker_nf 14       ;# splitter copy out of the replica, fingers of w=5 l=1
set rclamp_count 58     ;# Rclamp tap units
set mirror_l [env_or MIRROR_L 1]
set clamp_w [env_or CLAMP_W 96]
set clamp_l [env_or CLAMP_L 0.35]
set size [dict create \
    branch     [list w 160 l $mirror_l nf 40] \
    input      [list w 8 l $mirror_l nf 2] \
    nref_p     [list w 4 l $mirror_l nf 1] \
    clampb     [list w 20 l $mirror_l nf 5] \
    spl_src    [list w 16 l $mirror_l nf 4] \
    ctr_src    [list w 20 l $mirror_l nf 5] \
    cas        [list w 2 l [expr {2.5 * $mirror_l}] nf 1] \
    clamp      [list w $clamp_w l $clamp_l nf [expr {int(round($clamp_w / 4.0))}]] \
    replica    [list w [expr {$clamp_w / 8.0}] l $clamp_l nf [expr {2 * max(1, int(floor($clamp_w / 64.0 + 0.5)))}]] \
    bleed      [list w 144 l 2 nf 18] \
    nref       [list w 8 l 2 nf 1] \
    cas_n      [list w 8 l 2 nf 1] \
    splitter   [list w 80 l 1 nf 16] \
    sink       [list w 270 l 1 nf 54] \
    tracker    [list w [expr {5 * $tracker_nf}] l 1 nf $tracker_nf] \
    ctr_sw     [list w 8 l 0.15 nf 2] \
    sel_n      [list w 0.5 l 0.15 nf 1] \
    sel_p      [list w 1.5 l 0.25 nf 1] \
    bias_t     [list w 2 l 0.15 nf 1] \
    rep_n      [list w 8 l 0.15 nf 1] \
    rep_p      [list w 4 l 0.15 nf 1] \
    off        [list w 1 l 0.15 nf 1]]
finger_sizes $size

set rclamp_w 2
set rclamp_unit 20.165  ;# unit length of the reference taps
set rspl_w 1
set rspl_l 880          ;# about 44 kOhm
set rspl_count 44       ;# 20 um units
set cclamp_w 45.2
set cclamp_l 45.2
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

# MIRROR ROW: NMOS REFERENCE FEED, FUSE AND REFERENCE PAIRS ROUND THE INPUT, CLAMP BIAS, CENTRING
set left [abba [expr {$branch_nf / 4}]]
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
    [row_dummy XMmirror_dl $pfet 4 $mirror_l VDD] \
    [row_call XMmirror $pfet 4 $mirror_l $mirror_nf $strips [lrepeat $mirror_nf VBP]]]
# The centring sources take a diffusion of their own, because the clamp bias may end the first
# one on an odd count.
set strips [supply_strips VDD [list SPL_S $spl_src_nf CTR_SS $ctr_src_nf]]
set centring_nf [expr {[llength $strips] - 1}]
lappend calls \
    [row_call XMcentring $pfet 4 $mirror_l $centring_nf $strips [lrepeat $centring_nf VBP]] \
    [row_dummy XMmirror_dr $pfet 4 $mirror_l VDD]
set ytop 0.0
set row [matched_row p $ytop 0.3 $calls [list 1 $input_strip 0]]
dict set row slots [slot_heights $row {FUSE_S REF_S VBP_S VBN CLB_S SPL_S CTR_SS}]
dict set rows mirror $row
set ring_top [expr {[dict get $row y1] - $margin}]

# CASCODE ROW: GROUPS ROUND THE INPUT CASCODE, CLAMP BIAS AND CENTRING CASCODES AT THE END
set group_nf [expr {$branch_nf / $cascode_groups}]
set left [abba [expr {$cascode_groups / 2}]]
set order [concat $left I [lreverse $left]]
set calls [list [row_dummy XMcascode_dl $pfet 4 $mirror_l VDD]]
set count {A 0 B 0}
foreach side $order {
    if {$side eq "I"} {
        set strips {}
        for {set k 0} {$k <= $input_nf} {incr k} {lappend strips [expr {$k % 2 ? "VBP" : "VBP_S"}]}
        lappend calls [row_call XMinc $pfet 4 $mirror_l $input_nf $strips [lrepeat $input_nf VBPC]]
        set input_call [expr {[llength $calls] - 1}]
        continue
    }
    lassign [dict get {A {FUSE_S FUSE_D XMfusec} B {REF_S REF_D XMrefc}} $side] source drain name
    set strips {}
    for {set k 0} {$k <= $group_nf} {incr k} {lappend strips [expr {$k % 2 ? $drain : $source}]}
    lappend calls [row_call ${name}_[dict get $count $side] $pfet 4 $mirror_l $group_nf $strips [lrepeat $group_nf VBPC]]
    dict incr count $side
}
set strips {}
for {set k 0} {$k <= $clampb_nf} {incr k} {lappend strips [expr {$k % 2 ? "VCLAMP" : "CLB_S"}]}
lappend calls [row_call XMclampbc $pfet 4 $mirror_l $clampb_nf $strips [lrepeat $clampb_nf VBPC]]
foreach {name source drain nf} [list XMspl_pc SPL_S SPL $spl_src_nf XMctr_srcc CTR_SS CTR_SD $ctr_src_nf] {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$k % 2 ? $drain : $source}]}
    lappend calls [row_call $name $pfet 4 $mirror_l $nf $strips [lrepeat $nf VBPC]]
}
lappend calls [row_dummy XMcascode_dr $pfet 4 $mirror_l VDD]
set row [matched_row p [expr {$ring_top - $margin}] 0.3 $calls [list $input_call [expr {$input_nf / 2}] 0]]
set slots [slot_heights $row {FUSE_S FUSE_D REF_S REF_D VBP_S VBP}]
# the tail cascodes lie side by side, so their tracks share the input cascode's two slots
foreach {source drain} {CLB_S VCLAMP SPL_S SPL CTR_SS CTR_SD} {
    dict set slots $source [dict get $slots VBP_S]
    dict set slots $drain [dict get $slots VBP]
}
dict set row slots $slots
dict set rows cascode $row
set ring_top [expr {[dict get $row y1] - $margin}]

# PMOS SWITCHES, CASCODE BIAS DIODE, REPLICA SELECT PMOS, CENTRING SWITCH AND SEL_HI INVERTER
set channel_nets {VBPC ENB VSS EN}
set top_margin [expr {1.2 - 0.18 + ([llength $channel_nets] - 1) * 0.56}]
set calls [list \
    [row_call_at 26 XMcas $pfet $cas_wf $cas_l 1 {VBPC VDD} {VBPC}] \
    [row_call_at 31 XMbias_tp $pfet $bias_t_wf $bias_t_l 1 {VBP IBIAS} {ENB}] \
    [row_call_at 33 XMrep_sp $pfet $rep_p_wf $rep_p_l 1 {REP_S REP_1} {VSS}] \
    [row_call_at 35 XMrep_cp $pfet $rep_p_wf $rep_p_l 1 {REP_1 REP_2} {VSS}] \
    [row_call_at 37 XMoff_vbp $pfet $off_wf $off_l 1 {VBP VDD} {EN}] \
    [row_call_at 45.5 XMsel_hi_bp $pfet $sel_p_wf $sel_p_l 1 {VDD SEL_HI_B} {SEL_HI}] \
    [row_call_at 52 XMctr_swp_0 $pfet $ctr_sw_wf $ctr_sw_l 1 {CTR_SD SNR} {SEL_HI_B}] \
    [row_call_at 53.5 XMctr_swp_1 $pfet $ctr_sw_wf $ctr_sw_l 1 {SNR CTR_SD} {SEL_HI_B}]]
set row [matched_row p [expr {$ring_top - $top_margin}] 1.0 $calls {}]
set slots [slot_heights $row {VBPC VBP IBIAS REP_S REP_1 REP_2}]
# The tracks of these slots end left of x = 44, so the devices right of it reuse the heights.
# Three more slots would reach the tap ring.
foreach {net other} {SNR VBP CTR_SD IBIAS SEL_HI_B REP_S} {
    dict set slots $net [dict get $slots $other]
}
dict set row slots $slots
set channels {}
foreach net $channel_nets k [lsearch -all $channel_nets *] {
    dict set channels $net [expr {[dict get $row pad_y] + 0.6 + $k * 0.56}]
}
dict set row channels $channels
dict set row top_margin $top_margin
dict set rows pmisc $row
set ring_top [expr {[dict get $row y1] - $margin - 1.6}]

# NMOS SWITCHES, REPLICA STACK, CENTRING SWITCH, SPLITTER OFF DEVICE AND SEL_HI INVERTER
set channel_nets {ENB EN VDD}
set top_margin [expr {1.2 - 0.165 + ([llength $channel_nets] - 1) * 0.56}]
set calls [list \
    [row_call_at -31.44 XMoff_snf $nfet $off_wf $off_l 1 {VSS SNF} {ENB}] \
    [row_call_at -27 XMoff_vbn $nfet $off_wf $off_l 1 {VBN VSS} {ENB}] \
    [row_call_at -25 XMbias_tn $nfet $bias_t_wf $bias_t_l 1 {VBP IBIAS} {EN}] \
    [row_call_at -22 XMrep_sn $nfet $rep_n_wf $rep_n_l 1 {REP_S REP_1} {VDD}] \
    [row_call_at -20 XMrep_cn $nfet $rep_n_wf $rep_n_l 1 {REP_1 REP_2} {VDD}] \
    [row_call_at -18 XMrep_acc $nfet $rep_n_wf $rep_n_l 1 {REP_2 REP_3} {VDD}] \
    [row_call_at -16 XMoff_clamp $nfet $off_wf $off_l 1 {VCLAMP VSS} {ENB}] \
    [row_call_at 31 XMoff_snr $nfet $off_wf $off_l 1 {SNR VSS} {ENB}] \
    [row_call_at 47.5 XMsel_hi_bn $nfet $sel_n_wf $sel_n_l 1 {VSS SEL_HI_B} {SEL_HI}] \
    [row_call_at 49.5 XMctr_sw_0 $nfet $ctr_sw_wf $ctr_sw_l 1 {CTR_D SNR} {SEL_HI}] \
    [row_call_at 51 XMctr_sw_1 $nfet $ctr_sw_wf $ctr_sw_l 1 {SNR CTR_D} {SEL_HI}] \
    [row_call_at 56 XMspl_off $nfet $off_wf $off_l 1 {SPL VSS} {ENB}]]
set row [matched_row n [expr {$ring_top - $top_margin}] 1.0 $calls {}]
dict set row slots [slot_heights $row {SNF SNR VBN VBP IBIAS REP_S REP_1 REP_2 REP_3 VCLAMP CTR_D SPL SEL_HI_B}]
set channels {}
foreach net $channel_nets k [lsearch -all $channel_nets *] {
    dict set channels $net [expr {[dict get $row pad_y] + 0.6 + $k * 0.56}]
}
dict set row channels $channels
dict set row top_margin $top_margin
dict set rows nmisc $row
set ring_top [expr {[dict get $row y1] - $margin}]

# CLAMP ROW: CLAMPS IN DIFFUSIONS OF FOUR FINGERS ROUND THE REPLICA
set groups [abba [expr {$clamp_nf / $clamp_group}]]
set half [expr {[llength $groups] / 2}]
set order [concat [lrange $groups 0 [expr {$half - 1}]] R [lrange $groups $half end]]
set calls [list [row_dummy XMclamp_dl $nfet 4 $clamp_l VSS]]
set count {A 0 B 0}
foreach side $order {
    if {$side eq "R"} {
        set strips {}
        for {set k 0} {$k <= $replica_nf} {incr k} {lappend strips [expr {$k % 2 ? "VCLAMP" : "REP_S"}]}
        lappend calls [row_call XMreplica $nfet $replica_wf $clamp_l $replica_nf $strips [lrepeat $replica_nf VCLAMP]]
        set replica_call [expr {[llength $calls] - 1}]
        continue
    }
    lassign [dict get {A {SNF FUSE_D XMclampf} B {SNR REF_D XMclampr}} $side] source drain name
    set strips {}
    for {set k 0} {$k <= $clamp_group} {incr k} {lappend strips [expr {$k % 2 ? $drain : $source}]}
    lappend calls [row_call ${name}_[dict get $count $side] $nfet 4 $clamp_l $clamp_group $strips [lrepeat $clamp_group VCLAMP]]
    dict incr count $side
}
lappend calls [row_dummy XMclamp_dr $nfet 4 $clamp_l VSS]
set row [matched_row n [expr {$ring_top - $margin}] 0.7 $calls [list $replica_call [expr {$replica_nf / 2}] 0]]
dict set row slots [slot_heights $row {SNF FUSE_D SNR REF_D VCLAMP REP_S}]
dict set rows clamp $row
set ring_top [expr {[dict get $row y1] - $margin}]

# BLEED ROW: NMOS REFERENCE, BLEED PAIRS, CASCODE BIAS SINK
set order [abba [expr {$bleed_nf / 2}]]
set strips [list VBN VSS]
foreach side $order {
    lappend strips [dict get {A SNF B SNR} $side] VSS
}
lappend strips VBPC
set main_nf [expr {[llength $strips] - 1}]
set calls [list \
    [row_dummy XMbleed_dl $nfet $bleed_wf $bleed_l VSS] \
    [row_call XMbleed $nfet $bleed_wf $bleed_l $main_nf $strips [lrepeat $main_nf VBN]] \
    [row_dummy XMbleed_dr $nfet $bleed_wf $bleed_l VSS]]
set row [matched_row n [expr {$ring_top - $margin}] 0.7 $calls [list 1 [expr {$main_nf / 2}] 0]]
set slots [slot_heights $row {SNF SNR VBN}]
dict set slots VBPC [dict get $slots VBN]
dict set row slots $slots
dict set rows bleed $row
set ring_top [expr {[dict get $row y1] - $margin}]

# SPLITTER ROW: DIODE, CENTRING SINK AND CLAMP TRACKER INTERLEAVED ON ONE FINGER
# Each drain strip carries two fingers, so the devices are spread strip by strip: the diode and
# the tracker together among the sink strips, then the tracker among the diode strips.
foreach key {sink tracker} {
    if {[set ${key}_wf] != $splitter_wf || [set ${key}_l] != $splitter_l} {
        error "bias_mirror: $key must share the splitter's finger"
    }
}
if {$splitter_nf % 2 || $sink_nf % 2 || $tracker_nf % 2} {
    error "bias_mirror: splitter row devices need even finger counts"
}
set pairs [spread [expr {($splitter_nf + $tracker_nf) / 2}] [expr {$sink_nf / 2}]]
set shared [spread [expr {$tracker_nf / 2}] [expr {$splitter_nf / 2}]]
set strips [list VSS]
foreach side $pairs {
    if {$side eq "A"} {
        set shared [lassign $shared side]
        lappend strips [dict get {A VCLAMP B SPL} $side] VSS
    } else {
        lappend strips CTR_D VSS
    }
}
set splitter_row_nf [expr {[llength $strips] - 1}]
set calls [list \
    [row_dummy XMsplitter_dl $nfet $splitter_wf $splitter_l VSS] \
    [row_call XMsplitter $nfet $splitter_wf $splitter_l $splitter_row_nf $strips [lrepeat $splitter_row_nf SPL]] \
    [row_dummy XMsplitter_dr $nfet $splitter_wf $splitter_l VSS]]
set row [matched_row n [expr {$ring_top - $margin}] 0.7 $calls [list 1 [expr {$splitter_row_nf / 2}] 0]]
dict set row slots [slot_heights $row {SPL CTR_D VCLAMP}]
dict set rows splitter $row
set ring_top [expr {[dict get $row y1] - $margin}]

# RCLAMP AND RSPL: UNIT SEGMENTS IN SERIES WITH A DUMMY AT EACH END
# The units stand 0.21 um apart, the spacing of the kit's own resistor arrays. Both rows share
# one band under the splitter row, Rclamp from the left edge of the mirror rows and Rspl after it.
# They are drawn on y = 0 and then moved down, because a unit's height is known only once drawn.
set band_left [expr {min([dict get $rows mirror x1], [dict get $rows cascode x1])}]
set res_gap 1.0
set rclamp_segments [expr {$rclamp_count + 2}]
set rclamp_width [expr {$rclamp_segments * ($rclamp_w + 0.21) - 0.21}]
set unit [list w $rclamp_w l $rclamp_unit nx 1 snake 0 guard 0 full_metal 1]
set rclamp [resistor_row XRclamp [lrepeat $rclamp_segments $unit] \
    [expr {$band_left + $rclamp_width / 2.0}] 0 0.21]
set rspl_segments [expr {$rspl_count + 2}]
set rspl_width [expr {$rspl_segments * ($rspl_w + 0.21) - 0.21}]
set unit [list w $rspl_w l [expr {double($rspl_l) / $rspl_count}] nx 1 snake 0 guard 0 full_metal 1]
set rspl [resistor_row XRspl [lrepeat $rspl_segments $unit] \
    [expr {$band_left + $rclamp_width + $res_gap + $rspl_width / 2.0}] 0 0.21]
set band_y1 [expr {min([dict get $rclamp y1], [dict get $rspl y1])}]
set band_y2 [expr {max([dict get $rclamp y2], [dict get $rspl y2])}]
set shift [snap_um [expr {$band_y2 - $ring_top + $margin}]]
foreach {prefix segments} [list XRclamp $rclamp_segments XRspl $rspl_segments] {
    for {set k 0} {$k < $segments} {incr k} {
        select cell $prefix$k
        move s ${shift}um
    }
}
select clear
set res_x [dict get $rclamp x]
set rspl_x [dict get $rspl x]
# contact heads, 1.07 um inside either end of a unit
set res_bottom [expr {[dict get $rclamp y1] - $shift + 1.07}]
set res_top [expr {[dict get $rclamp y2] - $shift - 1.07}]
set rspl_bottom [expr {[dict get $rspl y1] - $shift + 1.07}]
set rspl_top [expr {[dict get $rspl y2] - $shift - 1.07}]
set res_ring [list 0 [expr {$band_y1 - $shift - $margin}] 0 $ring_top]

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
set left [expr {[lindex $res_x 0] - $rclamp_w / 2.0 - $margin}]
set right [expr {[lindex $rspl_x end] + $rspl_w / 2.0 + $margin}]
foreach name {nmisc clamp bleed splitter} {
    set left [expr {min($left, [dict get $rows $name x1] - $margin)}]
    set right [expr {max($right, [dict get $rows $name x2] + $margin)}]
}
set top [expr {[dict get $rows nmisc y2] + [dict get $rows nmisc top_margin]}]
foreach name {nmisc clamp bleed splitter} {
    set bottom [expr {[dict get $rows $name y1] - $margin}]
    if {$name eq "splitter"} {set bottom [lindex $res_ring 3]}
    dict set rows $name ring [list $left $bottom $right $top]
    set top $bottom
}
set res_ring [list $left [lindex $res_ring 1] $right [lindex $res_ring 3]]
set p_left $left
set p_right $right
foreach name {mirror cascode pmisc} {tap_ring n {*}[dict get $rows $name ring]}
foreach name {nmisc clamp bleed splitter} {tap_ring p {*}[dict get $rows $name ring]}
tap_ring p {*}$res_ring
rect nwell [expr {$n_left - 0.3}] [expr {[lindex [dict get $rows pmisc ring] 1] - 0.3}] \
    [expr {$n_right + 0.3}] [expr {[lindex [dict get $rows mirror ring] 3] + 0.3}]

# STRIPS, GATES AND SUPPLY DROPS
foreach {name supply} {mirror VDD cascode VDD pmisc VDD nmisc VSS clamp VSS bleed VSS splitter VSS} {
    strip_vias $name $supply
    gate_vias $name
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
set splitter [dict get $rows splitter]
set upper {mirror cascode}
set all {mirror cascode pmisc nmisc clamp bleed}
foreach k [lsearch -all [lrepeat $cascode_groups x] x] {
    draw_trunk FUSE_S [row_strip_x $cascode XMfusec_$k 2] $upper
    draw_trunk REF_S [row_strip_x $cascode XMrefc_$k 2] $upper
}
set inner [expr {$cascode_groups / 2}]
foreach k [list [expr {$inner - 1}] $inner] {
    draw_trunk FUSE_D [row_strip_x $cascode XMfusec_$k [expr {$group_nf / 2}]] {cascode clamp}
    draw_trunk REF_D [row_strip_x $cascode XMrefc_$k [expr {$group_nf / 2}]] {cascode clamp}
}
draw_trunk VBP_S [row_strip_x $cascode XMinc $input_nf] $upper
draw_trunk CLB_S [row_strip_x $cascode XMclampbc 0] $upper
set vbp [draw_trunk VBP 0 {mirror cascode pmisc nmisc}]
set vbpc_x [row_strip_x $bleed XMbleed $main_nf]
set vbpc [draw_trunk VBPC $vbpc_x {cascode pmisc bleed}]
set vbn_x [row_strip_x $bleed XMbleed 0]
draw_trunk VBN $vbn_x {mirror nmisc bleed}
set vclamp_x [row_strip_x $cascode XMclampbc 1]
set vclamp [draw_trunk VCLAMP $vclamp_x {cascode nmisc clamp}]
draw_trunk VCLAMP [row_strip_x $clamp XMreplica [expr {$replica_nf / 2 + 1}]] {clamp splitter}
draw_trunk REP_S [row_strip_x $clamp XMreplica 0] {clamp nmisc pmisc}
draw_trunk REP_1 3.0 {nmisc pmisc}
draw_trunk REP_2 4.5 {nmisc pmisc}
draw_trunk REP_3 [lindex $res_x 1] {nmisc} [list $res_bottom stack]
set ibias [draw_trunk IBIAS -12 {nmisc pmisc}]
set en [draw_trunk EN -13.5 {nmisc pmisc}]
set enb [draw_trunk ENB -15 {nmisc pmisc}]
draw_trunk VDD 12 {nmisc} [list [lindex [dict get $rows pmisc ring] 1] stack]
draw_trunk VSS 13.5 {pmisc} [list [lindex [dict get $rows nmisc ring] 3] stack]
set snf [draw_trunk SNF -30 {nmisc clamp bleed}]
set snr [draw_trunk SNR 30 {nmisc clamp bleed}]

# centring
draw_trunk SPL_S [row_strip_x $cascode XMspl_pc 0] $upper
draw_trunk CTR_SS [row_strip_x $cascode XMctr_srcc 0] $upper
draw_trunk SPL [row_strip_x $cascode XMspl_pc 1] {cascode nmisc splitter}
draw_trunk SPL [lindex $rspl_x 1] {splitter} [list $rspl_top stack]
draw_trunk CTR_SD [row_strip_x $cascode XMctr_srcc 1] {cascode pmisc}
# CTR_D is kept left of the Rspl tie (x = 40.5 at 42 units), because the tie moves right by
# 2.21 um with every unit of Rclamp.
draw_trunk CTR_D 36 {nmisc splitter}
draw_trunk SNR 49 {pmisc nmisc}
set sel_hi [draw_trunk SEL_HI 45 {pmisc nmisc}]
draw_trunk SEL_HI_B 47 {pmisc nmisc}

draw_tracks {clamp SNF SNR clamp FUSE_D REF_D bleed SNF SNR}

# RESISTOR WIRING
# Rclamp takes REP_3 at the foot of segment 1 and Rspl takes SPL at its head. The segments then
# zigzag, and the last one ends on the right dummy.
foreach {xs count w top bottom first} [list \
        $res_x $rclamp_count $rclamp_w $res_top $res_bottom bottom \
        $rspl_x $rspl_count $rspl_w $rspl_top $rspl_bottom top] {
    set half [expr {$w / 2.0 - 0.1}]
    set ends [list $top $bottom]
    if {$first eq "top"} {set ends [list $bottom $top]}
    for {set k 1} {$k <= $count} {incr k} {
        set y [lindex $ends [expr {($k + 1) % 2}]]
        set next [lindex $xs [expr {$k + 1}]]
        rect m1 [expr {[lindex $xs $k] - $half}] [expr {$y - 0.4}] [expr {$next + $half}] [expr {$y + 0.4}]
    }
    # Dummy heads are strapped straight down and up to the ring, because a bar out to the ring's
    # side would cross the other resistor row.
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        rect m1 [expr {$x - $half}] [lindex $res_ring 1] [expr {$x + $half}] $bottom
        rect m1 [expr {$x - $half}] $top [expr {$x + $half}] [lindex $res_ring 3]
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
pin SEL_HI m3 45 [lindex $sel_hi 1]
pin SNF m3 -30 [lindex $snf 0]
pin SNR m3 30 [lindex $snr 0]
pin VBP m3 0 [lindex $vbp 1]
pin VBPC m3 $vbpc_x [lindex $vbpc 1]

write_cell bias_mirror

quit -noprompt

source [file join [file dirname [info script]] common.tcl]

# One-finger device with its gate at x and its diffusion from y_bottom up, the gate pad on top
# or bottom. The generator's origin sits off the diffusion centre towards the pad.
proc mux_mos {model name x y_bottom w l pads} {
    set offset [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
    if {$pads eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
        set offset [expr {-$offset}]
    }
    set y [expr {$y_bottom + $w / 2.0 + $offset}]
    device $model $name $x $y [list w $w l $l nf 1 guard 0 full_metal 1 {*}$contacts] origin
}

# Via1 of one cut, each metal stretched along its own wire (v or h)
proc mux_via1 {x y dir1 dir2} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {m1 m2} dir [list $dir1 $dir2] {
        if {$dir eq "v"} {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        } else {
            rect $layer [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        }
    }
}

# Column of via1 cuts along a vertical source or drain strip
proc strip_vias {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
}

# Tap row on the centre line y from x1 to x2 (one side of the kit's guard ring) under a first
# metal rail of the given width
proc tap_row {type x1 x2 y rail} {
    if {$type eq "n"} {
        lassign {nsc nsd} contact diffusion
    } else {
        lassign {psc psd} contact diffusion
    }
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect $diffusion $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.145}] [expr {$y - $rail / 2.0}] [expr {$x2 + 0.145}] [expr {$y + $rail / 2.0}]
}

load column_mux
box values 0 0 0 0
drc off

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set columns 16
set pitch 6.0
set slices_right [expr {$columns * $pitch}]

# ROWS OF THE SLICES, BOTTOM TO TOP
set y_vss 15.5                            ;# logic VSS rail and tap row
set y_nt 20.1                             ;# logic NMOS diffusion tops
set y_lane 20.9                           ;# col_b and sel lanes (m2)
set y_track0 21.7                         ;# predecode tracks (m3), pre_lo0..3 then pre_hi0..3
set track_pitch 0.7
set y_pb 27.6                             ;# logic PMOS diffusion bottoms
set y_vdd 40.2                            ;# VDD rail and tap row
set y_tg 45.2                             ;# centre of the column TGs
set y_vt 51.5                             ;# VSS rail and tap row over the TGs
set top 52.0
set rail 0.48

# x in a slice: NAND gates, select inverter, deselect inverter, column TGs and pull-down
set g_lo 0.7
set g_hi 1.93
set g_sel 3.16
set g_selb 4.8
set x_tn 1.6
set x_tp 4.5
set x_pd 3.395
set x_bl 3.0

# COLUMN SLICES
for {set c 0} {$c < $columns} {incr c} {
    set x0 [expr {$c * $pitch}]
    set lo [expr {$c % 4}]
    set hi [expr {$c / 4}]

    # column TGs and the bit line pull-down
    device $nfet XTN$c [expr {$x0 + $x_tn}] $y_tg {w 8 l 0.15 nf 4 guard 0 full_metal 1} origin
    device $pfet XTP$c [expr {$x0 + $x_tp}] $y_tg {w 8 l 0.15 nf 2 guard 0 full_metal 1} origin
    mux_mos $nfet XPD$c [expr {$x0 + $x_pd}] [expr {$y_tg + 4.9}] 0.5 0.5 bottom

    # logic, PMOS pads down and NMOS pads up, facing the track channel
    mux_mos $pfet XCOL${c}P1 [expr {$x0 + $g_lo}] $y_pb 2 0.25 bottom
    mux_mos $pfet XCOL${c}P2 [expr {$x0 + $g_hi}] $y_pb 2 0.25 bottom
    mux_mos $pfet XSEL${c}P [expr {$x0 + $g_sel}] $y_pb 3 0.25 bottom
    mux_mos $pfet XSELB${c}P [expr {$x0 + $g_selb}] $y_pb 12 0.25 bottom
    mux_mos $nfet XCOL${c}N1 [expr {$x0 + $g_lo}] [expr {$y_nt - 1}] 1 0.15 top
    mux_mos $nfet XCOL${c}N2 [expr {$x0 + $g_hi}] [expr {$y_nt - 1}] 1 0.15 top
    mux_mos $nfet XSEL${c}N [expr {$x0 + $g_sel}] [expr {$y_nt - 4}] 4 0.15 top
    mux_mos $nfet XSELB${c}N [expr {$x0 + $g_selb}] [expr {$y_nt - 1}] 1 0.15 top

    # TG strips, bit line on the even ones (upper half), snf_mux on the odd ones (lower half)
    foreach x {0.64 1.6 2.56 4.02 4.98} {
        strip_vias [expr {$x0 + $x}] [expr {$y_tg + 0.8}] [expr {$y_tg + 3.7}]
    }
    foreach x {1.12 2.08 4.5} {
        strip_vias [expr {$x0 + $x}] [expr {$y_tg - 3.5}] [expr {$y_tg - 0.8}]
    }

    # The bit line plate runs on up to the pin, centred on the column, so the read current
    # needs no narrow wire.
    rect m2 [expr {$x0 + $x_bl - 2.54}] [expr {$y_tg + 0.6}] [expr {$x0 + $x_bl + 2.54}] $top
    pin BL$c m2 [expr {$x0 + $x_bl}] [expr {$top - 0.2}]

    # snf_mux plate and its cuts to the bus
    rect m2 [expr {$x0 + 0.94}] [expr {$y_tg - 3.7}] [expr {$x0 + 4.68}] [expr {$y_tg - 0.6}]
    via_area via2 [expr {$x0 + 1.0}] [expr {$y_tg - 3.6}] [expr {$x0 + 4.62}] [expr {$y_tg - 0.7}]

    # pull-down drain to the plate, source to the VSS rail
    mux_via1 [expr {$x0 + $x_bl}] [expr {$y_tg + 5.15}] v v
    wire m1 0.23 [expr {$x0 + $x_pd + 0.395}] [expr {$y_tg + 5.4}] [expr {$x0 + $x_pd + 0.395}] $y_vt

    # TN gates: pad rows joined round the left side, sel from below
    rect m1 [expr {$x0 + 0.05}] [expr {$y_tg - 4.405}] [expr {$x0 + 3.585}] [expr {$y_tg - 4.145}]
    rect m1 [expr {$x0 + 0.05}] [expr {$y_tg + 4.16}] [expr {$x0 + 2.465}] [expr {$y_tg + 4.39}]
    rect m1 [expr {$x0 + 0.05}] [expr {$y_tg - 4.405}] [expr {$x0 + 0.28}] [expr {$y_tg + 4.39}]

    # TP gates: pad rows joined round the right side, sel_b from below and on to the pull-down
    rect m1 [expr {$x0 + 4.115}] [expr {$y_tg - 4.45}] [expr {$x0 + 5.53}] [expr {$y_tg - 4.19}]
    rect m1 [expr {$x0 + 3.165}] [expr {$y_tg + 4.205}] [expr {$x0 + 5.53}] [expr {$y_tg + 4.435}]
    rect m1 [expr {$x0 + 5.30}] [expr {$y_tg - 4.45}] [expr {$x0 + 5.53}] [expr {$y_tg + 4.435}]
    rect m1 [expr {$x0 + 3.165}] [expr {$y_tg + 4.205}] [expr {$x0 + 3.625}] [expr {$y_tg + 4.74}]

    # supplies of the logic
    foreach x [list [expr {$g_lo - 0.27}] [expr {$g_hi + 0.27}] [expr {$g_sel - 0.27}] [expr {$g_selb - 0.27}]] \
        w {2 2 3 12} {
        wire m1 0.23 [expr {$x0 + $x}] [expr {$y_pb + $w}] [expr {$x0 + $x}] $y_vdd
    }
    wire m1 0.23 [expr {$x0 + $g_hi + 0.22}] [expr {$y_nt - 1}] [expr {$x0 + $g_hi + 0.22}] $y_vss
    wire m1 0.23 [expr {$x0 + $g_sel - 0.22}] [expr {$y_nt - 4}] [expr {$x0 + $g_sel - 0.22}] $y_vss
    wire m1 0.23 [expr {$x0 + $g_selb - 0.22}] [expr {$y_nt - 1}] [expr {$x0 + $g_selb - 0.22}] $y_vss

    # NAND series node at the bottom of its NMOS
    wire m1 0.23 [expr {$x0 + $g_lo + 0.22}] [expr {$y_nt - 1}] [expr {$x0 + $g_lo + 0.22}] [expr {$y_nt - 1.5}]
    wire m1 0.23 [expr {$x0 + $g_hi - 0.22}] [expr {$y_nt - 1}] [expr {$x0 + $g_hi - 0.22}] [expr {$y_nt - 1.5}]
    rect m1 [expr {$x0 + $g_lo + 0.105}] [expr {$y_nt - 1.625}] [expr {$x0 + $g_hi - 0.105}] [expr {$y_nt - 1.375}]

    # col_b: PMOS drains bridged on top, down between them to the lane, NMOS drain up to it
    set x_mid [expr {($g_lo + $g_hi) / 2.0}]
    wire m1 0.23 [expr {$x0 + $g_lo + 0.27}] [expr {$y_pb + 2}] [expr {$x0 + $g_lo + 0.27}] [expr {$y_pb + 2.6}]
    wire m1 0.23 [expr {$x0 + $g_hi - 0.27}] [expr {$y_pb + 2}] [expr {$x0 + $g_hi - 0.27}] [expr {$y_pb + 2.6}]
    rect m1 [expr {$x0 + $g_lo + 0.155}] [expr {$y_pb + 2.34}] [expr {$x0 + $g_hi - 0.155}] [expr {$y_pb + 2.6}]
    mux_via1 [expr {$x0 + $x_mid}] [expr {$y_pb + 2.47}] h v
    wire m2 0.3 [expr {$x0 + $x_mid}] [expr {$y_pb + 2.47}] [expr {$x0 + $x_mid}] $y_lane
    mux_via1 [expr {$x0 + $g_lo - 0.22}] [expr {$y_nt - 0.5}] v v
    wire m2 0.3 [expr {$x0 + $g_lo - 0.22}] [expr {$y_nt - 0.5}] [expr {$x0 + $g_lo - 0.22}] $y_lane
    wire m2 0.3 [expr {$x0 + $g_lo - 0.22}] $y_lane [expr {$x0 + $g_sel - 0.5}] $y_lane over
    mux_via1 [expr {$x0 + $g_sel - 0.5}] $y_lane h h
    wire m1 0.23 [expr {$x0 + $g_sel - 0.5}] $y_lane [expr {$x0 + $g_sel}] $y_lane

    # sel: drains of the select inverter, up to the TN gates and across to the deselect inverter.
    # Each lane ends 0.5 um left of the gate it drives and reaches it on first metal, clear of
    # that inverter's own drain line.
    set x_sel [expr {$g_sel + 0.245}]
    mux_via1 [expr {$x0 + $g_sel + 0.22}] [expr {$y_nt - 0.5}] v v
    mux_via1 [expr {$x0 + $g_sel + 0.27}] [expr {$y_pb + 1.5}] v v
    wire m2 0.36 [expr {$x0 + $x_sel}] [expr {$y_nt - 0.68}] [expr {$x0 + $x_sel}] [expr {$y_tg - 4.275}]
    mux_via1 [expr {$x0 + $x_sel}] [expr {$y_tg - 4.275}] h v
    wire m2 0.3 [expr {$x0 + $x_sel}] $y_lane [expr {$x0 + $g_selb - 0.5}] $y_lane over
    mux_via1 [expr {$x0 + $g_selb - 0.5}] $y_lane h h
    wire m1 0.23 [expr {$x0 + $g_selb - 0.5}] $y_lane [expr {$x0 + $g_selb}] $y_lane

    # sel_b: drains of the deselect inverter, up to the TP gates
    set x_selb [expr {$g_selb + 0.245}]
    mux_via1 [expr {$x0 + $g_selb + 0.22}] [expr {$y_nt - 0.5}] v v
    mux_via1 [expr {$x0 + $g_selb + 0.27}] [expr {$y_pb + 6}] v v
    wire m2 0.36 [expr {$x0 + $x_selb}] [expr {$y_nt - 0.68}] [expr {$x0 + $x_selb}] [expr {$y_tg - 4.32}]
    mux_via1 [expr {$x0 + $x_selb}] [expr {$y_tg - 4.32}] h v

    # gate lines from the PMOS pads down to the NMOS pads
    foreach g [list $g_lo $g_hi $g_sel $g_selb] {
        wire m1 0.23 [expr {$x0 + $g}] [expr {$y_pb - 0.32}] [expr {$x0 + $g}] [expr {$y_nt + 0.275}]
    }

    # predecode taps
    foreach g [list $g_lo $g_hi] k [list $lo [expr {4 + $hi}]] {
        via_stack [expr {$x0 + $g}] [expr {$y_track0 + $k * $track_pitch}]
    }
}

# PREDECODE AND ADDRESS BUFFERS, RIGHT OF THE SLICES
# Gates stand in columns, PMOS at the top with pads down, NMOS at the bottom with pads up, joined
# by a first-metal gate line. Address and enable tracks (m3) run over the empty upper part of the
# logic n-well, the predecode tracks below them continue from the slices.
set y_pt 39.2                             ;# predecode PMOS diffusion tops
set y_addr0 27.8
set column_pitch 1.6
set addr_tracks {EN A0 A1 A2 A3 a0_b a0_t a1_b a1_t a2_b a2_t a3_b a3_t}
foreach net $addr_tracks k [lsearch -all $addr_tracks *] {
    set y_addr($net) [expr {$y_addr0 + $k * $track_pitch}]
}

# Column of one PMOS and one NMOS on a shared gate line, PMOS source to VDD
proc pre_column {name_p name_n g w_p w_n} {
    global pfet nfet y_pt y_nt
    mux_mos $pfet $name_p $g [expr {$y_pt - $w_p}] $w_p 0.25 bottom
    mux_mos $nfet $name_n $g [expr {$y_nt - $w_n}] $w_n 0.15 top
    wire m1 0.23 $g [expr {$y_pt - $w_p - 0.32}] $g [expr {$y_nt + 0.275}]
    wire m1 0.23 [expr {$g - 0.27}] $y_pt [expr {$g - 0.27}] $::y_vdd
}

# Gate line tapping a track through a first-metal jog to the left, clear of its own drain line
proc tap_left {g y} {
    wire m1 0.23 [expr {$g - 0.6}] $y $g $y
    via_stack [expr {$g - 0.6}] $y
}

# Inverter: sources on the left, drain line (m2) at the right joining both drains
proc pre_inverter {name g w_p w_n} {
    global y_pt y_nt y_vss
    pre_column ${name}P ${name}N $g $w_p $w_n
    wire m1 0.23 [expr {$g - 0.22}] [expr {$y_nt - $w_n}] [expr {$g - 0.22}] $y_vss
    mux_via1 [expr {$g + 0.22}] [expr {$y_nt - 0.5}] v v
    mux_via1 [expr {$g + 0.27}] [expr {$y_pt - $w_p / 2.0}] v v
    wire m2 0.36 [expr {$g + 0.245}] [expr {$y_nt - 0.68}] [expr {$g + 0.245}] [expr {$y_pt - $w_p / 2.0 + 0.18}]
    return [expr {$g + 0.245}]
}

# NAND on the gates listed, output end of the NMOS stack first: series NMOS bridged at the
# bottom, parallel PMOS drains on a second-metal bar, both brought to the lane and on to the
# inverter gate at g_next
proc pre_nand {name gates g_next} {
    global y_pt y_nt y_vss y_lane
    set count [llength $gates]
    foreach g $gates k [lsearch -all $gates *] {
        pre_column ${name}P[expr {$k + 1}] ${name}N[expr {$k + 1}] $g 2 1
        mux_via1 [expr {$g + 0.27}] [expr {$y_pt - 1}] v h
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [expr {[lindex $gates $k] + 0.22}]
        set xb [expr {[lindex $gates [expr {$k + 1}]] - 0.22}]
        wire m1 0.23 $xa [expr {$y_nt - 1}] $xa [expr {$y_nt - 1.5}]
        wire m1 0.23 $xb [expr {$y_nt - 1}] $xb [expr {$y_nt - 1.5}]
        wire m1 0.25 [expr {$xa - 0.115}] [expr {$y_nt - 1.5}] [expr {$xb + 0.115}] [expr {$y_nt - 1.5}]
    }
    set x_last [expr {[lindex $gates end] + 0.22}]
    wire m1 0.23 $x_last [expr {$y_nt - 1}] $x_last $y_vss
    set g_first [lindex $gates 0]
    wire m2 0.3 [expr {$g_first + 0.27}] [expr {$y_pt - 1}] [expr {[lindex $gates end] + 0.27}] [expr {$y_pt - 1}] over
    set x_stub [expr {$g_first + 0.8}]
    wire m2 0.3 $x_stub [expr {$y_pt - 1}] $x_stub $y_lane
    mux_via1 [expr {$g_first - 0.22}] [expr {$y_nt - 0.5}] v v
    wire m2 0.3 [expr {$g_first - 0.22}] [expr {$y_nt - 0.5}] [expr {$g_first - 0.22}] $y_lane
    wire m2 0.3 [expr {$g_first - 0.22}] $y_lane [expr {$g_next - 0.5}] $y_lane over
    mux_via1 [expr {$g_next - 0.5}] $y_lane h h
    wire m1 0.23 [expr {$g_next - 0.5}] $y_lane $g_next $y_lane
}

set g [expr {$slices_right + 3.0}]

# high predecode: pre_hi_j = a3 and a2 as j's bits
foreach j {0 1 2 3} {
    set in3 [expr {$j & 2 ? "a3_t" : "a3_b"}]
    set in2 [expr {$j & 1 ? "a2_t" : "a2_b"}]
    set gates [list $g [expr {$g + $column_pitch}]]
    set g_inv [expr {$g + 2 * $column_pitch}]
    pre_nand XPHI$j $gates $g_inv
    via_stack [lindex $gates 0] $y_addr($in3)
    via_stack [lindex $gates 1] $y_addr($in2)
    set x_out [pre_inverter XPHI${j}I $g_inv 2 2]
    via via2 $x_out [expr {$y_track0 + (4 + $j) * $track_pitch}]
    set track_end(hi$j) $x_out
    set g [expr {$g_inv + $column_pitch}]
}

# low predecode: pre_lo_k = EN and a1 and a0 as k's bits
foreach k {0 1 2 3} {
    set in1 [expr {$k & 2 ? "a1_t" : "a1_b"}]
    set in0 [expr {$k & 1 ? "a0_t" : "a0_b"}]
    set gates [list $g [expr {$g + $column_pitch}] [expr {$g + 2 * $column_pitch}]]
    set g_inv [expr {$g + 3 * $column_pitch}]
    pre_nand XPLO$k $gates $g_inv
    via_stack [lindex $gates 0] $y_addr(EN)
    via_stack [lindex $gates 1] $y_addr($in1)
    via_stack [lindex $gates 2] $y_addr($in0)
    set x_out [pre_inverter XPLO${k}I $g_inv 2 2]
    via via2 $x_out [expr {$y_track0 + $k * $track_pitch}]
    set track_end(lo$k) $x_out
    set g [expr {$g_inv + $column_pitch}]
}

# address buffers: a_b = not A, a_t = not a_b
foreach i {0 1 2 3} {
    set x_out [pre_inverter XA${i}B $g 1.5 1]
    tap_left $g $y_addr(A$i)
    via via2 $x_out $y_addr(a${i}_b)
    set g [expr {$g + $column_pitch}]
    set x_out [pre_inverter XA${i}T $g 1.5 1]
    tap_left $g $y_addr(a${i}_b)
    via via2 $x_out $y_addr(a${i}_t)
    set g [expr {$g + $column_pitch}]
}
set pre_right [expr {$g - $column_pitch + 1.0}]

# COMMON TG, BELOW THE MIDDLE OF THE SLICES
set y_c 9.0
set x_cn 46.2
set x_cp 49.5
set y_vdd_bottom 2.0
device $nfet XTCN $x_cn $y_c {w 8 l 0.15 nf 4 guard 0 full_metal 1} origin
device $pfet XTCP $x_cp $y_c {w 8 l 0.15 nf 2 guard 0 full_metal 1} origin
set snf_strips [list [expr {$x_cn - 0.96}] $x_cn [expr {$x_cn + 0.96}] [expr {$x_cp - 0.48}] [expr {$x_cp + 0.48}]]
set mux_strips [list [expr {$x_cn - 0.48}] [expr {$x_cn + 0.48}] $x_cp]
foreach x $snf_strips {
    strip_vias $x [expr {$y_c - 3.5}] [expr {$y_c - 0.8}]
}
foreach x $mux_strips {
    strip_vias $x [expr {$y_c + 0.8}] [expr {$y_c + 3.5}]
}
rect m2 [expr {$x_cn - 1.14}] [expr {$y_c - 3.7}] [expr {$x_cp + 0.66}] [expr {$y_c - 0.6}]
rect m2 [expr {$x_cn - 0.66}] [expr {$y_c + 0.6}] [expr {$x_cp + 0.18}] [expr {$y_c + 3.7}]
via_area via2 [expr {$x_cn - 1.08}] [expr {$y_c - 3.6}] [expr {$x_cp + 0.6}] [expr {$y_c - 0.7}]
via_area via2 [expr {$x_cn - 0.6}] [expr {$y_c + 0.7}] [expr {$x_cp + 0.12}] [expr {$y_c + 3.6}]

# NMOS gates to VDD round the left side, PMOS gates to VSS round the right side
rect m1 [expr {$x_cn - 1.55}] [expr {$y_c - 4.405}] [expr {$x_cn + 0.385}] [expr {$y_c - 4.145}]
rect m1 [expr {$x_cn - 1.55}] [expr {$y_c + 4.145}] [expr {$x_cn + 0.865}] [expr {$y_c + 4.405}]
rect m1 [expr {$x_cn - 1.55}] [expr {$y_c - 4.405}] [expr {$x_cn - 1.32}] [expr {$y_c + 4.405}]
wire m1 0.23 [expr {$x_cn - 1.435}] [expr {$y_c - 4.405}] [expr {$x_cn - 1.435}] $y_vdd_bottom
rect m1 [expr {$x_cp - 0.385}] [expr {$y_c - 4.45}] [expr {$x_cp + 1.03}] [expr {$y_c - 4.19}]
rect m1 [expr {$x_cp + 0.095}] [expr {$y_c + 4.19}] [expr {$x_cp + 1.03}] [expr {$y_c + 4.45}]
rect m1 [expr {$x_cp + 0.80}] [expr {$y_c - 4.45}] [expr {$x_cp + 1.03}] [expr {$y_c + 4.45}]
wire m1 0.23 [expr {$x_cp + 0.915}] [expr {$y_c + 4.45}] [expr {$x_cp + 0.915}] $y_vss
rect nwell [expr {$x_cp - 0.805}] [expr {$y_vdd_bottom - 0.6}] [expr {$x_cp + 0.805}] [expr {$y_c + 4.5}]

# snf_mux: bus (m3) over the column TGs, dropped on m4 to the common TG
set x_drop1 [expr {$x_cn - 0.7}]
set x_drop2 [expr {$x_cp + 1.0}]
rect m3 [expr {$x_cn - 1.7}] [expr {$y_c + 0.4}] [expr {$x_cp + 2.0}] [expr {$y_c + 4.6}]
via_area via3 [expr {$x_drop1 + 0.1}] [expr {$y_c + 0.6}] [expr {$x_drop2 - 0.1}] [expr {$y_c + 4.4}]
via_area via3 [expr {$x_drop1 + 0.1}] [expr {$y_tg - 4.4}] [expr {$x_drop2 - 0.1}] [expr {$y_tg + 4.4}]
rect m4 $x_drop1 [expr {$y_c + 0.5}] $x_drop2 [expr {$y_tg + 4.5}]
rect m3 0 [expr {$y_tg - 4.6}] $slices_right [expr {$y_tg + 4.6}]

# SNF: down to its pin on the bottom edge
rect m3 [expr {$x_cn - 1.7}] [expr {$y_c - 4.0}] [expr {$x_cp + 2.0}] [expr {$y_c - 0.4}]
rect m3 $x_drop1 0 $x_drop2 [expr {$y_c - 0.4}]
pin SNF m3 [expr {($x_drop1 + $x_drop2) / 2.0}] 0.2

# SUPPLIES
# Horizontal rails across the block end on two second-metal rails along the right edge.
set x_right [expr {$pre_right + 3.0}]
set x_vdd_rail [expr {$x_right - 1.3}]
set x_vss_rail [expr {$x_right - 0.3}]
tap_row p 0.2 [expr {$x_vss_rail + 0.1}] $y_vss $rail
tap_row n 0.2 [expr {$x_vdd_rail + 0.1}] $y_vdd $rail
tap_row p 0.2 [expr {$x_vss_rail + 0.1}] $y_vt $rail
tap_row n [expr {$x_cn - 2.5}] [expr {$x_vdd_rail + 0.1}] $y_vdd_bottom $rail
rect nwell 0 [expr {$y_pb - 0.6}] [expr {$x_vdd_rail + 0.6}] [expr {$y_vdd + 0.5}]
rect nwell [expr {$x_cn - 2.8}] [expr {$y_vdd_bottom - 0.6}] [expr {$x_vdd_rail + 0.6}] [expr {$y_vdd_bottom + 0.6}]
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $pitch + $x_tp}]
    rect nwell [expr {$x - 0.805}] [expr {$y_vdd + 0.4}] [expr {$x + 0.805}] [expr {$y_tg + 4.5}]
}
wire m2 0.6 $x_vdd_rail $y_vdd_bottom $x_vdd_rail $y_vdd over
wire m2 0.6 $x_vss_rail $y_vss $x_vss_rail $y_vt over
foreach y [list $y_vdd_bottom $y_vdd] {
    via_area via1 [expr {$x_vdd_rail - 0.17}] [expr {$y - 0.17}] [expr {$x_vdd_rail + 0.17}] [expr {$y + 0.17}]
}
foreach y [list $y_vss $y_vt] {
    via_area via1 [expr {$x_vss_rail - 0.17}] [expr {$y - 0.17}] [expr {$x_vss_rail + 0.17}] [expr {$y + 0.17}]
}
pin VDD m2 $x_vdd_rail [expr {($y_vdd_bottom + $y_vdd) / 2.0}]
pin VSS m2 $x_vss_rail [expr {($y_vss + $y_vt) / 2.0}]

# TRACKS
foreach k {0 1 2 3 4 5 6 7} end {lo0 lo1 lo2 lo3 hi0 hi1 hi2 hi3} {
    set y [expr {$y_track0 + $k * $track_pitch}]
    wire m3 0.3 0.2 $y [expr {$track_end($end) + 0.19}] $y
}
foreach net $addr_tracks {
    wire m3 0.3 [expr {$slices_right + 2.0}] $y_addr($net) $x_right $y_addr($net)
}
foreach net {A0 A1 A2 A3 EN} {
    pin $net m3 [expr {$x_right - 0.2}] $y_addr($net)
}


drc on
write_cell column_mux

quit -noprompt

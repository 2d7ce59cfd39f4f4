source [file join [file dirname [info script]] common.tcl]

# n device of a gate column, pads up into the channel. Supply strips run down to the VSS rail,
# strips of other nets get a via onto the n lane, and strips named - are left to a bridge.
proc control_n {name x w left right} {
    global u_n u_nlane n_taps
    set device [gate_mos sky130_fd_pr__nfet_01v8 $name $x $u_n $w 0.15 up]
    foreach side {left right} net [list $left $right] {
        set strip [dict get $device $side]
        if {$net eq "VSS"} {
            rect m1 [expr {$strip - 0.115}] 0.25 [expr {$strip + 0.115}] [dict get $device far]
        } elseif {$net ne "-"} {
            if {$u_nlane - 0.13 < [dict get $device far]} {
                rect m1 [expr {$strip - 0.115}] [expr {$u_nlane - 0.13}] [expr {$strip + 0.115}] [dict get $device far]
            }
            via via1 $strip $u_nlane
            dict lappend n_taps $net $strip
        }
    }
    return $device
}

# p device of a gate column, pads down into the channel, its supply strips up to the VDD rail
proc control_p {name x w left right} {
    global u_p u_vdd p_taps
    set device [gate_mos sky130_fd_pr__pfet_01v8 $name $x $u_p $w 0.25 down]
    foreach side {left right} net [list $left $right] {
        set strip [dict get $device $side]
        if {$net eq "VDD"} {
            rect m1 [expr {$strip - 0.115}] [dict get $device far] [expr {$strip + 0.115}] $u_vdd
        } elseif {$net ne "-"} {
            set lane [control_p_lane $net]
            if {$lane + 0.13 > [dict get $device far]} {
                rect m1 [expr {$strip - 0.115}] [dict get $device far] [expr {$strip + 0.115}] [expr {$lane + 0.13}]
            }
            via via1 $strip $lane
            dict lappend p_taps $net $strip
        }
    }
    return $device
}

# Lane over the p devices: eq_p has its own, above the one that the outputs share
proc control_p_lane {net} {
    global u_plane u_plane2
    return [expr {$net eq "eq_p" ? $u_plane2 : $u_plane}]
}

# Gate pads of a column joined across the channel, with a via onto the net's channel track
proc control_join {nmos pmos net} {
    global level track
    set x [dict get $nmos gate]
    rect m1 [expr {$x - 0.18}] [expr {[dict get $nmos pad] - 0.115}] [expr {$x + 0.18}] [expr {[dict get $pmos pad] + 0.115}]
    via via1 $x $level($net)
    dict lappend track $net $x
}

# Series node of two neighbouring n devices, bridged below their diffusion
proc control_bridge {a b} {
    set y [dict get $a far]
    rect m1 [expr {[dict get $a right] - 0.115}] [expr {$y - 0.3}] [expr {[dict get $b left] + 0.115}] $y
}

# Output of a gate: its n and p lanes out to x, a third-metal riser between them, a via onto
# the net's channel track if other gates read it, and on to the top edge if it is a port
proc control_output {net x {port 0}} {
    global n_taps p_taps level track u_nlane y_top
    set lane [control_p_lane $net]
    wire m2 0.3 [tcl::mathfunc::min {*}[dict get $n_taps $net]] $u_nlane $x $u_nlane over
    wire m2 0.3 [tcl::mathfunc::min {*}[dict get $p_taps $net]] $lane $x $lane over
    via via2 $x $u_nlane
    via via2 $x $lane
    if {$port} {
        rect m3 [expr {$x - 0.15}] [expr {$u_nlane - 0.165}] [expr {$x + 0.15}] $y_top
        pin $net m3 $x [expr {$y_top - 0.05}]
    } else {
        wire m3 0.3 $x $u_nlane $x $lane over
        via via2 $x $level($net)
        dict lappend track $net $x
    }
}

# Output inverter whose p device is fingers of 4 um at the column pitch, gates joined on their
# pad row, with its n device under the first finger
proc control_wide_inverter {nname pname x w_n fingers in out x_out} {
    set n [control_n $nname $x $w_n VSS $out]
    set first {}
    for {set k 0} {$k < $fingers} {incr k} {
        set p [control_p $pname$k [expr {$x + 1.2 * $k}] 4 VDD $out]
        if {$k == 0} {
            set first $p
        }
    }
    set pad [dict get $first pad]
    rect m1 [expr {$x - 0.145}] [expr {$pad - 0.115}] [expr {[dict get $p gate] + 0.145}] [expr {$pad + 0.115}]
    control_join $n $first $in
    control_output $out $x_out 1
}

# NAND2 with its first gate at x and its second 1.2 um right, output taken out 2.2 um right
proc control_nand2 {prefix x w_n w_p out in1 in2} {
    set x2 [expr {$x + 1.2}]
    set n1 [control_n X${prefix}N1 $x $w_n $out -]
    set n2 [control_n X${prefix}N2 $x2 $w_n - VSS]
    control_bridge $n1 $n2
    control_join $n1 [control_p X${prefix}P1 $x $w_p VDD $out] $in1
    control_join $n2 [control_p X${prefix}P2 $x2 $w_p VDD $out] $in2
    control_output $out [expr {$x + 2.2}]
}

# Input port: a third-metal riser from the bottom edge onto its channel track
proc control_input {net x} {
    global level track
    rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$level($net) + 0.165}]
    via via2 $x $level($net)
    dict lappend track $net $x
    pin $net m3 $x 0.05
}

load read_control
box values 0 0 0 0

# HEIGHTS
set u_n 4.75          ;# pad-side edge of the n diffusion
set u_nlane 2.2       ;# outputs over the n devices
set u_p 9.3           ;# pad-side edge of the p diffusion
set u_plane 10.3      ;# outputs over the p devices
set u_plane2 11.3     ;# eq_p, the XNOR's inner node
set u_vdd 14.05
set y_top 14.3
set u_well 7.0

# CHANNEL TRACKS
# Nets whose spans do not overlap share a level.
foreach {net index} {rden_i 0 rden_b 1 CLK 1 clk_b 1 MARGIN0 1 margin_eq 1 RDEN 2 MARGIN1 2 nom_b 2
                     margin0_b 3 margin1_b 4 lo_b 5 hi_b 5} {
    set level($net) [expr {5.5 + 0.6 * $index}]
}
set n_taps {}
set p_taps {}
set track {}

# RDEN BUFFERS
control_input RDEN 1.2
set n [control_n XRDENBN 2.0 1 VSS rden_b]
set p [control_p XRDENBP 2.0 4 VDD rden_b]
control_join $n $p RDEN
control_output rden_b 3.0
control_wide_inverter XENN XENP 4.2 4 4 rden_b EN 8.8
set n [control_n XRDENIN 10.0 1 VSS rden_i]
set p [control_p XRDENIP 10.0 4 VDD rden_i]
control_join $n $p rden_b
control_output rden_i 11.0
control_wide_inverter XENBN XENBP 12.2 4 4 rden_i ENB 16.8

# CLOCK GATE
control_input CLK 17.8
control_nand2 CLKG 18.6 2 4 clk_b CLK rden_i
control_wide_inverter XCLKIN XCLKIP 22.0 3 3 clk_b CLKI 25.4

# MARGIN INVERTERS
foreach {in out x_in x x_out} {MARGIN0 margin0_b 26.4 27.2 28.2 MARGIN1 margin1_b 29.2 30.0 31.0} {
    set bit [string index $in end]
    control_input $in $x_in
    set n [control_n XMARGIN${bit}BN $x 0.5 VSS $out]
    set p [control_p XMARGIN${bit}BP $x 1.5 VDD $out]
    control_join $n $p $in
    control_output $out $x_out
}

# MARGIN-LOW AND MARGIN-HIGH SELECTS
# NAND3 of rden_i and the two margin polarities, its n stack from the output down to VSS
foreach {prefix out sel x0 inputs} {LO lo_b SEL_LO 32.2 {rden_i margin1_b MARGIN0} HI hi_b SEL_HI 39.0 {rden_i MARGIN1 margin0_b}} {
    set stack {}
    foreach k {1 2 3} input $inputs {
        set x [expr {$x0 + 1.2 * ($k - 1)}]
        set left [expr {$k == 1 ? $out : "-"}]
        set right [expr {$k == 3 ? "VSS" : "-"}]
        set n [control_n X${prefix}N$k $x 1 $left $right]
        set p [control_p X${prefix}P$k $x 1.5 VDD $out]
        control_join $n $p $input
        lappend stack $n
    }
    control_bridge [lindex $stack 0] [lindex $stack 1]
    control_bridge [lindex $stack 1] [lindex $stack 2]
    control_output $out [expr {$x0 + 3.4}]
    set x [expr {$x0 + 4.6}]
    set n [control_n XSEL${prefix}N $x 1 VSS $sel]
    set p [control_p XSEL${prefix}P $x 4 VDD $sel]
    control_join $n $p $out
    control_output $sel [expr {$x + 1.0}] 1
}

# NORMAL SELECT
# margin_eq is high when MARGIN1 equals MARGIN0. Its n side is two series pairs, its p side two
# parallel pairs in series through eq_p.
set n1 [control_n XEQN1 45.8 1 margin_eq -]
set n2 [control_n XEQN2 47.0 1 - VSS]
set n4 [control_n XEQN4 48.2 1 VSS -]
set n3 [control_n XEQN3 49.4 1 - margin_eq]
control_bridge $n1 $n2
control_bridge $n4 $n3
control_join $n1 [control_p XEQP1 45.8 1.5 eq_p VDD] MARGIN1
control_join $n2 [control_p XEQP2 47.0 1.5 VDD eq_p] margin0_b
control_join $n4 [control_p XEQP4 48.2 1.5 eq_p margin_eq] MARGIN0
control_join $n3 [control_p XEQP3 49.4 1.5 margin_eq eq_p] margin1_b
set xs [dict get $p_taps eq_p]
wire m2 0.3 [tcl::mathfunc::min {*}$xs] $u_plane2 [tcl::mathfunc::max {*}$xs] $u_plane2 over
control_output margin_eq 50.4

control_nand2 NOM 51.6 1 1.5 nom_b rden_i margin_eq
set n [control_n XSELNOMN 55.0 1 VSS SEL_NOM]
set p [control_p XSELNOMP 55.0 4 VDD SEL_NOM]
control_join $n $p nom_b
control_output SEL_NOM 56.0 1

# CHANNEL TRACKS
dict for {net xs} $track {
    wire m2 0.3 [tcl::mathfunc::min {*}$xs] $level($net) [tcl::mathfunc::max {*}$xs] $level($net) over
}

# RAILS, TAPS AND WELL
set x_edge 57.0
rect m1 0 0 $x_edge 0.5
tap_line p 0.6 [expr {$x_edge - 0.6}] 0.25
rect m1 0 [expr {$u_vdd - 0.25}] $x_edge $y_top
tap_line n 0.8 [expr {$x_edge - 0.8}] 14.0
rect nwell 0.3 $u_well [expr {$x_edge - 0.3}] $y_top

# PORTS
pin VSS m1 [expr {$x_edge / 2.0}] 0.25
pin VDD m1 [expr {$x_edge / 2.0}] $u_vdd

write_cell read_control

quit -noprompt

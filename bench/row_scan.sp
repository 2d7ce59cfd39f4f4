efuse_read row scan, the sequencer in Icarus through d_cosim
.include ../ip/efuse_read.spice
.include ../ip/read_control.spice
.include ../ip/bias_mirror.spice
.include ../ip/ref_select.spice
.include ../ip/preamp.spice
.include ../ip/sense_latch.spice
.include ../ip/row_driver.spice
.include ../ip/column_mux.spice
.include ../ip/fuse_array.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vdd VDD 0 {vdd}
Vload VLOAD 0 {vdd}

* BIAS SINK WITH A FINITE OUTPUT RESISTANCE, ON WHILE THE SEQUENCER HOLDS RDEN HIGH
.param ibias=10u
Bsink IBIAS 0 I = {ibias} * min(max(v(RDEN) / {vdd}, 0), 1)
Rbias_out IBIAS 0 20Meg

* DEVICE UNDER TEST
Xdut VDD 0 IBIAS RDEN CLK A0 A1 A2 A3 A4 A5 MARGIN0 MARGIN1 DOUT
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7 FUSE8 FUSE9 FUSE10 FUSE11 FUSE12 FUSE13 FUSE14 FUSE15
+ FUSE16 FUSE17 FUSE18 FUSE19 FUSE20 FUSE21 FUSE22 FUSE23 FUSE24 FUSE25 FUSE26 FUSE27 FUSE28 FUSE29 FUSE30 FUSE31
+ FUSE32 FUSE33 FUSE34 FUSE35 FUSE36 FUSE37 FUSE38 FUSE39 FUSE40 FUSE41 FUSE42 FUSE43 FUSE44 FUSE45 FUSE46 FUSE47
+ FUSE48 FUSE49 FUSE50 FUSE51 FUSE52 FUSE53 FUSE54 FUSE55 FUSE56 FUSE57 FUSE58 FUSE59 FUSE60 FUSE61 FUSE62 FUSE63
+ efuse_read

* DOUT LOAD, ONE KIT INVERTER ON ITS OWN SUPPLY
Xload DOUT 0 0 VLOAD VLOAD dout_load sky130_fd_sc_hd__inv_1

* SEQUENCER CLOCK AT 100 MHZ AND RESET FROM THE TESTER
Vclk clock 0 pulse(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
Vrst reset 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)

* SEQUENCER AND TESTER PROGRAM IN ICARUS (make rtl)
* The input bridges switch at one threshold, half the supply. With two thresholds a slow edge passes
* through X, and Verilog counts both 0 to X and X to 1 as a rising edge, so the sequencer would step twice.
adigital_in [clock reset DOUT] [clock_d reset_d dout_d] to_digital
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
atester [clock_d reset_d dout_d] [rden_d strobe_d a5_d a4_d a3_d a2_d a1_d a0_d margin1_d margin0_d check3_d check2_d check1_d check0_d finished_d
+ low5_d low4_d low3_d low2_d low1_d low0_d high5_d high4_d high3_d high2_d high1_d high0_d] tester
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/row_scan.vvp"] delay=1e-12
adigital_out [rden_d strobe_d a5_d a4_d a3_d a2_d a1_d a0_d margin1_d margin0_d check3_d check2_d check1_d check0_d finished_d
+ low5_d low4_d low3_d low2_d low1_d low0_d high5_d high4_d high3_d high2_d high1_d high0_d]
+ [drive_rden drive_strobe drive_a5 drive_a4 drive_a3 drive_a2 drive_a1 drive_a0 drive_margin1 drive_margin0
+ check3 check2 check1 check0 finished low5 low4 low3 low2 low1 low0 high5 high4 high3 high2 high1 high0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* MACRO PINS THROUGH 500 OHM
Rrden drive_rden RDEN 500
Rstrobe drive_strobe CLK 500
Rmargin1 drive_margin1 MARGIN1 500
Rmargin0 drive_margin0 MARGIN0 500
Ra0 drive_a0 A0 500
Ra1 drive_a1 A1 500
Ra2 drive_a2 A2 500
Ra3 drive_a3 A3 500
Ra4 drive_a4 A4 500
Ra5 drive_a5 A5 500

* TESTER OUTPUTS OBSERVED INTO 1 MOHM
Robserve_check3 check3 0 1Meg
Robserve_check2 check2 0 1Meg
Robserve_check1 check1 0 1Meg
Robserve_check0 check0 0 1Meg
Robserve_finished finished 0 1Meg
Robserve_low5 low5 0 1Meg
Robserve_low4 low4 0 1Meg
Robserve_low3 low3 0 1Meg
Robserve_low2 low2 0 1Meg
Robserve_low1 low1 0 1Meg
Robserve_low0 low0 0 1Meg
Robserve_high5 high5 0 1Meg
Robserve_high4 high4 0 1Meg
Robserve_high3 high3 0 1Meg
Robserve_high2 high2 0 1Meg
Robserve_high1 high1 0 1Meg
Robserve_high0 high0 0 1Meg

* THE READ DECK'S PATTERN WITH TWO WEAK BITS
* Bit 5 is an intact fuse at 1 kOhm, which only margin-low must call blown, and bit 12 a blown
* fuse at 2.5 kOhm, which only margin-high must call intact. The tester's map is bench/row_scan_map.svh.
.include row_scan_stimulus.inc

.save v(finished) v(check3) v(check2) v(check1) v(check0)
+ v(low5) v(low4) v(low3) v(low2) v(low1) v(low0) v(high5) v(high4) v(high3) v(high2) v(high1) v(high0)
.csparam supply={vdd}
.control
set num_threads=1
* two margin-low and two margin-high scans of 64 reads
tran 0.1n 24.21u 0 0.5n

* TESTER OUTPUTS AT THE END
let last = length(time) - 1
let finished = v(finished)[last] gt supply / 2
if finished = 0
  echo "the four scans did not finish in 24.21 us"
end
let low_address = 0
let high_address = 0
let bit = 0
let weight = 1
while bit lt 6
  set low = "low$&bit"
  set high = "high$&bit"
  let low_address = low_address + (v($low)[last] gt supply / 2) * weight
  let high_address = high_address + (v($high)[last] gt supply / 2) * weight
  let weight = weight * 2
  let bit = bit + 1
end

* THE FOUR CHECKS
let met = 0
let outcome = v(check0)[last] gt supply / 2
echo "check 1, margin-low scan fails at bit 5: $&outcome (reported address $&low_address)"
let met = met + outcome
let outcome = v(check1)[last] gt supply / 2
echo "check 2, margin-low repeat with the reported bit inverted passes: $&outcome"
let met = met + outcome
let outcome = v(check2)[last] gt supply / 2
echo "check 3, margin-high scan fails at bit 12: $&outcome (reported address $&high_address)"
let met = met + outcome
let outcome = v(check3)[last] gt supply / 2
echo "check 4, margin-high repeat with the reported bit inverted passes: $&outcome"
let met = met + outcome
echo "expectations_met = $&met"
.endc
.end

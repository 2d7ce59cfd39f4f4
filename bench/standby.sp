efuse_read standby supply current after RDEN falls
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

* BIAS SINK WITH A FINITE OUTPUT RESISTANCE, ON WHILE RDEN IS HIGH
.param ibias=10u
Ibias IBIAS 0 pwl(0 0 10n 0 10.2n {ibias} 1.16u {ibias} 1.1602u 0)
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

* PINS THROUGH 500 OHM
* One read of address 0 at 1.01 us first, so the output latch holds a real state, as it does in
* use. A latch left at the operating point's symmetric solution would stay metastable in a
* noiseless transient and draw crowbar current that no part would. RDEN falls 150 ns later.
Vrden drive_rden 0 pwl(0 0 10n 0 10.2n {vdd} 1.16u {vdd} 1.1602u 0)
Rrden drive_rden RDEN 500
Vclk drive_clk 0 pwl(0 0 1.01u 0 1.0102u {vdd} 1.06u {vdd} 1.0602u 0)
Rclk drive_clk CLK 500
Va0 drive_a0 0 0
Ra0 drive_a0 A0 500
Va1 drive_a1 0 0
Ra1 drive_a1 A1 500
Va2 drive_a2 0 0
Ra2 drive_a2 A2 500
Va3 drive_a3 0 0
Ra3 drive_a3 A3 500
Va4 drive_a4 0 0
Ra4 drive_a4 A4 500
Va5 drive_a5 0 0
Ra5 drive_a5 A5 500
Vmargin0 drive_margin0 0 0
Rmargin0 drive_margin0 MARGIN0 500
Vmargin1 drive_margin1 0 0
Rmargin1 drive_margin1 MARGIN1 500

* CHECKERBOARD OF 200 OHM AND 10 KOHM FUSES
.include standby_stimulus.inc

.save i(vdd) v(dout)
.control
set num_threads=1
tran 0.1n 4.16u 0 1n

* MEAN SUPPLY CURRENT FROM 1 TO 3 US AFTER RDEN FALLS
meas tran idd_average avg i(vdd) from=2.16u to=4.16u
let idd_ua = -idd_average * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end

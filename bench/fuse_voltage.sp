efuse_read fuse voltage with open and high-resistance fuses at every setting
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

* BIAS SINK WITH A FINITE OUTPUT RESISTANCE, ON WITH RDEN
.param ibias=10u
Ibias IBIAS 0 pwl(0 0 10n 0 10.2n {ibias})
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

* RDEN THROUGH 500 OHM, HIGH FROM 10 NS
Vrden drive_rden 0 pwl(0 0 10n 0 10.2n {vdd})
Rrden drive_rden RDEN 500

* READS AT 10 MHZ FROM 1.01 US, EIGHT EACH AT NORMAL, MARGIN-LOW AND MARGIN-HIGH
* Addresses 1 2 1 3 20 37 36 1: the open fuse first, intact-to-open and open-to-intact column
* changes and row changes. Fuses: 1 open (1 GOhm), 3 at 1 MOhm, 20 at 100 kOhm, 37 at 10 kOhm,
* 36 at 50 Ohm, every other one at 200 Ohm.
.include fuse_voltage_stimulus.inc

.save
+ v(fuse0) v(fuse1) v(fuse2) v(fuse3) v(fuse4) v(fuse5) v(fuse6) v(fuse7) v(fuse8) v(fuse9) v(fuse10) v(fuse11) v(fuse12) v(fuse13) v(fuse14) v(fuse15)
+ v(fuse16) v(fuse17) v(fuse18) v(fuse19) v(fuse20) v(fuse21) v(fuse22) v(fuse23) v(fuse24) v(fuse25) v(fuse26) v(fuse27) v(fuse28) v(fuse29) v(fuse30) v(fuse31)
+ v(fuse32) v(fuse33) v(fuse34) v(fuse35) v(fuse36) v(fuse37) v(fuse38) v(fuse39) v(fuse40) v(fuse41) v(fuse42) v(fuse43) v(fuse44) v(fuse45) v(fuse46) v(fuse47)
+ v(fuse48) v(fuse49) v(fuse50) v(fuse51) v(fuse52) v(fuse53) v(fuse54) v(fuse55) v(fuse56) v(fuse57) v(fuse58) v(fuse59) v(fuse60) v(fuse61) v(fuse62) v(fuse63)
.control
set num_threads=1
tran 0.1n 3.41u 0 0.5n

* HIGHEST VOLTAGE ON ANY FUSE
let vfuse_max = -1
let bit = 0
while bit lt 64
  set node = "fuse$&bit"
  let top = vecmax(v($node))
  if top gt vfuse_max
    let vfuse_max = top
  end
  let bit = bit + 1
end
* END OF HIGHEST VOLTAGE ON ANY FUSE
echo "vfuse_max_v = $&vfuse_max"
.endc
.end

efuse_read checkerboard of 200 Ohm and 10 kOhm fuses, then its inverse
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

* 64 READS AT 10 MHZ FROM 1.01 US, ADDRESSES 0 TO 63 IN ORDER
.param inverse=0
.include checkerboard_stimulus.inc

.save v(dout)
.csparam supply={vdd}
.control
set num_threads=1

* CHECKERBOARD, THEN ITS INVERSE
* The loop's vectors live in the const plot, so every tran keeps them.
compose board values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let first_strobe = 1.01u
let period = 100n
let correct = 0
let pass = 0
while pass lt 2
  if pass = 1
    alterparam inverse=1
    reset
  end
  tran 0.1n 7.41u 0 0.5n
  let expect = abs(pass - board)

  * READ COUNT
  * A read is right when DOUT is on its expected side (above 80% or below 20% of the supply) 20 ns
  * after its rising edge and again 97 ns after it, late in the CLK-low phase.
  let index_all = vector(length(time))
  let read = 0
  while read lt length(expect)
    let strobe = first_strobe + read * period
    let at_high = vecmax((time lt strobe + 20n) * index_all)
    let at_low = vecmax((time lt strobe + 97n) * index_all)
    let level_high = v(dout)[at_high]
    let level_low = v(dout)[at_low]
    let want = expect[read]
    let right_high = (want * (level_high gt 0.8 * supply)) + ((1 - want) * (level_high lt 0.2 * supply))
    let right_low = (want * (level_low gt 0.8 * supply)) + ((1 - want) * (level_low lt 0.2 * supply))
    if right_high * right_low gt 0
      let correct = correct + 1
    else
      echo "miss: read $&read expected $&want, DOUT $&level_high V after the edge, $&level_low V late low"
    end
    let read = read + 1
  end
  * END OF READ COUNT

  let pass = pass + 1
end
echo "correct_bits = $&correct"
.endc
.end

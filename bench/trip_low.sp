efuse_read margin-low trip, search on the fuse resistance
.include ../ip/read_control.spice
.include ../ip/bias_mirror.spice
.include ../ip/ref_select.spice
.include ../ip/preamp.spice
.include ../ip/sense_latch.spice
.include ../ip/row_driver.spice
.include ../ip/column_mux.spice
.include ../ip/fuse_array.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The sense latch's tail floats while CLK is low. At fs, 1.62 V, -40 C an operating point was
* once found with it at 4391 V, and the transient stopped in its first femtoseconds. 10 TOhm from
* every node to ground gives it a DC level and carries under 0.2 pA.
.option rshunt=1e13

* SUPPLIES
Vdd VDD 0 {vdd}
Vload VLOAD 0 {vdd}

* BIAS SINK WITH A FINITE OUTPUT RESISTANCE
.param ibias=10u
Ibias IBIAS 0 {ibias}
Rbias_out IBIAS 0 20Meg

* PINS THROUGH 500 OHM, MARGIN 01, ONE RISING CLK EDGE AT 5 NS
Vrden drive_rden 0 {vdd}
Rrden drive_rden RDEN 500
Vclk drive_clk 0 pwl(0 0 5n 0 5.2n {vdd})
Rclk drive_clk CLK 500
Vmargin0 drive_margin0 0 {vdd}
Rmargin0 drive_margin0 MARGIN0 500
Vmargin1 drive_margin1 0 0
Rmargin1 drive_margin1 MARGIN1 500

* CORE WITH ROW 0, COLUMN 0 SELECTED
Xcontrol VDD 0 RDEN CLK MARGIN0 MARGIN1 EN ENB CLKI SEL_LO SEL_NOM SEL_HI read_control
Xbias VDD 0 IBIAS EN ENB SEL_HI SNF SNR VBP VBPC bias_mirror
Xref VDD 0 SNR SEL_LO SEL_NOM SEL_HI ref_select
Xpreamp VDD 0 SNF SNR OUTP OUTN VBP EN preamp
Xlatch VDD 0 CLKI OUTP OUTN DOUT sense_latch
Xcolumn VDD 0 0 0 0 0 EN SNF BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 column_mux
Xrow VDD 0 0 0 EN WL0 WL1 WL2 WL3 row_driver

* ARRAY WITH ONE BENCH FUSE, EVERY OTHER FUSE PIN SHORTED
Xarray 0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 WL0 WL1 WL2 WL3
+ FUSE0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fuse_array
.param rfuse=500
Rfuse FUSE0 0 {rfuse}

* DOUT LOAD, ONE KIT INVERTER ON ITS OWN SUPPLY
Xload DOUT 0 0 VLOAD VLOAD dout_load sky130_fd_sc_hd__inv_1

.save v(dout)
.csparam supply={vdd}
.control
set num_threads=1

* RANGE 0.4 TO 2.5 TIMES THE TAP, STEP 1.0 OHM
let low = 200
let high = 1250
let halvings = 10

* TRIP SEARCH
* Each tran strobes once and DOUT at its end is the decision. A trip outside the range prints
* the range's edge, which lies beyond the limit on that side. Inverted reads and a tran that ended
* before its stop time (an aborted run decides on its first femtoseconds) fail the run. The loop's
* vectors live in the const plot, so every tran keeps them.
let middle = 0
let step = 0
let decision_low = 0
let decision_high = 0
let short_runs = 0
alter rfuse = $&low
tran 0.1n 15n 0 0.5n
let short_runs = short_runs + (time[length(time) - 1] lt 14.985n)
let decision_low = v(dout)[length(time) - 1] gt supply / 2
alter rfuse = $&high
tran 0.1n 15n 0 0.5n
let short_runs = short_runs + (time[length(time) - 1] lt 14.985n)
let decision_high = v(dout)[length(time) - 1] gt supply / 2
if decision_low > decision_high
  echo "reads inverted: $&low Ohm reads blown and $&high Ohm intact"
  quit 1
end
let trip_ohm = 0
let searching = 1
if decision_low = 1
  echo "trip below the search range: $&low Ohm reads blown"
  let trip_ohm = low
  let searching = 0
end
if decision_high = 0
  echo "trip above the search range: $&high Ohm reads intact"
  let trip_ohm = high
  let searching = 0
end
if searching = 1
  while step lt halvings
    let middle = (low + high) / 2
    alter rfuse = $&middle
    tran 0.1n 15n 0 0.5n
    let short_runs = short_runs + (time[length(time) - 1] lt 14.985n)
    if v(dout)[length(time) - 1] gt supply / 2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trip_ohm = (low + high) / 2
end
if short_runs > 0
  echo "search not measured: $&short_runs tran runs ended before 15 ns"
  quit 1
end
* END OF TRIP SEARCH

echo "trip_ohm = $&trip_ohm"
.endc
.end

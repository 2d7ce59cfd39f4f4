efuse_read first margin-high read after RDEN, fuse 3% under the settled trip, strobe t_EN = 3 us after RDEN
.include ../ip/read_control.spice
.include ../ip/bias_mirror.spice
.include ../ip/ref_select.spice
.include ../ip/preamp.spice
.include ../ip/sense_latch.spice
.include ../ip/row_driver.spice
.include ../ip/column_mux.spice
.include ../ip/fuse_array.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param rfuse=4000
* every node gets 10 TOhm to ground, so the latch's floating tail has a DC level: without it a
* trip search's operating point at -40 C can put that node at thousands of volts
.option rshunt=1e13
* awake = 1 holds RDEN and the bias sink on from the start, so a transient starts settled;
* awake = 0 starts in standby and raises both at 10 ns
.param awake=1
.param t_clk=5n

* SUPPLIES
Vdd VDD 0 {vdd}
Vload VLOAD 0 {vdd}

* BIAS SINK, 10 uA NOMINAL WITH FINITE OUTPUT RESISTANCE
* The sink starts with RDEN. Pulling on the pin while the bias is off would drive it far below
* ground through the TG that isolates it.
.param ibias=10u
Ibias IBIAS 0 pwl(0 {awake*ibias} 1e-08 {awake*ibias} 1.02e-08 {ibias})
Rbias_out IBIAS 0 20Meg

* PIN DRIVERS THROUGH A SOURCE IMPEDANCE
Vrden drive_rden 0 pwl(0 {awake*vdd} 1e-08 {awake*vdd} 1.02e-08 {vdd})
Rrden drive_rden RDEN 500
Vclk drive_clk 0 pwl(0 0 {t_clk} 0 {t_clk+0.2n} {vdd})
Rclk drive_clk CLK 500
Vmargin0 drive_margin0 0 0
Rmargin0 drive_margin0 MARGIN0 500
Vmargin1 drive_margin1 0 {vdd}
Rmargin1 drive_margin1 MARGIN1 500

* CORE, COLUMN 0 OF ROW 0 SELECTED
Xcontrol VDD 0 RDEN CLK MARGIN0 MARGIN1 EN ENB CLKI SEL_LO SEL_NOM SEL_HI read_control
Xbias VDD 0 IBIAS EN ENB SEL_HI SNF SNR VBP VBPC bias_mirror
Xref VDD 0 SNR SEL_LO SEL_NOM SEL_HI ref_select
Xpreamp VDD 0 SNF SNR OUTP OUTN VBP EN preamp
Xlatch VDD 0 CLKI OUTP OUTN DOUT sense_latch
Xcolumn VDD 0 0 0 0 0 EN SNF
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9
+ BL10 BL11 BL12 BL13 BL14 BL15
+ column_mux
Xrow VDD 0 0 0 EN WL0 WL1 WL2 WL3 row_driver
Xarray 0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3
+ FUSE0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fuse_array
Rfuse FUSE0 0 {rfuse}

* DOUT LOAD, ONE KIT INVERTER ON ITS OWN SUPPLY
Xload DOUT 0 0 VLOAD VLOAD dout_load sky130_fd_sc_hd__inv_1

.save v(dout) v(snf) v(snr) v(xbias.vclamp)
.csparam supply={vdd}
.control
set num_threads=1
let low = 1600
let high = 10000
let t_rden = 1e-08
let t_strobe = t_rden + 3e-06
let read_end = t_strobe + 2e-08
let wake_end = 5e-06
* loop vectors live in the const plot, so every tran keeps them
let middle = 0
let step = 0
let decision_low = 0
let decision_high = 0
let trip_ohm = 0
let rfuse_read = 0
let vclamp_final = 0
let snr_final = 0
let snf_trip = 0
let signal = 0
let band = 0
let dout_end = 0
let first_read_intact = 0
* tran runs that ended before their stop time (an aborted run keeps its first femtoseconds)
let short_runs = 0

* SETTLED TRIP, BRACKET
* DOUT high reads blown.
alter rfuse = $&low
tran 0.1n 1.5e-08 0 0.5n
let short_runs = short_runs + (time[length(time) - 1] lt 1.4985e-08)
let decision_low = v(dout)[length(time) - 1] gt supply / 2
alter rfuse = $&high
tran 0.1n 1.5e-08 0 0.5n
let short_runs = short_runs + (time[length(time) - 1] lt 1.4985e-08)
let decision_high = v(dout)[length(time) - 1] gt supply / 2
if decision_low > decision_high
  echo "reads inverted: 1600 Ohm reads blown and 10000 Ohm intact"
  quit 1
end
if decision_low = 1
  echo "trip below the search range: 1600 Ohm reads blown"
  quit 1
end
if decision_high = 0
  echo "trip above the search range: 10000 Ohm reads intact"
  quit 1
end

* SETTLED TRIP, HALVINGS
while step lt 11
  let middle = (low + high) / 2
  alter rfuse = $&middle
  tran 0.1n 1.5e-08 0 0.5n
  let short_runs = short_runs + (time[length(time) - 1] lt 1.4985e-08)
  if v(dout)[length(time) - 1] gt supply / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip_ohm = (low + high) / 2
if short_runs > 0
  echo "settled trip not measured: a tran ended before its stop time"
  quit 1
end
let rfuse_read = 0.97 * trip_ohm
echo "trip_ohm = $&trip_ohm"
echo "first_read_rfuse_ohm = $&rfuse_read"

* SETTLED LEVELS AND BAND
* The settled levels are the operating point with the read fuse, 3% under the trip. The band is a
* tenth of that fuse's margin-high signal, the fall of SNF from a fuse at the trip. SNR - SNF alone
* would take the latch's offset in as signal.
alter rfuse = $&trip_ohm
tran 0.1n 1.5e-08 0 0.5n
let short_runs = short_runs + (time[length(time) - 1] lt 1.4985e-08)
let snf_trip = v(snf)[0]
alter rfuse = $&rfuse_read
tran 0.1n 1.5e-08 0 0.5n
let short_runs = short_runs + (time[length(time) - 1] lt 1.4985e-08)
let vclamp_final = v(xbias.vclamp)[0]
let snr_final = v(snr)[0]
if short_runs > 0
  echo "margin-high signal not measured: a tran ended before its stop time"
  quit 1
end
let signal = snf_trip - v(snf)[0]
if signal le 0
  echo "no margin-high signal: SNF does not fall from the trip to a fuse 3% under it"
  quit 1
end
let band = signal / 10
let signal_mv = signal * 1000
let band_mv = band * 1000
echo "signal_mv = $&signal_mv"
echo "settle_band_mv = $&band_mv"

* WAKE-UP WITHOUT A STROBE
* RDEN and the bias sink rise from standby at t_rden.
alterparam awake = 0
alterparam t_clk = 10u
reset
alter rfuse = $&rfuse_read
tran 0.1n $&wake_end 0 2n
let short_runs = short_runs + (time[length(time) - 1] lt 0.999 * wake_end)
if short_runs > 0
  echo "wake-up not measured: a tran ended before its stop time"
  quit 1
end
let index_all = vector(length(time))
let vclamp_last_off = vecmax((abs(v(xbias.vclamp) - vclamp_final) gt band) * index_all)
let snr_last_off = vecmax((abs(v(snr) - snr_final) gt band) * index_all)
if vclamp_last_off ge length(time) - 1
  echo "VCLAMP not settled: still outside the band at the end of the wake-up run"
  quit 1
end
if vclamp_last_off = 0 | snr_last_off = 0
  echo "wake-up not measured: VCLAMP or SNR never left its band, so the run did not start from standby"
  quit 1
end
if snr_last_off ge length(time) - 1
  echo "SNR not settled: still outside the band at the end of the wake-up run"
  quit 1
end
let t_settle_vclamp_ns = (time[vclamp_last_off] - t_rden) * 1e9
let t_settle_snr_ns = (time[snr_last_off] - t_rden) * 1e9
echo "t_settle_vclamp_ns = $&t_settle_vclamp_ns"
echo "t_settle_snr_ns = $&t_settle_snr_ns"

* SHORTFALLS AT THE FIRST STROBE
* Positive is below the settled level.
let at_strobe = vecmax((time le t_strobe) * index_all)
let vclamp_short_mv = (vclamp_final - v(xbias.vclamp)[at_strobe]) * 1000
let snr_short_mv = (snr_final - v(snr)[at_strobe]) * 1000
echo "vclamp_short_mv = $&vclamp_short_mv"
echo "snr_short_mv = $&snr_short_mv"

* FIRST READ, STROBE EXACTLY T_EN AFTER RDEN
* DOUT low reads intact, which is right for this fuse.
alterparam t_clk = $&t_strobe
reset
alter rfuse = $&rfuse_read
tran 0.1n $&read_end 0 1n
let short_runs = short_runs + (time[length(time) - 1] lt 0.999 * read_end)
if short_runs > 0
  echo "first read not measured: a tran ended before its stop time"
  quit 1
end
let dout_end = v(dout)[length(time) - 1]
if abs(dout_end - supply / 2) lt 0.3 * supply
  echo "first read undecided: DOUT at mid-supply 20 ns after the strobe"
  quit 1
end
let first_read_intact = dout_end lt supply / 2
echo "first_read_intact = $&first_read_intact"
.endc
.end

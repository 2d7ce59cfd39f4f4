read_control clock path, CLK to CLKI with RDEN high, into the sense latch's clock input
.include ../ip/read_control.spice
.include ../ip/sense_latch.spice

* SUPPLY
Vdd VDD 0 {vdd}

* PIN DRIVERS THROUGH A SOURCE IMPEDANCE
* RDEN rises at 10 ns and stays high. CLK pulses twice, 50 ns high in each 100 ns.
Vrden drive_rden 0 pwl(0 0 1e-08 0 1.02e-08 {vdd})
Rrden drive_rden RDEN 500
Vclk drive_clk 0 pwl(0 0 5e-08 0 5.02e-08 {vdd} 1e-07 {vdd} 1.002e-07 0 1.5e-07 0 1.502e-07 {vdd} 2e-07 {vdd} 2.002e-07 0)
Rclk drive_clk CLK 500
Vmargin0 drive_margin0 0 0
Rmargin0 drive_margin0 MARGIN0 500
Vmargin1 drive_margin1 0 0
Rmargin1 drive_margin1 MARGIN1 500
* EN, ENB and the selects are static in this bench and left unloaded.
Xdut VDD 0 RDEN CLK MARGIN0 MARGIN1 EN ENB CLKI SEL_LO SEL_NOM SEL_HI read_control

* SENSE LATCH AS THE LOAD
* Route from the control block to the latch, 15.4 fF in the whole macro's extraction, taken as 20 fF
Cclki_route CLKI 0 20f
* Latch inputs near the preamp's output level, 10 mV apart, through a preamp output's impedance
Vinp drive_inp 0 0.45
Rinp drive_inp INP 2k
Vinn drive_inn 0 0.44
Rinn drive_inn INN 2k
Xlatch VDD 0 CLKI INP INN DOUT sense_latch

.save v(clk) v(clki)
.csparam supply={vdd}
.control
set num_threads=1
tran 0.01n 2.5e-07 0 0.02n
let half = 0.5 * supply
meas tran rise1 TRIG v(clk) VAL=$&half RISE=1 TARG v(clki) VAL=$&half RISE=1
meas tran fall1 TRIG v(clk) VAL=$&half FALL=1 TARG v(clki) VAL=$&half FALL=1
meas tran rise2 TRIG v(clk) VAL=$&half RISE=2 TARG v(clki) VAL=$&half RISE=2
meas tran fall2 TRIG v(clk) VAL=$&half FALL=2 TARG v(clki) VAL=$&half FALL=2
let t_clki = rise1
if rise2 gt t_clki
  let t_clki = rise2
end
if fall1 gt t_clki
  let t_clki = fall1
end
if fall2 gt t_clki
  let t_clki = fall2
end
let t_clki_rise_ns = 1e9 * rise2
let t_clki_fall_ns = 1e9 * fall2
let t_clki_ns = 1e9 * t_clki
echo "t_clki_rise_ns = $&t_clki_rise_ns"
echo "t_clki_fall_ns = $&t_clki_fall_ns"
echo "t_clki_ns = $&t_clki_ns"
.endc
.end

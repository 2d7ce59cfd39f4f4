efuse_read preamp and latch input offset, search on the input difference
.include ../ip/read_control.spice
.include ../ip/bias_mirror.spice
.include ../ip/preamp.spice
.include ../ip/sense_latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param level=0.23

* SUPPLIES
Vdd VDD 0 {vdd}
Vload VLOAD 0 {vdd}

* BIAS SINK, 10 uA WITH FINITE OUTPUT RESISTANCE
.param ibias=10u
Ibias IBIAS 0 {ibias}
Rbias_out IBIAS 0 20Meg

* PIN DRIVERS THROUGH A SOURCE IMPEDANCE
Vrden drive_rden 0 {vdd}
Rrden drive_rden RDEN 500
Vclk drive_clk 0 pwl(0 0 5n 0 5.2n {vdd})
Rclk drive_clk CLK 500
Vmargin0 drive_margin0 0 0
Rmargin0 drive_margin0 MARGIN0 500
Vmargin1 drive_margin1 0 0
Rmargin1 drive_margin1 MARGIN1 500

* INPUTS, FROM ABOUT THE SOURCE RESISTANCE OF A SENSE NODE AT THE TRIP
Vinp drive_inp 0 {level}
Rinp drive_inp INP 2k
Vinn drive_inn 0 {level}
Rinn drive_inn INN 2k
Cinp INP 0 50f
Cinn INN 0 50f

* CONTROL AND BIAS, WITH THE SENSE NODES ON 2 KOHM LOADS
Xcontrol VDD 0 RDEN CLK MARGIN0 MARGIN1 EN ENB CLKI SEL_LO SEL_NOM SEL_HI read_control
Xbias VDD 0 IBIAS EN ENB SEL_HI SNF SNR VBP VBPC bias_mirror
Rsnf SNF 0 2k
Rsnr SNR 0 2k

* PREAMP AND LATCH
Xpreamp VDD 0 INP INN OUTP OUTN VBP EN preamp
Xlatch VDD 0 CLKI OUTP OUTN DOUT sense_latch
Xload DOUT 0 0 VLOAD VLOAD dout_load sky130_fd_sc_hd__inv_1

.save v(dout)
.csparam supply={vdd}
.csparam base={level}
.control
set num_threads=1
* loop vectors live in the const plot, so every tran keeps them
let low = -15e-3
let high = 15e-3
let middle = 0
let step = 0
let decision = 0
let plus = 0
let minus = 0

* BRACKET
let plus = base + low / 2
let minus = base - low / 2
alter vinp = $&plus
alter vinn = $&minus
tran 0.1n 15n 0 0.2n
let decision = v(dout)[length(time) - 1] gt supply / 2
if decision = 1
  echo "search did not bracket: -15 mV reads blown"
  quit 1
end
let plus = base + high / 2
let minus = base - high / 2
alter vinp = $&plus
alter vinn = $&minus
tran 0.1n 15n 0 0.2n
let decision = v(dout)[length(time) - 1] gt supply / 2
if decision = 0
  echo "search did not bracket: +15 mV reads intact"
  quit 1
end

* 8 HALVINGS
while step lt 8
  let middle = (low + high) / 2
  let plus = base + middle / 2
  let minus = base - middle / 2
  alter vinp = $&plus
  alter vinn = $&minus
  tran 0.1n 15n 0 0.2n
  if v(dout)[length(time) - 1] gt supply / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = (low + high) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end

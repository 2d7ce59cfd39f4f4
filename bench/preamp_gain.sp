efuse_read preamp differential gain at the margin-low, normal and margin-high sense levels
.include ../ip/bias_mirror.spice
.include ../ip/preamp.spice
.include ../ip/sense_latch.spice

* SUPPLIES AND ENABLES
Vdd VDD 0 {vdd}
Ven drive_en 0 {vdd}
Ren drive_en EN 500
Venb drive_enb 0 0
Renb drive_enb ENB 500

* BIAS SINK, 10 UA WITH FINITE OUTPUT RESISTANCE, AND THE SENSE NODES ON 2 KOHM LOADS
.param ibias=10u
Ibias IBIAS 0 {ibias}
Rbias_out IBIAS 0 20Meg
Xbias VDD 0 IBIAS EN ENB 0 SNF SNR VBP VBPC bias_mirror
Rsnf SNF 0 2k
Rsnr SNR 0 2k

* INPUTS THROUGH ABOUT A SENSE NODE'S SOURCE RESISTANCE
Vinp drive_inp 0 0.23
Rinp drive_inp INP 2k
Vinn drive_inn 0 0.23
Rinn drive_inn INN 2k

* PREAMP LOADED BY THE LATCH, CLOCK LOW
Xpreamp VDD 0 INP INN OUTP OUTN VBP EN preamp
Vclk drive_clk 0 0
Rclk drive_clk CLK 500
Xlatch VDD 0 CLK OUTP OUTN DOUT sense_latch

.control
set num_threads=1

* GAIN AT THE THREE SENSE LEVELS
* OUTP - OUTN over INP - INN from two operating points 2 mV apart about each level. These
* vectors live in the const plot, so every op keeps them.
let minus_out = 0
let plus_out = 0
let below = 0
let above = 0

let below = 0.08 - 0.001
let above = 0.08 + 0.001
alter vinn dc = 0.08
alter vinp dc = $&below
op
let minus_out = v(outp) - v(outn)
alter vinp dc = $&above
op
let plus_out = v(outp) - v(outn)
let gain_low = (plus_out - minus_out) / 0.002
echo "gain_low = $&gain_low"

let below = 0.23 - 0.001
let above = 0.23 + 0.001
alter vinn dc = 0.23
alter vinp dc = $&below
op
let minus_out = v(outp) - v(outn)
alter vinp dc = $&above
op
let plus_out = v(outp) - v(outn)
let gain_normal = (plus_out - minus_out) / 0.002
echo "gain_normal = $&gain_normal"

let below = 0.47 - 0.001
let above = 0.47 + 0.001
alter vinn dc = 0.47
alter vinp dc = $&below
op
let minus_out = v(outp) - v(outn)
alter vinp dc = $&above
op
let plus_out = v(outp) - v(outn)
let gain_high = (plus_out - minus_out) / 0.002
echo "gain_high = $&gain_high"
* END OF GAIN AT THE THREE SENSE LEVELS
.endc
.end

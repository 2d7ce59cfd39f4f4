sense_latch alone, clock-to-DOUT behind the preamp at a 10 mV sense difference of either sign
.include ../ip/bias_mirror.spice
.include ../ip/preamp.spice
.include ../ip/sense_latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES, ENABLES AND BIAS
Vdd VDD 0 {vdd}
Vload VLOAD 0 {vdd}
Ven drive_en 0 {vdd}
Ren drive_en EN 500
Venb drive_enb 0 0
Renb drive_enb ENB 500
.param ibias=10u
Ibias IBIAS 0 {ibias}
Rbias_out IBIAS 0 20Meg
Xbias VDD 0 IBIAS EN ENB 0 SNF SNR VBP VBPC bias_mirror
Rsnf SNF 0 2k
Rsnr SNR 0 2k

* SENSE NODES NEAR THE NORMAL TRIP, THROUGH A SENSE NODE'S SOURCE RESISTANCE
* 5 mV either side of 0.23 V, the sign changed 25 ns before each strobe
Vinp drive_inp 0 pwl(0 0.23 125n 0.23 126n 0.235 225n 0.235 226n 0.225 325n 0.225 326n 0.235 425n 0.235 426n 0.225)
Rinp drive_inp INP 2k
Vinn drive_inn 0 pwl(0 0.23 125n 0.23 126n 0.225 225n 0.225 226n 0.235 325n 0.235 326n 0.225 425n 0.225 426n 0.235)
Rinn drive_inn INN 2k

* PREAMP, LATCH AND ITS LOAD
Xpreamp VDD 0 INP INN OUTP OUTN VBP EN preamp
Vclk drive_clk 0 pulse(0 {vdd} 150n 0.2n 0.2n 49.8n 100n 4)
Rclk drive_clk CLK 500
Xlatch VDD 0 CLK OUTP OUTN DOUT sense_latch
Xload DOUT 0 0 VLOAD VLOAD dout_load sky130_fd_sc_hd__inv_1

.save v(clk) v(dout)
.csparam supply={vdd}
.control
set num_threads=1
tran 0.02n 550n 0 0.05n

* STROBES, EXPECTED DOUT, AND THE READS TIMED (THE FIRST SETTLES THE LATCH)
compose strobe values 150n 250n 350n 450n
compose expect values 1 0 1 0
compose targets values 1 2 3
let window = 60n

* CLOCK TO DOUT
* The worst delay over the target reads from CLK rising through half supply to DOUT reaching its
* expected side of half supply. A read whose DOUT never gets there within the window fails the run.
let index_all = vector(length(time))
let half = supply / 2
let t_cq = 0
let target = 0
while target lt length(targets)
  let read = targets[target]
  let edge = strobe[read]
  let after = (time gt edge) * (time lt edge + window)
  let clk_high = (v(clk) gt half) * after
  let want = expect[read]
  let dout_there = after * ((want * (v(dout) gt half)) + ((1 - want) * (v(dout) lt half)))
  if vecmax(clk_high) = 0
    echo "clock-to-DOUT not measured: no CLK edge after read $&read"
    quit 1
  end
  if vecmax(dout_there) = 0
    echo "clock-to-DOUT not measured: DOUT of read $&read not right within the window"
    quit 1
  end
  let first_clk = length(time) - vecmax(clk_high * (length(time) - index_all))
  let first_dout = length(time) - vecmax(dout_there * (length(time) - index_all))
  let delay = time[first_dout] - time[first_clk]
  if delay gt t_cq
    let t_cq = delay
  end
  let target = target + 1
end
let t_cq_ns = t_cq * 1e9
* END OF CLOCK TO DOUT

echo "t_cq_ns = $&t_cq_ns"
.endc
.end

sense_latch alone, clock-to-DOUT with a 50 mV input of either sign
.include ../ip/sense_latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vdd VDD 0 {vdd}
Vload VLOAD 0 {vdd}

* CLOCK, 10 MHZ THROUGH A SOURCE IMPEDANCE
Vclk drive_clk 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk drive_clk CLK 500

* INPUTS
* The preamp's outputs, about five times the sense difference, are diode-loaded nodes, so each
* input sees 20 kOhm and about 50 fF at a 0.5 V common mode. The sign alternates every cycle and
* changes in the middle of CLK low.
Vinp drive_inp 0 pwl(0 0.475 125n 0.475 126n 0.525 225n 0.525 226n 0.475 325n 0.475 326n 0.525 425n 0.525 426n 0.475)
Rinp drive_inp INP 20k
Cinp INP 0 50f
Vinn drive_inn 0 pwl(0 0.525 125n 0.525 126n 0.475 225n 0.475 226n 0.525 325n 0.525 326n 0.475 425n 0.475 426n 0.525)
Rinn drive_inn INN 20k
Cinn INN 0 50f

* LATCH AND ITS LOAD
Xlatch VDD 0 CLK INP INN DOUT sense_latch
Xload DOUT 0 0 VLOAD VLOAD dout_load sky130_fd_sc_hd__inv_1

.save v(clk) v(dout)
.csparam supply={vdd}
.control
set num_threads=1
tran 5p 500n 0 20p

* DECISIONS
* Edges at 150 ns and 350 ns see INP high, edges at 250 ns and 450 ns see INP low.
compose sample_time values 149n 249n 349n 449n 499n
compose expect values 0 1 0 1 0
let index_all = vector(length(time))
let wrong = 0
let read = 0
while read lt length(expect)
  let when = sample_time[read]
  let at = vecmax((time lt when) * index_all)
  let level = v(dout)[at]
  let want = expect[read]
  let right = (want * (level gt 0.8 * supply)) + ((1 - want) * (level lt 0.2 * supply))
  if right = 0
    echo "wrong decision: DOUT $&level V at $&when s, expected $&want"
    let wrong = wrong + 1
  end
  let read = read + 1
end
if wrong gt 0
  quit 1
end

* CLOCK TO DOUT
let half = supply / 2
meas tran tcq_rise_1 trig v(clk) val=$&half rise=2 targ v(dout) val=$&half rise=1 td=140n
meas tran tcq_fall_1 trig v(clk) val=$&half rise=3 targ v(dout) val=$&half fall=1 td=240n
meas tran tcq_rise_2 trig v(clk) val=$&half rise=4 targ v(dout) val=$&half rise=1 td=340n
meas tran tcq_fall_2 trig v(clk) val=$&half rise=5 targ v(dout) val=$&half fall=1 td=440n
let worst = vecmax(tcq_rise_1)
if tcq_fall_1 gt worst
  let worst = tcq_fall_1
end
if tcq_rise_2 gt worst
  let worst = tcq_rise_2
end
if tcq_fall_2 gt worst
  let worst = tcq_fall_2
end
let t_cq_ns = worst * 1e9
echo "t_cq_ns = $&t_cq_ns"
.endc
.end

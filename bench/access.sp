efuse_read access time, search on the address-to-CLK setup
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

* NINE READS 200 NS APART FROM 1.01 US, EACH ADDRESS AND MARGIN CHANGE setup BEFORE ITS EDGE
* Address (margin, fuse): 0 (normal, 200 Ohm), 21 (normal, 10 kOhm), 42 (normal, 200 Ohm),
* 63 (high, 10 kOhm), 0 (high), 21 (low), 42 (low), 63 (normal), 0 (normal). The other fuses form
* a checkerboard of 200 Ohm and 10 kOhm.
.param setup=35n
.include access_stimulus.inc

.save v(dout) v(clk) v(xdut.snr) i(vdd)
.csparam supply={vdd}
.control
set num_threads=1

* READS, EXPECTED DOUT, AND THE READS TIMED (THE FIRST FOLLOWS THE WAKE-UP)
compose strobe values 1.01u 1.21u 1.41u 1.61u 1.81u 2.01u 2.21u 2.41u 2.61u
compose expect values 0 1 0 1 0 1 0 1 0
compose targets values 1 2 3 4 5 6 7 8

* SETUPS TRIED
* Probe 0 is 80 ns (must read right) and probe 1 is 0.5 ns (must not), probes 2 to 9 halve the
* bracket, and probes 10 to 12 place the clock 1, 3 and 8 ns after the least passing setup, where
* the latch no longer resolves a barely settled input. Every passing probe also gives an access
* time. The loop's vectors live in the const plot, so every tran keeps them.
let fast = 0.5n
let slow = 80n
compose later values 1n 3n 8n
let window = 40n
let probe = 0
let stage = 0
let good = 0
let candidate = 0
let best_access = 1e9
let best_as = 0
let best_cq = 0
while stage lt 13
  if stage = 0
    let probe = slow
  end
  if stage = 1
    let probe = fast
  end
  if stage gt 1
    let probe = (fast + slow) / 2
  end
  if stage gt 9
    let probe = slow + later[stage - 10]
  end
  alterparam setup = $&probe
  reset
  tran 0.1n 2.71u 0 0.5n

  * GOOD READS
  * good is 1 when every timed read has DOUT on its expected side 20 ns after its edge.
  let index_all = vector(length(time))
  let good = 1
  let target = 0
  while target lt length(targets)
    let read = targets[target]
    let at = vecmax((time lt strobe[read] + 20n) * index_all)
    let level = v(dout)[at]
    let want = expect[read]
    let right = (want * (level gt 0.8 * supply)) + ((1 - want) * (level lt 0.2 * supply))
    let good = good * right
    let target = target + 1
  end
  * END OF GOOD READS

  if stage = 0
    if good = 0
      echo "search did not bracket: reads fail even with $&slow s of setup"
      quit 1
    end

    * WAKE-UP
    * RDEN rising (10 ns) to the last time v(xdut.snr) is off by 1% from its level 5 ns before the
    * first strobe. A node that never rises, or is still off within the last 100 ns, fails the run.
    let settle_end = strobe[0] - 5n
    let at_end = vecmax((time lt settle_end) * index_all)
    let final = v(xdut.snr)[at_end]
    if final lt 0.05
      echo "wake-up not measured: v(xdut.snr) never rose"
      quit 1
    end
    let off = (abs(v(xdut.snr) - final) gt 0.01 * abs(final)) * (time lt settle_end)
    let last_off = vecmax(off * index_all)
    if time[last_off] gt settle_end - 100n
      echo "wake-up not measured: v(xdut.snr) still moving within 100 ns of the first strobe"
      quit 1
    end
    let t_en_ns = (time[last_off] - 10n) * 1e9
    echo "t_en_ns = $&t_en_ns"
    * END OF WAKE-UP
  end
  if stage = 1
    if good = 1
      echo "search did not bracket: reads pass even with $&fast s of setup"
      quit 1
    end
  end
  if stage gt 1
    if stage lt 10
      if good = 1
        let slow = probe
      else
        let fast = probe
      end
    end
  end
  if good = 1

    * CLOCK TO DOUT
    * The worst delay over the timed reads from CLK rising through half supply to DOUT reaching
    * its expected side of half supply. A read whose DOUT never gets there within the window fails
    * the run.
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

    * LEAST ACCESS
    * Keeps the least setup plus clock-to-DOUT seen so far, with its setup and clock-to-DOUT.
    let candidate = probe * 1e9 + t_cq_ns
    if candidate lt best_access
      let best_access = candidate
      let best_as = probe * 1e9
      let best_cq = t_cq_ns
    end
    * END OF LEAST ACCESS
  end
  let stage = stage + 1
end

let t_as_min_ns = slow * 1e9
let t_access_ns = best_access
let t_as_ns = best_as
let t_cq_ns = best_cq
echo "t_as_min_ns = $&t_as_min_ns"
echo "t_as_ns = $&t_as_ns"
echo "t_cq_ns = $&t_cq_ns"
echo "t_access_ns = $&t_access_ns"
.endc
.end

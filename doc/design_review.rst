Design review
=============

The plan was reviewed before the first circuit, and a second review of the plan and the
specification followed. Each finding is worked through a concrete case. The table keeps the
failing case, its severity, what the design does about it and the test or run that covers it.
Figures in the last column are schematic, from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - ss_cold and fs_cold at 1.62 V, margin-high, fuse at the trip. A pfet_01v8 pair needs 1.1 to
       1.26 V of VSG at -40 C, which leaves the tail no headroom with the inputs near 0.47 V.
     - misses trip_margin_high
     - pfet_01v8_lvt pair, w=70 l=1.5 (105 um2). Its n-well is tied to VDD, so body effect adds
       VSG at margin-low. The tail keeps at least 0.28 V of VSD at 0.47 V in at ss_cold and fs_cold.
     - trip_margin_high and trip_margin_low at every corner with 40 samples. Offset deck run with
       40 samples at 0.08 V and 0.47 V, recorded in the offset record.
   * - R2
     - sf_hot, margin-high, open fuse. With a 5 uA bleed the clamp's VGS collapses and the open fuse
       sits at 0.60 to 0.71 V.
     - blocks the design
     - Bleed of 51 uA on each sense node, mirror at 150 uA a branch, so the clamp swings over a
       current ratio of 3. The plan's 25 uA bleed was not enough once the series drop was counted
       (failure note on the open fuse voltage).
     - fuse_voltage at every corner with 1 GOhm, 1 MOhm, 100 kOhm and 10 kOhm fuses at all three
       settings.
   * - R3
     - An intact fuse read, then an open fuse in the next column. The clamp enters saturation and
       kicks its shared gate.
     - misses fuse_voltage
     - 4 pF MIM decoupling on the clamp gate, fed through the 18.5 kOhm clamp-gate resistor. The
       kick is some 10 to 20 mV in plain-ngspice checks without the kit's start-up settings. There, at
       sf_hot and tt, the largest fuse voltage came from this change. The CI run holds it under 0.6 V
       at every corner.
     - fuse_voltage, whose sequence has intact-to-open and open-to-intact column changes.
   * - R4
     - ss_cold, first strobe 100 ns after RDEN. The mirror gates are pulled from VDD by 10 uA alone
       and the first reads are random.
     - misses read_pattern and checkerboard
     - Mirror at 1.5% match with small gates. Every reading bench takes its first bit exactly
       t_EN = 1 us after RDEN. The access bench prints t_en_ns, held by the project row wake_up.
     - read, checkerboard and access, every corner.
   * - R5
     - DOUT sampled while CLK is low. A PMOS-input StrongARM resets both outputs low, which a NAND SR
       latch takes as set and reset together.
     - blocks the design
     - NMOS-input StrongARM whose outputs precharge high, the hold state of the NAND latch.
     - read and checkerboard sample DOUT 20 ns after each rising edge and 97 ns after it, late in
       CLK-low. The count has its own tests on known waveforms.
   * - R6
     - ss_cold. A gain of 5 from diode loads puts the preamp output near 0.85 to 1.1 V, where a
       PMOS-input latch barely conducts.
     - blocks the design
     - NMOS-input StrongARM with an lvt pair at the preamp's output level (0.48 to 0.62 V over the
       corners and sense levels).
     - offset_sigma at every corner, access_time at every corner.
   * - R7
     - CI time. 405 trip searches, 200 offset searches and five runs each of the whole-circuit
       benches.
     - risk to the CI limit
     - A trip search changes the fuse with alter, which keeps the parsed circuit, so it takes about
       3.4 s of CPU at tt (signoff's deck), where a reset before every step took about 26 s in a
       plain-ngspice check. Searches start at the nominal trip plus or minus 5 sigma and
       end in 8 steps. The planted fault reruns fuse_voltage, a 5-run row.
     - CI wall time, recorded with each landing.
   * - R8
     - The res-high, 125 C crossing. Margin-high lands near 5.04 kOhm and the open fuse near 0.63 V.
     - misses two rows at a crossing outside CI
     - Not run yet. The larger bleed and the smaller series drop both move this crossing the right
       way. It is listed as pending (crossings).
     - To be recorded before the corners close.
   * - C1
     - Diode loads cannot give a gain of 3 at the output level that margin-low needs. With pair and
       diodes at equal current the gain is the ratio of their gm/Id, which at 125 C forces a diode
       overdrive that lifts the output above the pair's drain room.
     - misses trip_margin_low
     - Matched NMOS sinks (w=10.5 l=4) beside lvt diode loads carry 7/8 of each branch. Three
       quarters, as first suggested, still gave a gain of 1.7 at ff_hot with 0.08 V in (a DC check
       without the kit's start-up settings). The sink
       offset is inside offset_sigma.
     - Project rows preamp_gain_margin_low, preamp_gain_normal and preamp_gain_margin_high (gain at
       least 3) at every corner, and trip_margin_low with 40 samples.
   * - C2
     - Access and t_AS budgeted in normal mode, while margin-high must settle SNF to 0.47 V after a
       200 Ohm read, about 2.8 times as long.
     - wrong published t_AS
     - The access bench searches one setup for all its reads, which cover every setting in both data
       directions, after row and column changes and after MARGIN changes, so the printed t_as_ns and
       t_access_ns are the worst of them.
     - access_time and access_time_fast at every corner.
   * - C3
     - The sequencer returns only a pass flag and the first failing address, so a scan with a second
       misread bit, or one that stops at the first failure, looks like a correct scan.
     - misses model_scan and row_scan
     - Not built yet. The sequencer's description carries the rule: after each scan, repeat it with
       the reported bit's expected value inverted, and count a pass over all 64 addresses as the
       second check of that setting.
     - Pending with the sequencer (sequencer, scan_second_check).

Design review
=============

The plan was reviewed before the first circuit, and a second review of the plan and the
specification followed. The first cut was then reviewed block by block with its crossings run (D1
to D7), and the plan of the drawn-core and model stages was read against the sign-off tool's
manual (F1 to F5; F2 and F3 belong to the model stage). The model, the sequencer and the row scan
were worked through in the same way (S1 to S6). Each finding is worked through a concrete case. The table keeps the
failing case, its severity, what the design does about it and the test or run that covers it.
Figures in the last column come from the runs named there.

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
     - Run, and mended as D1. It is kept as two project rows.
     - trip_margin_high_res_high_hot and fuse_voltage_res_high_hot, and the crossing record.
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
     - Each scan that reports a failure is repeated with the reported bit's expected value
       inverted, and a pass over all 64 addresses is the second check of that setting. The
       testbenches run that program, so four checks are counted, two at each margin setting.
     - model_scan on the model and row_scan on transistors (expectations_met, 4 checks).
   * - D1
     - ss, res high, 1.62 V, 125 C: 29 of 40 margin-high samples tripped above 5 kOhm and the open
       fuse sat at 0.618 V. The reference branch itself sat at the clamp ceiling, so the trip
       followed the clamps, not the tap.
     - misses trip_margin_high and fuse_voltage at a crossing
     - Mirror 200 uA against a 102 uA bleed, 2.5 extra bleed units on the reference side at
       margin-high (trip centred at about 0.86 of the tap), switches twice as wide, a clamp gate
       from a replica stack that copies the reference path with Rclamp at 4 times the high tap,
       8 pF on VCLAMP. The window budget and the attempts are in the margin-high window note; the
       extracted core's tail at this corner in the failure note on the margin-high tail.
     - Project rows trip_margin_high_res_high_hot (40 samples), fuse_voltage_res_high_hot and
       fuse_voltage_res_high_hot_high_supply at ss_cold with temp 125 (the last at 1.98 V).
   * - D2
     - ff, 1.62 V, 125 C: preamp gain 2.07 at margin-low. The pair keeps only about 0.18 V of VSD
       and leaves saturation, because its source follows the input while the diode loads hold the
       output near 0.49 V.
     - misses an own row at a crossing
     - A cross-coupled lvt pair at half the diode width in parallel with the diode loads cancels
       half of their conductance and doubles the gain. Wider diodes and longer pairs were tried
       first and lost more gain elsewhere than they gained there.
     - Project row preamp_gain_margin_low_fast_low_supply (ff_hot at 1.62 V), and the other three
       gain rows.
   * - D3
     - ff_hot: access 21.9 ns, of which 18.9 ns was the latch resolving an input that the barely met
       setup left it.
     - wrong figure
     - Access is the least setup + clock-to-DOUT over the clock placements tried: every passing
       setup of the search and three later ones (1, 3 and 8 ns after the least). t_AS and t_CQ are
       printed at that placement, and t_as_min_ns beside them.
     - access_time and access_time_fast; known-answer tests of the choice (the least sum is neither
       the least setup nor the least clock-to-DOUT, both orders, a twice-as-slow latch, a missing
       clock-to-DOUT).
   * - D4
     - The offset at 0.08 V was 2.66 mV at ff_hot, from one run by hand.
     - unguarded figure near its limit
     - Now a row. With the doubled preamp gain the latch's share fell.
     - Project row offset_sigma_margin_levels, 40 samples at 0.08 V and 0.47 V at every corner.
   * - D5
     - The sizer scored tt only, and its optimum widened the margin-high spread at sf_hot.
     - sizer blind to the worst corner
     - Constraints on the margin-high trip and the fuse voltage at sf_hot and at the res-high,
       125 C crossing, scored in both stages: the layout stage runs the same corner decks on the
       extracted candidates, and ip/ holds the extracted optimum.
     - sizing/results.csv and sizing/results_layout.csv (sizing record).
   * - D6
     - pytest skipped the ngspice tests when ngspice was missing.
     - a check that can't run passed
     - The skip marks are gone, and a test fails when ngspice or the kit is missing.
     - tests/test_tools.py and the measurement tests.
   * - D7
     - read_control, row_driver and column_mux were taken over without a designer's read.
     - unreviewed blocks
     - Read. The decode and enables are as the ports table says; the select, word-line and column
       drivers were doubled with the switches they drive. The column selects break before they
       make by skewed drivers only, with 40 to 80 ps to spare (waveform in column_bbm.png, ss_cold
       and ff_hot), so the margin is thin but held.
     - Project row column_break_before_make at every corner.
   * - D8
     - ss, res low, 1.62 V, -40 C (crossing ss_res_low): the margin-high trip is 2910 Ohm without
       mismatch after the centring moved to 0.86 of the tap for D1.
     - misses a row at a crossing that no locked corner reaches
     - Not mended. The tap spans about 3.40 to 4.9 kOhm between this crossing and the res-high
       125 C one, and one fixed reference-current ratio places both ends; the ratio keeps the
       res-high project row with mismatch. A centring that tracks the poly is the way to hold both.
     - signoff/pending (margin_high_crossing_ss_res_low), the crossing record and the margin-high
       window note.
   * - F1
     - A drawn block is simulated from its extraction, so the bleed fault that edited only its
       schematic changed nothing that was simulated, and after the redesign the patch no longer
       applied.
     - broke the faults check
     - The fault now ties the fuse-side bleed's drain to VSS in the schematic and in the layout
       script alike (LVS still matches), and its entry rebuilds the layout.
     - signoff's faults check on fuse_voltage.
   * - F2
     - The suggested logic fault, the first failing address overwritten by later failures, is
       invisible to model_scan, whose map fails exactly one bit at each setting.
     - a fault that cannot be caught
     - The planted logic fault latches the failing address one read late, so the reported address
       is off by one and the first check of each setting fails.
     - signoff's faults check on model_scan (tests/faults/fail_address_off_by_one.patch).
   * - F3
     - The suggested model-moving fault, one mirror finger short, moves the trip by about 5%. That
       flips no weak bit and shows in the model and the transistors alike.
     - a fault that cannot be caught
     - The planted circuit fault reads the MARGIN bits in the wrong order in read_control, which
       stays schematic. The model's characterisation drives read_control's MARGIN pins, so the
       model takes the 4 kOhm tap at margin-low, and the margin-low scan reports the 2.5 kOhm bit.
     - signoff's faults check on model_scan (tests/faults/margin_decode_swap.patch).
   * - S1
     - The sequencer drops the strobe at the edge that places the next address, while the macro
       asks for A to change only while CLK is low. Both pins are driven through 500 Ohm with
       0.2 ns edges.
     - risk to every scanned read
     - None needed. DOUT is sampled at that edge, before either pin moves, and the SR latch holds
       DOUT once the StrongARM resets, so a sense node moving after CLK falls cannot reach it.
     - row_scan on transistors (4 checks over 256 reads of 60 ns).
   * - S2
     - The sequencer compares dout with != so that it synthesises. An unknown dout then counts as
       a match, and a read whose timing is broken passes silently.
     - a broken read scans as a pass
     - The model puts out X on a read that breaks t_EN or t_AS, and the model_scan testbench
       counts unknown samples itself. A check with one unknown sample is not met.
     - a test of model_scan on a stand-in model with the sequencer's T_AS cut to 1 cycle, which
       meets no check.
   * - S3
     - The row scan's first cut fed the sequencer's clock through a two-threshold bridge. Each
       edge passed through X and Verilog took it as two rising edges, so the first strobe came
       after 585 ns instead of 1.04 us.
     - misses row_scan
     - One threshold at half the supply for every input bridge, and every vector packed in node
       order, because d_cosim maps the first node to the most significant bit (failure note on
       the sequencer stepping twice a clock).
     - row_scan, whose checks need the reported addresses 5 and 12.
   * - S4
     - The sequencer drops RDEN between scans, and the macro opens its IBIAS pin in standby. A
       fixed 10 uA sink into 20 MOhm would pull the pin towards -200 V.
     - breaks the row scan's bias
     - The row scan's bias sink follows the RDEN pin, as a tester's sink would.
     - row_scan.
   * - S5
     - The model-moving fault put the margin-low tap 8 times from where the characterisation
       first placed its loads. The fit there ran out of current and the characterisation stopped,
       and a crash is no catch.
     - broke the faults check
     - Loads are scaled to the reference level where the fit cannot be carried there (failure
       note on the characterisation under a decode slip).
     - signoff's faults check on model_scan, and a characterisation test on a source that
       flattens between the levels.
   * - S6
     - CPU time of the longest new run. The row scan is the whole circuit for 20 us with a
       100 MHz digital clock through d_cosim.
     - risk to the CI time
     - One run at tt, as the row asks. It took 4.8 CPU-minutes, less than the slowest access
       search (5.2 minutes at sf_hot). The model benches take about 30 CPU-seconds each and the
       flow about 1.5.
     - CI wall time, recorded with the landing.
   * - F4
     - signoff extract refuses a layout whose sizes differ from its configuration's schematic, and
       parallel workers share its default output folders.
     - blocked the layout stage
     - Each candidate of the layout stage has its own schematic and layout under build/, named
       through [vars] in a sizing configuration outside signoff/, and each worker its own folders.
     - sizing/results_layout.csv.
   * - F5
     - The trip searches quit when they did not bracket, so a trip beyond 3 to 5 kOhm gave no
       figure at all.
     - no best figure for pending or the sizer
     - The searches span 0.4 to 2.5 times the tap with 10 or 11 halvings (about 4 Ohm, 1 Ohm at
       margin-low) and always print trip_ohm. A trip beyond the span prints the span's edge, which
       lies beyond the limit on that side, and inverted reads stop the run.
     - Every trip row and both crossing rows; known-answer tests of the search (a trip at a known
       resistance within one step, twice as high, the margin-low step, both out-of-range edges,
       inverted reads and a missing DOUT fail) in tests/test_trip_search.py.

Review of the built design
--------------------------

Once the design was built and signed off, we read it again as a whole, the RTL and the documents
included. The table has the same columns as the one above.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - ss and fs with res low at 1.62 V and -40 C (crossings ss_res_low and fs_res_low): the
       margin-high trip was 2910 and 2857 Ohm without mismatch, and 32 of 40 samples at ss were
       under 3 kOhm. One fixed reference ratio cannot hold both ends of the tap's spread.
     - misses trip_margin_high at crossings
     - Mended by a centring current from a bias-fed splitter (margin-high window note). Without
       mismatch the trip is now 3682 Ohm at ss_res_low and 3719 Ohm at fs_res_low, and
       their 40 samples span 3563 to 3866 and 3591 to 3915 Ohm, more than 10 sigma from 3 kOhm
       (extracted core).
     - make margin-high-crossings (40 samples at every crossing, extracted core, recorded in the
       margin-high window note), the crossings record, and the locked trip_margin_high rows.
   * - B2
     - ss, res high, 1.98 V, 125 C, open fuse with mismatch: 0.5553 to 0.6008 V over 40 samples.
       VCLAMP sigma about 12 mV, from the mirror's input device (2 units) against the clamp bias
       source (5 units) times Rclamp.
     - misses fuse_voltage at a crossing with mismatch
     - Partly mended. The ceiling now follows the margin-high sense level through temperature, so
       it needs less step at 125 C, and the open fuse there spans 0.527 to 0.578 V over 40
       samples at 1.98 V (CI run of commit 8c05116). VCLAMP sigma is still
       13 to 14 mV, not the 3 mV aimed at. Most of it comes from the mirror's input device, which
       every branch shares, so it acts as an IBIAS error of about 2.5% and is not reached by
       resizing the clamp-gate generator alone. At ss, res high, 1.98 V, -40 C, now the tightest
       crossing, the 40 samples reach 0.605 V, 4 of 40 over the limit (same run).
     - fuse_voltage_res_high_hot_high_supply and fuse_voltage_slow_cold_high_supply_samples, 40
       samples each; the second is in signoff/pending.
   * - B3
     - ss, res high, 1.62 V, 125 C, margin-high, first strobe exactly t_EN after RDEN. VCLAMP was
       still 54 mV under its level and SNR 8 mV, and both settle into a tenth of the signal of a
       fuse 3% off the trip only after 1.85 and 1.21 us (2.28 and 2.22 us at -40 C). The wake_up
       row times only the normal reference.
     - misses t_EN at margin-high
     - The datasheet gives margin-high reads their own t_EN of 3 us. The clamp gate settles in
       1464 ns at ss_cold, 1894 ns at 125 C and 2180 ns at 125 C with 8 uA,
       extracted with Cclamp at 4 pF. A start-up copy of the clamp-gate
       generator was tried and not taken, because it followed the mirror's start-up overshoot and
       put an open fuse at 0.657 V (failure note on first-read settling).
     - first_read_margin_high and wake_up rows on VCLAMP and on the margin-high reference at
       ss_cold and at 125 C, and first_read_margin_high_low_bias at 8 uA (first_read bench).
   * - B4
     - DOUT unknown during a scan. dout != expected is X, the failure branch is not taken and PASS
       stays 1.
     - a broken part scans as a pass
     - The comparison is now !==, so an unknown DOUT counts as a failure. Synthesis gives the same
       cell counts as before, and the flow the same slacks.
     - test_unknown_dout_fails_the_scan, with DOUT driven X at address 37 in one scan and Z at
       address 20 in another, both of which end with PASS low at that address.
   * - B5
     - IBIAS is a current from the microcontroller, not an exact 10 uA. With the design of commit
       cc60e29 the open fuse at ss, res high, 1.98 V, 125 C was 0.477, 0.584 and 0.692 V at 8, 10
       and 12 uA, while the margin-high trip barely moved (2902 to 2919 Ohm at ss_res_low).
     - a row that depends on an unstated pin tolerance
     - The datasheet states 8 to 12 uA. Every trip, gain and first-read row holds over it. The
       open fuse at 12 uA does not, because the margin-high sense level itself follows IBIAS
       (margin-high window note).
     - trip_margin_high_low_bias, trip_margin_high_high_bias, trip_normal_bias_range,
       trip_margin_low_bias_range, preamp_gain_margin_low_high_bias, fuse_voltage_low_bias and
       first_read_margin_high_low_bias; fuse_voltage_high_bias in signoff/pending.
   * - B6
     - The datasheet gave ff_hot as ff, 1.62 V, 125 C and took t_AS and t_CQ from different runs
       without saying so. The old centring unit sat outside the bleeds' ABBA row at another finger
       width.
     - wrong published conditions, a device outside its matched row
     - The corner list is corrected, and each timing figure names its run and corner. The old
       centring unit is gone. Its successors are drawn matched: the splitter diode, the centring
       sink and the ceiling's copy share one row of w=5 l=1 fingers with dummies and one centroid,
       and the sources are mirror fingers. bias_mirror passes DRC and LVS, with i_snf 108.565 uA at
       tt before and after (extracted) and its area from 15483 to 21622 um2.
     - datasheet; signoff/bias_mirror.toml
   * - B7
     - Datasheet: timing from the access bench's reads alone, a DOUT hold, 4 us and 8 pF for
       margin-high t_EN, standby's sink, the IBIAS pin voltage, rows met without poly ends.
     - wrong published figures
     - Corrected; stretch rows missed.
     - datasheet; signoff/pending

The drawn macro
---------------

The periphery and the macro's top level were read against the plan's layout budgets. The two
read branches' wiring was worked out by hand from the drawn layouts, because signoff extracts
capacitance only, and checked against Magic's resistance extraction of ref_select.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - ref_select's reference branch had 77.0, 75.0 and 92.0 Ohm of wiring from SNR to its taps
       (single via1 cuts, 0.3 um straps), against 5.0 to 5.5 Ohm in the fuse branch: the normal
       trip about 3.5% high in silicon, unseen by the capacitance extraction.
     - misses the 5 Ohm wiring budget
     - Via columns on every strip, plate nodes and third metal runs: 3.94 to 4.09 Ohm with the
       macro's routes; the branches differ by 1.8 to 2.6 Ohm (failure note on the replica wiring).
     - wiring resistance note, a hand calculation checked against Magic's resistance extraction
   * - M2
     - The ends of every poly segment (licon rows, plain poly beyond the body) and the links
       between segments add about 34% to every reference tap: 2802.7 Ohm for the 2 kOhm tap at tt
       on the resistance extraction. bias_mirror's Rclamp and Rspl are built alike.
     - every trip and the clamp ceiling a third high in silicon
     - Not mended yet: unit segments whose body and ends give the unit's value, with the
       margin-high centring and the clamp ceiling centred again (failure note on the reference
       taps).
     - r_nom_drawn in signoff/ref_select_drawn.toml, listed in signoff/pending
   * - M3
     - SNF and SNR between the blocks: unequal routes would add their difference to the trip.
     - a trip error unseen by the capacitance extraction
     - One layer, width, length and count of cuts (metal4, 2 um, 119.36 um, 10 via3 cuts at each
       end); 0.04 Ohm apart by hand.
     - wiring resistance note; efuse_macro's LVS and its read on the whole extraction

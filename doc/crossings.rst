Crossings record
================

Each block's shortest bench was run once, without mismatch, at the crossings of the
specification's ranges that the five locked corners do not reach. The corners are defined in
crossings/efuse_read.toml, which includes signoff/efuse_read.toml, and ``make crossings`` runs
crossings/run.py, which calls ``signoff sim`` once a bench and corner. The drawn core
(bias_mirror, ref_select, preamp, sense_latch) is simulated from its extraction and the other
blocks from their schematics. All figures below are from that run on the work tree of commit 35f6893 (the design
that CI signs off, with the drawn blocks' extractions merged by finger as in the CI run); where a bench prints one of its rows' ``at`` variants, those figures are in the
notes.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Devices
     - Supply
     - Temperature
     - Poly and MIM
   * - ss_cold_high_vdd
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ff_res_high
     - ff
     - 1.62 V
     - 125 C
     - high
   * - ss_res_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_res_high_hot
     - ss
     - 1.62 V
     - 125 C
     - high

.. list-table:: Figures
   :header-rows: 1

   * - Bench and figure
     - ss_cold_high_vdd
     - ff_hot_low_vdd
     - ff_res_high
     - ss_res_low
     - ss_res_high_hot
   * - trip_normal (Ohm, 1000 to 4000)
     - 2201
     - 1901
     - 2508
     - 1668
     - 2562
   * - trip_low (Ohm, 300 to 800)
     - 547
     - 491
     - 642
     - 413
     - 641
   * - trip_high (Ohm, 3000 to 5000)
     - 3846
     - 3308
     - 4354
     - 2910 (miss)
     - 4444
   * - fuse_voltage (V, at most 0.6)
     - 0.496
     - 0.443
     - 0.561
     - 0.388
     - 0.572
   * - preamp_gain, gain_low (at least 3)
     - 10.7
     - 3.82
     - 3.82
     - 10.3
     - 7.61
   * - column_bbm (ns, at least 0)
     - 0.04
     - 0.08
     - 0.08
     - 0.08
     - 0.12
   * - ref_select_alone, r_nom_ohm (block row 1700 to 2600)
     - 2270
     - 2008
     - 2623
     - 1752
     - 2701
   * - sense_latch_alone, t_cq_ns (at most 25)
     - 3.40
     - 3.00
     - 3.00
     - 3.70
     - 3.45
   * - bias_mirror_alone, i_snf_ua (90 to 110)
     - 109.0
     - 108.2
     - 108.2
     - 108.4
     - 109.0
   * - access, t_access_ns (at most 40; stretch 20)
     - 12.9
     - 11.4
     - 14.1
     - 12.6
     - 15.6
   * - access, t_en_ns (wake-up, project row at most 1000)
     - 774
     - 688
     - 738
     - 651
     - 762

The preamp's own configuration judges the same preamp_gain bench, so it has no row of its own
here. Figures of the run before the margin-high centring change (commit f146ce2, fingers not
merged) are in the git history of this record; the trip_high and fuse_voltage figures moved with
that change, the others by no more than a search step or 1%.

Notes and misses:

- fuse_voltage at ss_cold_high_vdd first gave 0.620 V, a word line edge coupled into an unselected
  1 MOhm fuse (failure note on bit-line coupling). Mended with bit-line holds; kept as the project
  row fuse_voltage_slow_cold_high_supply.
- The same bench's variant at ss, res high, 1.98 V, 125 C gave 0.614 V before the centring change
  (0.585 V at 1.62 V). With Rclamp at 32 tap units it gives 0.584 V (CI run of commit 35f6893); it is
  kept as the project row fuse_voltage_res_high_hot_high_supply. The 12 mV step from 1.62 to 1.98 V
  was not analysed further.
- trip_high at ss_res_high_hot is 4444 Ohm without mismatch; with 40 samples (the project row
  trip_margin_high_res_high_hot in the CI run) it spans 4330 to 4596 Ohm.
- Miss: trip_high at ss_res_low is 2910 Ohm without mismatch, 90 Ohm under the limit. Before the
  centring change it was 3083 Ohm (3005 to 3210 Ohm with 40 samples, on commit 8ce9d92), while the
  res-high 125 C crossing missed. The 4 kOhm tap spans about 3.40 to 4.9 kOhm between these two
  crossings, and one fixed reference-current ratio cannot keep both inside the window with room for
  mismatch (margin-high window note). No locked corner with ``at`` reaches ss with res low, so the
  miss is listed in signoff/pending (margin_high_crossing_ss_res_low) and not kept as a row.
- ref_select's own row (r_nom 1700 to 2600 Ohm, chosen for the locked corners) is exceeded at the
  two res-high hot crossings (2623 and 2701 Ohm). That is the poly's own spread at res high and
  125 C; the specification's row there, trip_normal, holds (2508 and 2562 Ohm). Listed in
  signoff/pending as ref_select_crossing.
- The preamp's margin-low gain is least at ff, 1.62 V, 125 C (3.82), the case of design review
  D2, kept as the project row preamp_gain_margin_low_fast_low_supply.
- The column selects break before make with 40 ps to spare at ss, 1.98 V, -40 C, the least of all
  crossings. It is held by the project row column_break_before_make at the locked corners.

Crossings record
================

Each block's shortest bench was run once, without mismatch, at the crossings of the
specification's ranges that the five locked corners do not reach. The corners are defined in
crossings/efuse_read.toml, which includes signoff/efuse_read.toml, and ``make crossings`` runs
crossings/run.py, which calls ``signoff sim`` once a bench and corner. The drawn core
(bias_mirror, ref_select, preamp, sense_latch) is simulated from its extraction and the other
blocks from their schematics. All figures below are from that run on commit f146ce2, the design
that CI signs off; where a bench prints one of its rows' ``at`` variants, those figures are in the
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
     - 2205
     - 1901
     - 2504
     - 1672
     - 2562
   * - trip_low (Ohm, 300 to 800)
     - 550
     - 490
     - 641
     - 417
     - 641
   * - trip_high (Ohm, 3000 to 5000)
     - 4075
     - 3501
     - 4617
     - 3083
     - 4711
   * - fuse_voltage (V, at most 0.6)
     - 0.522
     - 0.467
     - 0.582
     - 0.408
     - 0.585
   * - preamp_gain, gain_low (at least 3)
     - 10.6
     - 3.86
     - 3.86
     - 10.2
     - 7.60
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
     - 2702
   * - preamp_alone, gain_low (at least 3)
     - 10.6
     - 3.86
     - 3.86
     - 10.2
     - 7.60
   * - sense_latch_alone, t_cq_ns (at most 25)
     - 3.40
     - 3.00
     - 3.00
     - 3.70
     - 3.45
   * - bias_mirror_alone, i_snf_ua (90 to 110)
     - 109.9
     - 108.8
     - 108.8
     - 108.5
     - 109.5
   * - access, t_access_ns (at most 40; stretch 20)
     - 13.7
     - 12.1
     - 15.7
     - 12.5
     - 17.2
   * - access, t_en_ns (wake-up, project row at most 1000)
     - 867
     - 805
     - 818
     - 745
     - 836

Notes and misses:

- fuse_voltage at ss_cold_high_vdd first gave 0.620 V, a word line edge coupled into an unselected
  1 MOhm fuse (failure note on bit-line coupling). Mended with bit-line holds; kept as the project
  row fuse_voltage_slow_cold_high_supply.
- The same bench's variant at ss, res high, 1.98 V, 125 C gives 0.614 V, against 0.585 V at 1.62 V.
  It is kept as the project row fuse_voltage_res_high_hot_high_supply and listed unmet in
  signoff/pending. At ff, res high, 1.98 V, 125 C it gives 0.596 V.
- trip_high at ss_res_high_hot is 4711 Ohm without mismatch. With 40 samples (the project row
  trip_margin_high_res_high_hot in the CI run) one sample tripped at 5076 Ohm; that row is pending.
- trip_high at ss_res_low is 3083 Ohm without mismatch, 83 Ohm above the limit. With 40 samples
  (signoff sim crossings/efuse_read.toml trip_high --corner ss_res_low, on commit 8ce9d92, before the
  sizer's optimum) it spanned 3005 to 3210 Ohm, so the margin-high window is used at both ends: the
  trip is centred between this crossing and ss_res_high_hot. No locked corner with ``at`` reaches
  ss with res low, so this is recorded here and not kept as a row.
- ref_select's own row (r_nom 1700 to 2600 Ohm, chosen for the locked corners) is exceeded at the
  two res-high hot crossings (2623 and 2702 Ohm). That is the poly's own spread at res high and
  125 C; the specification's row there, trip_normal, holds (2504 and 2562 Ohm). Listed in
  signoff/pending as ref_select_crossing.
- The preamp's margin-low gain is least at ff, 1.62 V, 125 C (3.86, with 0.21 V of pair VSD),
  the case of design review D2, kept as the project row preamp_gain_margin_low_fast_low_supply.
- The column selects break before make with 40 ps to spare at ss, 1.98 V, -40 C, the least of all
  crossings. It is held by the project row column_break_before_make at the locked corners.

Crossings record
================

Each block's shortest bench was run once, without mismatch, at the crossings of the
specification's ranges that the five locked corners do not reach. The corners are defined in
crossings/efuse_read.toml, which includes signoff/efuse_read.toml, and ``make crossings`` runs
crossings/run.py, which calls ``signoff sim`` once a bench and corner. The margin trips run from
plain copies of their benches (trip_low_plain, trip_high_plain), because every margin-trip row
without an ``at`` variant takes samples. The drawn core (bias_mirror, ref_select, preamp,
sense_latch) is simulated from its extraction and the other blocks from their schematics. The
figures below are from crossings/run.py on the work tree of commit 8c05116 with the layout of that
commit, except where a cell says otherwise. A bench whose rows include an ``at`` variant that misses
(the 12 uA fuse voltage, listed in signoff/pending) is marked FAILED by the script, and its plain
figure is the one given here.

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
   * - fs_res_low
     - fs
     - 1.62 V
     - -40 C
     - low

.. list-table:: Figures
   :header-rows: 1

   * - Bench and figure
     - ss_cold_high_vdd
     - ff_hot_low_vdd
     - ff_res_high
     - ss_res_low
     - fs_res_low
     - ss_res_high_hot
   * - trip_normal (Ohm, 1000 to 4000)
     - 2201
     - 1905
     - 2517
     - 1663
     - 1647
     - 2558
   * - trip_low_plain (Ohm, 300 to 800)
     - 548
     - 493
     - 646
     - 414
     - 408
     - 641
   * - trip_high_plain (Ohm, 3000 to 5000)
     - 4375
     - 3595
     - 4326
     - 3682
     - 3719
     - 4444
   * - fuse_voltage (V, at most 0.6)
     - 0.585
     - 0.486
     - 0.533
     - 0.532
     - 0.534
     - 0.545
   * - preamp_gain, gain_low (at least 3)
     - 10.7
     - 3.82
     - 3.82
     - 10.3
     - 7.57
     - 7.61
   * - column_bbm (ns, at least 0)
     - 0.04
     - 0.08
     - 0.08
     - 0.08
     - 0.08
     - 0.12
   * - ref_select_alone, r_nom_ohm (block row 1700 to 2600)
     - 2270
     - 2008
     - 2623
     - 1752
     - 1723
     - 2701
   * - sense_latch_alone, t_cq_ns (at most 25)
     - 3.40
     - 3.00
     - 3.00
     - 3.70
     - 3.80
     - 3.45
   * - bias_mirror_alone, i_snf_ua (90 to 110)
     - 109.0
     - 108.2
     - 108.2
     - 108.4
     - 104.0
     - 109.0

The preamp's own configuration judges the same preamp_gain bench, so it has no row of its own
here. Figures of earlier designs are in the git history of this record.

Notes and misses:

- The margin-high trip is inside the 3.5 to 4.5 kOhm goal at every crossing without mismatch, from
  3595 Ohm (ff_hot_low_vdd) to 4444 Ohm (ss_res_high_hot). Its 40 samples at every crossing, from
  ``make margin-high-crossings``, are in the margin-high window note, 3481 to 4613 Ohm in all.
- fuse_voltage is highest at ss_cold_high_vdd, 0.585 V, now that the clamp ceiling follows the
  margin-high sense level. The project row fuse_voltage_slow_cold_high_supply holds it without
  mismatch; with 40 samples it reaches the 0.6 V limit and is listed in signoff/pending
  (fuse_voltage_slow_cold_high_supply_samples).
- The 12 uA variants of fuse_voltage exceed 0.6 V at the res-high crossings (pending,
  fuse_voltage_high_bias), so the script marks those benches FAILED.
- ref_select's own row (r_nom 1700 to 2600 Ohm, chosen for the locked corners) is exceeded at the
  two res-high hot crossings (2623 and 2701 Ohm). That is the poly's own spread at res high and
  125 C; the specification's row there, trip_normal, holds (2517 and 2558 Ohm). Listed in
  signoff/pending as ref_select_crossing.
- The preamp's margin-low gain is least at ff, 1.62 V, 125 C (3.82), the case of design review
  D2, kept as the project row preamp_gain_margin_low_fast_low_supply.
- The column selects break before make with 40 ps to spare at ss, 1.98 V, -40 C, the least of all
  crossings. It is held by the project row column_break_before_make at the locked corners.
- The access bench was not run again at the crossings for this design. At ss_cold its wake-up is
  694 ns at 10 uA and 795 ns at 8 uA, and its access time 13.2 and 16.2 ns (``signoff sim`` of
  access on the extracted core of the design of commit 8c05116); the crossing figures of the
  earlier design (t_EN up to 774 ns, access up to 15.6 ns) are in the git history.

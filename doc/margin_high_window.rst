Margin-high window and the open-fuse ceiling
============================================

The margin-high trip is about k times the 4 kOhm tap, where k is the ratio of the current in the
reference tap to the current in the fuse. The tap with its switches runs from about 3.4 kOhm (res
low, -40 C) to 4.9 kOhm (res high, 125 C), a spread wider than the goal window of 3.5 to 4.5 kOhm.
At one temperature the res spread fits, so k must fall with temperature, from about 1.05 at -40 C
to 0.9 at 125 C.

Centring current
----------------

A splitter in bias_mirror shares 20 uA from the mirror between a wide NMOS diode in weak inversion
(XMspl, 16 fingers of w=5 l=1) and a 44 kOhm resistor of the taps' poly (XRspl). The resistor takes
VGS/R, which falls with temperature and rises at res low, and the diode takes the rest (I_M). At
margin-high the reference side gets a fixed 25 uA source from the mirror and loses a 54-finger copy
of the diode current, so the tap current is about 123 - 3.4 x I_M uA. That extra current is largest
cold and at res low, where the tap is smallest.

Clamp ceiling
-------------

Each clamp is an NMOS source follower with its gate on VCLAMP. Below the ceiling it sits in triode
and the sense node follows I x R. At the ceiling (VCLAMP less the clamp's VGS at the mirror current)
the mirror leaves saturation and the node stops rising, which moves a margin-high trip by hundreds
of Ohm. An open fuse takes the node to VCLAMP less the clamp's VGS at the bleed current, a little
above the ceiling. So the ceiling must clear the margin-high sense level at every corner while the
open fuse stays under 0.6 V.

VCLAMP is the VGS of a replica at the clamp's density plus the replica current times a quarter-size
copy of the reference path's switches and Rclamp (58 tap units, about 29 kOhm). The replica current
is 25 uA less a 14-finger copy of the splitter diode, about the same share of I_M that the reference
tap loses at margin-high. The ceiling therefore follows the margin-high sense level through
temperature as well as through the res corner. At 1.62 V the open fuse sits 48 to 138 mV above the
margin-high sense level at every corner and crossing, least at ss, res high, 125 C (clamp operating
point, schematic). Cclamp is 4 pF, four MIM units of 22.6 um a side, because with the longer Rclamp
8 pF let VCLAMP settle too late for the 1 us t_EN of normal reads at ss_cold (failure note on
first-read settling).

With a ceiling that did not follow the centring (the splitter alone, attempt 3 below), the
margin-high reads at -40 C sat on the ceiling. There the trip moved up by 82 to 156 Ohm against a
run with the ceiling lifted out of the way (fs_res_low 3882 against 3727 Ohm, tt 4038 against
3956 Ohm), and mismatch of VCLAMP became mismatch of the trip: 40 samples at ss_cold spread from
4178 to 5006 Ohm (sigma 173 Ohm) against 4178 to 4600 Ohm (sigma 88 Ohm) with the ceiling lifted.
With the tracking ceiling the same samples span 4182 to 4596 Ohm (sigma 87 Ohm). All of these are
signoff sim runs of trip_high on the schematic.

Bias range
----------

The read currents and the ceiling follow IBIAS, and the ratio k is set by mirror copies, so the
normal and margin-low trips move by less than 0.5% from 8 to 12 uA. The centring term VGS/R does
not scale with IBIAS, so the margin-high trip falls by about 6% from 10 to 12 uA and rises by about
7% at 8 uA. The open fuse rises with IBIAS, because the margin-high sense level of a fuse at the
trip does: at ss, res high, 1.98 V and 125 C it is 0.551 V with 12 uA (clamp operating point,
schematic). An open fuse must sit above that level by the clamp's VGS swing from the mirror current
to the bleed current and by the ceiling's step, so at 12 uA the fuse voltage exceeds 0.6 V. The
12 uA fuse-voltage row is listed in signoff/pending with the attempts below.

Figures
-------

The trips without mismatch come from ``signoff sim crossings/efuse_read.toml trip_high_plain``
at every corner with ``--at ibias=8u,10u,12u``, and the samples at the crossings from ``make
margin-high-crossings``, both on the work tree of commit 8c05116. The samples at the locked
corners come from the trip_margin_high row in the CI run of commit 5387869, whose trip decks give
every node 10 TOhm to ground (failure note on the trip search aborted at fs_cold). The project row
at ss, res high, 1.62 V, 125 C (trip_margin_high_res_high_hot, same run) spans 4272 to 4674 Ohm,
sigma 96 Ohm, another draw of the same corner as ss_res_high_hot below. The sigma distances take
the mean of the 40 samples. Every figure is on the extracted core of the design.

.. list-table:: Margin-high trip (Ohm), extracted core
   :header-rows: 1

   * - Corner
     - 8 uA
     - 10 uA
     - 12 uA
     - 40 samples, 10 uA
     - Sigma to 3 and to 5 kOhm
   * - tt (tt, 1.8 V, 27 C)
     - 4260
     - 3952
     - 3718
     - 3805 to 4079, sigma 64
     - 14.3 and 16.7
   * - ss_cold (ss, res high, 1.62 V, -40 C)
     - 4740
     - 4375
     - 4079
     - 4211 to 4543, sigma 81
     - 16.7 and 8.1
   * - ff_hot (ff, res low, 1.98 V, 125 C)
     - 3837
     - 3591
     - 3403
     - 3476 to 3686, sigma 52
     - 10.8 and 27.3
   * - sf_hot (sf, 1.62 V, 125 C)
     - 4166
     - 3911
     - 3686
     - 3759 to 4034, sigma 67
     - 13.3 and 16.7
   * - fs_cold (fs, 1.62 V, -40 C)
     - 4379
     - 4042
     - 3780
     - 3878 to 4211, sigma 75
     - 13.5 and 13.1
   * - ss_cold_high_vdd (ss, res high, 1.98 V, -40 C)
     - 4727
     - 4375
     - 4112
     - 4190 to 4608, sigma 84
     - 16.3 and 7.6
   * - ff_hot_low_vdd (ff, res low, 1.62 V, 125 C)
     - 3846
     - 3595
     - 3398
     - 3481 to 3727, sigma 55
     - 10.5 and 25.9
   * - ff_res_high (ff, res high, 1.62 V, 125 C)
     - 4621
     - 4326
     - 4092
     - 4174 to 4490, sigma 72
     - 18.1 and 9.7
   * - ss_res_low (ss, res low, 1.62 V, -40 C)
     - 3952
     - 3682
     - 3452
     - 3563 to 3866, sigma 63
     - 10.6 and 21.0
   * - fs_res_low (fs, res low, 1.62 V, -40 C)
     - 3993
     - 3718
     - 3481
     - 3591 to 3915, sigma 67
     - 10.6 and 19.1
   * - ss_res_high_hot (ss, res high, 1.62 V, 125 C)
     - 4748
     - 4444
     - 4227
     - 4268 to 4613, sigma 79
     - 17.9 and 7.4

Without mismatch the trip spans 3591 to 4444 Ohm at 10 uA, inside the goal window, 3399 Ohm (ff,
res low, 1.62 V, 125 C) at 12 uA and 4748 Ohm (ss, res high, 1.62 V, 125 C) at 8 uA.

With every block extracted
--------------------------

With the periphery drawn, every trip deck runs on the extraction of all eight blocks. The samples
at the locked corners come from the trip_margin_high rows in the CI run of commit 283cabc, and
those at the crossings from ``make margin-high-crossings`` on the same commit, 40 samples each at
10 uA. Against the figures above, the ends of the sample ranges move by at most 25 Ohm at the
locked corners and by at most 65 Ohm at the crossings, whose earlier figures came from trip decks
without the shunt to ground. Every corner and crossing keeps more than 6 sigma to both edges of
the window.

.. list-table:: Margin-high trip (Ohm), every block extracted, 40 samples at 10 uA
   :header-rows: 1

   * - Corner
     - 40 samples
     - Sigma
     - Sigma to 3 and to 5 kOhm
   * - tt
     - 3805 to 4079
     - 65
     - 14.2 and 16.6
   * - ss_cold
     - 4207 to 4543
     - 80
     - 16.8 and 8.1
   * - ff_hot
     - 3460 to 3673
     - 53
     - 10.6 and 27.4
   * - sf_hot
     - 3747 to 4059
     - 68
     - 13.1 and 16.4
   * - fs_cold
     - 3878 to 4211
     - 75
     - 13.7 and 13.2
   * - ss, res high, 1.62 V, 125 C (trip_margin_high_res_high_hot)
     - 4239 to 4674
     - 93
     - 15.2 and 6.3
   * - ss_cold_high_vdd
     - 4207 to 4543
     - 81
     - 16.5 and 8.1
   * - ff_hot_low_vdd
     - 3468 to 3686
     - 53
     - 10.8 and 27.2
   * - ff_res_high
     - 4153 to 4444
     - 73
     - 17.7 and 9.6
   * - ss_res_low
     - 3546 to 3813
     - 62
     - 10.6 and 21.5
   * - fs_res_low
     - 3571 to 3870
     - 67
     - 10.4 and 19.4
   * - ss_res_high_hot
     - 4239 to 4674
     - 93
     - 15.2 and 6.3

In the same CI run the bias ends give 4747.9 Ohm (ss_cold, 8 uA, 125 C) and 3398.5 Ohm (ff_hot,
12 uA, 1.98 V). The open fuse over 40 samples at ss, res high, 1.98 V spans 0.528 to 0.580 V at
125 C and 0.551 to 0.606 V at -40 C (4 of 40 over 0.6 V), and with 12 uA it is 0.610 V at 125 C
and 0.624 V at -40 C. Both fuse-voltage rows stay in signoff/pending.

These figures leave out the ends of the poly segments in the taps, Rclamp and Rspl, which add
about a third to each and which no simulation sees yet (failure note on the reference taps).

Attempts
--------

The first two attempts are the earlier design with one fixed ratio, recorded in the sections
further down. All figures are from signoff sim on the schematic without mismatch at 10 uA unless
marked; the variants were edits of ip/bias_mirror.spice in a scratch work tree that were not kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Margin-high trip, 10 uA
     - Open fuse, ss, res high, 1.98 V, 125 C
   * - 1. Fixed ratio 0.86 (commit cc60e29)
     - 2910 Ohm at ss_res_low and 2857 Ohm at fs_res_low (extracted), 4596 Ohm with mismatch at
       ss, res high, 125 C
     - 0.477, 0.584 and 0.692 V at 8, 10 and 12 uA (fuse_voltage bench)
   * - 2. Splitter with 9, 7 and 6 source units against sinks of 380 and 300 fingers
     - over-corrected: about 4.8 kOhm cold and 4.0 kOhm hot with 9 units; 3550 to 4379 Ohm with 5
       units and a 280-finger sink
     - not run
   * - 3. Splitter, 5 source units, 54-finger sink, ceiling unchanged (commit cf48165)
     - 3599 to 4444 Ohm over every corner and crossing, inside the goal, but with the cold reads on
       the ceiling (above)
     - 0.473, 0.579 and 0.685 V at 8, 10 and 12 uA (clamp operating point)
   * - 4. Tracking ceiling, 8-finger copy, Rclamp 42 units (commit 0064c52)
     - 3587 to 4444 Ohm, no read on the ceiling without mismatch; 40 samples at ss_cold 4178 to
       5006 Ohm, one sample over 5 kOhm
     - 0.477, 0.558 and 0.636 V at 8, 10 and 12 uA (fuse_voltage bench); 0.540 to 0.578 V over
       40 samples at 10 uA
   * - 5. Tracking ceiling, 14-finger copy, Rclamp 58 units (the design)
     - 3591 to 4444 Ohm extracted, none on the ceiling; 40 samples at every crossing 3481 to 4613 Ohm (table above)
     - at 1.98 V, 0.507 and 0.609 V at 8 and 12 uA at 125 C, 0.544, 0.585 and 0.623 V at
       8, 10 and 12 uA at -40 C, and over 40 samples at 10 uA 0.527 to 0.578 V at 125 C and
       0.550 to 0.605 V at -40 C (CI run of commit 8c05116)

Other points of the same search, clamp operating point at ss, res high, 1.98 V, 125 C: a 9-finger
copy with 38 units put the ceiling under the margin-high level at 125 C (0.443 V against 0.482 V);
a 16-finger copy with 65 units gave 0.572 V at 12 uA but clipped the 12 uA reference by 20 mV
(0.531 V against 0.551 V) and raised the open fuse at ss, res high, 1.98 V, -40 C to 0.592 V; and
the 14-finger copy with its clamp bias source stripped of the cascode raised the open fuse by 26 to
46 mV at every corner, because the cascode limits that source's current even where it has room, and
it left 25 mV between 1.62 and 1.98 V at 125 C.

What is left
------------

- The open fuse at 12 uA is over 0.6 V at ss, res high, 1.98 V at both temperatures (pending). It
  needs read currents that do not grow with IBIAS, or a smaller margin-high read current with the
  gain and offset rows at the lower sense level run again.
- The ceiling still depends on the supply by 20 to 25 mV between 1.62 and 1.98 V, because the clamp
  bias source and its cascode have only about 0.34 V at 1.62 V and 125 C. So the step that keeps
  the 1.62 V reads off the ceiling with mismatch puts the open fuse at 1.98 V close to 0.6 V, and
  VCLAMP's own sigma of 13 to 14 mV (the mirror's 2-unit input device against the 5-unit clamp bias
  source, now times a 29 kOhm Rclamp) spreads it further.
  At ss, res high, 1.98 V, -40 C the open fuse is 0.585 V without mismatch, and its 40 samples
  reach the 0.6 V limit (pending). Rclamp at 57, 58 and 59 tap units with the 14-finger copy moved
  that crossing's static open fuse from 0.567 to 0.585 V, while 57 units left a tail of trips up to
  4896 Ohm at ss, res high, 1.62 V, 125 C on the schematic (sigma 130 Ohm against 74 Ohm with the
  ceiling lifted).
- The goal of the plan's Stage 4 (3.5 to 4.5 kOhm without mismatch) holds at 10 uA at every
  corner and crossing. At 8 uA the trip reaches 4748 Ohm and at 12 uA it falls to 3399 Ohm without
  mismatch, inside the specification's 3 to 5 kOhm.

Earlier design: one fixed ratio
-------------------------------

The margin-high trip and the open-fuse voltage share one clamp ceiling. Each clamp is an NMOS
source follower whose gate is VCLAMP. Below the ceiling the clamp sits in triode, its mirror stays
saturated, and the sense node follows I x R exactly. At the ceiling (VCLAMP less the clamp's VGS at
the mirror current) the mirror leaves saturation and the node stops rising. An open fuse takes the
node to VCLAMP less the clamp's VGS at the bleed current, a little above the ceiling.

The window is worst at ss, res high, 1.62 V and 125 C. There the 4 kOhm tap with its switches is
about 5.1 kOhm, so the margin-high sense level is highest, while the 0.6 V fuse limit is absolute.
Three terms must fit between that level and 0.6 V:

- the ceiling's step above the sense level, which keeps both clamps in triode at the trip (a ceiling
  that a sample crosses moves its trip by hundreds of Ohm);
- the clamp's VGS swing from the mirror current to the bleed current, which is the open fuse's
  step above the ceiling;
- the kick that a column change from an intact to an open fuse gives VCLAMP through the clamp's
  gate capacitance.

Budget. The first column is from signoff sim on the landed first cut (schematic). The second is
the design now, at that crossing without mismatch on the extracted core: operating points of the
trip_high deck at the trip, at 4.7 and 4.9 kOhm and with the fuse open, and the fuse_voltage
bench of the CI run of commit 35f6893.

.. list-table::
   :header-rows: 1

   * - Term
     - First cut
     - Now
     - How
   * - Margin-high sense level at the trip
     - 0.535 V
     - 0.491 V
     - the reference side gets 2.5 more bleed units at margin-high, so the trip sits at about 0.86
       of the tap and is centred in its window; switches twice as wide
   * - Ceiling above the sense level
     - below it (REF_D at 1.31 V)
     - about 36 mV (the fuse branch leaves I x R near 0.527 V)
     - VCLAMP from a replica stack with a quarter-size copy of the reference path's switches and
       Rclamp of the taps' poly at 4 times the high tap (32 tap units), so the ceiling follows
       the path
   * - Open fuse above the ceiling (DC)
     - 82 mV
     - 40 mV (0.567 V)
     - mirror 200 uA against a 102 uA bleed (2:1) instead of 150 against 51 uA (3:1), clamps
       w=96 l=0.35 near weak inversion
   * - Column-change kick
     - about 10 mV
     - about 5 mV
     - 8 pF of MIM on VCLAMP instead of 4 pF
   * - Largest fuse voltage in the fuse_voltage bench
     - 0.618 V
     - 0.572 V (0.584 V at 1.98 V)
     -

Attempts, each at ss, res high, 1.62 V and 125 C, 40 samples for the trip. The first four are
schematic, from signoff sim on variant netlists in a scratch configuration under build/ that was
not committed; the last three are extracted:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Margin-high trip
     - Fuse voltage
   * - First cut (150 / 51 uA, w=32 clamps, ceiling from 25 uA x 18.5 kOhm)
     - 4777 to 5683 Ohm, sigma 187 Ohm (the wider search)
     - 0.618 V
   * - 200 / 102 uA, w=128 clamps, 1 centring unit, replica stack, Rclamp l=700, 4 pF
     - 4719 to 4969 Ohm, sigma 61 Ohm
     - 0.621 V
   * - the same with 1.5 centring units and Rclamp l=680
     - 4567 to 4805 Ohm, sigma 58 Ohm
     - 0.609 V
   * - the same with 8 pF on VCLAMP
     - 4567 to 4805 Ohm, sigma 58 Ohm
     - 0.599 V
   * - bleed units at W/L 4, the first sizer's optimum (mirror L 1.25, clamps w=96 l=0.35),
       bit-line holds; CI run of commit f146ce2
     - 4617 to 5076 Ohm, one sample over 5 kOhm
     - 0.585 V
   * - the same with 2.5 centring units and Rclamp at 32 tap units (645 um); signoff sim on the
       work tree (fingers not merged)
     - 4321 to 4777 Ohm, sigma 80 Ohm
     - 0.564 V (0.582 V at 1.98 V)
   * - the design: the same with the second sizer's optimum (mirror L 1); CI run of commit
       35f6893
     - 4330 to 4596 Ohm
     - 0.572 V (0.584 V at 1.98 V)

Over the five locked corners the margin-high trip of the CI run spans 3152 Ohm (fs_cold, sample
40) to 3997 Ohm, so the window keeps 152 Ohm at its low edge and 404 Ohm at its high edge (at the
crossing), and the fuse voltage keeps 16 mV at the crossing at 1.98 V. The crossing rows are kept
as project rows (trip_margin_high_res_high_hot, fuse_voltage_res_high_hot and
fuse_voltage_res_high_hot_high_supply).

Two attempts were dropped. Rclamp l=650 with 8 pF and 1.5 centring units gave 0.581 V but let the
ceiling cross the sense level in some samples (up to 5240 Ohm). An lvt shunt that pulls an open
sense node down once the clamp drain rises gave 0.580 V in DC but 0.613 V in the bench, and it
would have added a feedback loop with its own stability row. The 2.5 centring units buy the
ceiling room that allowed the shorter Rclamp; by the current ratio a third unit would move
the fs_cold edge to about 3030 Ohm, 30 Ohm inside the window.

The other end of the window is the crossing of ss devices with res low at -40 C (ss_res_low in the
crossings record), which no locked corner reaches. There the 4 kOhm tap is about 3.40 kOhm
(operating point of the trip_high deck: 0.312 V across the tap at the trip, with the fuse branch
at 106.6 uA and the reference at 0.86 of it), against about 4.9 kOhm at res high and 125 C. That
ratio of 1.44 leaves the 3 to 5 kOhm window (1.67) only 8% a side for mismatch and placement, and
one fixed reference-current ratio places both ends: at 0.86 the margin-high trip there is 2910 Ohm
without mismatch, under the 3 kOhm limit, while the ratio of 0.91 before gave 3083 Ohm there and
the miss at the res-high end. The design keeps the ratio that holds the res-high 125 C project row
with mismatch, and the ss, res-low miss is listed in signoff/pending. Holding both ends needs a
centring current that tracks the poly, larger at res high and hot than at res low and cold, so the
margin-high trip follows the tap by less than its full spread.

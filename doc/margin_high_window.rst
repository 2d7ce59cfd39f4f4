Margin-high window and the open-fuse ceiling
============================================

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

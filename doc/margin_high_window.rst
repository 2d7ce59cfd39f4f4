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

Budget (schematic, from DC sweeps with the kit's HSPICE behaviour and from signoff sim at the crossing,
run on variant netlists in a scratch configuration under build/ that was not committed; the last
row of the attempts table is the CI run):

.. list-table::
   :header-rows: 1

   * - Term
     - First cut
     - Now
     - How
   * - Margin-high sense level at the trip
     - 0.535 V
     - 0.518 V
     - the reference side gets 1.5 more bleed units at margin-high, so the trip sits at about 0.91
       of the tap and is centred in its window; switches twice as wide
   * - Ceiling above the sense level
     - below it (REF_D at 1.31 V)
     - 22 mV
     - VCLAMP from a replica stack with a quarter-size copy of the reference path's switches and
       Rclamp of the taps' poly at 4.2 times the high tap, so the ceiling follows the path
   * - Open fuse above the ceiling (DC)
     - 82 mV
     - 44 mV
     - mirror 200 uA against a 102 uA bleed (2:1) instead of 150 against 51 uA (3:1), clamps
       w=128 l=0.5 near weak inversion
   * - Column-change kick
     - about 10 mV
     - about 15 mV
     - 8 pF of MIM on VCLAMP instead of 4 pF
   * - Largest fuse voltage in the fuse_voltage bench
     - 0.618 V
     - 0.599 V (0.585 V extracted, with the sizer's optimum)
     -

The figures of the first column are from signoff sim on the landed first cut. Those of the second
come from the attempts listed below, schematic, at the crossing, before the sizer's optimum. The trip rows hold with room at the
locked corners (3.29 to 4.44 kOhm over the five corners with 40 samples, run_schematic2 below), and
the crossing rows hold with little room on the schematic, so they are kept as project rows
(trip_margin_high_res_high_hot and fuse_voltage_res_high_hot). On the extracted core with the
sizer's optimum the fuse voltage there improved to 0.585 V, but one of 40 margin-high samples
tripped at 5076 Ohm. The sizer scored this corner without mismatch, and the shorter clamps
(l=0.35) match worse, so one sample's ceiling met its sense level. That row is unmet and pending.

Attempts, each at ss, res high, 1.62 V and 125 C, 40 samples for the trip. The first four are
schematic, from signoff sim on the scratch variants above; the last is the CI run:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Margin-high trip
     - Fuse voltage
   * - First cut (150 / 51 uA, w=32 clamps, ceiling from 25 uA x 18.5 kOhm)
     - 4777 to 5683 Ohm, sigma 187 Ohm (the wider search of today)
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
   * - the design: bleed units at W/L 4, the sizer's optimum (mirror L 1.25, clamps w=96
       l=0.35), bit-line holds; extracted core, CI run of commit f146ce2
     - 4617 to 5076 Ohm, one sample over 5 kOhm (unmet, pending)
     - 0.585 V

Two attempts were dropped. Rclamp l=650 with 8 pF gave 0.581 V but let the ceiling cross the sense
level in some samples (up to 5240 Ohm). An lvt shunt that pulls an open sense node down once the
clamp drain rises gave 0.580 V in DC but 0.613 V in the bench, and it would have added a feedback
loop with its own stability row. The window at this crossing is about 20 mV of Rclamp tuning wide,
so this corner stays the design's tightest.

Preamp gain under 3 at margin-low with three-quarter sinks
==========================================================

Seen in the same DC check, after the bias fix, also without the kit's start-up settings. With the sinks carrying 3/4 of each branch and a
pfet_01v8_lvt pair of w=100 l=1, the gain at ff_hot with both inputs at 0.08 V was 1.7, and 3.4
at 0.23 V. The pair had 0.13 V of VSD left at margin-low.

Cause. At ff_hot the lvt pair's VSG at 30 uA is only about 0.3 V plus body effect, so with the
inputs at 0.08 V the pair's sources sit near 0.7 V while the diode loads hold the drains near
0.47 V. The pair leaves saturation. The diodes also carried 7.5 uA, which keeps their gm too high
for a gain of 3 even where the pair is saturated.

Fix. The sinks now carry 7/8 of each branch (26.25 uA), so the diodes run near 3.75 uA, and the
pair is w=70 l=1.5 (105 um2), whose larger VSG gives the drains room. The project's rows
preamp_gain_margin_low, preamp_gain_normal and preamp_gain_margin_high hold a gain of 3 at every
corner. In the CI run of signoff the lowest is 3.08 (ff_hot, 0.08 V), a thin margin that the
next round of the preamp must widen.

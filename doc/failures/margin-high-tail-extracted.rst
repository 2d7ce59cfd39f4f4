Margin-high tail at the res-high, 125 C crossing on the extracted core
======================================================================

Seen in the CI run of commit f146ce2: trip_margin_high_res_high_hot (ss, res high, 1.62 V,
125 C, 40 samples) spread over 4617 to 5076 Ohm on the extracted core, one sample over the 5 kOhm
limit. The schematic of the sizes before the sizer's optimum had spread over 4567 to 4805 Ohm.
A schematic run of the same design in a scratch configuration (signoff sim, variant netlists under
build/) gave 4596 to 5429 Ohm, sigma 140 Ohm, so the miss was the design's and not the drawing's.

Cause. The margin-high sense level (0.518 V there, schematic operating point of the sizes before
the sizer's optimum) sat about 22 mV under the clamp ceiling. Where
the fuse branch nears its ceiling, its mirror leaves saturation and the sense node stops following
I x R, so the slope of the sense voltage against the fuse resistance falls and every offset in the
path moves the trip by more Ohm. The sizer's clamps (l=0.35) and its mirror length had moved the
ceiling closer, and the sizer scored the crossing without mismatch, so it did not see the tail.

Fix. The centring bleed went from 1.5 to 2.5 bleed units (w=20 l=2, 2 fingers), which takes the
reference current to about 0.86 of the fuse current, and Rclamp went from 680 to 645 um (32 tap
units), which lowers VCLAMP by about 22 mV (25 uA x 0.87 kOhm). Scratch runs of that change on the
sizes then in ip/ (signoff sim, 40 samples): schematic 4317 to 4637 Ohm (sigma 71 Ohm) at the
crossing and 3144 Ohm least over the five locked corners (fs_cold); extracted 4321 to 4777 Ohm and
3189 Ohm; the largest fuse voltage at the crossing went from 0.579 V (sizer's schematic record) to
0.564 V. The sizer was then run again on the new design (sizing record) and its optimum, with the
mirror length at 1 um, was taken. In that design, at the crossing without mismatch on the extracted
core, the sense level at the trip is 0.491 V, the fuse branch leaves I x R near 0.527 V (36 mV
above it) and an open fuse sits at 0.567 V (operating points of the trip_high deck). The CI
figures are in the margin-high window note.

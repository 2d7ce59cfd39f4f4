Gate bar of the wide ref_select switches too close to the strap vias
====================================================================

Seen in the first DRC of ref_select after the switches were redrawn at nf=4 and nf=2: 15
m1.2 errors in KLayout and 90 met1.2 in Magic, at the first strip of every switch.

Cause. At l = 0.15 the kit alternates the gate contacts of a multi-finger device between its
top and bottom ends, so the two pad rows are joined by a first-metal bar down the left side of
the device. The bar had been placed 0.14 um from the first strip, but the via1 pad on that
strip is 0.36 um wide, which left 0.08 um.

Fix. The bar runs 0.55 um left of the first strip, over the guard ring's li, which carries no
first metal on that side.

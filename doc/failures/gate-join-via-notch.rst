Metal1 notch between a gate jog's via and the gate pad
======================================================

Seen in the first DRC of the drawn row_driver: 8 m1.2 errors in KLayout and 56 met1.2 in Magic,
all in the address slice above the word-line rows, where the inverters' gate pads are closest.

Cause. Each inverter's n and p gate pads were joined by a first-metal strip 0.23 um wide, and
the via up to the address jog sat on that strip. The via's pad is 0.36 um wide and the p gate
pad 0.29 um, and in the short channel of the address slice the two stood 0.035 um apart, which
left a notch of one net narrower than the metal1 spacing.

Fix. The join is drawn as wide as a via pad (0.36 um) from one gate pad to the other, so the
via, the join and both pads form one plate. The same run then had no DRC error in either deck.

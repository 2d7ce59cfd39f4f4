Column mux strap plates and via pads too close to their neighbours
==================================================================

Seen in Magic's full-rule DRC of the first column_mux build, before any signoff run: 832 met1.2
errors beside the PMOS switch of every column and 32 met2.3b errors under the snf_mux plates.
After the first fix, 64 met1.2 errors were left at the foot of each PMOS switch.

Cause. Three things. The via columns on the switch strips had been drawn with the general via
area procedure, which runs first metal 0.06 um past the cuts on every side, so the outer strip
of the PMOS came within 0.13 um of the gate bar beside it (0.14 um needed). The snf_mux plates
are wider than 3 um, and second metal that wide needs 0.28 um to other second metal (met2.3b),
not 0.14 um, so the sel via under each plate was 0.195 um too close. Last, the sel_b via pad on
the PMOS gate bar was 0.26 um tall on a 0.23 um bar, and the 0.015 um step it left facing the
side bar counted as a notch of 0.075 um.

Fix. The strip via columns run first metal past the cuts along the strip only, the snf_mux plates
start 0.395 um above the sel via pad, and both gate bars at the foot of the switches are drawn 0.26 um
tall, the height of the via pads on them. The next build had no DRC error in Magic or KLayout.

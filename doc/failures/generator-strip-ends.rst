Metal1 spacing at the ends of the generator's source and drain strips
=====================================================================

Seen in Magic's DRC of the first sense_latch layout: metal1 spacing errors between the VDD rail
and the LATN and LATP drain strips, and between the dummy gate ties and the strips of the
dummies in the input quad.

Cause. The kit's MOS generator runs each source and drain strip of metal1 about 0.18 um past the
diffusion on the side that has no gate contact, and stops it short of the diffusion on the side
that has one. The rail and the ties had been placed from the diffusion edges, so the rail sat
0.02 um from the strips of the row below it and the ties did not reach the strips they were
meant to join.

Fix. The rail between the two PMOS rows is drawn inside the gap that the strip ends leave
(0.44 um tall), and each dummy's source, drain and gate are tied by one solid metal1 plate over
its last half micron and its gate contact.

Unused gate contact of the enable PMOS under the first metal area
=================================================================

Seen in the same DRC: one m1.6 error (minimum area 0.083 um2) on the enable inverter PMOS of
the preamp (w=1.5 l=0.25).

Cause. The kit's generator draws a gate contact at both ends of the finger. With l=0.25 the
first metal on a contact is 0.29 x 0.23 um, and the bottom one, which no wire reaches, stays
at 0.067 um2.

Fix. The device is drawn with its top gate contact only (botc 0), as are the other short
devices of the block.

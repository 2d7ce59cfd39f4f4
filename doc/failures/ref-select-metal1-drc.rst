ref_select metal 1 area and width errors
========================================

Seen in the first ``signoff run signoff/ref_select.toml``: 21 KLayout and 63 Magic errors of m1
minimum area (0.083 um2), and 8 KLayout and 4 Magic errors of m1 minimum width.

Cause. The MOS generator puts a gate contact at both ends of every finger, and the script wires
only one of them. The unused pad (0.29 um by 0.23 um) is below the minimum area. The resistor
array's tap ring gets its m1 from the generator's via rows, which stop short of the corners and
leave narrow notches there.

Fix. Every unused gate pad is widened to 0.4 um, and the array's ring gets a closed m1 frame of
0.3 um on its contact centre lines. The same run then had no DRC error in either deck.

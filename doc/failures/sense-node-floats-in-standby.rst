Sense node charged in standby, open fuse at 0.78 V on wake-up
=============================================================

Seen in the fuse_voltage bench at tt (signoff sim, schematic): the largest fuse voltage was 0.78 V.
A plain-ngspice rerun placed it about 115 ns after RDEN rose, on the open fuse that is selected
first.

Cause. In standby the mirror, the clamps and the bleeds are all off, so nothing held SNF. Leakage
from the clamp drain charged it to about 0.83 V. When the word line and the column rose, the
open fuse shared that charge and stayed near 0.76 V until the bleed turned on.

Fix. SNF and SNR are pulled to VSS by small NMOS switches while ENB is high. The wake-up peak is
gone and the largest fuse voltage now comes from the column change of the next note.

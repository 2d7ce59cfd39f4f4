Bleed out of saturation at the normal sense level
=================================================

Seen when bias_mirror was first drawn: its own row (current into a 2 kOhm load on SNF, 90 to
110 uA) gave 110.3 uA at tt and 112.4 uA at ff_hot, on the schematic and the extraction alike (signoff run of the
block's configuration in the run folder where it was drawn).

Cause. The bleed units (w=2 l=2) ran at about 0.3 V of overdrive, so with the sense node at
0.22 V they left saturation and sank 90 instead of 102 uA. Near the margin-low level (0.07 V) the
fuse then got up to 148 uA. The trip does not move, because the reference side's bleed sits at the
same voltage, but the read current drifted with the setting.

Fix. The bleed unit, the NMOS reference and the cascode-bias sink are w=8 l=2 (W/L of 4), so the
overdrive is small and the bleed holds near 102 uA down to about 0.1 V. The same row then gave
108.2 to 108.6 uA at tt, ss_cold and ff_hot (signoff run signoff/bias_mirror.toml, extracted, the tree
of commit 8ce9d92), and 108.5 to 109.4 uA with the sizer's sizes in the CI run of f146ce2. In scratch
DC runs on the schematic (not committed) the current at 0.07 V fell from 141-151 to 120-134 uA.
The remaining 8% over 100 uA is the bleed's channel-length modulation against its diode reference.
